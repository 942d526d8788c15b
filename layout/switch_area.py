# Area of the sleep switch and the VRD cut as the kit's device cells draw them, for the datasheet
import pya

DEVICES = (
    ("switch", "pmosHV", "360u", "0.45u", "72"),
    ("VRD cut", "nmos", "160u", "0.13u", "16"),
    ("VRD dummy", "nmos", "440u", "0.13u", "44"),
)
CORE_AREA_UM2 = 44.32 * 72.18

layout = pya.Layout()
layout.dbu = 0.001
switch_area = 0.0
for label, name, width, length, fingers in DEVICES:
    cell = layout.create_cell(name, "SG13_dev", {"w": width, "l": length, "ng": fingers})
    if cell is None:
        raise SystemExit(f"PCell {name} not found: run under klayout with KLAYOUT_PATH set to the kit's klayout folder")
    box = cell.dbbox()
    area = box.width() * box.height()
    if label.startswith("switch"):
        switch_area += area
    print(f"{label}: {width} / {length}, {fingers} fingers, {box.width():.2f} x {box.height():.2f} um, {area:.0f} um2")
print(f"switch: {switch_area:.0f} um2, {100 * switch_area / CORE_AREA_UM2:.1f} % of sram_core ({CORE_AREA_UM2:.0f} um2)")

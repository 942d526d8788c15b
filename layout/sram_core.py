# sram_core layout: 16 x 16 cells with the precharge row, drawn from the kit's device cells
import os

import pya

CELL_WIDTH = 2.32
CELL_HEIGHT = 4.24
TIE_WIDTH = 2.4
BITLINE_X = 1.1
WELL_EDGE = 2.05
WORDS = 16
BITS = 16
OUTPUT = "build/layout/sram_core.gds"

layout = pya.Layout()
layout.dbu = 0.001
layers = {name: layout.layer(number, datatype) for name, number, datatype in (
    ("poly", 5, 0), ("cont", 6, 0), ("metal1", 8, 0), ("metal1_text", 8, 25),
    ("psd", 14, 0), ("via1", 19, 0), ("metal2", 10, 0), ("metal2_text", 10, 25), ("nwell", 31, 0))}


def device(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise SystemExit(f"PCell {name} not found: run under klayout with KLAYOUT_PATH set to the kit's klayout folder")
    return cell


def place(parent, child, x, y, transform=pya.DTrans.R0):
    parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(transform, pya.DVector(x, y))))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layers[layer]).insert(pya.DBox(x1, y1, x2, y2))


def via1(cell, x, y):
    box(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def contact(cell, x, y):
    box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


access = device("pmos", w="1.2u", l="0.2u", ng="1")
driver = device("nmosHV", w="1.2u", l="0.45u", ng="1")
pull_up = device("pmos", w="0.8u", l="0.25u", ng="1")
pull_down = device("nmos", w="0.15u", l="0.13u", ng="1")
precharge = device("pmos", w="1.0u", l="0.13u", ng="1")
well_tap = device("ntap1", w="0.6u", l="0.52u")
substrate_tap = device("ptap1", w="0.6u", l="0.34u")

# bit cell, VSS rail at the bottom and well at the top
# MD and MN share their sources with the mirrored neighbour at x = 0 and x = CELL_WIDTH.
# MA stands as far from the MD edge as MP's active allows, since the BL contacts of mirrored
# neighbours face each other across that edge.
cell = layout.create_cell("sram_core_cell")
place(cell, driver, -0.15, 0.35)
place(cell, pull_down, 1.60, 0.35)
place(cell, access, 0.44, 2.50)
place(cell, pull_up, 1.54, 2.50)
box(cell, "nwell", 0, 2.19, CELL_WIDTH, CELL_HEIGHT)
box(cell, "psd", 0, 2.20, CELL_WIDTH, 3.98)

# rails, word-line and bit-line
# A VSS line on the MD edge shields each bit-line from its mirrored neighbour's.
box(cell, "metal1", 0, -0.17, CELL_WIDTH, 0.17)
box(cell, "metal1", -0.08, -0.17, 0.08, 0.35)
box(cell, "metal1", 2.24, -0.17, 2.40, 0.63)
box(cell, "metal1", 0, 3.88, CELL_WIDTH, 4.08)
box(cell, "poly", 0.73, 3.83, 1.03, 4.13)
contact(cell, 0.88, 3.98)
box(cell, "metal1", 0.485, 2.95, 0.695, 3.25)
via1(cell, 0.59, 3.10)
box(cell, "metal2", 0.445, 2.995, BITLINE_X + 0.1, 3.205)
box(cell, "metal2", BITLINE_X - 0.1, 0, BITLINE_X + 0.1, CELL_HEIGHT)
box(cell, "metal2", -0.1, 0, 0.1, CELL_HEIGHT)
via1(cell, 0, 0)

# MP source to the VDD line on the column boundary
# The VDD line is at minimum width, since the bit-line faces it over the whole column.
box(cell, "metal1", 2.20, 2.72, 2.44, 3.08)
via1(cell, 2.32, 2.90)
box(cell, "metal2", CELL_WIDTH - 0.1, 0, CELL_WIDTH + 0.1, CELL_HEIGHT)

# ST: MA and MD drains, and through poly to the inverter gates under the STB strap
box(cell, "metal1", 0.75, 0.35, 0.92, 2.22)
box(cell, "metal1", 0.75, 2.02, 1.43, 2.22)
box(cell, "metal1", 1.065, 2.02, 1.275, 2.60)
box(cell, "poly", 1.15, 1.95, 1.45, 2.25)
contact(cell, 1.30, 2.10)
box(cell, "poly", 1.15, 2.035, 2.10, 2.165)
box(cell, "poly", 1.88, 2.035, 2.13, 2.33)
box(cell, "poly", 1.97, 0.70, 2.10, 2.33)

# STB: MP and MN drains, and through poly to the driver gate under the ST strap
# The STB contact sits low on its poly line to make room for the ST contact beside MA's gate.
box(cell, "metal1", 1.61, 0.37, 1.83, 3.30)
box(cell, "metal1", 1.54, 1.47, 1.83, 1.73)
box(cell, "poly", 0.19, 1.62, 1.79, 1.75)
box(cell, "poly", 1.49, 1.45, 1.79, 1.75)
contact(cell, 1.64, 1.60)

# pair of rows and pair of columns, mirrored so that neighbours share wells, rails and thick oxide
quad = layout.create_cell("sram_core_quad")
place(quad, cell, 0, CELL_HEIGHT, pya.DTrans.M0)
place(quad, cell, 2 * CELL_WIDTH, CELL_HEIGHT, pya.DTrans.R180)
place(quad, cell, 0, CELL_HEIGHT)
place(quad, cell, 2 * CELL_WIDTH, CELL_HEIGHT, pya.DTrans.M90)

# tie column: a substrate tie on each VSS rail, a well tie on each shared well's axis
# Wells over 3 um wide get a generated nBuLay 1 um inside their edges. The well tie's own nBuLay must
# lie within it (NBL.a), so the tie sits on the axis, at least 1 um from the core's side edges, and
# the word-lines step aside around it.
tie = layout.create_cell("sram_core_tie")
box(tie, "nwell", 0, 2.19, TIE_WIDTH, CELL_HEIGHT)
box(tie, "metal1", 0, -0.17, TIE_WIDTH, 0.17)
box(tie, "metal1", 0, 3.73, TIE_WIDTH, 3.93)
box(tie, "metal1", 0, 3.73, 0.3, 4.08)
box(tie, "metal1", TIE_WIDTH - 0.3, 3.73, TIE_WIDTH, 4.08)
box(tie, "metal2", 0.35, 0, 0.85, CELL_HEIGHT)
box(tie, "metal2", 1.35, 0, 1.85, CELL_HEIGHT)


def well_tie(parent, x, y):
    place(parent, well_tap, x - 0.3, y - 0.26)
    box(parent, "metal1", x - 0.25, y - 0.105, x + 0.25, y + 0.105)
    via1(parent, x, y)


tie_pair = layout.create_cell("sram_core_tie_pair")
place(tie_pair, tie, 0, CELL_HEIGHT, pya.DTrans.M0)
place(tie_pair, tie, 0, CELL_HEIGHT)
place(tie_pair, substrate_tap, 0.9, CELL_HEIGHT - 0.17)
via1(tie_pair, 0.6, CELL_HEIGHT)
well_tie(tie_pair, 1.6, 0)

# precharge of one column, drain to the bit-line and source to the VDD line
# The PMOS is turned so that its gate runs along the row and joins its neighbours' into PCH_B.
column_top = layout.create_cell("sram_core_precharge")
place(column_top, precharge, 1.75, -0.90, pya.DTrans.R90)
box(column_top, "metal1", BITLINE_X - 0.15, -0.855, BITLINE_X + 0.15, -0.645)
via1(column_top, BITLINE_X, -0.75)
box(column_top, "metal1", 1.75, -0.345, CELL_WIDTH + 0.22, -0.135)
via1(column_top, 2.32, -0.24)
box(column_top, "metal2", BITLINE_X - 0.1, -WELL_EDGE, BITLINE_X + 0.1, 0)
box(column_top, "metal2", CELL_WIDTH - 0.22, -1.5, CELL_WIDTH + 0.22, 0)
via1(column_top, 2.32, -1.3)
box(column_top, "psd", 0, -1.08, CELL_WIDTH, 0.30)
precharge_pair = layout.create_cell("sram_core_precharge_pair")
place(precharge_pair, column_top, 0, 0)
place(precharge_pair, column_top, 2 * CELL_WIDTH, 0, pya.DTrans.M90)

# core: tie columns at both ends and between columns 7 and 8
core = layout.create_cell("sram_core")
array_top = WORDS * CELL_HEIGHT
width = 3 * TIE_WIDTH + BITS * CELL_WIDTH


def column_x(bit):
    return TIE_WIDTH + bit * CELL_WIDTH + (TIE_WIDTH if bit >= BITS // 2 else 0)


def bitline_x(bit):
    return column_x(bit) + (BITLINE_X if bit % 2 == 0 else CELL_WIDTH - BITLINE_X)


for half in (0, BITS // 2):
    x = column_x(half)
    core.insert(pya.DCellInstArray(quad.cell_index(), pya.DTrans(x, 0), pya.DVector(2 * CELL_WIDTH, 0),
                                   pya.DVector(0, 2 * CELL_HEIGHT), BITS // 4, WORDS // 2))
    core.insert(pya.DCellInstArray(precharge_pair.cell_index(), pya.DTrans(x, 0), pya.DVector(2 * CELL_WIDTH, 0),
                                   pya.DVector(0, 0), BITS // 4, 1))
# The right tie column is mirrored, so that its well tie also keeps 1 um from the core's edge.
tie_columns = ((0, pya.DTrans.R0), (column_x(BITS // 2) - TIE_WIDTH, pya.DTrans.R0), (width, pya.DTrans.M90))
for x, mirror in tie_columns:
    core.insert(pya.DCellInstArray(tie_pair.cell_index(), pya.DTrans(mirror, pya.DVector(x, 0)), pya.DVector(0, 0),
                                   pya.DVector(0, 2 * CELL_HEIGHT), 1, WORDS // 2))

# wells along the precharge row and above the top row, supply straps along both edges
box(core, "nwell", 0, -WELL_EDGE, width, 0)
box(core, "nwell", 0, array_top, width, array_top + WELL_EDGE)
box(core, "metal1", 0, -1.5, width, -1.1)
box(core, "metal1", 0, array_top + 0.35, width, array_top + 0.75)
for x, mirror in tie_columns:
    vdd, vss = (x + 1.6, x + 0.6) if mirror == pya.DTrans.R0 else (x - 1.6, x - 0.6)
    box(core, "metal2", vdd - 0.25, -1.5, vdd + 0.25, array_top + 0.75)
    box(core, "metal2", vss - 0.25, -WELL_EDGE, vss + 0.25, 15 * CELL_HEIGHT + 0.25)
    via1(core, vdd, -1.3)
    via1(core, vdd, array_top + 0.55)
    well_tie(core, vdd, array_top)
for bit in range(1, BITS, 2):
    x = column_x(bit)
    box(core, "metal2", x - 0.22, array_top, x + 0.22, array_top + 0.75)
    via1(core, x, array_top + 0.55)

# PCH_B: one poly line through every precharge gate, contacted in the first tie column
box(core, "poly", 0.4, -0.56, width - 0.4, -0.43)
box(core, "poly", 0.4, -0.645, 0.7, -0.345)
contact(core, 0.55, -0.495)
box(core, "metal1", 0.2, -0.625, 0.85, -0.365)

# port labels on metal
left_vdd, left_vss = 1.6, 0.6
box(core, "metal2", left_vdd - 0.25, -WELL_EDGE, left_vdd + 0.25, -1.5)
labels = [("metal1_text", "PCH_B", 0.55, -0.495), ("metal2_text", "VDD", left_vdd, -1.95),
          ("metal2_text", "VSS", left_vss, -1.95)]
labels += [("metal2_text", f"BL{bit}", bitline_x(bit), -1.95) for bit in range(BITS)]
labels += [("metal1_text", f"WL{word}", 0.2, word * CELL_HEIGHT + (0.26 if word % 2 == 0 else 3.98)) for word in range(WORDS)]
for layer, text, x, y in labels:
    core.shapes(layers[layer]).insert(pya.DText(text, x, y))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"{OUTPUT}: {width:.2f} x {array_top + WELL_EDGE + WELL_EDGE:.2f} um, cell {CELL_WIDTH} x {CELL_HEIGHT} um")

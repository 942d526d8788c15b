# sram_core layout: 16 x 16 cells with the precharge row, drawn from the kit's device cells
import os

import pya

CELL_WIDTH = 2.32
CELL_HEIGHT = 4.26
TIE_WIDTH = 2.4
BITLINE_X = 1.1
WELL_EDGE = 2.01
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


access = device("pmos", w="1.2u", l="0.28u", ng="1")
driver = device("nmosHV", w="1.3u", l="0.45u", ng="1")
pull_up = device("pmos", w="0.8u", l="0.25u", ng="1")
pull_down = device("nmos", w="0.15u", l="0.13u", ng="1")
precharge = device("pmos", w="1.0u", l="0.13u", ng="1")
well_tap = device("ntap1", w="0.6u", l="0.52u")
substrate_tap = device("ptap1", w="0.6u", l="0.34u")

# bit cell, VSS rail at the bottom and well at the top
# MD and MN share their sources with the mirrored neighbour at x = 0 and x = CELL_WIDTH.
# MA stands as far from the MD edge as the ST contact below its gate allows, since the BL contacts of
# mirrored neighbours face each other across that edge.
# The well edge is placed at the 0.62 um that NW.d1 asks from MD's active. The tie column's well has the
# same edge, because the outer MD's source reaches into the tie column.
cell = layout.create_cell("sram_core_cell")
place(cell, driver, -0.15, 0.33)
place(cell, pull_down, 1.60, 0.35)
place(cell, access, 0.36, 2.56)
place(cell, pull_up, 1.54, 2.56)
box(cell, "nwell", 0, 2.25, CELL_WIDTH, CELL_HEIGHT)
box(cell, "psd", 0, 2.26, CELL_WIDTH, 4.04)

# rails, word-line and bit-line
# A VSS line on the MD edge shields each bit-line from its mirrored neighbour's.
# The VSS rail is only 0.3 um wide and the WL contact sits on the lower edge of its line, because MD's drain
# below and the WL pads of the mirrored row above set the cell height.
box(cell, "metal1", 0, -0.15, CELL_WIDTH, 0.15)
box(cell, "metal1", -0.08, -0.15, 0.08, 0.33)
box(cell, "metal1", 2.24, -0.15, 2.40, 0.63)
box(cell, "metal1", 0, 3.94, CELL_WIDTH, 4.14)
box(cell, "poly", 0.69, 3.87, 0.99, 4.17)
contact(cell, 0.84, 4.02)
box(cell, "metal1", 0.405, 3.01, 0.615, 3.31)
via1(cell, 0.51, 3.16)
box(cell, "metal2", 0.365, 3.055, BITLINE_X + 0.1, 3.265)
box(cell, "metal2", BITLINE_X - 0.1, 0, BITLINE_X + 0.1, CELL_HEIGHT)
box(cell, "metal2", -0.1, 0, 0.1, CELL_HEIGHT)
via1(cell, 0, 0)

# MP source to the VDD line on the column boundary
# The VDD line is at minimum width, since the bit-line faces it over the whole column.
box(cell, "metal1", 2.20, 2.78, 2.44, 3.14)
via1(cell, 2.32, 2.96)
box(cell, "metal2", CELL_WIDTH - 0.1, 0, CELL_WIDTH + 0.1, CELL_HEIGHT)

# ST: MA and MD drains, and through poly to the inverter gates under the STB strap
box(cell, "metal1", 0.75, 0.33, 0.92, 2.28)
box(cell, "metal1", 0.75, 2.08, 1.43, 2.28)
box(cell, "metal1", 1.065, 2.08, 1.275, 2.66)
box(cell, "poly", 1.15, 2.01, 1.45, 2.31)
contact(cell, 1.30, 2.16)
box(cell, "poly", 1.15, 2.095, 2.10, 2.225)
box(cell, "poly", 1.88, 2.095, 2.13, 2.39)
box(cell, "poly", 1.97, 0.70, 2.10, 2.39)

# STB: MP and MN drains, and through poly to the driver gate under the ST strap
# The STB contact sits low on its poly line to make room for the ST contact beside MA's gate.
box(cell, "metal1", 1.61, 0.37, 1.83, 3.36)
box(cell, "metal1", 1.54, 1.55, 1.83, 1.81)
box(cell, "poly", 0.19, 1.70, 1.79, 1.83)
box(cell, "poly", 1.49, 1.53, 1.79, 1.83)
contact(cell, 1.64, 1.68)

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
box(tie, "nwell", 0, 2.25, TIE_WIDTH, CELL_HEIGHT)
box(tie, "metal1", 0, -0.15, TIE_WIDTH, 0.15)
box(tie, "metal1", 0, 3.75, TIE_WIDTH, 3.95)
box(tie, "metal1", 0, 3.75, 0.3, 4.14)
box(tie, "metal1", TIE_WIDTH - 0.3, 3.75, TIE_WIDTH, 4.14)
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
labels += [("metal1_text", f"WL{word}", 0.2, word * CELL_HEIGHT + (0.22 if word % 2 == 0 else 4.04)) for word in range(WORDS)]
for layer, text, x, y in labels:
    core.shapes(layers[layer]).insert(pya.DText(text, x, y))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"{OUTPUT}: {width:.2f} x {array_top + WELL_EDGE + WELL_EDGE:.2f} um, cell {CELL_WIDTH} x {CELL_HEIGHT} um")

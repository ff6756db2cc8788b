#!/usr/bin/env python3
# Draws the current driver (cell driver) into build/gds/driver.gds.
# Run from the project root: klayout -zz -r layout/driver.py
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "driver.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
METALS = ["Metal1", "Metal2", "Metal3"]
VIAS = ["Via1", "Via2"]

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("driver")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pin_index = {name: layout.layer(*spec) for name, spec in PIN_LAYERS.items()}
text_index = {name: layout.layer(*spec) for name, spec in TEXT_LAYERS.items()}


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(layer, x1, y1, x2, y2, width):
    half = width / 2
    rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def stack(x, y, lower, upper):
    pad = 0.4
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        rect(METALS[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for level in range(first, last):
        rect(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pin(layer, x, y, name):
    top.shapes(pin_index[layer]).insert(db.DBox(x - 0.14, y - 0.14, x + 0.14, y + 0.14))
    top.shapes(pin_index[layer]).insert(db.DText(name, db.DTrans(x, y)))
    # the kit's own LVS deck reads port names from the text purpose only
    top.shapes(text_index[layer]).insert(db.DText(name, db.DTrans(x, y)))


# kit cells, one variant each
nmos_unit = layout.create_cell("nmosHV", "SG13_dev", {"w": "10u", "l": "6u"})
pmos_unit = layout.create_cell("pmosHV", "SG13_dev", {"w": "4u", "l": "6u"})
nmos_switch = layout.create_cell("nmosHV", "SG13_dev", {"w": "2u", "l": "0.5u"})
pmos_switch = layout.create_cell("pmosHV", "SG13_dev", {"w": "2u", "l": "0.5u"})
tie_bottom = layout.create_cell("ptap1", "SG13_dev", {"w": "29u", "l": "1u"})
tie_side = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "29u"})
well_tie = layout.create_cell("ntap1", "SG13_dev", {"w": "16u", "l": "1u"})


class Device:
    """A placed kit MOS with its strip and gate positions in cell coordinates."""

    def __init__(self, cell, x, y, width, length, mirror=False):
        span = length + 0.68
        if mirror:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(x + span, y))))
        else:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        self.left, self.right = x + 0.15, x + span - 0.15
        self.gate = x + span / 2
        self.length = length
        self.bottom, self.top = y, y + width

    def gate_contact(self, above=True):
        # poly head with one contact, clear of the source and drain strips
        half = min(self.length, 0.6) / 2
        if above:
            y1, y2, y = self.top + 0.1, self.top + 0.8, self.top + 0.45
        else:
            y1, y2, y = self.bottom - 0.8, self.bottom - 0.1, self.bottom - 0.45
        rect("GatPoly", self.gate - half, y1, self.gate + half, y2)
        rect("Cont", self.gate - 0.08, y - 0.08, self.gate + 0.08, y + 0.08)
        rect("Metal1", self.gate - 0.18, y - 0.18, self.gate + 0.18, y + 0.18)
        return self.gate, y


def strip(x, y1, y2):
    rect("Metal1", x - 0.08, min(y1, y2), x + 0.08, max(y1, y2))


# rows
MAIN_N, CASCODE_N = 0.0, 13.0
SWITCH_N, SWITCH_P = 27.0, 32.0
CASCODE_P, MAIN_P = 37.0, 44.0
COLUMN_N = 9.0
COLUMN_P = 4.5
SWITCH_GAP = 1.5

# nmos diode in the middle, the copy into the pmos diode on its left and the sink copy on its right
xn3 = Device(nmos_unit, -COLUMN_N - 3.34, MAIN_N, 10, 6)
xn2 = Device(nmos_unit, -3.34, MAIN_N, 10, 6)
xn5 = Device(nmos_unit, COLUMN_N - 3.34, MAIN_N, 10, 6)
xn4 = Device(nmos_unit, -COLUMN_N - 3.34, CASCODE_N, 10, 6)
xn1 = Device(nmos_unit, -3.34, CASCODE_N, 10, 6)
xn6 = Device(nmos_unit, COLUMN_N - 3.34, CASCODE_N, 10, 6)

# pmos diode on the left of the axis, the source copy on its right
xp1 = Device(pmos_unit, -COLUMN_P - 3.34, MAIN_P, 4, 6)
xp3 = Device(pmos_unit, COLUMN_P - 3.34, MAIN_P, 4, 6)
xp2 = Device(pmos_unit, -COLUMN_P - 3.34, CASCODE_P, 4, 6)
xp4 = Device(pmos_unit, COLUMN_P - 3.34, CASCODE_P, 4, 6)

# switches mirrored about the axis, injp side on the left
xw4 = Device(nmos_switch, -SWITCH_GAP - 1.18, SWITCH_N, 2, 0.5)
xw3 = Device(nmos_switch, SWITCH_GAP, SWITCH_N, 2, 0.5, mirror=True)
xw1 = Device(pmos_switch, -SWITCH_GAP - 1.18, SWITCH_P, 2, 0.5)
xw2 = Device(pmos_switch, SWITCH_GAP, SWITCH_P, 2, 0.5, mirror=True)

# substrate ties on three sides, n-well tie along the top
RAIL_Y = -2.2
SIDE_X = 15.0
top.insert(db.DCellInstArray(tie_bottom.cell_index(), db.DTrans(db.DVector(-14.5, RAIL_Y))))
top.insert(db.DCellInstArray(tie_side.cell_index(), db.DTrans(db.DVector(-SIDE_X - 0.5, -0.5))))
top.insert(db.DCellInstArray(tie_side.cell_index(), db.DTrans(db.DVector(SIDE_X - 0.5, -0.5))))
rect("Metal1", -SIDE_X - 0.42, RAIL_Y + 0.1, SIDE_X + 0.42, RAIL_Y + 0.9)
for x in (-SIDE_X, SIDE_X):
    rect("Metal1", x - 0.42, RAIL_Y + 0.1, x + 0.42, 28.4)
pin("Metal1", 0.0, RAIL_Y + 0.5, "avss")

WELL_TIE_Y = 49.6
top.insert(db.DCellInstArray(well_tie.cell_index(), db.DTrans(db.DVector(-8.0, WELL_TIE_Y))))
rect("Metal1", -7.9, WELL_TIE_Y + 0.03, 7.9, WELL_TIE_Y + 0.97)
pin("Metal1", 0.0, WELL_TIE_Y + 0.5, "avdd")
rect("NWell", -9.0, 30.7, 9.0, WELL_TIE_Y + 1.6)
rect("ThickGateOx", -13.0, -0.8, 13.0, 48.9)

# nmos sources to avss, drains up to the cascode sources
for device in (xn3, xn2, xn5):
    strip(device.left, device.bottom, RAIL_Y + 0.5)
    strip(device.right, device.top, CASCODE_N)

# na: main gates and the diode drain
na = [device.gate_contact() for device in (xn3, xn2, xn5)]
for x, y in na:
    stack(x, y, "Metal1", "Metal2")
wire("Metal2", na[0][0], na[0][1], na[-1][0], na[-1][1], 0.3)
wire("Metal1", na[1][0], na[1][1], xn2.right, na[1][1], 0.36)

# iin: cascode gates and the diode drain
iin = [device.gate_contact() for device in (xn4, xn1, xn6)]
for x, y in iin:
    stack(x, y, "Metal1", "Metal2")
wire("Metal2", iin[0][0], iin[0][1], iin[-1][0], iin[-1][1], 0.3)
strip(xn1.left, xn1.top, iin[1][1])
wire("Metal1", xn1.left, iin[1][1], iin[1][0], iin[1][1], 0.36)
pin("Metal2", 4.5, iin[1][1], "iin")

# pmos sources to avdd, drains down to the cascode sources
for device in (xp1, xp3):
    strip(device.left, device.top, WELL_TIE_Y + 0.5)
    strip(device.right, device.bottom, CASCODE_P + 4)

# vb: pmos cascode gates
vb = [device.gate_contact() for device in (xp2, xp4)]
for x, y in vb:
    stack(x, y, "Metal1", "Metal2")
wire("Metal2", vb[0][0] - 6.0, vb[0][1], vb[-1][0], vb[-1][1], 0.3)
pin("Metal2", vb[0][0] - 5.8, vb[0][1], "vb")

# pg: pmos main gates, the pmos diode drain and the nmos copy drain
pg = [device.gate_contact() for device in (xp1, xp3)]
for x, y in pg:
    stack(x, y, "Metal1", "Metal2")
pg_y = pg[0][1]
wire("Metal2", xn4.left, pg_y, pg[-1][0], pg_y, 0.3)
for x, y_low in ((xp2.left, CASCODE_P + 1.0), (xn4.left, CASCODE_N + 8.5)):
    stack(x, y_low, "Metal1", "Metal3")
    wire("Metal3", x, y_low, x, pg_y, 0.3)
    stack(x, pg_y, "Metal2", "Metal3")

# src: source copy drain to the inner pmos switch strips
src_y = SWITCH_P + 2.6
for device in (xw1, xw2):
    strip(device.right if device is xw1 else device.left, device.top, src_y)
wire("Metal1", xw1.right, src_y, xw2.left, src_y, 0.3)
strip(xp4.left, xp4.bottom, src_y)

# snk: sink copy drain to the inner nmos switch strips
snk_y = SWITCH_N - 0.6
for device in (xw4, xw3):
    strip(device.right if device is xw4 else device.left, device.bottom, snk_y)
strip(xn6.left, xn6.top, snk_y)
wire("Metal1", xw4.right, snk_y, xn6.left, snk_y, 0.3)

# gates: sgn on the injp side, sgnb on the injn side
for lower, upper, name in ((xw4, xw1, "sgn"), (xw3, xw2, "sgnb")):
    x, y1 = lower.gate_contact(above=True)
    _, y2 = upper.gate_contact(above=False)
    wire("Metal1", x, y1, x, y2, 0.36)
    pin("Metal1", x, (y1 + y2) / 2, name)

# outputs on the outer strips
for lower, upper, name in ((xw4, xw1, "injp"), (xw3, xw2, "injn")):
    x = lower.left if lower is xw4 else lower.right
    y1, y2 = lower.bottom + 1.0, upper.bottom + 1.0
    stack(x, y1, "Metal1", "Metal2")
    stack(x, y2, "Metal1", "Metal2")
    wire("Metal2", x, y1, x, y2, 0.3)
    pin("Metal2", x, (y1 + y2) / 2, name)

GDS.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(GDS))

print(f"wrote {GDS}")

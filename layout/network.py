#!/usr/bin/env python3
# Draws the feedback network (cell network) into build/gds/network.gds.
# Run from the project root: klayout -zz -r layout/network.py
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
from network_gen import LEAD_A, LEAD_B, LEAD_SPLIT  # noqa: E402

# lead capacitor sides (um), also typed into cells/network.sp
CAP_A = LEAD_A
CAP_B = LEAD_B

GDS = ROOT / "build" / "gds" / "network.gds"

UNIT_W = 2.0
UNIT_L = 22.94
PITCH_X = 3.0
PITCH_Y = 27.2
COLUMNS = 43
ROWS = 5
RVI_FIRST, RVI_COUNT = 13, 17

# head landing: metal1 from the PCell head outward, with the via row at its middle
LAND = 1.3
HEAD_Y = 0.75

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
# the kit's klayout lvs reads net names from the text purpose (25), magic from the pin shapes
TEXT_LAYERS = {name: (number, 25) for name, (number, _) in PIN_LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("network")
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
    top.shapes(pin_index[layer]).insert(db.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
    top.shapes(pin_index[layer]).insert(db.DText(name, db.DTrans(x, y)))
    top.shapes(text_index[layer]).insert(db.DText(name, db.DTrans(x, y)))


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


# kit cells, one variant each
unit = layout.create_cell("rppd", "SG13_dev", {"w": f"{UNIT_W}u", "l": f"{UNIT_L}u"})
nmos = layout.create_cell("nmosHV", "SG13_dev", {"w": "1u", "l": "0.45u"})
pmos = layout.create_cell("pmosHV", "SG13_dev", {"w": "1u", "l": "0.4u"})
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "3u"})
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "3u"})
cap_a = layout.create_cell("cmim", "SG13_dev", {"w": f"{CAP_A}u", "l": f"{CAP_A}u"})
cap_b = layout.create_cell("cmim", "SG13_dev", {"w": f"{CAP_B}u", "l": f"{CAP_B}u"})


def cx(column):
    return column * PITCH_X + UNIT_W / 2


def body(row):
    return (ROWS - 1 - row) * PITCH_Y


def head(row, side):
    return body(row) + UNIT_L + HEAD_Y if side == "t" else body(row) - HEAD_Y


def landing(row, column, side):
    x = column * PITCH_X
    if side == "t":
        rect("Metal1", x + 0.02, body(row) + UNIT_L + 0.13, x + 1.98, body(row) + UNIT_L + LAND)
    else:
        rect("Metal1", x + 0.02, body(row) - LAND, x + 1.98, body(row) - 0.13)


# array: units, landings and dummies
for row in range(ROWS):
    for column in range(-1, COLUMNS + 1):
        place(unit, column * PITCH_X, body(row))
        landing(row, column, "t")
        landing(row, column, "b")

# unit order along each row, p and n as p n n p
def row_plan(row):
    if row == 0:
        p = [c for c in range(COLUMNS) if c % 4 in (0, 3)]
        n = [c for c in range(COLUMNS) if c % 4 in (1, 2)]
        return p, "b", n, "b"
    if row in (1, 3):
        p = [c for c in reversed(range(COLUMNS)) if (COLUMNS - 1 - c) % 4 in (1, 2)]
        n = [c for c in reversed(range(COLUMNS)) if (COLUMNS - 1 - c) % 4 in (0, 3)]
        return p, "t", n, "t"
    if row == 2:
        strings = [c for c in range(COLUMNS) if not RVI_FIRST <= c < RVI_FIRST + RVI_COUNT]
        p = [c for j, c in enumerate(strings) if j % 4 in (0, 3)]
        n = [c for j, c in enumerate(strings) if j % 4 in (1, 2)]
    else:
        p = [c for c in range(COLUMNS) if c % 4 in (0, 3)]
        n = [c for c in range(COLUMNS) if c % 4 in (1, 2)]
    n[0], n[1] = n[1], n[0]
    return p, "t", n, "t"


def flip(side):
    return "b" if side == "t" else "t"


# series links inside a row: neighbours on metal1, others on metal2 along the head row
segments = {}


def chain(row, columns, entry, net):
    side = entry
    for here, there in zip(columns, columns[1:]):
        side = flip(side)
        y = head(row, side)
        if abs(here - there) == 1:
            wire("Metal1", cx(here), y, cx(there), y, 1.0)
        else:
            stack(cx(here), y, "Metal1", "Metal2")
            stack(cx(there), y, "Metal1", "Metal2")
            wire("Metal2", cx(here), y, cx(there), y, 0.4)
            segments.setdefault((row, side), []).append((min(here, there), max(here, there), net))
    return flip(side)


exits = {}
for row in range(ROWS):
    p, p_entry, n, n_entry = row_plan(row)
    exits[row, "p"] = (p[-1], chain(row, p, p_entry, "p"))
    exits[row, "n"] = (n[-1], chain(row, n, n_entry, "n"))
rvi_columns = list(range(RVI_FIRST, RVI_FIRST + RVI_COUNT))
chain(2, rvi_columns, "t", "rvi")

for (row, side), spans in segments.items():
    spans.sort()
    for first, second in zip(spans, spans[1:]):
        assert first[1] < second[0], f"metal2 overlap in row {row} {side}: {first} {second}"


# rows joined straight down where a string leaves one row at the bottom and enters the next on top
def straight(row, column):
    x = column * PITCH_X
    rect("Metal1", x + 0.02, body(row) - LAND, x + 1.98, body(row + 1) + UNIT_L + LAND)


straight(0, 42)
straight(1, 2)
straight(2, 41)
straight(2, 42)
straight(3, 2)

# channels beside the array
LEFT_EDGE = -9.0
LEFT_RAIL = (-5.4, -4.2)
LEFT_TRACK = -6.6
RIGHT_RAIL = (COLUMNS * PITCH_X + 3.2, COLUMNS * PITCH_X + 4.4)
RIGHT_TRACK = [COLUMNS * PITCH_X + 5.6 + 1.4 * k for k in range(5)]


def side_route(track, upper, lower, upper_column, lower_column):
    y1, y2 = head(upper, "t"), head(lower, "t")
    wire("Metal2", cx(upper_column), y1, track, y1, 0.4)
    wire("Metal2", cx(lower_column), y2, track, y2, 0.4)
    stack(cx(upper_column), y1, "Metal1", "Metal2")
    stack(cx(lower_column), y2, "Metal1", "Metal2")
    stack(track, y1, "Metal2", "Metal3")
    stack(track, y2, "Metal2", "Metal3")
    wire("Metal3", track, y1, track, y2, 0.5)


# p string rows with an even unit count leave on top and enter the next row on top
side_route(RIGHT_TRACK[0], 0, 1, 40, 41)
side_route(LEFT_TRACK, 1, 2, 0, 0)
side_route(LEFT_TRACK, 3, 4, 0, 0)

# avss: rails, dummies, r_vi foot
bottom = body(ROWS - 1) - LAND - 1.4
y_dev = body(0) + UNIT_L + LAND + 20.0
rect("Metal1", LEFT_RAIL[0], bottom - 0.5, LEFT_RAIL[1], y_dev + 1.0)
rect("Metal1", RIGHT_RAIL[0], bottom - 0.5, RIGHT_RAIL[1], head(0, "t") + 0.6)
rect("Metal1", LEFT_RAIL[0], bottom - 0.5, RIGHT_RAIL[1], bottom + 0.5)
for row in range(ROWS):
    for side in "tb":
        y = head(row, side)
        wire("Metal1", LEFT_RAIL[1], y, cx(-1), y, 0.6)
        wire("Metal1", cx(COLUMNS), y, RIGHT_RAIL[0], y, 0.6)
gap_23 = (body(2) + body(3) + UNIT_L) / 2
foot = rvi_columns[-1]
wire("Metal1", cx(foot), head(2, "b"), cx(foot), gap_23, 1.0)
wire("Metal1", LEFT_RAIL[1], gap_23, cx(foot), gap_23, 0.6)
pin("Metal1", (LEFT_RAIL[0] + LEFT_RAIL[1]) / 2, bottom, "avss")

# ports at the left edge
wire("Metal2", LEFT_EDGE, head(0, "b"), cx(0), head(0, "b"), 0.4)
stack(cx(0), head(0, "b"), "Metal1", "Metal2")
pin("Metal2", LEFT_EDGE + 0.3, head(0, "b"), "inp")
stack(cx(1), head(0, "b"), "Metal1", "Metal4")
wire("Metal4", LEFT_EDGE, head(0, "b"), cx(1), head(0, "b"), 0.4)
pin("Metal4", LEFT_EDGE + 0.3, head(0, "b"), "inn")

# rvi leaves through the gap above row 2, clear of the metal2 head row
gap_12 = (body(1) + body(2) + UNIT_L) / 2
wire("Metal1", cx(RVI_FIRST), head(2, "t"), cx(RVI_FIRST), gap_12 - 0.2, 1.0)
stack(cx(RVI_FIRST), gap_12, "Metal1", "Metal4")
wire("Metal4", LEFT_EDGE, gap_12, cx(RVI_FIRST), gap_12, 0.4)
pin("Metal4", LEFT_EDGE + 0.3, gap_12, "rvi")

# outputs: ends of the strings up the right channel
out_top = y_dev - 2.0
end_p, end_n = exits[4, "p"], exits[4, "n"]
assert end_p[1] == "b" and end_n[1] == "t"
for (column, side), track in ((end_n, RIGHT_TRACK[1]), (end_p, RIGHT_TRACK[2])):
    y = head(4, side)
    stack(cx(column), y, "Metal1", "Metal2")
    wire("Metal2", cx(column), y, track, y, 0.4)
    stack(track, y, "Metal2", "Metal3")
pin("Metal3", RIGHT_TRACK[1], head(4, "t") + 2.0, "outp")
pin("Metal3", RIGHT_TRACK[2], head(4, "b") + 2.0, "outn")

# taps picked off the top head row of row 0
tap_columns = {"injp": 0, "injn": 1, "t1p": 4, "t1n": 5, "t2p": 20, "t2n": 21}
y_pick = head(0, "t") + HEAD_Y + 1.2
for net, column in tap_columns.items():
    wire("Metal1", cx(column), head(0, "t"), cx(column), y_pick + 0.2, 1.0)
    stack(cx(column), y_pick, "Metal1", "Metal3")

# buses over the array, metal2, joined by metal3 drops
bus_nets = ["t1p", "t1n", "t2p", "t2n", "vgp", "vgn", "outn", "outp", "midp", "midn"]
bus_y = {net: y_pick + 2.0 + 1.4 * k for k, net in enumerate(bus_nets)}
taps = {net: [] for net in bus_nets + ["g32h", "g32hb"]}


def drop(net, x, y):
    stack(x, y, "Metal2", "Metal3")
    wire("Metal3", x, y, x, bus_y[net], 0.4)
    stack(x, bus_y[net], "Metal2", "Metal3")
    taps[net].append(x)


for net in ("t1p", "t1n", "t2p", "t2n"):
    x = cx(tap_columns[net])
    wire("Metal3", x, y_pick, x, bus_y[net], 0.4)
    stack(x, bus_y[net], "Metal2", "Metal3")
    taps[net].append(x)

y_top = y_dev + 2.0 + CAP_B + 6.0
for net in ("injp", "injn"):
    x = cx(tap_columns[net])
    wire("Metal3", x, y_pick, x, y_top, 0.4)
    pin("Metal3", x, y_top - 0.3, net)

for net, track in (("outp", RIGHT_TRACK[1]), ("outn", RIGHT_TRACK[2])):
    wire("Metal3", track, head(4, "t") if net == "outp" else head(4, "b"), track, bus_y[net], 0.5)
    stack(track, bus_y[net], "Metal2", "Metal3")
    taps[net].append(track)

# rb midpoints, where each string drops from the third row to the fourth
assert sum(len(row_plan(row)[0]) for row in range(3)) - 11 == LEAD_SPLIT
assert sum(len(row_plan(row)[2]) for row in range(3)) - 11 == LEAD_SPLIT
for net, string, offset, track in (("midp", "p", 0.5, RIGHT_TRACK[3]), ("midn", "n", -0.5, RIGHT_TRACK[4])):
    column = exits[2, string][0]
    y = gap_23 + offset
    stack(cx(column), y, "Metal1", "Metal2")
    wire("Metal2", cx(column), y, track, y, 0.4)
    stack(track, y, "Metal2", "Metal3")
    wire("Metal3", track, y, track, bus_y[net], 0.4)
    stack(track, bus_y[net], "Metal2", "Metal3")
    taps[net].append(track)

# tap switches: nmos beside a ptap, pmos in one n-well with its ntap
gate_y = {"g32h": y_dev + 3.2, "g32hb": y_dev + 4.6}
switches = [
    (nmos, 26.0, "t1p", "vgp", "g32h"), (nmos, 30.0, "t2p", "vgp", "g32hb"),
    (nmos, 34.0, "t1n", "vgn", "g32h"), (nmos, 38.0, "t2n", "vgn", "g32hb"),
    (pmos, 47.0, "t1p", "vgp", "g32hb"), (pmos, 51.0, "t2p", "vgp", "g32h"),
    (pmos, 55.0, "t1n", "vgn", "g32hb"), (pmos, 59.0, "t2n", "vgn", "g32h"),
]
for device, x, source, drain, gate in switches:
    place(device, x, y_dev)
    is_n = device is nmos
    gate_x = x + (0.565 if is_n else 0.54)
    gate_w = 0.45 if is_n else 0.4
    drain_x = x + (0.98 if is_n else 0.93)
    for net, sx in ((source, x + 0.15), (drain, drain_x)):
        rect("Metal1", sx - 0.08, y_dev - 1.0, sx + 0.08, y_dev + 0.5)
        stack(sx, y_dev - 0.8, "Metal1", "Metal2")
        drop(net, sx, y_dev - 0.8)
    rect("GatPoly", gate_x - gate_w / 2, y_dev + 1.1, gate_x + gate_w / 2, y_dev + 1.8)
    rect("Cont", gate_x - 0.08, y_dev + 1.37, gate_x + 0.08, y_dev + 1.53)
    rect("Metal1", gate_x - 0.18, y_dev + 1.27, gate_x + 0.18, y_dev + 1.63)
    stack(gate_x, y_dev + 1.45, "Metal1", "Metal3")
    wire("Metal3", gate_x, y_dev + 1.45, gate_x, gate_y[gate], 0.36)
    stack(gate_x, gate_y[gate], "Metal2", "Metal3")
    taps[gate].append(gate_x)

place(ptap, 22.0, y_dev - 1.0)
wire("Metal1", LEFT_RAIL[0], y_dev + 0.5, 22.5, y_dev + 0.5, 0.6)
rect("NWell", 45.6, y_dev - 1.4, 65.0, y_dev + 2.4)
place(ntap, 62.6, y_dev - 1.0)
pin("Metal1", 63.0, y_dev + 0.5, "avdd")

# lead capacitors: bottom plate by a metal5 tab, top plate by a topmetal1 strip to its own metal5 pad
caps = [(cap_a, CAP_A, "t1p", "t2p"), (cap_b, CAP_B, "t2p", "midp"), (cap_b, CAP_B, "midp", "outn"),
        (cap_a, CAP_A, "t1n", "t2n"), (cap_b, CAP_B, "t2n", "midn"), (cap_b, CAP_B, "midn", "outp")]
cap_x = 70.0
cap_y = y_dev + 1.0
for cell, side, upper, lower in caps:
    place(cell, cap_x, cap_y)
    rect("Metal5", cap_x - 0.6, cap_y - 3.0, cap_x + 1.4, cap_y)
    stack(cap_x + 0.4, cap_y - 2.4, "Metal2", "Metal5")
    drop(lower, cap_x + 0.4, cap_y - 2.4)
    # the kit insets the top plate by a size-dependent margin, so the strip starts from its drawn edge
    plate = cell.dbbox_per_layer(index["TopMetal1"])
    strip = cap_x + plate.right - 1.0
    rect("TopMetal1", strip - 1.0, cap_y - 4.2, strip + 1.0, cap_y + plate.bottom + 0.5)
    rect("Metal5", strip - 0.6, cap_y - 4.0, strip + 0.6, cap_y - 2.8)
    rect("TopVia1", strip - 0.21, cap_y - 3.61, strip + 0.21, cap_y - 3.19)
    stack(strip, cap_y - 3.4, "Metal2", "Metal5")
    drop(upper, strip, cap_y - 3.4)
    cap_x += side + 4.0

for net, xs in taps.items():
    y = gate_y[net] if net in gate_y else bus_y[net]
    wire("Metal2", min(xs), y, max(xs), y, 0.6)
for net in ("vgp", "vgn", "g32h", "g32hb"):
    y = gate_y[net] if net in gate_y else bus_y[net]
    pin("Metal2", min(taps[net]), y, net)

GDS.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(GDS))

print(f"wrote {GDS}")

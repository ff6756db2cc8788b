#!/usr/bin/env python3
# Draws the op-amp (cell opamp) into build/gds/opamp.gds.
# Run from the project root: klayout -zz -r layout/opamp.py
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "opamp.gds"

# cmfb pair, each device (um, fingers); the row keeps room for w=24u ng=2
CF_W = 12.0
CF_NG = 1
CF_ROOM_NG = 2

PITCH = 0.8
TRACK = 0.3
PAD = 0.4
GAP = 1.0
BAR = 0.8
TIE = 0.8
NTIE = 1.0
STRAP = 2.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "EXTBlock": (111, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# schematic devices: type, w, l, ng, drain, gate, source
DEVICES = {
    "XMpb0": ("p", 20, 4, 2, "ibias", "ibias", "avdd"),
    "XMpb1": ("p", 20, 4, 2, "nbn", "ibias", "avdd"),
    "XMnb1": ("n", 20, 4, 2, "nbn", "nbn", "avss"),
    "XMpb2": ("p", 20, 4, 2, "vbnc", "ibias", "avdd"),
    "XMnb2": ("n", 1, 3, 1, "vbnc", "vbnc", "avss"),
    "XMnb3": ("n", 20, 4, 2, "vbpc", "nbn", "avss"),
    "XMpb3": ("p", 2, 2, 1, "vbpc", "vbpc", "avdd"),
    "XMpb4": ("p", 36, 4, 2, "vbnab", "ibias", "avdd"),
    "XMnab2": ("n", 4, 0.5, 1, "vbnab", "vbnab", "nd1"),
    "XMnab1": ("n", 2, 0.5, 1, "nd1", "nd1", "avss"),
    "XMnb4": ("n", 36, 4, 2, "vbpab", "nbn", "avss"),
    "XMpab2": ("p", 10, 0.5, 1, "vbpab", "vbpab", "pd1"),
    "XMpab1": ("p", 6, 0.5, 1, "pd1", "pd1", "avdd"),
    "XMin1": ("n", 80, 2, 4, "foldp", "inp", "tail"),
    "XMin2": ("n", 80, 2, 4, "foldn", "inn", "tail"),
    "XMtail": ("n", 200, 4, 20, "tail", "nbn", "avss"),
    "XMtopp": ("p", 170, 4, 17, "foldp", "ibias", "avdd"),
    "XMcasp": ("p", 40, 0.5, 2, "ap", "vbpc", "foldp"),
    "XMabnp": ("n", 4, 0.5, 1, "ap", "vbnab", "bp"),
    "XMabpp": ("p", 10, 0.5, 1, "bp", "vbpab", "ap"),
    "XMcanp": ("n", 20, 0.5, 2, "bp", "vbnc", "yp"),
    "XMsinkp": ("n", 60, 4, 6, "yp", "nbn", "avss"),
    "XMcmp": ("n", 10, 4, 1, "yp", "vcmfb", "avss"),
    "XMtopn": ("p", 170, 4, 17, "foldn", "ibias", "avdd"),
    "XMcasn": ("p", 40, 0.5, 2, "an", "vbpc", "foldn"),
    "XMabnn": ("n", 4, 0.5, 1, "an", "vbnab", "bn"),
    "XMabpn": ("p", 10, 0.5, 1, "bn", "vbpab", "an"),
    "XMcann": ("n", 20, 0.5, 2, "bn", "vbnc", "yn"),
    "XMsinkn": ("n", 60, 4, 6, "yn", "nbn", "avss"),
    "XMcmn": ("n", 10, 4, 1, "yn", "vcmfb", "avss"),
    "XMoutpp": ("p", 30, 0.5, 2, "outp", "ap", "avdd"),
    "XMoutpn": ("n", 10, 0.5, 1, "outp", "bp", "avss"),
    "XMoutnp": ("p", 30, 0.5, 2, "outn", "an", "avdd"),
    "XMoutnn": ("n", 10, 0.5, 1, "outn", "bn", "avss"),
    "XMcft": ("p", 40, 4, 4, "cmt", "ibias", "avdd"),
    "XMcf1": ("p", CF_W, 1, CF_NG, "vcmfb", "vcms", "cmt"),
    "XMcf2": ("p", CF_W, 1, CF_NG, "cfd2", "vocm", "cmt"),
    "XMcfd1": ("n", 20, 4, 2, "vcmfb", "vcmfb", "avss"),
    "XMcfd2": ("n", 20, 4, 2, "cfd2", "cfd2", "avss"),
    "XMdvp": ("p", 24, 0.5, 2, "divhigh", "pdh", "avdd"),
    "XMdvn": ("n", 6, 0.5, 2, "divlow", "pdhb", "avss"),
    "XMoffap": ("p", 1, 0.5, 1, "ap", "pdhb", "avdd"),
    "XMoffan": ("p", 1, 0.5, 1, "an", "pdhb", "avdd"),
    "XMoffbp": ("n", 1, 0.5, 1, "bp", "pdh", "avss"),
    "XMoffbn": ("n", 1, 0.5, 1, "bn", "pdh", "avss"),
    "XMoffnab": ("n", 2, 0.5, 2, "vbnab", "pdh", "avss"),
    "XMoffpab": ("p", 2, 0.5, 2, "vbpab", "pdhb", "avdd"),
    "dummy": ("n", 20, 2, 1, "avss", "avss", "avss"),
}

# resistors: w, l, bends, ends; capacitors: side, top plate, bottom plate
RESISTORS = {
    "XRzap": (1, 5, 0, "zap", "ap"), "XRzbp": (1, 5, 0, "zbp", "bp"),
    "XRzan": (1, 5, 0, "zan", "an"), "XRzbn": (1, 5, 0, "zbn", "bn"),
    "XRsp": (1, 192, 9, "sensep", "vcms"), "XRsn": (1, 192, 9, "sensen", "vcms"),
    "XRdt": (1, 400, 19, "divhigh", "vocm"), "XRdb": (1, 400, 19, "vocm", "divlow"),
}
CAPACITORS = {
    "XCcap": (22, "outp", "zap"), "XCcbp": (22, "outp", "zbp"),
    "XCcan": (22, "outn", "zan"), "XCcbn": (22, "outn", "zbn"),
    "XCsp": (12, "sensep", "vcms"), "XCsn": (12, "sensen", "vcms"), "XCdv": (20, "vocm", "avss"),
}

# Magic measures a bent rppd along its centre line, so each bend adds 2 w plus the poly space
# to the length, and the stripes are shortened to keep the schematic's l.
POLY_SPACE = 0.18


def cf_group():
    if CF_NG == 1:
        return [("XMcf1", 1), ("XMcf2", 1)]
    return [("XMcf1", 1), ("XMcf2", 1), ("XMcf2", 1), ("XMcf1", 1)] * (CF_NG // 2)


# device rows, bottom to top, as (device, fingers in this unit)
ROWS = [
    ("n", [("XMnab2", 1), ("XMnab1", 1), ("XMnb4", 2), ("XMnb1", 2), ("XMtail", 10), ("XMtail", 10),
           ("XMnb3", 2), ("XMnb2", 1)]),
    ("n", [("dummy", 1), ("XMin1", 2), ("XMin2", 2), ("XMin2", 2), ("XMin1", 2), ("dummy", 1)]),
    ("n", [("XMoutpn", 1), ("XMcfd1", 1), ("XMcfd2", 1), ("XMsinkp", 3), ("XMsinkn", 3), ("XMcmp", 1),
           ("XMcmn", 1), ("XMsinkn", 3), ("XMsinkp", 3), ("XMcfd2", 1), ("XMcfd1", 1), ("XMoutnn", 1)]),
    ("n", [("XMoffnab", 1), ("XMoffbp", 1), ("XMabnp", 1), ("XMcanp", 1), ("XMcann", 1), ("XMdvn", 2),
           ("XMcann", 1), ("XMcanp", 1), ("XMabnn", 1), ("XMoffbn", 1), ("XMoffnab", 1)]),
    ("p", [("XMoffpab", 1), ("XMpab2", 1), ("XMoffap", 1), ("XMoutpp", 2), ("XMabpp", 1), ("XMcasp", 1),
           ("XMcasn", 1), ("XMdvp", 1), ("XMpb3", 1), ("XMdvp", 1), ("XMcasn", 1), ("XMcasp", 1), ("XMabpn", 1),
           ("XMoutnp", 2), ("XMoffan", 1), ("XMpab1", 1), ("XMoffpab", 1)]),
    ("p", [("XMtopp", 8), ("XMtopn", 8), ("XMpb0", 2), ("XMpb2", 2), ("XMcft", 2), ("XMtopp", 1), "cf",
           ("XMtopn", 1), ("XMcft", 2), ("XMpb4", 2), ("XMpb1", 2), ("XMtopn", 8), ("XMtopp", 8)]),
]
GUARDED_ROW = 1
BOTTOM = ["XCsp", "XRsp", "XRdt", "XCdv", "XRdb", "XRsn", "XCsn"]
TOP = ["XCcap", "XRzap", "XRzbp", "XCcbp", "XCcbn", "XRzbn", "XRzan", "XCcan"]

TWINS = {}
for p_net, n_net in (("foldp", "foldn"), ("ap", "an"), ("bp", "bn"), ("yp", "yn"), ("outp", "outn"),
                     ("zap", "zan"), ("zbp", "zbn"), ("inp", "inn"), ("sensep", "sensen")):
    TWINS[p_net], TWINS[n_net] = n_net, p_net
LEFT_NETS = ["outp", "ap", "bp", "foldp", "yp", "zap", "zbp", "inp", "tail", "nbn", "vbnc",
             "vbnab", "nd1", "vcms", "vocm", "divlow"]

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("opamp")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pin_index = {name: layout.layer(*spec) for name, spec in PIN_LAYERS.items()}
text_index = {name: layout.layer(*spec) for name, spec in TEXT_LAYERS.items()}


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(layer, x1, y1, x2, y2, width):
    half = width / 2
    rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def stack(x, y, lower, upper):
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        rect(METALS[level], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    for level in range(first, last):
        rect(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pin(layer, x, y, name):
    top.shapes(pin_index[layer]).insert(db.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15))
    top.shapes(pin_index[layer]).insert(db.DText(name, db.DTrans(x, y)))
    # the kit's own LVS deck reads port names from the text purpose only
    top.shapes(text_index[layer]).insert(db.DText(name, db.DTrans(x, y)))


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def boxes(cell, layer):
    return sorted((shape.dbox for shape in cell.each_shape(index[layer])), key=lambda box: box.left)


# kit cells, one variant each
cells = {}


def kit(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def mos(device, fingers):
    kind, w, l, ng, *_ = DEVICES[device]
    return kit("nmosHV" if kind == "n" else "pmosHV", w=f"{w / ng * fingers:g}u", l=f"{l:g}u", ng=fingers)


def stripe(w, l, bends):
    return round((l - bends * (2 * w + POLY_SPACE)) / (bends + 1) / 0.005) * 0.005


def resistor(name):
    w, l, bends, *_ = RESISTORS[name]
    return kit("rppd", w=f"{w:g}u", l=f"{stripe(w, l, bends):g}u", b=bends)


def capacitor(name):
    side = CAPACITORS[name][0]
    return kit("cmim", w=f"{side:g}u", l=f"{side:g}u")


def units(row):
    for item in row:
        yield from (cf_group() if item == "cf" else [item])


# every unit adds up to its schematic device
drawn = {}
for _, row in ROWS:
    for device, fingers in units(row):
        drawn[device] = drawn.get(device, 0) + fingers
assert all(drawn[name] == spec[3] for name, spec in DEVICES.items() if name != "dummy"), drawn


def width_of(row, room=False):
    total = 0.0
    for item in row:
        if item == "cf" and room:
            finger = mos("XMcf1", 1).dbbox_per_layer(index["Activ"]).width()
            item_width = CF_ROOM_NG * 2 * (finger + GAP) - GAP
        elif item == "cf":
            item_width = sum(mos(d, f).dbbox_per_layer(index["Activ"]).width() for d, f in cf_group())
            item_width += (len(cf_group()) - 1) * GAP
        else:
            item_width = mos(*item).dbbox_per_layer(index["Activ"]).width()
        total += item_width + GAP
    return total - GAP


def height_of(row):
    return max(mos(d, f).dbbox_per_layer(index["Activ"]).height() for d, f in units(row))


def nets_of(row):
    sd, gates = [], []
    for device, _ in units(row):
        _, _, _, _, drain, gate, source = DEVICES[device]
        for net in (source, drain):
            if net not in sd:
                sd.append(net)
        if gate not in gates:
            gates.append(gate)
    return sd, gates


# tracks: horizontal metal2, one per net and channel, joined by metal3 trunks at the sides
taps = {}
track_y = {}


def tap(channel, net, x):
    stack(x, track_y[channel, net], "Metal1", "Metal2")
    taps.setdefault((channel, net), []).append(x)


def tap_high(channel, net, x, layer):
    stack(x, track_y[channel, net], "Metal2", layer)
    taps.setdefault((channel, net), []).append(x)


def channel(name, nets, y0):
    for k, net in enumerate(nets):
        track_y[name, net] = y0 + PAD / 2 + 0.1 + k * PITCH
    return y0 + len(nets) * PITCH + 0.2


def passive_width(names):
    widths = [capacitor(n).dbbox().width() if n in CAPACITORS else resistor(n).dbbox().width() for n in names]
    return sum(widths) + GAP * (len(names) - 1)


half = max([width_of(row, room=True) for _, row in ROWS] + [passive_width(BOTTOM), passive_width(TOP)]) / 2 + 2.0

# bottom channel and passives
bottom_nets = ["sensep", "vcms", "divhigh", "vocm", "avss", "divlow", "sensen"]
y = channel("bottom", bottom_nets, 0.0)
y_passive = y + 3.0


def passives(names, y_base, chan):
    widths = [capacitor(n).dbbox().width() if n in CAPACITORS else resistor(n).dbbox().width() for n in names]
    x = -(sum(widths) + GAP * (len(names) - 1)) / 2
    top_y = y_base
    for name, item_width in zip(names, widths):
        if name in RESISTORS:
            cell = resistor(name)
            left = x - cell.dbbox().left
            place(cell, left, y_base)
            body = cell.dbbox()
            rect("EXTBlock", left + body.left, y_base + body.bottom, left + body.right, y_base + body.top)
            heads = sorted(boxes(cell, "Metal1"), key=lambda box: (box.bottom, box.left))
            for head, net in zip(heads, RESISTORS[name][3:]):
                hx, hy = left + head.center().x, y_base + head.center().y
                if hy > y_base:
                    stack(hx, hy, "Metal1", "Metal3")
                    wire("Metal3", hx, track_y[chan, net], hx, hy, 0.3)
                    tap_high(chan, net, hx, "Metal3")
                else:
                    wire("Metal1", hx, track_y[chan, net], hx, hy, 0.3)
                    tap(chan, net, hx)
            top_y = max(top_y, y_base + body.top)
        else:
            cell = capacitor(name)
            left = x + 0.6
            place(cell, left, y_base)
            side, upper, lower = CAPACITORS[name]
            # bottom plate by a metal5 tab, top plate by a topmetal1 strip to its own metal5 pad
            tab_x = left + 1.0
            rect("Metal5", tab_x - 0.5, track_y[chan, lower], tab_x + 0.5, y_base - 0.3)
            tap_high(chan, lower, tab_x, "Metal5")
            plate = cell.dbbox_per_layer(index["TopMetal1"])
            strip = left + plate.right - 1.0
            ty = track_y[chan, upper]
            rect("TopMetal1", strip - 1.0, ty - 0.8, strip + 1.0, y_base + plate.bottom + 0.5)
            rect("Metal5", strip - 0.6, ty - 0.6, strip + 0.6, ty + 0.6)
            rect("TopVia1", strip - 0.21, ty - 0.21, strip + 0.21, ty + 0.21)
            tap_high(chan, upper, strip, "Metal5")
            top_y = max(top_y, y_base + side + 0.6)
        x += item_width + GAP
    return top_y


y = passives(BOTTOM, y_passive, "bottom")

# device rows with their tie rows
ties = []
rows_y = []
y_well = None
for number, (kind, row) in enumerate(ROWS):
    if kind == "p" and y_well is None:
        ties.append(("ptap", y + 1.0))
        y += 1.0 + TIE + 3.0
        y_well = y - 0.5
    y += 1.0
    if number == 0:
        y_tgo = y - 0.6
    ties.append(("ptap" if kind == "n" else "ntap", y))
    y += (TIE if kind == "n" else NTIE) + 0.6
    sd, gates = nets_of(row)
    row_bottom = y
    row_top = max(row_bottom + height_of(row), channel(("sd", number), sd, row_bottom))
    channel(("gate", number), gates, row_top + BAR + 0.2)
    rows_y.append((row_bottom, row_top))
    y = row_top + BAR + 0.4 + len(gates) * PITCH + 0.6
ties.append(("ntap", y))
y_well_top = y + NTIE + 1.0
y_tgo_top = y_well_top + 0.5
y = y_tgo_top + 1.0


def draw_unit(number, device, fingers, x):
    *_, drain, gate, source = DEVICES[device]
    cell = mos(device, fingers)
    activ = cell.dbbox_per_layer(index["Activ"])
    row_bottom, row_top = rows_y[number]
    dx, dy = x - activ.left, row_top - activ.top
    place(cell, dx, dy)
    strips = [box for box in boxes(cell, "Metal1") if box.height() > 0.5]
    for k, box in enumerate(strips):
        net = source if k % 2 == 0 else drain
        cx = dx + box.center().x
        if dy + box.bottom > row_bottom:
            rect("Metal1", dx + box.left, row_bottom, dx + box.right, dy + box.bottom)
        tap(("sd", number), net, cx)
    fingers_poly = [box for box in boxes(cell, "GatPoly") if box.height() > 0.5]
    first, last = dx + fingers_poly[0].left, dx + fingers_poly[-1].right
    for box in fingers_poly:
        rect("GatPoly", dx + box.left, row_top, dx + box.right, row_top + BAR)
        mid = dx + box.center().x
        rect("Cont", mid - 0.08, row_top + 0.47, mid + 0.08, row_top + 0.63)
    rect("GatPoly", first, row_top + 0.3, last, row_top + BAR)
    rect("Metal1", first, row_top + 0.37, last, row_top + 0.73)
    gx = (first + last) / 2
    wire("Metal1", gx, row_top + 0.55, gx, track_y[("gate", number), gate], 0.3)
    tap(("gate", number), gate, gx)
    return activ.width()


extent = {}
for number, (kind, row) in enumerate(ROWS):
    x = -width_of(row) / 2
    for item in row:
        for device, fingers in (cf_group() if item == "cf" else [item]):
            start = x
            x += draw_unit(number, device, fingers, x) + GAP
            extent.setdefault(number, [start, x])[1] = x - GAP

# guard ring of the input pair: both tie rows joined by ptap columns
ring_low = ties[GUARDED_ROW][1]
ring_high = ties[GUARDED_ROW + 1][1]
left, right = extent[GUARDED_ROW]
for column in (left - 2.0 - TIE, right + 2.0):
    place(kit("ptap1", w=f"{TIE:g}u", l=f"{ring_high - ring_low - TIE:.3f}u"), column, ring_low + TIE)
    rect("Metal1", column + 0.1, ring_low + 0.1, column + TIE - 0.1, ring_high + TIE - 0.1)

# passives above the output stage
chan_top = [net for name in TOP for net in (RESISTORS[name][3:] if name in RESISTORS else CAPACITORS[name][1:])]
chan_top = list(dict.fromkeys(chan_top))
y = channel("top", chan_top, y + 0.5)
y_cell_top = passives(TOP, y + 3.0, "top") + 1.0

# trunks: each p-side net and its n-side twin at the same distance from the axis
channels_of = {}
for (chan, net) in taps:
    channels_of.setdefault(net, []).append(chan)
trunk_nets = [net for net in sorted(channels_of, key=lambda n: min(track_y[c, n] for c in channels_of[n]))
              if net not in ("avss", "avdd") and len(channels_of[net]) > 1]
trunk_x = {}
depth = {-1: 0, 1: 0}
for net in trunk_nets:
    if net in trunk_x:
        continue
    side = -1 if net in LEFT_NETS else 1
    twin = TWINS.get(net)
    if twin in trunk_nets:
        depth[-1] = depth[1] = max(depth.values()) + 1
        trunk_x[net] = side * (half + PITCH * (depth[side] - 1))
        trunk_x[twin] = -trunk_x[net]
    else:
        depth[side] += 1
        trunk_x[net] = side * (half + PITCH * (depth[side] - 1))
strap_left = -(half + PITCH * max(depth.values()) + 1.5 + STRAP / 2)
strap_right = -strap_left
strap_x = {"avss": strap_left, "avdd": strap_right}

# tie rows between device rows: ptap to avss on the left, ntap in the well to avdd on the right
for kind, ty in ties:
    if kind == "ptap":
        length = strap_right - STRAP / 2 - 1.0 - (strap_left + STRAP / 2)
        place(kit("ptap1", w=f"{length:.3f}u", l=f"{TIE:g}u"), strap_left + STRAP / 2 - 0.3, ty)
        rect("Metal1", strap_left, ty + 0.1, strap_left + STRAP / 2 + 0.5, ty + TIE - 0.1)
    else:
        length = strap_right - STRAP / 2 - (strap_left + STRAP / 2 + 1.0)
        place(kit("ntap1", w=f"{length:.3f}u", l=f"{NTIE:g}u"), strap_left + STRAP / 2 + 1.0, ty)
        rect("Metal1", strap_right - STRAP / 2 - 0.5, ty + 0.03, strap_right, ty + NTIE - 0.03)
rect("NWell", strap_left - STRAP, y_well, strap_right + STRAP, y_well_top)
rect("ThickGateOx", strap_left - 2.0, y_tgo, strap_right + 2.0, y_tgo_top)

# power straps on metal1, full height
rect("Metal1", strap_left - STRAP / 2, -0.5, strap_left + STRAP / 2, y_cell_top)
rect("Metal1", strap_right - STRAP / 2, -0.5, strap_right + STRAP / 2, y_cell_top)

# tracks
for (chan, net), xs in taps.items():
    ty = track_y[chan, net]
    ends = list(xs)
    if net in strap_x:
        ends.append(strap_x[net])
        stack(strap_x[net], ty, "Metal1", "Metal2")
    elif net in trunk_x:
        ends.append(trunk_x[net])
        stack(trunk_x[net], ty, "Metal2", "Metal3")
    wire("Metal2", min(ends), ty, max(ends), ty, TRACK)
for net, x in trunk_x.items():
    ys = [track_y[chan, net] for chan in channels_of[net]]
    wire("Metal3", x, min(ys), x, max(ys), TRACK)

# ports
for net in ("inp", "inn", "outp", "outn", "sensep", "sensen", "ibias", "pdh", "pdhb"):
    if net in trunk_x:
        ys = [track_y[chan, net] for chan in channels_of[net]]
        pin("Metal3", trunk_x[net], (min(ys) + max(ys)) / 2, net)
    else:
        chan = channels_of[net][0]
        pin("Metal2", min(taps[chan, net]), track_y[chan, net], net)
pin("Metal1", strap_left, y_cell_top - 2.0, "avss")
pin("Metal1", strap_right, y_cell_top - 2.0, "avdd")

GDS.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(GDS))
box = top.dbbox()
print(f"wrote {GDS}, {box.width():.1f} x {box.height():.1f} um")

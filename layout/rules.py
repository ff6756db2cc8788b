#!/usr/bin/env python3
"""Substrate tie reach of N+ and wide-metal spacing on drawn SG13G2 layout, checked more strictly than the kit deck."""
import math
import pathlib
import sys

import klayout.db as db

# drawing layers as in the layer properties of the SG13G2 KLayout technology
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0

# layers, width and parallel run to exceed, least space (um)
WIDE_RULES = {
    "metal1_wide_space_violations": (["Metal1"], 0.3, 1.0, 0.22),
    "metal2to5_wide_space_violations": (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    "wide10_space_violations": (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    "topmetal2_wide_space_violations": (["TopMetal2"], 5.0, 50.0, 5.0),
}


class RuleError(Exception):
    pass


def read_top(path):
    path = pathlib.Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise RuleError(f"{path}: no layout file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable layout ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def units(layout, value):
    count = value / layout.dbu
    if abs(count - round(count)) > 1e-6:
        raise RuleError(f"{value} um is off the {layout.dbu} um database grid")
    return round(count)


def flat(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def tie_reach(layout, top):
    activ, psd, nwell = (flat(layout, top, name) for name in ("Activ", "pSD", "NWell"))
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell

    # grow the ties by a circle inscribed in the 20 um radius, so no corner is credited beyond reach
    radius = units(layout, TIE_REACH)
    steps = 256
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / steps)),
                                  round(radius * math.sin(2 * math.pi * k / steps))) for k in range(steps)])
    leftover = (nplus - ties.minkowski_sum(circle)).merged()
    return leftover.count(), leftover.area() * layout.dbu ** 2


def longest_on(edge, region):
    return max((part.length() for part in (db.Edges(edge) & region).merged().each()), default=0)


def wide_space(layout, metal, width, run, space):
    half = units(layout, width / 2)
    run = units(layout, run)
    wide = metal.sized(-half).sized(half)

    # the kit deck checks metal against its own wide part, and the shared edges then shield
    # two wide lines from each other, so take every gap once and keep those with a long wide run
    gaps = metal.space_check(units(layout, space), False, db.Metrics.Projection, None, run + 1, None)
    return sum(1 for gap in gaps.each()
               if max(longest_on(gap.first, wide), longest_on(gap.second, wide)) > run)


def measure(path):
    layout, top = read_top(path)
    figures = {}
    figures["lub_violations"], figures["lub_leftover_um2"] = tie_reach(layout, top)
    for figure, (names, width, run, space) in WIDE_RULES.items():
        figures[figure] = sum(wide_space(layout, flat(layout, top, name), width, run, space) for name in names)
    return figures


def number(value):
    return str(value) if isinstance(value, int) else f"{value:.3f}"


def main(argv):
    if len(argv) < 2:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2
    totals = {}
    try:
        for path in argv[1:]:
            figures = measure(path)
            for figure, value in figures.items():
                print(f"{path}: {figure} = {number(value)}", file=sys.stderr)
                totals[figure] = totals.get(figure, 0) + value
    except (RuleError, RuntimeError) as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for figure, value in totals.items():
        print(f"{figure} = {number(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

import os
import pathlib
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "layout/rules.py"
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

# written out again here, so a wrong number in the script is not copied into its own inputs
LAYER = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

FIGURES = ["lub_violations", "lub_leftover_um2", "metal1_wide_space_violations",
           "metal2to5_wide_space_violations", "wide10_space_violations", "topmetal2_wide_space_violations"]


def write_gds(path, shapes, child=None, places=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for name, box in shapes:
        top.shapes(layout.layer(*LAYER[name])).insert(db.DBox(*box))
    if child:
        cell = layout.create_cell("CHILD")
        for name, box in child:
            cell.shapes(layout.layer(*LAYER[name])).insert(db.DBox(*box))
        for x, y in places:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def figures(*paths):
    result = run(*paths)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert sorted(values) == sorted(FIGURES)
    return {name: float(value) for name, value in values.items()}


def measure(tmp_path, shapes, **cells):
    return figures(write_gds(tmp_path / "cell.gds", shapes, **cells))


def only(**expected):
    return {name: expected.get(name, 0) for name in FIGURES}


# layer table against the kit

def test_layers_match_kit():
    lyp = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    assert lyp.is_file(), f"no SG13G2 layer properties at {lyp}"
    kit = {}
    for entry in ElementTree.parse(lyp).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and name.endswith(".drawing") and source:
            layer, datatype = source.split("@")[0].split("/")
            kit[name[:-len(".drawing")]] = (int(layer), int(datatype))
    for name, number in {**LAYER, **rules.LAYERS}.items():
        assert kit[name] == number, name


# clean layout

def test_clean_layout_passes(tmp_path):
    shapes = [
        ("Activ", (0, 0, 10, 2)), ("pSD", (0, 0, 1, 2)),
        ("NWell", (100, 0, 110, 10)), ("Activ", (102, 2, 108, 8)),
        ("NWell", (198, -2, 212, 4)), ("pSD", (199, -1, 211, 3)), ("Activ", (200, 0, 210, 2)),
        ("Metal1", (0, 20, 1, 25)), ("Metal1", (1.22, 20, 1.42, 25)),
        ("Metal3", (0, 20, 1, 25)), ("Metal3", (1.24, 20, 1.44, 25)),
        ("Metal4", (0, 40, 12, 52)), ("Metal4", (12.6, 40, 12.9, 52)),
        ("TopMetal1", (0, 100, 6, 160)), ("TopMetal1", (7, 100, 9, 160)),
        ("TopMetal2", (0, 100, 6, 160)), ("TopMetal2", (11, 100, 13, 160)),
    ]
    assert measure(tmp_path, shapes) == only()


# tie reach of N+

def test_island_25um_from_tie(tmp_path):
    shapes = [("Activ", (0, 0, 2, 2)), ("pSD", (0, 0, 2, 2)), ("Activ", (27, 0, 29, 2))]
    result = measure(tmp_path, shapes)
    assert result == only(lub_violations=1, lub_leftover_um2=pytest.approx(4.0, abs=1e-3))


def test_strip_tied_at_one_end_fails(tmp_path):
    # the kit deck passes this strip because part of it is near the tie
    shapes = [("Activ", (0, 0, 190, 1)), ("pSD", (0, 0, 1, 1))]
    result = measure(tmp_path, shapes)
    assert result == only(lub_violations=1, lub_leftover_um2=pytest.approx(169.0, abs=1e-3))


def test_strip_tied_at_both_ends_passes(tmp_path):
    shapes = [("Activ", (0, 0, 40, 1)), ("pSD", (0, 0, 1, 1)), ("pSD", (39, 0, 40, 1))]
    assert measure(tmp_path, shapes) == only()


@pytest.mark.parametrize("far, count, area", [(21.9, 0, 0.0), (22.1, 1, 0.2)])
def test_reach_is_20um(tmp_path, far, count, area):
    shapes = [("Activ", (0, 0, 2, 2)), ("pSD", (0, 0, 2, 2)), ("Activ", (12, 0, far, 2))]
    result = measure(tmp_path, shapes)
    assert result == only(lub_violations=count, lub_leftover_um2=pytest.approx(area, abs=1e-3))


def test_reach_is_round(tmp_path):
    # the far corner is 14.9 um from the tie on each axis and 21.1 um away on the diagonal,
    # and 1.170 um2 of the island lies beyond a 20 um circle
    shapes = [("Activ", (0, 0, 2, 2)), ("pSD", (0, 0, 2, 2)), ("Activ", (15, 15, 16.9, 16.9))]
    result = measure(tmp_path, shapes)
    assert result == only(lub_violations=1, lub_leftover_um2=pytest.approx(1.170, abs=0.01))


def test_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = [("NWell", (-1, -1, 3, 3)), ("Activ", (0, 0, 2, 2)), ("pSD", (0, 0, 2, 2)), ("Activ", (10, 0, 12, 2))]
    result = measure(tmp_path, shapes)
    assert result == only(lub_violations=1, lub_leftover_um2=pytest.approx(4.0, abs=1e-3))


def test_child_cells_are_flattened(tmp_path):
    tie = [("Activ", (0, 0, 2, 2)), ("pSD", (0, 0, 2, 2))]
    island = [("Activ", (0, 0, 2, 2))]
    result = measure(tmp_path, tie, child=island, places=[(50, 0), (100, 0)])
    assert result == only(lub_violations=2, lub_leftover_um2=pytest.approx(8.0, abs=1e-3))


# wide-metal spacing

SPACING = [
    ("metal1_wide_space_violations", "Metal1", 0.3, 1.0, 0.22, 0.2),
    ("metal2to5_wide_space_violations", "Metal2", 0.39, 1.0, 0.24, 0.2),
    ("metal2to5_wide_space_violations", "Metal3", 0.39, 1.0, 0.24, 0.2),
    ("metal2to5_wide_space_violations", "Metal4", 0.39, 1.0, 0.24, 0.2),
    ("metal2to5_wide_space_violations", "Metal5", 0.39, 1.0, 0.24, 0.2),
    ("wide10_space_violations", "Metal1", 10.0, 10.0, 0.6, 0.2),
    ("wide10_space_violations", "Metal3", 10.0, 10.0, 0.6, 0.2),
    ("wide10_space_violations", "Metal5", 10.0, 10.0, 0.6, 0.2),
    ("topmetal2_wide_space_violations", "TopMetal2", 5.0, 50.0, 5.0, 2.0),
]

# a violation just past every limit, and a near miss exactly at each limit in turn
OFFSETS = {
    "violation": (0.01, 0.01, -0.01, 1),
    "space at limit": (0.01, 0.01, 0.0, 0),
    "width at limit": (0.0, 0.01, -0.01, 0),
    "run at limit": (0.01, 0.0, -0.01, 0),
}


@pytest.mark.parametrize("offsets", OFFSETS.values(), ids=OFFSETS.keys())
@pytest.mark.parametrize("figure, layer, width, run, space, narrow", SPACING,
                         ids=[f"{row[0]}-{row[1]}" for row in SPACING])
def test_wide_space(tmp_path, figure, layer, width, run, space, narrow, offsets):
    more_width, more_run, more_space, count = offsets
    width, run, space = width + more_width, run + more_run, space + more_space
    shapes = [(layer, (0, 0, width, run)), (layer, (width + space, 0, width + space + narrow, run))]
    assert measure(tmp_path, shapes) == only(**{figure: count})


def test_two_wide_lines_count_once(tmp_path):
    # the kit deck misses this pair because each line shields the other
    shapes = [("Metal1", (0, 0, 1, 5)), ("Metal1", (1.2, 0, 2.2, 5))]
    assert measure(tmp_path, shapes) == only(metal1_wide_space_violations=1)


@pytest.mark.parametrize("length, count", [(1.0, 0), (1.01, 1)])
def test_run_counts_only_the_wide_part(tmp_path, length, count):
    # a wide pad on a narrow line, with one straight edge along the neighbor
    shapes = [("Metal1", (0, 0, 0.5, length)), ("Metal1", (0.3, 0, 0.5, 5)), ("Metal1", (0.7, 0, 0.9, 5))]
    assert measure(tmp_path, shapes) == only(metal1_wide_space_violations=count)


def test_files_are_summed(tmp_path):
    first = write_gds(tmp_path / "first.gds", [("Activ", (0, 0, 2, 2)), ("pSD", (0, 0, 2, 2)), ("Activ", (27, 0, 29, 2))])
    second = write_gds(tmp_path / "second.gds", [("Metal1", (0, 0, 1, 5)), ("Metal1", (1.2, 0, 1.4, 5))])
    result = figures(first, second, second)
    assert result == only(lub_violations=1, lub_leftover_um2=pytest.approx(4.0, abs=1e-3),
                          metal1_wide_space_violations=2)


# inputs that cannot be checked

def refused(*paths):
    result = run(*paths)
    assert result.returncode != 0
    assert " = " not in result.stdout
    return result


def test_missing_file_fails(tmp_path):
    refused(tmp_path / "none.gds")


def test_missing_file_among_good_ones_fails(tmp_path):
    good = write_gds(tmp_path / "good.gds", [("Metal1", (0, 0, 1, 5))])
    refused(good, tmp_path / "none.gds")


def test_no_file_given_fails():
    refused()


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    refused(path)


def test_truncated_file_fails(tmp_path):
    path = write_gds(tmp_path / "cut.gds", [("Metal1", (x, 0, x + 1, 5)) for x in range(0, 100, 2)])
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    refused(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    refused(path)


def test_no_top_cell_fails(tmp_path):
    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    refused(path)


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("FIRST", "SECOND"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 5000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    refused(path)


def test_coarse_grid_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.01
    layout.create_cell("TOP").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 500))
    path = tmp_path / "coarse.gds"
    layout.write(str(path))
    refused(path)

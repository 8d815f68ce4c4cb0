# ----------------------------------------------------------------------
# test_rail_band.py   Tests of the rail band check
# ----------------------------------------------------------------------

import os
import re
import sys

import klayout.db as db
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "template"))
import rail_band  # noqa: E402

M2_BANDS = [(-0.57, 0.57), (2.79, 3.93)]
M3_BANDS = [(-0.355, 0.355), (3.005, 3.715)]
BANDS = {"Metal2": M2_BANDS, "Metal3": M3_BANDS, "Via1": M2_BANDS, "Via2": M2_BANDS}
LAYER = {"Metal2": (10, 0), "Metal3": (30, 0), "Via1": (19, 0), "Via2": (29, 0)}
STEP  = 0.005
DBU   = 0.001


def um(value):
    return round(value / DBU)


def make_gds(path, shapes=(), cell_name="demo", width=3.36):
    """A cell with a boundary and rails, plus (layer, x0, y0, x1, y1) boxes."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(cell_name)
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, um(width), um(3.36)))
    metal1 = layout.layer(8, 0)
    cell.shapes(metal1).insert(db.Box(0, um(-0.15), um(width), um(0.15)))
    cell.shapes(metal1).insert(db.Box(0, um(3.21), um(width), um(3.51)))
    for layer, x0, y0, x1, y1 in shapes:
        cell.shapes(layout.layer(*LAYER[layer])).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))
    layout.write(str(path))
    return str(path)


def check(path, cell_name="demo"):
    return rail_band.intrusions(path, cell_name, BANDS)


# ----------------------------------------------------------------------
# Band edges
# ----------------------------------------------------------------------
# A strap running up the cell at x = 1.20 to 1.40, from each band edge
# one grid step into the band or just touching it.

EDGES = [
    ("Metal2", "VSS", 0.57),
    ("Metal2", "VDD", 2.79),
    ("Metal3", "VSS", 0.355),
    ("Metal3", "VDD", 3.005),
]


def strap(layer, rail, edge, into):
    if rail == "VSS":
        return (layer, 1.20, round(edge - into, 3), 1.40, 1.68)
    return (layer, 1.20, 1.68, 1.40, round(edge + into, 3))


@pytest.mark.parametrize("layer, rail, edge", EDGES)
def test_shape_one_step_inside_band_fails(tmp_path, layer, rail, edge):
    shape = strap(layer, rail, edge, STEP)
    found = check(make_gds(tmp_path / "demo.gds", [shape]))
    assert len(found) == 1
    item = found[0]
    assert (item.cell, item.layer, item.rail) == ("demo", layer, rail)
    assert item.box == pytest.approx(shape[1:])
    assert item.depth == pytest.approx(STEP)


@pytest.mark.parametrize("layer, rail, edge", EDGES)
def test_shape_touching_band_passes(tmp_path, layer, rail, edge):
    shape = strap(layer, rail, edge, 0.0)
    assert check(make_gds(tmp_path / "demo.gds", [shape])) == []


def test_metal3_between_the_band_edges_passes(tmp_path):
    # the Metal3 band is the narrower one
    shape = ("Metal3", 1.0, 0.40, 3.0, 0.60)
    assert check(make_gds(tmp_path / "demo.gds", [shape])) == []


def test_shape_across_a_rail_fails_with_whole_overlap(tmp_path):
    shape = ("Metal2", 1.20, -0.10, 1.40, 0.20)
    found = check(make_gds(tmp_path / "demo.gds", [shape]))
    assert [(item.rail, item.depth) for item in found] == [("VSS", pytest.approx(0.30))]


def test_full_height_strap_enters_both_bands(tmp_path):
    shape = ("Metal2", 1.20, 0.275, 1.40, 3.085)
    found = check(make_gds(tmp_path / "demo.gds", [shape]))
    assert sorted(item.rail for item in found) == ["VDD", "VSS"]
    assert all(item.depth == pytest.approx(0.295) for item in found)


# ----------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------

def test_via1_inside_metal2_band_fails(tmp_path):
    via = ("Via1", 1.205, 0.55, 1.395, 0.74)
    found = check(make_gds(tmp_path / "demo.gds", [via]))
    assert [(item.layer, item.depth) for item in found] == [("Via1", pytest.approx(0.02))]


def test_via2_takes_the_wider_metal2_band(tmp_path):
    # outside the Metal3 band, inside the Metal2 band
    via = ("Via2", 1.205, 0.40, 1.395, 0.59)
    found = check(make_gds(tmp_path / "demo.gds", [via]))
    assert [(item.layer, item.rail, item.depth) for item in found] == \
        [("Via2", "VSS", pytest.approx(0.17))]


def test_via2_touching_metal2_band_passes(tmp_path):
    via = ("Via2", 1.205, 0.57, 1.395, 0.76)
    assert check(make_gds(tmp_path / "demo.gds", [via])) == []


# ----------------------------------------------------------------------
# Shapes of any kind
# ----------------------------------------------------------------------

def test_shape_in_a_subcell_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("demo")
    pad = layout.create_cell("pad")
    pad.shapes(layout.layer(10, 0)).insert(db.Box(0, 0, um(0.20), um(0.29)))
    top.insert(db.CellInstArray(pad.cell_index(), db.Trans(um(2.0), um(0.40))))
    path = str(tmp_path / "demo.gds")
    layout.write(path)
    found = check(path)
    assert [(item.layer, item.box) for item in found] == \
        [("Metal2", pytest.approx((2.0, 0.40, 2.20, 0.69)))]


def test_polygon_fails_like_a_box(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("demo")
    points = [(1.0, 0.50), (1.6, 0.50), (1.6, 0.70), (1.2, 0.70), (1.2, 1.5), (1.0, 1.5)]
    polygon = db.Polygon([db.Point(um(x), um(y)) for x, y in points])
    cell.shapes(layout.layer(10, 0)).insert(polygon)
    cell.shapes(layout.layer(30, 0)).insert(db.Box(um(2.0), um(0.30), um(2.2), um(0.50)))
    path = str(tmp_path / "demo.gds")
    layout.write(path)
    found = check(path)
    assert [(item.layer, item.depth) for item in found] == \
        [("Metal2", pytest.approx(0.07)), ("Metal3", pytest.approx(0.055))]


def test_label_inside_band_passes(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("demo")
    cell.shapes(layout.layer(10, 0)).insert(db.Text("VSS", db.Trans(um(1.0), 0)))
    path = str(tmp_path / "demo.gds")
    layout.write(path)
    assert check(path) == []


@pytest.mark.parametrize("order", [(0.005, 0.05), (0.05, 0.005)])
def test_deepest_intrusion_comes_first(tmp_path, order):
    shapes = [("Metal2", 1.0 + 0.48 * k, 0.57 - depth, 1.2 + 0.48 * k, 1.5)
              for k, depth in enumerate(order)]
    found = check(make_gds(tmp_path / "demo.gds", shapes))
    assert [item.depth for item in found] == [pytest.approx(0.05), pytest.approx(0.005)]


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(rail_band.RailBandError, match="no GDS file .*absent.gds"):
        check(str(tmp_path / "absent.gds"))


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "demo.gds"
    path.write_text("not a GDS file\n")
    with pytest.raises(rail_band.RailBandError, match="demo.gds is not a GDS file"):
        check(str(path))


def test_truncated_gds_fails(tmp_path):
    path = make_gds(tmp_path / "demo.gds", [("Metal2", 1.2, 0.6, 1.4, 2.0)])
    with open(path, "rb") as handle:
        start = handle.read(120)
    with open(path, "wb") as handle:
        handle.write(start)
    with pytest.raises(rail_band.RailBandError, match="cannot read GDS file .*demo.gds"):
        check(path)


def test_gds_without_the_cell_fails(tmp_path):
    path = make_gds(tmp_path / "other.gds", cell_name="other")
    with pytest.raises(rail_band.RailBandError, match="other.gds holds no cell demo"):
        check(path)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_line_names_cell_layer_and_box(tmp_path, capsys):
    path = make_gds(tmp_path / "demo.gds", [("Metal3", 0.5, 0.32, 2.5, 0.52)])
    assert rail_band.main([path]) == 1
    output = capsys.readouterr().out
    assert "demo Metal3 (0.500 0.320 2.500 0.520) enters the VSS band" in output
    assert "by 0.035 um" in output


def test_command_line_passes_a_clear_cell(tmp_path, capsys):
    path = make_gds(tmp_path / "demo.gds", [("Metal2", 1.2, 0.57, 1.4, 2.79)])
    assert rail_band.main([path]) == 0
    assert "demo keeps the rail bands clear" in capsys.readouterr().out


def test_command_line_fails_on_missing_gds(tmp_path, capsys):
    path = str(tmp_path / "gone.gds")
    assert rail_band.main([path]) == 1
    assert f"no GDS file {path}" in capsys.readouterr().err


def test_command_line_fails_on_one_bad_file_of_two(tmp_path, capsys):
    good = make_gds(tmp_path / "demo.gds")
    garbled = tmp_path / "other.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbled" * 7)
    assert rail_band.main([good, str(garbled)]) == 1
    captured = capsys.readouterr()
    assert "demo keeps the rail bands clear" in captured.out
    assert str(garbled) in captured.err


# ----------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------

def test_template_bands():
    assert rail_band.template_bands() == BANDS


@pytest.mark.parametrize("text, message", [
    ("    variable m2_rail_bands  {{-0.57 0.57} {2.79}}\n"
     "    variable m3_rail_bands  {{-0.355 0.355} {3.005 3.715}}\n", "template.tcl has a garbled band"),
    ("    variable m2_rail_bands  {{-0.57 0.57}}\n"
     "    variable m3_rail_bands  {{-0.355 0.355} {3.005 3.715}}\n", "gives 1 bands in m2_rail_bands"),
    ("    variable m2_rail_bands  {{-0.57 0.57} {2.79 3.93}}\n", "sets no m3_rail_bands"),
], ids=["garbled_band", "one_band", "no_metal3_bands"])
def test_bad_template_fails(tmp_path, text, message):
    template = tmp_path / "template.tcl"
    template.write_text(text)
    with pytest.raises(rail_band.RailBandError, match=message):
        rail_band.template_bands(str(template))


def test_missing_template_fails(tmp_path):
    with pytest.raises(rail_band.RailBandError, match="nowhere.tcl"):
        rail_band.template_bands(str(tmp_path / "nowhere.tcl"))


# ----------------------------------------------------------------------
# Library cells
# ----------------------------------------------------------------------
# The GDS of every cell of CELLS, as make cells writes it.

def library_cells():
    with open(os.path.join(ROOT, "Makefile"), encoding="utf-8") as handle:
        match = re.search(r"^CELLS\s*:=\s*(.+)$", handle.read(), re.MULTILINE)
    if not match:
        raise RuntimeError("test_rail_band: the Makefile sets no CELLS")
    return match.group(1).split()


@pytest.mark.parametrize("cell", library_cells())
def test_library_cell_keeps_rail_bands_clear(cell):
    path = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    found = rail_band.intrusions(path, cell, rail_band.template_bands())
    assert found == [], "\n".join(rail_band.describe(item) for item in found)

# ----------------------------------------------------------------------
# test_rename_gds.py   Tests of the renaming of design-point GDS files
# ----------------------------------------------------------------------

import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rename_gds  # noqa: E402


def make_gds(path, top="demo", subcell="via", second_top=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 960, 3360))
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 960, 3360))
    cell.shapes(layout.layer(5, 0)).insert(db.Polygon([db.Point(100, 0), db.Point(230, 0), db.Point(230, 900), db.Point(100, 700)]))
    cell.shapes(layout.layer(8, 25)).insert(db.Text("OUT", db.Trans(480, 1680)))
    marked = cell.shapes(layout.layer(8, 2)).insert(db.Box(10, 10, 20, 20))
    marked.set_property("net", "VDD")
    if subcell:
        child = layout.create_cell(subcell)
        child.shapes(layout.layer(6, 0)).insert(db.Box(-80, -80, 80, 80))
        cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Trans.M0, 300, 500)))
        cell.insert(db.CellInstArray(child.cell_index(), db.Trans(600, 500), db.Vector(0, 400), db.Vector(), 3, 1))
    if second_top:
        layout.create_cell("stray").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 10, 10))
    layout.write(str(path))
    return path


def contents(path, names=None):
    """Every cell's shapes, texts, properties and instances, by the cell's old name."""
    layout = db.Layout()
    layout.read(str(path))
    back = {new: old for old, new in (names or {}).items()}
    found = {}
    for cell in layout.each_cell():
        entries = []
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each():
                entries.append((info.layer, info.datatype, str(shape), shape.property("net")))
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index).name
            entries.append(("instance", back.get(child, child), str(instance.cell_inst.trans),
                            instance.cell_inst.na, instance.cell_inst.nb, str(instance.cell_inst.a), str(instance.cell_inst.b)))
        found[back.get(cell.name, cell.name)] = sorted(entries, key=str)
    return layout.dbu, found


def cell_names(path):
    layout = db.Layout()
    layout.read(str(path))
    return sorted(cell.name for cell in layout.each_cell())


# ----------------------------------------------------------------------
# Renaming
# ----------------------------------------------------------------------

def test_top_and_subcells_take_the_new_name(tmp_path):
    source = make_gds(tmp_path / "demo.gds")
    target = tmp_path / "demo__low.gds"
    rename_gds.rename(str(source), str(target), "demo", "demo__low")
    assert cell_names(target) == ["demo__low", "demo__low__via"]


def test_renaming_leaves_everything_else_unchanged(tmp_path):
    source = make_gds(tmp_path / "demo.gds")
    target = tmp_path / "demo__low.gds"
    rename_gds.rename(str(source), str(target), "demo", "demo__low")
    before = contents(source)
    after = contents(target, {"demo": "demo__low", "via": "demo__low__via"})
    assert before == after
    assert sum(len(entries) for entries in before[1].values()) == 8


def test_two_points_of_one_cell_share_no_name(tmp_path):
    first, second = tmp_path / "a.gds", tmp_path / "b.gds"
    rename_gds.rename(str(make_gds(tmp_path / "demo.gds")), str(first), "demo", "demo__low")
    rename_gds.rename(str(make_gds(tmp_path / "demo.gds")), str(second), "demo", "demo__high")
    assert not set(cell_names(first)) & set(cell_names(second))


def test_a_subcell_that_bears_the_new_name_is_prefixed_as_well(tmp_path):
    source = make_gds(tmp_path / "demo.gds", subcell="demo__low")
    target = tmp_path / "out.gds"
    rename_gds.rename(str(source), str(target), "demo", "demo__low")
    assert cell_names(target) == ["demo__low", "demo__low__demo__low"]


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def test_a_missing_file_is_refused_with_its_name(tmp_path):
    with pytest.raises(rename_gds.RenameError, match="no GDS file .*absent.gds"):
        rename_gds.rename(str(tmp_path / "absent.gds"), str(tmp_path / "out.gds"), "demo", "demo__low")


def test_a_garbled_file_is_refused_with_its_name(tmp_path):
    source = tmp_path / "garbled.gds"
    source.write_bytes(b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01")
    with pytest.raises(rename_gds.RenameError, match="cannot read GDS file .*garbled.gds"):
        rename_gds.rename(str(source), str(tmp_path / "out.gds"), "demo", "demo__low")
    assert not (tmp_path / "out.gds").exists()


def test_a_file_without_the_cell_is_refused(tmp_path):
    source = make_gds(tmp_path / "other.gds", top="other")
    with pytest.raises(rename_gds.RenameError, match="has the top cells other, not demo alone"):
        rename_gds.rename(str(source), str(tmp_path / "out.gds"), "demo", "demo__low")


def test_a_second_top_cell_is_refused(tmp_path):
    source = make_gds(tmp_path / "demo.gds", second_top=True)
    with pytest.raises(rename_gds.RenameError, match="has the top cells .*stray.*, not demo alone"):
        rename_gds.rename(str(source), str(tmp_path / "out.gds"), "demo", "demo__low")


def test_the_command_fails_on_bad_input_and_counts_its_files(tmp_path, capsys):
    source = make_gds(tmp_path / "demo.gds")
    assert rename_gds.main(["demo", "demo__low", str(source), str(tmp_path / "a.gds")]) == 0
    assert "1 GDS files written" in capsys.readouterr().out
    assert rename_gds.main(["demo", "demo__low", str(tmp_path / "absent.gds"), str(tmp_path / "b.gds")]) == 1
    assert "absent.gds" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        rename_gds.main(["demo", "demo__low", str(source)])

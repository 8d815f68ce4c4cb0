# ----------------------------------------------------------------------
# test_psd.py   Tests of the pSD step
# ----------------------------------------------------------------------

import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "template"))
import psd  # noqa: E402

BANDS = [(-0.18, 0.18), (1.58, 3.18)]
DBU   = 0.001


def um(value):
    return round(value / DBU)


def make_gds(path, cell_name="demo", width=0.96, magic_psd=((0.14, 1.70, 0.82, 3.06),),
             boundary=True):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(cell_name)
    if boundary:
        cell.shapes(layout.layer(*psd.BOUNDARY)).insert(db.Box(0, 0, um(width), um(3.36)))
    cell.shapes(layout.layer(31, 0)).insert(db.Box(um(-0.1), um(1.57), um(width + 0.1), um(3.75)))
    for x0, y0, x1, y1 in magic_psd:
        cell.shapes(layout.layer(*psd.PSD)).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))
    layout.write(str(path))
    return path


def read_psd(path, cell_name="demo"):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    return db.Region(cell.shapes(layout.layer(*psd.PSD)))


def band_region(width):
    region = db.Region()
    for low, high in BANDS:
        region.insert(db.Box(0, um(low), um(width), um(high)))
    return region


# ----------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------

def test_bands_span_the_boundary(tmp_path):
    source = make_gds(tmp_path / "demo.magic.gds")
    target = tmp_path / "demo.gds"
    psd.add_bands(str(source), str(target), "demo", BANDS)
    result = read_psd(target)
    assert (result ^ band_region(0.96)).is_empty()
    assert result.count() == 2


def test_bands_keep_psd_beyond_them(tmp_path):
    outside = (0.30, 3.18, 0.60, 3.30)
    source = make_gds(tmp_path / "demo.magic.gds", magic_psd=(outside,))
    target = tmp_path / "demo.gds"
    psd.add_bands(str(source), str(target), "demo", BANDS)
    expected = band_region(0.96)
    expected.insert(db.Box(*(um(value) for value in outside)))
    assert (read_psd(target) ^ expected.merged()).is_empty()


def test_bands_take_width_from_boundary_not_wells(tmp_path):
    source = make_gds(tmp_path / "demo.magic.gds", width=1.44)
    target = tmp_path / "demo.gds"
    width = psd.add_bands(str(source), str(target), "demo", BANDS)
    assert width == pytest.approx(1.44)
    assert read_psd(target).bbox() == db.Box(0, um(-0.18), um(1.44), um(3.18))


def test_abutted_cells_leave_no_notch(tmp_path):
    # Magic's pSD 0.15 um short of each edge: a 0.30 um notch, under pSD.b
    short = ((0.15, 1.70, 0.81, 3.06),)
    source = make_gds(tmp_path / "demo.magic.gds", magic_psd=short)
    target = tmp_path / "demo.gds"

    def pair(path):
        layout = db.Layout()
        layout.read(str(path))
        top = layout.create_cell("pair")
        cell = layout.cell("demo").cell_index()
        top.insert(db.CellInstArray(cell, db.Trans(0, 0)))
        top.insert(db.CellInstArray(cell, db.Trans(um(0.96), 0)))
        region = db.Region(top.begin_shapes_rec(layout.layer(*psd.PSD)))
        return region.merged().space_check(um(0.31))

    assert pair(source).count() > 0
    psd.add_bands(str(source), str(target), "demo", BANDS)
    assert pair(target).count() == 0


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    source = tmp_path / "absent.magic.gds"
    target = tmp_path / "absent.gds"
    with pytest.raises(psd.PsdError, match="absent.magic.gds"):
        psd.add_bands(str(source), str(target), "absent", BANDS)
    assert not target.exists()


def test_garbled_gds_fails_and_keeps_target(tmp_path):
    source = tmp_path / "demo.magic.gds"
    source.write_bytes(b"\x00\x06\x00\x02garbled" * 7)
    target = tmp_path / "demo.gds"
    target.write_bytes(b"built before")
    with pytest.raises(psd.PsdError, match="demo.magic.gds"):
        psd.add_bands(str(source), str(target), "demo", BANDS)
    assert target.read_bytes() == b"built before"
    assert not (tmp_path / "demo.gds.tmp").exists()


def test_gds_without_the_cell_fails(tmp_path):
    source = make_gds(tmp_path / "other.magic.gds", cell_name="other")
    with pytest.raises(psd.PsdError, match=r"other.magic.gds holds no cell demo"):
        psd.add_bands(str(source), str(tmp_path / "demo.gds"), "demo", BANDS)


def test_cell_without_boundary_fails(tmp_path):
    source = make_gds(tmp_path / "demo.magic.gds", boundary=False)
    with pytest.raises(psd.PsdError, match="no boundary"):
        psd.add_bands(str(source), str(tmp_path / "demo.gds"), "demo", BANDS)


def test_command_line_fails_on_missing_gds(tmp_path, capsys):
    source = tmp_path / "gone.magic.gds"
    status = psd.main([str(source), str(tmp_path / "gone.gds")])
    assert status == 1
    assert str(source) in capsys.readouterr().err


# ----------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------

def test_template_bands():
    assert psd.template_bands() == BANDS


def test_garbled_template_band_fails(tmp_path):
    template = tmp_path / "template.tcl"
    template.write_text("namespace eval ::template {\n    variable psd_bands {{-0.18 0.18} {1.58}}\n}\n")
    with pytest.raises(psd.PsdError, match="template.tcl"):
        psd.template_bands(str(template))


def test_template_without_bands_fails(tmp_path):
    template = tmp_path / "template.tcl"
    template.write_text("namespace eval ::template {}\n")
    with pytest.raises(psd.PsdError, match="sets no psd_bands"):
        psd.template_bands(str(template))


def test_missing_template_fails(tmp_path):
    with pytest.raises(psd.PsdError, match="nowhere.tcl"):
        psd.template_bands(str(tmp_path / "nowhere.tcl"))

# ----------------------------------------------------------------------
# test_merge.py   Bad input to the block's GDS merge
# ----------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "block"))
import merge  # noqa: E402

DEF_TEXT = """VERSION 5.8 ;
DESIGN fabiser_block ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 2 ;
    - a_lo fabiser_celem_1 + PLACED ( 1920 3360 ) N ;
    - b_lo fabiser_other_1 + PLACED ( 1920 6720 ) FS ;
END COMPONENTS
END DESIGN
"""

LEF_TEXT = """MACRO fabiser_celem_1
  CLASS CORE ;
  SIZE 3.360 BY 3.360 ;
END fabiser_celem_1
"""


def write(path, text):
    path.write_text(text)
    return str(path)


def test_masters_of_a_def(tmp_path):
    path = write(tmp_path / "block.def", DEF_TEXT)
    assert merge.def_masters(path) == {"fabiser_celem_1", "fabiser_other_1"}


def test_garbled_component_fails(tmp_path):
    path = write(tmp_path / "block.def", DEF_TEXT.replace("- a_lo fabiser_celem_1 + PLACED ( 1920 3360 ) N ;", "- a_lo"))
    with pytest.raises(merge.MergeError, match="block.def"):
        merge.def_masters(path)


def test_cut_def_fails(tmp_path):
    path = write(tmp_path / "block.def", DEF_TEXT.split("END COMPONENTS")[0])
    with pytest.raises(merge.MergeError, match="no END COMPONENTS"):
        merge.def_masters(path)


def test_missing_def_names_the_file(tmp_path):
    missing = str(tmp_path / "absent.def")
    lef = write(tmp_path / "cell.lef", LEF_TEXT)
    with pytest.raises(merge.MergeError, match="absent.def"):
        merge.merge(missing, [lef], [lef], lef, lef, "fabiser_block", str(tmp_path / "out.gds"))


def test_macro_without_lef_fails(tmp_path):
    path = write(tmp_path / "block.def", DEF_TEXT)
    lef = write(tmp_path / "cell.lef", LEF_TEXT)
    out = tmp_path / "out.gds"
    with pytest.raises(merge.MergeError, match="fabiser_other_1"):
        merge.merge(path, [lef], [lef], lef, lef, "fabiser_block", str(out))
    assert not out.exists()


def test_command_line_reports_and_exits_nonzero(tmp_path, capsys):
    status = merge.main(["--def", str(tmp_path / "absent.def"), "--lef", "x.lef", "--gds", "x.gds",
                         "--tech", "x.lyt", "--map", "x.map", "--out", str(tmp_path / "out.gds")])
    assert status == 1
    assert "absent.def" in capsys.readouterr().err

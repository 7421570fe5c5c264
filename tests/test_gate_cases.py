"""Bad inputs of the gates that docs/gates.md lists without one elsewhere: a removed, empty,
truncated or garbled input (or a cell the input lacks) stops the gate with an error naming the file
or the cell, or makes its verdict a failure; never a silent pass, zero or skip."""
import sys

import pytest
from conftest import BUILD, REPO, build_cells

from char.sta import StaError, check_liberty
from checks import drc, pin_access, views
from flow import block

sys.path.insert(0, str(REPO / "pcells"))
from csr_pcells.rules import read_rules  # noqa: E402

pytestmark = pytest.mark.xdist_group("gate_cases")

WORK = BUILD / "test" / "gate_cases"
CELLS = ["csr_a21oi_1", "csr_nor4_1"]


@pytest.fixture(scope="module")
def built():
    return build_cells(WORK, CELLS)


def _cut(src, dst, keep: float):
    """dst: the first `keep` of src's bytes."""
    data = src.read_bytes()
    dst.write_bytes(data[:int(len(data) * keep)])
    return dst


# ---- cell-drc, block-drc: the kit's run_drc.py and its result databases -------------------------

def test_drc_of_a_missing_gds_is_an_error(tmp_path):
    with pytest.raises(RuntimeError, match="none.gds"):
        drc.run_drc(tmp_path / "none.gds", tmp_path / "drc")
    with pytest.raises(RuntimeError, match="none.gds"):
        block.run_drc(tmp_path / "none.gds", tmp_path / "bdrc", 1)


def test_drc_of_a_garbled_gds_is_an_error(built, tmp_path):
    bad = _cut(built[0], tmp_path / "half.gds", 0.5)
    with pytest.raises(RuntimeError):
        drc.run_drc(bad, tmp_path / "drc")


def test_a_drc_run_without_its_result_databases_is_an_error(tmp_path):
    with pytest.raises(drc.DrcError, match="incomplete DRC run"):
        drc.result_databases(tmp_path)
    (tmp_path / "x_main.lyrdb").write_text("<report-database/>")
    with pytest.raises(drc.DrcError, match="extra-rules"):
        drc.result_databases(tmp_path)


def test_a_garbled_result_database_is_an_error(tmp_path):
    bad = tmp_path / "x_full.lyrdb"
    bad.write_text("<report-database><items><item><category>'M1.b'")
    with pytest.raises(Exception):
        drc.read_lyrdb(bad)


# ---- block-lvs --------------------------------------------------------------------------------

def test_block_lvs_of_a_missing_layout_is_a_mismatch(tmp_path):
    v = block.run_lvs(tmp_path / "none.gds", REPO / "cells" / "csr_a21oi_1.cdl", tmp_path / "lvs")
    assert not v["match"]
    assert any("no .lvsdb" in r for r in v["reasons"]), v["reasons"]


# ---- lef-pins ---------------------------------------------------------------------------------

def test_lef_pin_check_of_a_missing_or_empty_lef_is_an_error(built, tmp_path):
    gds, _ = built
    with pytest.raises(FileNotFoundError, match="none.lef"):
        views.lef_pins_off_shape(gds, tmp_path / "none.lef")
    (tmp_path / "empty.lef").write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    with pytest.raises(ValueError, match="empty.lef: no MACRO"):
        views.lef_pins_off_shape(gds, tmp_path / "empty.lef")


def test_lef_pin_check_names_a_cell_the_lef_lacks(built, tmp_path):
    gds, lef = built
    text = lef.read_text()
    start = text.index("MACRO csr_nor4_1")
    end = text.index("END csr_nor4_1") + len("END csr_nor4_1")
    short = tmp_path / "short.lef"
    short.write_text(text[:start] + text[end:])
    assert views.lef_pins_off_shape(gds, short) == ["csr_nor4_1: in the GDS but not in the LEF"]
    assert views.lef_pins_off_shape(gds, lef) == []


def test_lef_pin_check_of_a_truncated_lef_fails(built, tmp_path):
    gds, lef = built
    cut = _cut(lef, tmp_path / "cut.lef", 0.5)
    with pytest.raises(ValueError, match="cut.lef: truncated"):
        views.lef_pins_off_shape(gds, cut)


# ---- kit-copy ---------------------------------------------------------------------------------

def test_copy_check_of_a_missing_gds_or_cell_is_an_error(built, tmp_path):
    with pytest.raises(RuntimeError, match="none.gds"):
        views.identical_kit_cells(tmp_path / "none.gds", "csr_a21oi_1")
    with pytest.raises(KeyError, match="csr_nonesuch"):
        views.identical_kit_cells(built[0], "csr_nonesuch")


# ---- landing ----------------------------------------------------------------------------------

def test_landing_check_of_an_empty_lef_or_a_missing_macro_is_an_error(built, tmp_path):
    (tmp_path / "empty.lef").write_text("")
    with pytest.raises(ValueError, match="no MACRO"):
        pin_access.check_landings(tmp_path / "empty.lef", read_rules())
    with pytest.raises(KeyError, match="csr_nonesuch"):
        pin_access.check_landings(built[1], read_rules(), {"csr_nonesuch"})
    with pytest.raises(FileNotFoundError):
        pin_access.check_landings(tmp_path / "none.lef", read_rules())


# ---- sta-read ---------------------------------------------------------------------------------

def test_opensta_read_of_a_missing_or_truncated_liberty_is_an_error(tmp_path):
    with pytest.raises(StaError, match="cannot read file"):
        check_liberty(tmp_path / "none.lib")
    lib = REPO / "char" / "lib" / "cellstickrouter_typ.lib"
    with pytest.raises(StaError):
        check_liberty(_cut(lib, tmp_path / "half.lib", 0.5))


def test_opensta_missing_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))   # no sta on it
    with pytest.raises((StaError, OSError)):
        check_liberty(REPO / "char" / "lib" / "cellstickrouter_typ.lib")

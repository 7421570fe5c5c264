"""Bad inputs of the gates that docs/gates.md lists without one elsewhere: a removed, empty,
truncated or garbled input (or a cell the input lacks) stops the gate with an error naming the file
or the cell, or makes its verdict a failure; never a silent pass, zero or skip. For the liberty,
specify and datasheets gates also the cases just past their limit: one value of a copy moved by
one printed step up and down."""
import re
import sys

import pytest
from conftest import BUILD, REPO, build_cells

from char import libparse, library, views as char_views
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


# ---- liberty, specify, datasheets: the committed views against the typ / slow Liberty ------------
# Each case runs the gate's own comparison (char/library.py first_difference, char/views.py
# specify_faults and datasheet_difference) on copies of the committed files in tmp_path: the copy
# of the unchanged bytes passes, one value moved by one printed step either way fails, a removed,
# truncated or garbled input is an error naming the file.

CELL = "csr_a21oi_1"
LIBS = {cn: library.lib_path(cn) for cn in ("typ", "slow")}


def _cell(name=CELL):
    (cf,) = library.load_cells([name])
    return cf


def _step_last_digit(text: str, pattern: str, start: str, delta: int) -> tuple:
    """text with the first number matching `pattern` after `start` whose last printed digit is
    1..8 moved by `delta` in that digit; (new text, 1-based line, old number, new number)."""
    for m in re.finditer(pattern, text[text.index(start):]):
        at = text.index(start) + m.start(1)
        old = m.group(1)
        if old[-1] in "12345678":
            new = old[:-1] + str(int(old[-1]) + delta)
            return text[:at] + new + text[at + len(old):], text.count("\n", 0, at) + 1, old, new
    raise AssertionError(f"no number after {start!r}")


@pytest.mark.parametrize("delta", [1, -1])
def test_liberty_value_off_in_its_last_digit_fails_the_byte_compare(tmp_path, delta):
    """One table value of the typ Liberty one up or one down in its last printed digit: the
    regeneration gate's compare names the file and the line; the unchanged copy passes."""
    src = library.lib_path("typ")
    text = src.read_text()
    same, bad = tmp_path / "same.lib", tmp_path / "bad.lib"
    same.write_text(text)
    changed, line, old, new = _step_last_digit(text, r'"(-?\d+\.\d+)', f"cell ({CELL})", delta)
    bad.write_text(changed)
    assert library.first_difference(same, src) == ""
    diff = library.first_difference(bad, src)
    assert diff.startswith(f"{src}:{line} differs from {bad}:{line}: ") and old in diff and new in diff, diff


def test_liberty_compare_of_a_missing_or_truncated_liberty_fails_naming_it(tmp_path):
    src = library.lib_path("typ")
    with pytest.raises(library.LibraryError, match=f"{tmp_path / 'none.lib'}: missing"):
        library.first_difference(tmp_path / "none.lib", src)
    cut = _cut(src, tmp_path / "cut.lib", 0.5)
    diff = library.first_difference(cut, src)
    assert diff.startswith(f"{src}:") and f" differs from {cut}:" in diff, diff


@pytest.fixture(scope="module")
def typ_view():
    return char_views.LibView(LIBS["typ"])


@pytest.mark.parametrize("delta", [1, -1])
def test_specify_delay_one_printed_step_off_fails(typ_view, tmp_path, delta):
    """One specify delay of a copy of the model 0.001 ns up or down (its last printed digit):
    the specify gate names the file and the path; the unchanged copy passes."""
    cf = _cell()
    same, bad = tmp_path / "same.v", tmp_path / "bad.v"
    text = cf.verilog.read_text()
    same.write_text(text)
    changed, line, old, new = _step_last_digit(text, r"= \((\d+\.\d+),", "specify\n", delta)
    bad.write_text(changed)
    path = changed.splitlines()[line - 1].split(" = ")[0].strip()
    assert char_views.specify_faults(cf, typ_view, same) == []
    faults = char_views.specify_faults(cf, typ_view, bad)
    assert len(faults) == 1 and faults[0].startswith(f"{bad}: {path} = ({new}, ") \
        and f"the typ tables give ({old}, " in faults[0], faults


def test_specify_of_a_missing_truncated_or_garbled_model_is_an_error(typ_view, tmp_path):
    cf = _cell()
    text = cf.verilog.read_text()
    lines = text.splitlines(keepends=True)
    spec = next(i for i, l in enumerate(lines) if l.strip() == "specify")
    end = next(i for i, l in enumerate(lines) if l.strip() == "endspecify")
    cases = {"none.v": (None, "none.v: missing"),
             "in_block.v": ("".join(lines[:spec + 2]), r"in_block.v:\d+: the file ends inside the specify block"),
             "no_end.v": ("".join(lines[:end + 1]), "no_end.v: no endmodule after the specify block"),
             "no_block.v": ("".join(lines[:spec]), "no_block.v: 0 specify blocks"),
             "garbled.v": (text.replace("(A2 => Y) = (", "(A2 => Y) = (O"),
                           rf"garbled.v:{spec + 3}: not a specify path")}
    for name, (body, message) in cases.items():
        if body is not None:
            (tmp_path / name).write_text(body)
        with pytest.raises(library.LibraryError, match=message):
            char_views.specify_faults(cf, typ_view, tmp_path / name)


@pytest.mark.parametrize("keep", ["half", "cells"])
def test_a_missing_or_truncated_liberty_is_an_error_naming_it(tmp_path, keep):
    """The typ Liberty the specify and datasheet gates read: missing, cut half-way, or cut after
    a cell's closing brace (which parsed before as a library of fewer cells)."""
    with pytest.raises(libparse.LibertyError, match=f"{tmp_path / 'none.lib'}: missing"):
        char_views.LibView(tmp_path / "none.lib")
    text = LIBS["typ"].read_text()
    cut = tmp_path / "cut.lib"
    second_cell = text.index("\n  cell (", text.index("cell (")) + 1
    cut.write_text(text[:len(text) // 2] if keep == "half" else text[:second_cell])
    with pytest.raises(libparse.LibertyError, match=rf"{cut}:\d+: the text ends inside "):
        char_views.LibView(cut)


@pytest.fixture(scope="module")
def sheet_views():
    return {cn: char_views.LibView(p) for cn, p in LIBS.items()}, char_views._ung()


@pytest.mark.parametrize("delta", [1, -1])
def test_datasheet_figure_off_in_its_last_digit_fails(sheet_views, tmp_path, delta):
    """One delay figure of a copy of the datasheet one up or down in its last printed digit: the
    datasheet gate names the file and the line; the unchanged copy passes."""
    libs, ung = sheet_views
    cf = _cell()
    text = (char_views.DOCS / f"{CELL}.md").read_text()
    (tmp_path / "same").mkdir()
    (tmp_path / "same" / f"{CELL}.md").write_text(text)
    assert char_views.datasheet_difference(cf, libs, ung, tmp_path / "same") == ""
    changed, line, old, new = _step_last_digit(text, r"\| Y rise \| (\d+\.\d+) \|", "| arc | edge |", delta)
    (tmp_path / "bad").mkdir()
    md = tmp_path / "bad" / f"{CELL}.md"
    md.write_text(changed)
    diff = char_views.datasheet_difference(cf, libs, ung, tmp_path / "bad")
    assert diff.startswith(f"{md}:{line}: ") and new in diff and "char.views writes" in diff and old in diff, diff


def test_datasheet_missing_truncated_or_without_its_ung_fails_naming_it(sheet_views, tmp_path):
    """A missing datasheet is an error, a truncated one and a domino datasheet compared without
    the UNG report (reports/compare.md missing) differ at a named line."""
    libs, ung = sheet_views
    cf = _cell()
    with pytest.raises(library.LibraryError, match=f"{tmp_path / CELL}.md: missing"):
        char_views.datasheet_difference(cf, libs, ung, tmp_path)
    _cut(char_views.DOCS / f"{CELL}.md", tmp_path / f"{CELL}.md", 0.5)
    diff = char_views.datasheet_difference(cf, libs, ung, tmp_path)
    assert diff.startswith(f"{tmp_path / CELL}.md:"), diff
    dom = _cell("csr_dor4_fl_1")
    assert char_views.datasheet_difference(dom, libs, ung) == ""
    diff = char_views.datasheet_difference(dom, libs, char_views._ung(tmp_path / "none.md"))
    assert diff.startswith(f"{char_views.DOCS / 'csr_dor4_fl_1.md'}:") and "UNG" in diff, diff


def test_datasheet_writer_without_the_ung_report_writes_nothing(tmp_path, monkeypatch):
    from char import views as char_views
    from char.library import LibraryError
    monkeypatch.setattr(char_views, "UNG", tmp_path / "compare.md")
    out = tmp_path / "sheets"
    with pytest.raises(LibraryError, match=r"compare.md: no UNG of csr_dor"):
        char_views.main(["--docs", str(out), "--no-verilog"])
    assert not out.exists() or not any(out.iterdir())


def _path_without(tmp_path, tool: str) -> str:
    """A PATH holding links to iverilog, vvp and ngspice except `tool`."""
    import shutil
    d = tmp_path / "bin"
    d.mkdir()
    for t in ("iverilog", "vvp", "ngspice"):
        if t != tool and shutil.which(t):
            (d / t).symlink_to(shutil.which(t))
    return str(d)


@pytest.mark.parametrize("tool", ["iverilog", "ngspice"])
def test_functional_check_without_its_simulator_is_an_error_naming_it(tool, tmp_path, monkeypatch):
    from checks import spice
    monkeypatch.setenv("PATH", _path_without(tmp_path, tool))
    with pytest.raises(FileNotFoundError, match=tool):
        spice.functional_check_extracted("csr_nor4_1", REPO / "cells" / "csr_nor4_1.cdl",
                                         REPO / "cells" / "verilog" / "csr_nor4_1.v", tmp_path / "func", "typ")


def test_resimulation_without_ngspice_is_an_error_naming_it(tmp_path, monkeypatch):
    from char import library
    from char.corners import corner
    from char.verify import resimulate
    cf = library.load_cells(["csr_nor4_1"])[0]
    monkeypatch.setenv("PATH", _path_without(tmp_path, "ngspice"))
    with pytest.raises(FileNotFoundError, match="ngspice"):
        resimulate(REPO / "cells" / "csr_nor4_1.cdl", cf.spec, corner("typ"), "A", "Y", "cell_fall", 0.0966,
                   0.0234, tmp_path / "resim")

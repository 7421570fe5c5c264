"""UNMET.md, the one list of unmet figures, held against what the suite measures both ways: a row
whose figure is met fails (remove it), a measured gap without a row fails (add it). The figures
measured from the built views are here (checks/figures.py); tests/test_block.py holds the routed
block's. Planted lists show both directions fail, and `make release` refuses while a row stands."""
import re
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import REPO

from checks import figures, unmet
from checks.unmet import Figure, Row

NODE = "tests/test_unmet.py::test_figures[{}]"


@pytest.mark.parametrize("family", sorted(figures.FAMILIES))
def test_figures(family):
    unmet.hold(figures.FAMILIES[family](), NODE.format(family))


# The one figure the suite cannot measure: its own duration on a clean clone (`.ci/run`).
COMMAND_ROWS = {"ci-time"}


def row_test_problems(rows) -> list:
    """Rows not measured by a test of the suite that exists: every figure of the list but the
    CI's own time is measured by the suite (a command-measured row could be deleted and no test
    would notice)."""
    out = []
    for r in rows:
        node = r.node()
        if node is None:
            if r.id not in COMMAND_ROWS or "`" not in r.how:
                out.append(f"UNMET.md line {r.line}: {r.id}: `how measured` names no test of the suite ({r.how})")
            continue
        path, _, name = node.partition("::")
        func, _, param = name.partition("[")
        if not (REPO / path).is_file():
            out.append(f"UNMET.md line {r.line}: {path} does not exist")
        elif not re.search(rf"^def {func}\(", (REPO / path).read_text(), re.M):
            out.append(f"UNMET.md line {r.line}: no test {func} in {path}")
        elif path == "tests/test_unmet.py" and param.rstrip("]") not in figures.FAMILIES:
            out.append(f"UNMET.md line {r.line}: no family {param}")
    return out


def test_rows_name_tests_that_exist():
    """Every row names the test of the suite that measures it, and that test exists (the CI's own
    time names its command)."""
    assert row_test_problems(unmet.read()) == []


def test_a_row_measured_by_a_command_alone_fails(tmp_path):
    rows = unmet.read()
    text = unmet.UNMET.read_text()
    first = rows[0]
    line = text.splitlines()[first.line - 1]
    bad = line.replace(f"`{first.node()}`", "`make route-check`")
    copy = tmp_path / "UNMET.md"
    copy.write_text(text.replace(line, bad))
    assert row_test_problems(unmet.read(copy)) == [
        f"UNMET.md line {first.line}: {first.id}: `how measured` names no test of the suite (`make route-check`)"]
    gone = text.replace(line, line.replace(first.node(), "tests/test_unmet.py::test_nonesuch"))
    copy.write_text(gone)
    assert row_test_problems(unmet.read(copy)) == [f"UNMET.md line {first.line}: no test test_nonesuch in tests/test_unmet.py"]


# ------------------------------------------------------------------------------------------ planted
TABLE = ["# Unmet", "", "| id | what | target | measured now | how measured |", "|---|---|---|---|---|"]
N = "tests/test_x.py::test_y"


END = ["", unmet.END, "", "## Notes", ""]


def _text(rows) -> str:
    return "\n".join(TABLE + [f"| {' | '.join(r)} |" for r in rows] + END) + "\n"


def _write(tmp_path, rows) -> Path:
    p = tmp_path / "UNMET.md"
    p.write_text(_text(rows))
    return p


def test_met_row_left_in_the_list_fails(tmp_path):
    p = _write(tmp_path, [("area-x", "width of x", "<= 5 sites", "6 sites", f"`{N}`")])
    with pytest.raises(AssertionError, match=r"area-x: met .*remove its row"):
        unmet.hold([Figure("area-x", "width of x", "<= 5 sites", "5 sites", True)], N, p)


def test_gap_without_a_row_fails(tmp_path):
    p = _write(tmp_path, [])
    with pytest.raises(AssertionError, match=r"area-x: width of x: measured 6 sites, target <= 5 sites: "
                                             r"not met and no row"):
        unmet.hold([Figure("area-x", "width of x", "<= 5 sites", "6 sites", False)], N, p)


def test_stale_or_misattributed_rows_fail(tmp_path):
    gap = Figure("area-x", "width of x", "<= 5 sites", "7 sites", False)
    p = _write(tmp_path, [("area-x", "width of x", "<= 5 sites", "6 sites", f"`{N}`")])
    with pytest.raises(AssertionError, match="says measured '6 sites'.*'7 sites'"):
        unmet.hold([gap], N, p)
    p = _write(tmp_path, [("area-x", "width of x", "<= 5 sites", "7 sites", "`make other`")])
    with pytest.raises(AssertionError, match="but tests/test_x.py::test_y measures it"):
        unmet.hold([gap], N, p)
    p = _write(tmp_path, [("area-y", "width of y", "<= 5 sites", "7 sites", f"`{N}`")])
    with pytest.raises(AssertionError, match="area-y: .* says tests/test_x.py::test_y measures it; it does not"):
        unmet.hold([], N, p)


def test_agreeing_list_passes(tmp_path):
    p = _write(tmp_path, [("area-x", "width of x", "<= 5 sites", "6 sites", f"`{N}`")])
    unmet.hold([Figure("area-x", "width of x", "<= 5 sites", "6 sites", False),
                Figure("area-z", "width of z", "<= 5 sites", "4 sites", True)], N, p)


@pytest.mark.parametrize("bad, message", [
    ("| id | what | target | how measured |", "table header must be"),
    ("| Area X | w | t | m | `make x` |", "id 'Area X'"),
    ("| a | w | t | m |", "4 columns, expected 5"),
    ("| a | w | | m | `make x` |", "a: every column needs a value"),
    ("| a | w | t | m | `make x`", "not a row of the list"),
])
def test_malformed_list_names_file_and_line(tmp_path, bad, message):
    p = tmp_path / "UNMET.md"
    lines = TABLE[:2] + [bad] if bad.startswith("| id") else TABLE + [bad]
    p.write_text("\n".join(lines + END) + "\n")
    with pytest.raises(unmet.UnmetError, match=rf"UNMET.md:\d+: .*{re.escape(message)}"):
        unmet.read(p)
    p.write_text("\n".join(TABLE + ["| a | w | t | m | `make x` |"] * 2 + END) + "\n")
    with pytest.raises(unmet.UnmetError, match=r"UNMET.md:6: id a repeats line 5"):
        unmet.read(p)


ROW = ("area-x", "width of x", "<= 5 sites", "6 sites", "`make x`")
ROW2 = ("area-y", "width of y", "<= 5 sites", "7 sites", "`make y`")


@pytest.mark.parametrize("where", [0, 1, 2])
def test_a_row_without_its_closing_bar_is_an_error_wherever_it_stands(tmp_path, where):
    """A first, middle or last row cut short must not end the list there (its rows would vanish
    from the print and from the release gate)."""
    rows = [f"| {' | '.join(r)} |" for r in (ROW, ROW2, ("area-z",) + ROW[1:])]
    rows[where] = rows[where][:-1].rstrip()
    p = tmp_path / "UNMET.md"
    p.write_text("\n".join(TABLE + rows + END) + "\n")
    with pytest.raises(unmet.UnmetError, match=rf"UNMET.md:{5 + where}: not a row of the list"):
        unmet.read(p)
    r = subprocess.run([sys.executable, "-m", "checks.unmet", "--file", str(p)], cwd=REPO,
                       capture_output=True, text=True)
    assert r.returncode == 2 and f"UNMET.md:{5 + where}: not a row" in r.stderr


def test_the_end_line_is_required_and_closes_the_table(tmp_path):
    p = tmp_path / "UNMET.md"
    p.write_text("\n".join(TABLE + ["| " + " | ".join(ROW) + " |", "", "## Notes"]) + "\n")
    with pytest.raises(unmet.UnmetError, match=r"UNMET.md:7: the table must be followed by .*end of the list"):
        unmet.read(p)
    p.write_text("\n".join(TABLE + ["| " + " | ".join(ROW) + " |"]) + "\n")
    with pytest.raises(unmet.UnmetError, match=r"the table must be followed by .*the end of the file"):
        unmet.read(p)
    p.write_text(_text([ROW]) + "| " + " | ".join(ROW2) + " |\n")
    with pytest.raises(unmet.UnmetError, match=r"UNMET.md:11: a table line after"):
        unmet.read(p)
    assert [r.id for r in unmet.read(_write(tmp_path, [ROW, ROW2]))] == ["area-x", "area-y"]


def _repo(tmp_path, text: str) -> Path:
    """A git repository holding checks/unmet.py and the given UNMET.md, committed."""
    repo = tmp_path / "repo"
    (repo / "checks").mkdir(parents=True)
    (repo / "checks" / "__init__.py").write_text("")
    (repo / "checks" / "unmet.py").write_text((REPO / "checks" / "unmet.py").read_text())
    (repo / "UNMET.md").write_text(text)
    git = ["git", "-C", str(repo), "-c", "user.name=t", "-c", "user.email=t@t"]
    subprocess.run(git[:3] + ["init", "-q"], check=True)
    subprocess.run(git + ["add", "-A"], check=True)
    subprocess.run(git + ["commit", "-qm", "x"], check=True)
    return repo


def _release(repo: Path, *args):
    return subprocess.run([sys.executable, "-m", "checks.unmet", "--release", *args], cwd=repo,
                          capture_output=True, text=True)


def test_cli_prints_the_list_and_refuses_a_release(tmp_path):
    r = _release(_repo(tmp_path / "a", _text([ROW])))
    assert r.returncode == 1
    assert r.stdout.splitlines()[:2] == ["unmet figures (1)",
                                         "  area-x: width of x; target <= 5 sites; measured now 6 sites; by `make x`"]
    assert "release refused" in r.stderr
    r = _release(_repo(tmp_path / "b", _text([])))
    assert (r.returncode, r.stdout) == (0, "unmet figures (0)\n")


def test_a_release_reads_the_committed_list_only(tmp_path):
    """The work tree's list emptied without a commit, or another file named: still refused."""
    repo = _repo(tmp_path, _text([ROW]))
    (repo / "UNMET.md").write_text(_text([]))
    r = _release(repo)
    assert r.returncode == 1 and "holds 1 row" in r.stderr
    r = _release(repo, "--file", str(repo / "UNMET.md"))
    assert r.returncode == 2 and "not --file" in r.stderr


@pytest.mark.parametrize("where", [0, 1])
def test_a_release_with_a_damaged_row_is_refused(tmp_path, where):
    rows = [f"| {' | '.join(r)} |" for r in (ROW, ROW2)]
    rows[where] = rows[where][:-1]
    r = _release(_repo(tmp_path, "\n".join(TABLE + rows + END) + "\n"))
    assert r.returncode == 2 and f"UNMET.md:{5 + where}: not a row" in r.stderr


def test_make_release_refuses_while_a_row_stands(tmp_path):
    """HEAD's list holds rows; naming another list on the command line changes nothing."""
    empty = _write(tmp_path, [])
    r = subprocess.run(["make", "--no-print-directory", "release", f"UNMET={empty}", "VERSION=0.0.0-test"],
                       cwd=REPO, capture_output=True, text=True)
    assert r.returncode != 0
    n = len(unmet.committed())
    assert n > 0 and f"unmet figures ({n})" in r.stdout and "release refused" in r.stderr
    tags = subprocess.run(["git", "tag", "--list", "v0.0.0-test"], cwd=REPO, capture_output=True, text=True)
    assert tags.stdout == ""


# ------------------------------------------------------------------------------------------ families
def test_sensitizing_vectors():
    aoi221 = "!((A1 & A2) + (B1 & B2) + C1)"
    pins = ["A1", "A2", "B1", "B2", "C1"]
    assert [figures.sensitizing_vectors(aoi221, p, pins) for p in pins] == [3, 3, 3, 3, 9]
    assert figures.sensitizing_vectors("CLK&(A0+A1+A2)", "A1", ["CLK", "A0", "A1", "A2"]) == 1
    assert figures.sensitizing_vectors("!A", "A", ["A"]) == 1


@pytest.mark.parametrize("layer", ["Metal1", "Via1"])
def test_lef_check_sees_a_shape_the_lef_leaves_out(tmp_path, layer):
    """Planted: a Metal1 (or Via1) square added inside a cell whose metal the LEF lists wholly,
    where the LEF has nothing on that layer; the cell joins the count of cells the LEF leaves
    shapes out of."""
    import klayout.db as kdb
    before = {f.id: f for f in figures.lef_coverage()}["lef-metal"].measured
    lv = figures.read_lef(figures.LEF)
    macro = lv.cell("csr_nor4_1")
    listed = figures._region(lv, macro, f"{layer}.PIN") + figures._region(lv, macro, f"{layer}.OBS")
    outline = figures._region(lv, macro, "OUTLINE").bbox()
    size = 190 if layer == "Via1" else 300   # a Via1 cut, or a Metal1 square
    spot = next(b for b in (kdb.Box(x, y, x + size, y + size) for x in range(0, outline.right - size, 100)
                            for y in range(600, outline.top - 900, 100))
                if (kdb.Region(b) & listed).is_empty())
    ly = kdb.Layout()
    ly.read(str(figures.GDS))
    scale = kdb.ICplxTrans(lv.dbu / ly.dbu)
    ly.cell("csr_nor4_1").shapes(ly.layer(*figures.METAL[layer])).insert(spot.transformed(scale))
    gds = tmp_path / "x.gds"
    ly.write(str(gds))
    after = {f.id: f for f in figures.lef_coverage(gds)}["lef-metal"].measured
    assert int(after.split()[0]) == int(before.split()[0]) + 1


PLANTED_LEF = """VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO csr_planted
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2132 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 1.0 0.3 1.5 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.662 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.6 1.0 0.8 1.5 ;
    END
  END Y
END csr_planted
END LIBRARY
"""


def test_lef_check_sees_a_pin_without_antenna_data(tmp_path):
    """Planted: the input's ANTENNAGATEAREA removed from a LEF whose two pins carry their data."""
    lef = tmp_path / "good.lef"
    lef.write_text(PLANTED_LEF)
    assert figures.antenna(lef, tmp_path / "good")[0].measured == "0 of 2"
    lef = tmp_path / "bad.lef"
    lef.write_text(PLANTED_LEF.replace("      ANTENNAGATEAREA 0.2132 LAYER Metal1 ;\n", ""))
    assert figures.antenna(lef, tmp_path / "bad")[0].measured == "1 of 2"


def _edit_macro(lef_text: str, macro: str, edit) -> str:
    """The LEF with `edit` applied to the lines of one MACRO (a list of lines in, one out)."""
    lines = lef_text.splitlines(keepends=True)
    a = lines.index(f"MACRO {macro}\n")
    b = lines.index(f"END {macro}\n", a)
    return "".join(lines[:a] + edit(lines[a:b]) + lines[b:])


def _pin_lines(lines: list, pin: str) -> tuple:
    """Indices of the first and the last line of PIN `pin` within a MACRO's lines."""
    a = lines.index(f"  PIN {pin}\n")
    return a, lines.index(f"  END {pin}\n", a)


def _pin_shapes_counts(tmp_path, edit) -> dict:
    """How many cells each lef_pin_shapes figure counts more once `edit` is applied to
    csr_nor4_1's lines of the engine's LEF."""
    lef = tmp_path / "bad.lef"
    lef.write_text(_edit_macro(figures.LEF.read_text(), "csr_nor4_1", edit))
    before = figures.lef_pin_shapes(work=tmp_path / "good")
    after = figures.lef_pin_shapes(lef=lef, work=tmp_path / "bad")
    return {b.id: int(a.measured.split()[0]) - int(b.measured.split()[0]) for b, a in zip(before, after)}


def test_lef_check_sees_a_rail_strap_outside_the_supply_pin(tmp_path):
    """Planted: the straps of csr_nor4_1's VSS pin dropped (only the rail left in the pin): the
    Metal1 joined to the rail lies outside the pin and the cell joins the count."""
    def rail_only(lines):
        a, b = _pin_lines(lines, "VSS")
        rects = [k for k in range(a, b) if lines[k].lstrip().startswith("RECT")]
        assert len(rects) > 1, "csr_nor4_1's VSS pin has no strap to drop"
        return [l for k, l in enumerate(lines) if k not in rects[1:]]
    assert _pin_shapes_counts(tmp_path, rail_only) == {"lef-rails": 1, "lef-repeats": 0}


def test_lef_check_sees_a_repeated_rectangle(tmp_path):
    """Planted: the first rectangle of csr_nor4_1's pin A listed twice: the cell joins the count
    of LEFs with a repeated rectangle."""
    def twice(lines):
        a, b = _pin_lines(lines, "A")
        k = next(k for k in range(a, b) if lines[k].lstrip().startswith("RECT"))
        return lines[:k + 1] + [lines[k]] + lines[k + 1:]
    assert _pin_shapes_counts(tmp_path, twice) == {"lef-rails": 0, "lef-repeats": 1}


# ------------------------------------------------------------------------------------------ speed, gen-time
def _compare_copy(tmp_path, kit8: float) -> Path:
    """reports/compare.md with the kit OR8's worst input-to-Z in the typ table set to kit8 ps."""
    text = (REPO / "reports" / "compare.md").read_text()
    typ, rest = text.split("## slow", 1)
    typ = re.sub(r"^(\| kit_or8 \|(?:[^|]*\|){4})[^|]*\|", lambda m: f"{m.group(1)} {kit8:.1f} (A4 fall) |",
                 typ, count=1, flags=re.M)
    p = tmp_path / "compare.md"
    p.write_text(typ + "## slow" + rest)
    return p


def test_speed_figure_at_its_limit(tmp_path):
    """OR8: the footless OR8 at 100 ps against a kit OR8 at 261 ps is 2.61x (met), at 259 ps 2.59x."""
    ours = figures.compare_typ()["csr_dor8_fl_1"]
    met = {f.id: f.met for f in figures.speed(_compare_copy(tmp_path, ours * 2.61))}
    assert met["or8-speed"] is True
    met = {f.id: f.met for f in figures.speed(_compare_copy(tmp_path, ours * 2.59))}
    assert met["or8-speed"] is False


def test_speed_figure_refuses_a_garbled_report(tmp_path):
    text = (REPO / "reports" / "compare.md").read_text()
    bad = tmp_path / "bad.md"
    bad.write_text(text.replace("## typ", "## typical", 1))
    with pytest.raises(ValueError, match="no typ table"):
        figures.speed(bad)
    bad.write_text(re.sub(r"^\| kit_or8 \|.*$", "| kit_or8 | x |", text, count=1, flags=re.M))
    with pytest.raises(ValueError, match="typ row not understood"):
        figures.speed(bad)
    bad.write_text(re.sub(r"^\| kit_or16 \|.*\n", "", text, count=1, flags=re.M))
    with pytest.raises(ValueError, match="no typ row for kit_or16"):
        figures.speed(bad)
    with pytest.raises(FileNotFoundError):
        figures.speed(tmp_path / "missing.md")


def test_gen_time_needs_the_engine_and_its_success(tmp_path):
    with pytest.raises(FileNotFoundError, match="engine is not built"):
        figures.gen_time(tmp_path / "csr", tmp_path)
    fast = tmp_path / "fast"
    fast.write_text("#!/bin/sh\nexit 0\n")
    fast.chmod(0o755)
    assert figures.gen_time(fast, tmp_path)[0].met
    bad = tmp_path / "bad"
    bad.write_text("#!/bin/sh\nexit 3\n")
    bad.chmod(0o755)
    with pytest.raises(subprocess.CalledProcessError):
        figures.gen_time(bad, tmp_path)


@pytest.mark.parametrize("rid", ["or8-speed", "build-or32"])
def test_a_deleted_measured_row_fails_the_both_ways_test(tmp_path, rid):
    """UNMET.md without one of the rows the suite measures: its family's hold names the gap."""
    family = {"or8-speed": "speed", "build-or32": "built"}[rid]
    text = "".join(l for l in unmet.UNMET.read_text().splitlines(keepends=True) if not l.startswith(f"| {rid} |"))
    copy = tmp_path / "UNMET.md"
    copy.write_text(text)
    unmet.read(copy)
    with pytest.raises(AssertionError, match=rf"{re.escape(rid)}: .* not met and no row in UNMET.md"):
        unmet.hold(figures.FAMILIES[family](), NODE.format(family), copy)


def test_shuttle_figure_reads_the_report_and_refuses_a_garbled_one(tmp_path):
    text = (REPO / "reports" / "shuttle.md").read_text()
    line = next(l for l in text.splitlines() if l.startswith("| full DRC |"))
    ok = tmp_path / "ok.md"
    ok.write_text(text.replace(line, "| full DRC | PASS |"))
    assert figures.shuttle(ok)[0].met
    one = tmp_path / "one.md"
    one.write_text(text.replace(line, "| full DRC | **FAIL**: 1 marker (M1.j 1) |"))
    assert figures.shuttle(one)[0].measured == "FAIL: 1 marker (M1.j 1)" and not figures.shuttle(one)[0].met
    bad = tmp_path / "bad.md"
    bad.write_text(text.replace(line, ""))
    with pytest.raises(ValueError, match="no 'full DRC' row"):
        figures.shuttle(bad)
    bad.write_text(text.replace(line, "| full DRC | maybe |"))
    with pytest.raises(ValueError, match="not understood"):
        figures.shuttle(bad)

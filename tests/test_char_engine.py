"""The characterization engine (char/) on kit cells, and its domino path.

Kit cells sg13g2_inv_1, sg13g2_nand2_1, sg13g2_or4_1 are extracted with klayout-pex from the
kit GDS (LVS against the kit CDL), characterized at typ and compared with the kit Liberty at
every point of every table (char.kitproof.figures: delays and transitions 10 %, input
capacitance 10 %, internal energy and leakage 15 %, tolerances fixed by the method). Each
comparison is a figure held against UNMET.md both ways (`kitproof-<cell>-<quantity>`): what is
outside its tolerance stands there as a listed miss with its points, and the suite fails once it
is met and its row stands.
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import BUILD, CASES, REPO

from char import kitproof, libparse
from char.characterize import kit_lib_path
from char.corners import CORNERS, corner
from char.engine import kit_grid
from char.netlist import subckt_ports
from char.spec import BoolFunc, load_spec
from char.sta import StaError, check_liberty
from char.verify import compare, resimulate, table_value
from checks import unmet

SPECS = CASES / "char"
TOL = 0.10
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_or4_1"]
TYP = corner("typ")

pytestmark = pytest.mark.xdist_group("char")


@pytest.fixture(scope="session")
def kit_proof():
    work = BUILD / "test_char" / "kitproof"
    shutil.rmtree(work, ignore_errors=True)
    lib, results, netlists = kitproof.build(work, KIT_CELLS, "typ")
    return lib, results, netlists


# ------------------------------------------------------------------ small units
def test_corners():
    assert (CORNERS["typ"].mos, CORNERS["typ"].vdd, CORNERS["typ"].temp) == ("mos_tt", 1.2, 25)
    assert (CORNERS["slow"].mos, CORNERS["slow"].vdd, CORNERS["slow"].temp) == ("mos_ss", 1.08, 125)
    assert (CORNERS["fast"].mos, CORNERS["fast"].vdd, CORNERS["fast"].temp) == ("mos_ff", 1.32, -40)
    assert [(CORNERS[c].mos, CORNERS[c].vdd, CORNERS[c].temp) for c in ("sf", "fs")] == \
        [("mos_sf", 1.2, 25), ("mos_fs", 1.2, 25)]
    for c in CORNERS.values():
        assert kit_lib_path(c).is_file()
    # the library's corners mirror a kit Liberty of the same PVT; the skewed ones take typ's
    for c in (CORNERS[n] for n in ("typ", "slow", "fast")):
        assert c.lib_suffix in c.kit_lib
    for c in (CORNERS[n] for n in ("sf", "fs")):
        assert c.kit_lib == CORNERS["typ"].kit_lib


def test_functions_and_senses():
    f = BoolFunc("!(A&B) + C'")
    assert f({"A": 1, "B": 1, "C": 1}) == 0 and f({"A": 1, "B": 1, "C": 0}) == 1
    assert BoolFunc("A B + !C")({"A": 1, "B": 1, "C": 1}) == 1
    assert BoolFunc("A^B")({"A": 1, "B": 1}) == 0
    or4 = load_spec(SPECS / "sg13g2_or4_1.toml")
    assert [(a.related, a.sense, a.side) for a in or4.arcs()][0] == \
        ("A", "positive_unate", {"B": 0, "C": 0, "D": 0})
    nand = load_spec(SPECS / "sg13g2_nand2_1.toml")
    assert {a.related: (a.sense, a.side) for a in nand.arcs()} == \
        {"A": ("negative_unate", {"B": 1}), "B": ("negative_unate", {"A": 1})}
    dom = load_spec(SPECS / "csr_test_dom_or2.toml")
    assert [(a.related, a.kind, a.out_edges) for a in dom.arcs()] == [
        ("CLK", "rising_edge", ("rise",)), ("CLK", "falling_edge", ("fall",)),
        ("A", "combinational", ("rise",)), ("B", "combinational", ("rise",))]


def test_templates_mirror_kit(tmp_path):
    g = kit_grid(kit_lib_path(TYP))
    assert g.slews == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert g.loads == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    assert g.cons_index == [0.0186, 0.51636, 1.263, 2.5074]


# ------------------------------------------------------------------ kit proof
def test_kpex_port_order_is_read(kit_proof):
    _, _, netlists = kit_proof
    for cell, net in netlists.items():
        ports = subckt_ports(net, cell)
        assert sorted(p.upper() for p in ports) == sorted(
            load_spec(SPECS / f"{cell}.toml").inputs + list(load_spec(SPECS / f"{cell}.toml").outputs)
            + ["VDD", "VSS"])
        assert "kpex" in net.name
    log = (net.parent / f"{cell}_kpex.log").read_text()
    assert "Netlists match" in log


def test_kit_proof_figures(kit_proof):
    """Every point of every table, the input capacitances, the energies and the leakage of the
    kit cells against the kit's Liberty: UNMET.md holds each miss with its points."""
    lib, _, _ = kit_proof
    figs = kitproof.figures(lib, kit_lib_path(TYP), KIT_CELLS)
    assert len(figs) == len(KIT_CELLS) * (len(kitproof.TABLES) + 3)
    unmet.hold(figs, "tests/test_char_engine.py::test_kit_proof_figures")


def _kit_copy(tmp_path, factor: float, table: str = "cell_rise") -> Path:
    """The kit's typ Liberty with sg13g2_inv_1's first `table` value at (0, 0) times factor."""
    lines = kit_lib_path(TYP).read_text().splitlines(keepends=True)
    k = lines.index(next(l for l in lines if l.strip().startswith("cell (") and "sg13g2_inv_1" in l))
    k = next(n for n in range(k, len(lines)) if lines[n].strip().startswith(f"{table} ("))
    k = next(n for n in range(k, len(lines)) if "values (" in lines[n])
    k = next(n for n in range(k, len(lines)) if '"' in lines[n])       # the first row (index_1 = 0)
    head, row, tail = lines[k].split('"', 2)
    vals = row.split(",")
    vals[0] = f"{float(vals[0]) * factor:.6g}"
    lines[k] = head + '"' + ",".join(vals) + '"' + tail
    p = tmp_path / f"kit_{factor}.lib"
    p.write_text("".join(lines))
    return p


@pytest.mark.parametrize("factor, met", [(1.0, True), (1.09, True), (1.11, False), (0.89, False), (0.91, True)])
def test_kit_proof_timing_figure_at_its_limit(tmp_path, factor, met):
    """The kit's own Liberty against itself is met everywhere; one value of one table 11 % high or
    low fails that table's figure alone, 9 % passes."""
    figs = {f.id: f for f in kitproof.timing_figures(_kit_copy(tmp_path, factor), kit_lib_path(TYP), "sg13g2_inv_1")}
    assert figs["kitproof-sg13g2_inv_1-cell_rise"].met is met
    assert all(f.met for k, f in figs.items() if k != "kitproof-sg13g2_inv_1-cell_rise")
    if not met:
        assert figs["kitproof-sg13g2_inv_1-cell_rise"].measured.startswith("1 of 49 points outside: A->Y (0,0)")


def test_kit_proof_of_a_liberty_without_the_cell_is_an_error(tmp_path):
    empty = tmp_path / "empty.lib"
    empty.write_text("library (x) {\n}\n")
    with pytest.raises(Exception):
        kitproof.figures(empty, kit_lib_path(TYP), ["sg13g2_inv_1"])


def test_sta_reads_our_liberty_without_warnings(kit_proof):
    lib, _, _ = kit_proof
    out = check_liberty(lib, KIT_CELLS)
    assert "LIBERTY OK: 3 cells" in out
    assert re.search(r"A -> X\s+combinational\s+\^ -> \^\s+v -> v", out)
    text = lib.read_text()
    assert text.count("cell_footprint") == 3 and 'cell_footprint : "or4";' in text
    assert text.count('when : "') == 2 + 4 + 16


def test_planted_fault_is_caught(kit_proof, tmp_path):
    """One delay halved: the kit comparison and the re-simulation check both fail."""
    lib, _, netlists = kit_proof
    i, j = 2, 6
    g = libparse.timing(libparse.cell(libparse.read(lib), "sg13g2_nand2_1"), "Y", "A")
    value = libparse.table(g.one("cell_fall"))[2][i][j]
    lines = lib.read_text().splitlines(keepends=True)
    k = lines.index("  cell (sg13g2_nand2_1) {\n")
    k = next(n for n in range(k, len(lines)) if 'related_pin : "A";' in lines[n])
    k = next(n for n in range(k, len(lines)) if "cell_fall (" in lines[n])
    k = next(n for n in range(k, len(lines)) if "values (" in lines[n]) + 1 + i
    head, row, tail = lines[k].partition('"')[0], lines[k].split('"')[1], lines[k].rsplit('"', 1)[1]
    vals = row.split(", ")
    assert float(vals[j]) == pytest.approx(value)
    vals[j] = f"{value / 2:.6g}"
    lines[k] = head + '"' + ", ".join(vals) + '"' + tail
    bad = tmp_path / "fault.lib"
    bad.write_text("".join(lines))
    check_liberty(bad)       # still a valid Liberty: only the numbers catch it

    ok = [d for d in compare(lib, kit_lib_path(TYP), "sg13g2_nand2_1", [(i, j)]) if abs(d.rel) > TOL]
    assert not ok
    diffs = [d for d in compare(bad, kit_lib_path(TYP), "sg13g2_nand2_1", [(i, j)]) if abs(d.rel) > TOL]
    assert [(d.arc, d.table, d.i, d.j) for d in diffs] == [("A->Y", "cell_fall", i, j)]
    fig = {f.id: f for f in kitproof.timing_figures(bad, kit_lib_path(TYP), "sg13g2_nand2_1")}
    assert f"A->Y ({i},{j}) -5" in fig["kitproof-sg13g2_nand2_1-cell_fall"].measured

    spec = load_spec(SPECS / "sg13g2_nand2_1.toml")
    faulty, slew, load = table_value(bad, "sg13g2_nand2_1", "Y", "A", "cell_fall", i, j)
    sim = resimulate(netlists["sg13g2_nand2_1"], spec, TYP, "A", "Y", "cell_fall", slew, load,
                     tmp_path / "resim")
    assert abs(sim / value - 1) <= TOL
    assert abs(sim / faulty - 1) > TOL


@pytest.mark.parametrize("cell,related,out,table,i,j", [
    ("sg13g2_nand2_1", "B", "Y", "cell_fall", 3, 4),
    ("sg13g2_or4_1", "C", "X", "cell_rise", 1, 2),
    ("sg13g2_or4_1", "A", "X", "fall_transition", 5, 5),
])
def test_resimulation_matches_table(kit_proof, tmp_path, cell, related, out, table, i, j):
    lib, _, netlists = kit_proof
    value, slew, load = table_value(lib, cell, out, related, table, i, j)
    sim = resimulate(netlists[cell], load_spec(SPECS / f"{cell}.toml"), TYP, related, out, table,
                     slew, load, tmp_path)
    assert abs(sim / value - 1) <= TOL, (sim, value)


def test_cli_output_is_byte_identical(kit_proof, tmp_path):
    """Two runs give the same bytes, also with another pool size (-j 1 puts 3 slews in a deck,
    -j 4 one slew per deck)."""
    _, _, netlists = kit_proof
    outs = []
    for k in (1, 4):
        out = tmp_path / f"inv{k}.lib"
        proc = subprocess.run(
            [sys.executable, "-m", "char.characterize", "--netlist", str(netlists["sg13g2_inv_1"]),
             "--cell", "sg13g2_inv_1", "--spec", str(SPECS / "sg13g2_inv_1.toml"), "--corner", "typ",
             "--out", str(out), "--workdir", str(tmp_path / f"w{k}"), "-j", str(k)],
            cwd=REPO, capture_output=True, text=True)
        assert proc.returncode == 0, proc.stderr
        assert re.search(r"characterized sg13g2_inv_1 at typ: .* [0-9.]+ s on", proc.stdout)
        outs.append(out.read_bytes())
    assert outs[0] == outs[1]
    assert b"cell (sg13g2_inv_1)" in outs[0]


def test_cli_rejects_mismatched_spec(tmp_path):
    proc = subprocess.run(
        [sys.executable, "-m", "char.characterize", "--netlist", "x.spice", "--cell", "other",
         "--spec", str(SPECS / "sg13g2_inv_1.toml"), "--out", str(tmp_path / "x.lib")],
        cwd=REPO, capture_output=True, text=True)
    assert proc.returncode != 0 and "describes sg13g2_inv_1" in proc.stderr


def test_sta_flags_warnings(kit_proof, tmp_path):
    """The check fails on a Liberty that OpenSTA reads with only a warning (unknown template)."""
    lib, _, _ = kit_proof
    bad = tmp_path / "bad.lib"
    bad.write_text(lib.read_text().replace("cell_rise (TIMING_DELAY_7x7ds1)",
                                           "cell_rise (NO_SUCH_TEMPLATE)", 1))
    with pytest.raises(StaError, match="Warning 1253"):
        check_liberty(bad)


def test_missing_kpex_is_an_error(monkeypatch, tmp_path):
    """Without klayout-pex, extraction stops with an error naming build/kpex-venv and
    `make setup`, and writes no netlist (there is no other extractor to fall back to)."""
    from char.extract import ExtractError, extract, kit_cell_files
    monkeypatch.setenv("CSR_KPEX", str(tmp_path / "no-kpex"))
    gds, cdl = kit_cell_files()
    with pytest.raises(ExtractError, match=r"no-kpex is missing .*build/kpex-venv.*`make setup`"):
        extract(gds, "sg13g2_inv_1", cdl, tmp_path / "x")
    assert not (tmp_path / "x").exists()


# ------------------------------------------------------------------ min and max in both orders
def test_table_merge_takes_the_larger_value_in_both_orders():
    from char.engine import _max
    a = [[1.0, 5.0], [3.0, 0.5]]
    b = [[2.0, 4.0], [1.0, 0.7]]
    want = [[2.0, 5.0], [3.0, 0.7]]
    assert _max(a, b) == _max(b, a) == want


@pytest.mark.parametrize("thresholds", [[0.2, -0.3], [-0.3, 0.2]])
def test_setup_bisection_keeps_the_passing_end(thresholds):
    """Set-up offsets below a point's threshold fail; the constraint kept is the passing end of
    each bracket (at or above the threshold, within the resolution), in either order of points."""
    from char.domino import bisect_passing
    lo, hi, steps = [-1.0, -1.0], [1.0, 1.0], 10

    def fails_at(mid, step):
        return [m < t for m, t in zip(mid, thresholds)]
    kept = bisect_passing(lo, hi, fails_at, steps)
    for k, t in enumerate(thresholds):
        assert t <= kept[k] <= t + 2.0 / 2 ** steps
        assert not fails_at(kept, 0)[k]
    assert (lo, hi) == ([-1.0, -1.0], [1.0, 1.0])      # the brackets given are not changed


def test_max_transition_is_the_largest_slew_in_any_order():
    from char.engine import Grid
    from char.liberty import max_transition
    slews = [0.0186, 1.45, 0.174, 0.0966]
    for s in (slews, slews[::-1], sorted(slews)):
        assert max_transition(Grid(s, [0.001], "d", "p", [0.1], "c")) == 1.45

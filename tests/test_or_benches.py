"""The noise (UNG), keeper and comparison benches of char/ in CI size: typ only, csr_dor8_fl_1
(extracted from a GDS the test writes) against the kit OR8 (two sg13g2_nor4_1 into
sg13g2_nand2_1, extracted from the kit GDS), three keeper widths. Physical sanity is asserted,
and each check is shown able to fail on planted data."""
import re
import subprocess
import time

import pytest

from conftest import BUILD, REPO

from char import keeper, orbench
from char.bench import BenchError
from char.corners import corner
from char.extract import ExtractError, extract
from char.noise import sweep_bracket

pytestmark = pytest.mark.xdist_group("or_benches")
TYP = corner("typ")
NW = 2          # ngspice runs in parallel (CI has two cores)
WORK = BUILD / "test_or_benches"


@pytest.fixture(scope="session")
def setup(csr_cli):
    """(our OR8, kit OR8, load netlist, GDS) with extraction done."""
    gds_dir = WORK / "gds"
    gds_dir.mkdir(parents=True, exist_ok=True)
    gds, lef = gds_dir / "dor8.gds", gds_dir / "dor8.lef"
    subprocess.run([str(csr_cli), "cells", "--out", str(gds), "--lef", str(lef), "--report",
                    str(gds_dir / "dor8.tsv"), str(REPO / "cells" / "csr_dor8_fl_1.cell")],
                   check=True, capture_output=True)
    t0 = time.monotonic()
    duts, load, notes = orbench.prepare(WORK, [8], ["fl"], True, nworkers=NW, gds=gds, lef=lef)
    print(f"extraction {time.monotonic() - t0:.1f} s")
    ours, kit = duts
    assert ours.name == "csr_dor8_fl_1" and ours.source.startswith("extracted")
    assert kit.name == "kit_or8" and kit.source.startswith("extracted")
    assert notes == []
    return ours, kit, load, gds


def runner(dut, load, tag=""):
    return orbench.Runner(dut, TYP, load, WORK / "run" / (dut.name + tag))


@pytest.fixture(scope="session")
def measured(setup):
    ours, kit, load, _ = setup
    from char.bench import run_parallel
    jobs = [("delay", ours), ("delay", kit), ("ung", ours), ("ung", kit), ("ung2", ours)]

    def one(job):
        what, d = job
        r = runner(d, load, "_2" if what == "ung2" else "")
        return r.delay() if what == "delay" else r.ung()[0]
    res = run_parallel(one, jobs, NW)
    return {(w, d.name): r for (w, d), r in zip(jobs, res)}


def test_ung_physical_and_repeatable(measured):
    u1, u2 = measured[("ung", "csr_dor8_fl_1")], measured[("ung2", "csr_dor8_fl_1")]
    uk = measured[("ung", "kit_or8")]
    for u in (u1, uk):
        assert 0 < u < TYP.vdd
    assert abs(u1 - u2) <= 1e-3


def test_bisection_matches_coarse_sweep(setup, measured):
    ours, _, load, _ = setup
    u = measured[("ung", "csr_dor8_fl_1")]
    lo, hi = sweep_bracket(runner(ours, load, "_sweep").noise_sweep(0.05))
    assert lo - 1e-3 <= u <= hi + 1e-3, (lo, u, hi)


def test_sweep_bracket_planted():
    assert sweep_bracket([(0.1, 0.0), (0.2, 0.01), (0.3, 0.9)]) == (0.2, 0.3)
    with pytest.raises(BenchError):
        sweep_bracket([(0.1, 0.0), (0.2, 0.01)])


def test_domino_or8_faster_than_kit_or8(measured):
    ours, kit = measured[("delay", "csr_dor8_fl_1")], measured[("delay", "kit_or8")]
    assert 0 < ours["d_in"] < kit["d_in"], (ours, kit)
    assert 0 < ours["d_clkz"] < kit["d_in"]


def test_energy_per_cycle(setup):
    ours, kit, load, _ = setup
    for d in (ours, kit):
        r = runner(d, load)
        act, idle = r.energy(True), r.energy(False)
        # one output rise and fall into ~4 x inv_1 costs well above 10 fJ at 1.2 V
        assert 10e-15 < act < 500e-15
        assert 0 <= idle < act


def test_keeper_trends(setup):
    pts = keeper.sweep(8, "fl", ws=(0.15, 0.42, 1.0), ls=(0.13,), corner="typ",
                       workdir=WORK / "keeper", nworkers=NW)
    assert keeper.trend_problems(pts, TYP.vdd) == []
    # delay rises clearly over the range
    assert pts[-1].d_clkz > 1.2 * pts[0].d_clkz
    # planted: the same points with the delays reversed break the trend check
    planted = [keeper.Point(p.w, p.l, q.d_clkz, p.d_in, p.leak, p.ung)
               for p, q in zip(pts, reversed(pts))]
    assert any("CLK-to-Z falls" in x for x in keeper.trend_problems(planted, TYP.vdd))
    planted = [keeper.Point(p.w, p.l, p.d_clkz, p.d_in, q.leak, p.ung)
               for p, q in zip(pts, reversed(pts))]
    assert any("leakage falls" in x for x in keeper.trend_problems(planted, TYP.vdd))
    planted = [keeper.Point(p.w, p.l, p.d_clkz, p.d_in, p.leak, 2.0) for p in pts]
    assert any("unphysical" in x for x in keeper.trend_problems(planted, TYP.vdd))


def test_keeper_bad_size(tmp_path):
    with pytest.raises(BenchError, match=r"csr_dor8_fl_1: keeper W=0.05 um"):
        orbench.our_dut(8, "fl", tmp_path, keeper=(0.05, 0.13))
    with pytest.raises(BenchError, match="exactly one keeper"):
        orbench.our_dut(8, "ck", tmp_path, keeper=(0.3, 0.13))


def test_extraction_refuses_wrong_schematic(setup, tmp_path):
    """Planted fault: the ft cell's CDL (with the footer) against the fl layout fails both the
    kpex LVS and the kit LVS it falls back to."""
    _, _, _, gds = setup
    bad = tmp_path / "bad.cdl"
    bad.write_text((REPO / "cells" / "csr_dor8_ft_1.cdl").read_text()
                   .replace("csr_dor8_ft_1", "csr_dor8_fl_1"))
    with pytest.raises(ExtractError, match="does not match"):
        extract(gds, "csr_dor8_fl_1", bad, tmp_path / "x")


def test_compare_report_layout(tmp_path):
    """The report of char.compare on made-up numbers: one row per cell, the survey's ratios
    labelled as reference only, cells without layout named."""
    from char import compare
    duts = [orbench.Dut(n, 8, n.startswith("csr"), tmp_path / "x.sp", "extracted (kpex)", 20.0)
            for n in ("csr_dor8_fl_1", "csr_dor8_ft_1", "kit_or8")]
    r = dict(d_clkz=1e-10, d_pre=1.5e-10, d_in=1.2e-10, worst="A0 rise", e_act=5e-14,
             e_none=1e-15, ung=0.55, ung_runs=12)
    res = {("csr_dor8_fl_1", "typ"): r, ("csr_dor8_ft_1", "typ"): dict(r, d_in=1.5e-10),
           ("kit_or8", "typ"): dict(r, d_clkz=None, d_pre=None, d_in=3e-10, worst="A4 fall")}
    text = compare.report(duts, res, ["csr_dor8_ck_1: no layout"], ["typ"], 12.0, 2,
                          "python -m char.compare --n 8", "abc1234, 2026-01-02")
    # its first line names the run: the command, the commit and the date
    assert text.splitlines()[2].startswith("Made by `python -m char.compare --n 8` at abc1234, 2026-01-02 ")
    assert "| csr_dor8_ft_1 | extracted (kpex) | 20.00 | 100.0 | 150.0 | 150.0 (A0 rise) |" in text
    assert "| kit_or8 | extracted (kpex) | 20.00 | - | - | 300.0 (A4 fall) |" in text
    assert "| 8 | ft (SFD) | 1.250 | 1.07 |" in text
    assert "for reference only" in text and "- csr_dor8_ck_1: no layout" in text
    # the survey's figures are named by its tables, never by a process node
    assert "survey Table I (8 inputs) / survey Table II (16 inputs)" in text
    assert not re.search(r"\d+ ?nm\b|process node|technology node", text)

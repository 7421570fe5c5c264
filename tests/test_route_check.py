"""make route-check (flow/route_check.py) for the 14 static cells: each routed by OpenROAD's detailed
router among kit cells, in every orientation; DRT's markers attributed to the cells they touch; DRT
pin access of each cell against its kit reference. The kit references of these cells go through the
same harness and must route cleanly (else the harness is unfair). reports/route.md is regenerated
and compared; UNMET.md holds the route-<cell> and pacpu-<cell> figures both ways. The domino cells
are not in this run (UNMET.md row route-check-domino: their pin access outlasts CI).
Planted: a marker over one of our instances counts for that cell, a kit reference with a violation
makes the harness unfair, a changed report row fails the comparison, a LEF with one pin boxed in
by a Metal1 obstruction fails that cell and pin, and missing or garbled inputs stop the harness
with their cause named."""
import copy
import json
import os
import re
import subprocess
from pathlib import Path

import pytest
from conftest import BUILD, REPO

from checks import drt_access, figures, unmet
from checks.unmet import Figure
from flow import route_check as rc

WORK = BUILD / "test" / "route-check"
CORES = len(os.sched_getaffinity(0))  # as nproc gives it (honours taskset)
NODE = "tests/test_route_check.py::test_figures"

pytestmark = pytest.mark.xdist_group("route_check")


@pytest.fixture(scope="module")
def checked():
    return rc.run_all(WORK, CORES, only=["static"])


def test_blocks_routed_to_the_end(checked):
    for g, s in checked["blocks"].items():
        assert s["status"] == "routed", f"block {g}: {s.get('error')}"
        assert 0 <= s["last_iteration"] <= rc.ITERATIONS
        assert len(rc.read_markers(WORK / g / "reports" / "ihp-sg13g2" / rc.DESIGN / g / "5_route_drc.rpt")) \
            == s["iteration_counts"][-1][1] == s["markers"]


def test_every_cell_in_every_orientation_and_abutted(checked):
    """In the routed blocks (5_route.odb), fixed where the plan put them: each cell at least COPIES
    times in each of N, FS, FN, S, and every ordered pair of the block's cells (a cell with itself
    too) side by side, edges touching, in some row."""
    cells = set()
    for s in checked["blocks"].values():
        assert s["fixed"]
        assert s["placed"] == s["expected"]
        for c in s["cells"]:
            assert min(s["placed"][c].values()) >= rc.COPIES, c
            cells.add(c)
        pairs = {(a, b) for a, b, _ in s["abutted_routed"]}
        assert pairs == {(a, b) for a in s["cells"] for b in s["cells"]}, s["group"]
    static = rc.groups()["static"]
    assert len(static) == 14
    assert cells == set(static) | {rc.REFERENCE[c] for c in static}


def test_harness_fair(checked):
    rc.assert_fair(checked)


def test_pin_access_at_every_phase(checked):
    for c, a in checked["access"].items():
        assert sorted(a["aps"]) == [str(p) for p in range(7)], (c, a["failed"])
        assert a["cpu"] and all(v > 0 for v in a["cpu"].values()), c


def test_report_matches_committed(checked, tmp_path):
    text = rc.write_report(checked, tmp_path / "route.md")
    rc.compare_reports(text, (REPO / "reports" / "route.md").read_text())


def test_figures(checked):
    """UNMET.md's route-<cell> (0 DRT violations among kit cells) and pacpu-<cell> (pin-access CPU
    per placement within 2x of the kit reference)."""
    unmet.hold(rc.route_figures(checked), NODE)


# ---- planted ----------------------------------------------------------------------------------

def test_marker_over_an_instance_counts_for_its_cell(checked):
    """A marker placed over one of our instances in the routed static block is attributed to that
    cell (and to no other); one in the empty margin outside the core to no cell."""
    import json
    insts = json.loads((WORK / "static" / "static" / "insts.json").read_text())
    scale = 1.0 / insts["dbu"]
    boxes = {n: tuple(v * scale for v in d["box"]) for n, d in insts["insts"].items()}
    cell_of = {n: d["master"] for n, d in insts["insts"].items()}
    name = sorted(boxes)[0]
    x0, y0, x1, y1 = boxes[name]
    final = rc.read_markers(WORK / "static" / "reports" / "ihp-sg13g2" / rc.DESIGN / "static" / "5_route_drc.rpt")
    before = rc.per_cell(final, boxes, cell_of)
    inside = rc.Marker("Metal Spacing", "Metal2", ((x0 + x1) / 2, (y0 + y1) / 2, (x0 + x1) / 2 + 0.1, (y0 + y1) / 2 + 0.1))
    outside = rc.Marker("Short", "Metal3", (1.0, 1.0, 1.2, 1.2))
    after = rc.per_cell(final + [inside, outside], boxes, cell_of)
    for c in set(cell_of.values()):
        assert len(after[c]) == len(before[c]) + (c == cell_of[name]), c
    assert len(after[""]) == len(before[""]) + 1


def test_attribution_touching_edges():
    boxes = {"r_a_N_0": (0.0, 0.0, 2.4, 3.78), "r_b_N_0": (2.4, 0.0, 4.8, 3.78), "r_c_FS_0": (0.0, 3.78, 2.4, 7.56)}
    on_edge = rc.Marker("Metal Spacing", "Metal2", (2.35, 1.0, 2.45, 1.2))   # between a and b
    on_rail = rc.Marker("Short", "Metal1", (1.0, 3.7, 1.2, 3.85))            # between a and c
    far = rc.Marker("Short", "Metal2", (10.0, 1.0, 10.2, 1.2))
    by = rc.attribute([on_edge, on_rail, far], boxes)
    assert by == {"r_a_N_0": [on_edge, on_rail], "r_b_N_0": [on_edge], "r_c_FS_0": [on_rail], "": [far]}


def test_kit_reference_with_a_violation_is_unfair(checked):
    bad = copy.deepcopy(checked)
    ref = bad["blocks"]["kit"]["cells"][0]
    bad["blocks"]["kit"]["per_cell"][ref]["end"] = 1
    with pytest.raises(AssertionError, match=rf"unfair.*\n  {ref}: 1 DRT violations at the end"):
        rc.assert_fair(bad)
    bad = copy.deepcopy(checked)
    bad["blocks"]["kit"].update(status="blocked", unreachable=[[ref, "A", "r_x"]])
    with pytest.raises(AssertionError, match=rf"{ref}: no access point \(DRT-0073\) for A"):
        rc.assert_fair(bad)


def test_report_comparison_fails_on_a_changed_row(checked, tmp_path):
    text = rc.write_report(checked, tmp_path / "route.md")
    row = next(l for l in text.splitlines() if l.startswith("| `csr_"))
    cells = row.split(" | ")
    cells[3] = "99" if cells[3] != "99" else "98"
    with pytest.raises(AssertionError, match=r"line \d+ differs"):
        rc.compare_reports(text, text.replace(row, " | ".join(cells)))
    # the CPU seconds are not compared
    rc.compare_reports(text, text.replace("| CPU per placement |", "| CPU per placement (changed) |"))
    # a report cut before its last rows
    with pytest.raises(AssertionError, match=r"compared lines"):
        rc.compare_reports(text, "\n".join(text.splitlines()[:8]) + "\n")


@pytest.mark.parametrize("factor, same", [(2.99, True), (1 / 2.99, True), (3.01, False), (1 / 3.01, False)])
def test_report_cpu_ratio_within_its_tolerance(factor, same):
    """A row's CPU ratio agrees within CPU_NOISE (3x) either way; just past it, either way, the
    rows differ; any other column must be equal."""
    assert rc.CPU_NOISE == 3.0
    row = "| `csr_x_1` | static | `sg13g2_x_1` | 0 | 3 | 3 3 3 3 3 3 3 | A 3, Y 3 | {} |"
    base = 4.0
    other = base * factor
    a, b = row.format(f"{base:.1f}x"), row.format(f"{other:.2f}x")
    assert rc.same_row(a, b) is same and rc.same_row(b, a) is same
    assert not rc.same_row(a, a.replace("| 0 | 3 |", "| 1 | 3 |"))
    assert not rc.same_row(a, row.format("-"))


# ---- the harness's parts without a flow -----------------------------------------------------------

def test_abutment_sequence_holds_every_ordered_pair_once():
    for n in (1, 2, 3, 8, 14):
        cells = [f"c{k}" for k in range(n)]
        seq = rc.abutment_sequence(cells)
        assert len(seq) == n * n + 1
        assert sorted(zip(seq, seq[1:])) == sorted((a, b) for a in cells for b in cells)


def test_plan_abuts_every_pair_in_every_orientation_family(tmp_path):
    ms = rc.macros(tmp_path)
    for g, cells in rc.groups().items():
        p = rc.plan(g, cells, ms)
        assert p.rows % 2 == 0 and min(p.core()[2] - p.core()[0], p.core()[3] - p.core()[1]) >= rc.MIN_CORE
        for i in p.insts:
            assert (i.row % 2 == 0) == (rc.FAMILY[i.orient] == "N")       # row 0 is N (the hook checks)
            assert 0 <= i.site and i.site + i.sites <= p.sites
        want = rc.expected(p)
        assert set(want) == set(cells) and all(min(v.values()) >= rc.COPIES for v in want.values())
        assert {(a, b) for a, b, _ in rc.abutted_pairs(p.insts)} == {(a, b) for a in cells for b in cells}, g
        for r in range(p.rows):
            row = sorted((i.site, i.site + i.sites) for i in p.insts if i.row == r)
            assert all(a[1] <= b[0] for a, b in zip(row, row[1:])), f"{g}: overlap in row {r}"
        # a run starts at its orientation's track phase: the first instance of each run
        starts = [i for i in p.insts if not any(j.row == i.row and j.site + j.sites == i.site for j in p.insts)]
        assert all((rc.CORE_X0 + i.site) % 7 == rc.PHASE[i.orient] for i in starts)
        text = rc.netlist(p, ms)
        assert text.count(f"{rc.FLOP} ") == len(p.insts)
        for c in cells:   # every signal pin on a net of its own, driven by a kit inverter
            assert text.count(f" {c} ") == sum(want[c].values())
        assert text.count(f"{rc.INV} ") == sum(len(ms[i.cell].inputs) for i in p.insts)


def test_placed_check_names_a_missing_instance():
    db = {"insts": {"r_a_N_0": {"master": "a", "orient": "N"}, "r_a_FS_0": {"master": "a", "orient": "FS"}}}
    rc.check_placed(db, {"a": {"N": 1, "FS": 1, "FN": 0, "S": 0}}, "here")
    with pytest.raises(rc.RouteCheckError, match=r"here: instances under test missing or extra: a \(N 1 of 2\)"):
        rc.check_placed(db, {"a": {"N": 2, "FS": 1, "FN": 0, "S": 0}}, "here")
    with pytest.raises(rc.RouteCheckError, match=r"b \(N 0 of 1\)"):
        rc.check_placed(db, {"a": {"N": 1, "FS": 1, "FN": 0, "S": 0}, "b": {"N": 1, "FS": 0, "FN": 0, "S": 0}}, "x")


def test_chain_visits_every_instance_once():
    for n in (1, 2, 7, 56, 168):
        order = rc.chain_order(n)
        assert sorted(order) == list(range(n))
        if n > 6:
            assert min(abs(a - b) for a, b in zip(order, order[1:])) >= n // 3 - 1


def test_drt_log_and_reports_read(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0195] Start 0th optimization iteration.\n    Completing 10% with 5 violations.\n"
                   "[INFO DRT-0199]   Number of violations = 14.\n"
                   "[INFO DRT-0195] Start 1st optimization iteration.\n[INFO DRT-0199]   Number of violations = 2.\n"
                   "[INFO DRT-0195] Start 10th guides tiles iteration.\n[INFO DRT-0199]   Number of violations = 0.\n")
    assert rc.iteration_counts(log) == [(0, 14), (1, 2), (10, 0)]
    (tmp_path / "5_route_drc.rpt-1.rpt").write_text(
        "violation type: Metal Spacing\n\tsrcs: net:clk net:p3_A\n"
        "\tbbox = (40.8400, 23.9000) - (41.0600, 24.1450) on Layer Metal2\n"
        "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal3\n")
    (tmp_path / "5_route_drc.rpt-2.rpt").write_text("")
    reps = rc.iteration_reports(tmp_path)
    assert list(reps) == [1, 2]
    assert rc.read_markers(reps[1]) == [rc.Marker("Metal Spacing", "Metal2", (40.84, 23.9, 41.06, 24.145)),
                                        rc.Marker("Short", "Metal3", (1.0, 2.0, 3.0, 4.0))]
    assert rc.zero_from([3, 1, 0, 0]) == 2 and rc.zero_from([0, 0]) == 0 and rc.zero_from([0, 1]) is None


# ---- it cannot pass by not running --------------------------------------------------------------

def test_missing_or_garbled_views_are_named(tmp_path):
    """A missing LEF or GDS, and a LEF without the cell asked for, stop the harness naming the file
    (and the cell) before any flow runs."""
    with pytest.raises(rc.RouteCheckError, match=r"missing: .*none\.lef"):
        rc.run_all(tmp_path / "w", 1, only=["csr_a21oi_1"], lef=tmp_path / "none.lef")
    with pytest.raises(rc.RouteCheckError, match=r"missing: .*none\.gds"):
        rc.run_all(tmp_path / "w", 1, only=["csr_a21oi_1"], gds=tmp_path / "none.gds")
    text = rc.LEF.read_text()
    cut = drt_access.split_lef(rc.LEF)["csr_a21oi_1"].split("\nMACRO ", 1)[1].rsplit("END LIBRARY", 1)[0]
    lef = tmp_path / "cut.lef"
    lef.write_text(text.replace("MACRO " + cut, ""))
    with pytest.raises(rc.RouteCheckError, match=r"cut\.lef: no MACRO csr_a21oi_1"):
        rc.run_all(tmp_path / "w", 1, only=["csr_a21oi_1"], lef=lef)
    with pytest.raises(rc.RouteCheckError, match=r"not library cells: csr_nand9_1"):
        rc.select(["csr_nand9_1"])


def test_drt_log_without_a_count_or_report_is_an_error(tmp_path):
    log = tmp_path / "5_2_route.log"
    with pytest.raises(rc.RouteCheckError, match=r"5_2_route\.log: the detailed route's log is missing"):
        rc.iteration_counts(log)
    log.write_text("[INFO DRT-0195] Start 0th optimization iteration.\n    Completing 10% with 5 violations.\n")
    with pytest.raises(rc.RouteCheckError, match=r"5_2_route\.log: no violation count"):
        rc.iteration_counts(log)
    with pytest.raises(rc.RouteCheckError, match=r"x\.rpt: DRT's marker report is missing"):
        rc.read_markers(tmp_path / "x.rpt")
    rpt = tmp_path / "x.rpt"
    rpt.write_text("violation type: Short\n\tsrcs: net:a net:b\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal3\n"
                   "violation type: Metal Spacing\n\tsrcs: net:a net:b\n\tbbox = ( 1, 2 ) - ( 3 ) on Layer Metal2\n")
    with pytest.raises(rc.RouteCheckError, match=r"x\.rpt: 2 markers, 1 of them readable"):
        rc.read_markers(rpt)


def _copy_block(tmp_path, group="static"):
    """A copy of the routed block's folders (results, logs, reports) and an OrfsRun on it."""
    import shutil
    src = rc.block.OrfsRun(rc.DESIGN, group, WORK / group, 1, rc.CONFIG)
    run = rc.block.OrfsRun(rc.DESIGN, group, tmp_path / group, 1, rc.CONFIG)
    for a, b in ((src.results, run.results), (src.logs, run.logs), (src.reports, run.reports)):
        shutil.copytree(a, b)
    run.out.mkdir(parents=True, exist_ok=True)
    return run


def test_damaged_route_results_are_errors(checked, tmp_path):
    """The routed static block's results, copied and damaged one at a time: the analysis of the
    intact copy gives the run's figures; a log cut before its last count, a final report short of
    one marker, or a design without one cell's instances each stop it naming the file and cause."""
    s = checked["blocks"]["static"]
    cells = s["cells"]
    run = _copy_block(tmp_path)
    assert rc.analyse(run, cells, s["expected"])["per_cell"] == s["per_cell"]
    log = run.logs / "5_2_route.log"
    text = log.read_text()
    log.write_text(re.sub(r"\[INFO DRT-0199\]\s+Number of violations = \d+\.?", "", text))
    with pytest.raises(rc.RouteCheckError, match=r"5_2_route\.log: no violation count"):
        rc.analyse(run, cells, s["expected"])
    log.write_text(text)
    final = run.reports / "5_route_drc.rpt"
    report = final.read_text()
    final.write_text(report + "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal3\n")
    with pytest.raises(rc.RouteCheckError, match=r"5_route_drc\.rpt holds \d+ markers, DRT's log counts \d+"):
        rc.analyse(run, cells, s["expected"])
    final.write_text(report)
    victim = sorted(n for n in json.loads((WORK / "static" / "static" / "insts.json").read_text())["insts"]
                    if n.startswith(f"{rc.PREFIX}csr_o21ai_1_FS_"))[0]
    odb = run.results / "5_route.odb"
    script = tmp_path / "drop.py"
    script.write_text("import sys\nfrom openroad import Design, Tech\nt = Tech()\nd = Design(t)\n"
                      "d.readDb(sys.argv[1])\nimport odb\nb = d.getBlock()\n"
                      "i = b.findInst(sys.argv[2])\ni.setDoNotTouch(False)\nodb.dbInst.destroy(i)\nd.writeDb(sys.argv[1])\n")
    r = subprocess.run(["openroad", "-python", "-no_splash", "-exit", str(script), str(odb), victim],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    want = s["expected"]["csr_o21ai_1"]["FS"]
    with pytest.raises(rc.RouteCheckError, match=rf"missing or extra: csr_o21ai_1 \(FS {want - 1} of {want}\)"):
        rc.analyse(run, cells, s["expected"])


def test_openroad_that_crashes_fails_the_cell(tmp_path, monkeypatch):
    """An openroad that dies (SIGSEGV) in the flow or in the pin-access run fails the cell with the
    cause named, never a pass."""
    ms = rc.macros(tmp_path / "views")
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "openroad").write_text("#!/bin/sh\n# a deliberate test fault: an openroad that crashes\nkill -SEGV $$\n")
    (fake / "openroad").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    monkeypatch.setenv("OPENROAD_EXE", str(fake / "openroad"))   # ORFS's own choice of openroad
    s = rc.run_block("static", ["csr_a21oi_1"], ms, tmp_path / "w", 1, copies=1)
    assert s["status"] == "failed" and "ORFS exited" in s["error"], s
    access = rc.measure_access(["csr_a21oi_1", "sg13g2_a21oi_1"], tmp_path / "w", 1)
    res = {"blocks": {"static": s}, "access": {c: {"aps": {str(k): v for k, v in a.aps.items()},
                                                  "cpu": {str(k): v for k, v in a.cpu.items()},
                                                  "failed": a.failed} for c, a in access.items()}}
    met, text = rc.verdict(res, "csr_a21oi_1")
    assert not met and "block static failed: ORFS exited" in text and "openroad exited -11" in text, text


def boxed_in_lef(src, out, cell: str, pin: str, gap: float = 0.05, width: float = 0.1) -> None:
    """A deliberate test fault: a copy of `src` in which `pin` of `cell` is boxed in by an OBS ring
    on Metal2, `gap` um outside the pin's Metal1 (too close for the Metal2 land of a Via1 on the
    pin), `width` um wide. (An OBS ring on Metal1 does not stop DRT: it lands its Via1 inside
    the pin, whose own Metal1 already keeps the cell's spacing; measured, the block routes clean.)"""
    text = Path(src).read_text()
    mac = re.search(rf"MACRO {cell}\n.*?\nEND {cell}\n", text, re.S).group(0)
    port = re.search(rf"  PIN {pin}\n.*?PORT\n(.*?)    END\n", mac, re.S).group(1)
    metal1 = port.split("LAYER Metal1 ;")[1].split("LAYER")[0]
    rs = [[float(v) for v in l.split()[1:5]] for l in metal1.splitlines() if l.strip().startswith("RECT")]
    x0, y0 = min(r[0] for r in rs) - gap, min(r[1] for r in rs) - gap
    x1, y1 = max(r[2] for r in rs) + gap, max(r[3] for r in rs) + gap
    ring = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
            (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    obs = "    LAYER Metal2 ;\n" + "".join(f"      RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;\n" for a, b, c, d in ring)
    new = mac.replace("  OBS\n", "  OBS\n" + obs, 1) if "  OBS\n" in mac else \
        mac.replace(f"END {cell}\n", f"  OBS\n{obs}  END\nEND {cell}\n")
    Path(out).write_text(text.replace(mac, new))


def test_boxed_in_pin_fails_its_cell_and_pin(tmp_path):
    """Planted: csr_a21oi_1's input A1 boxed in by a Metal2 OBS ring in a copy of the LEF. DRT's
    pin access alone fails csr_a21oi_1 naming A1 while csr_nor4_1 and csr_o21ai_1 pass; the block
    with csr_a21oi_1 and csr_nor4_1 stops at DRT-0073 and the verdict names csr_a21oi_1 and A1."""
    lef = tmp_path / "boxed.lef"
    boxed_in_lef(rc.LEF, lef, "csr_a21oi_1", "A1")
    cells = ["csr_a21oi_1", "csr_nor4_1", "csr_o21ai_1"]
    access = rc.measure_access(cells + [rc.REFERENCE[c] for c in cells], tmp_path / "w", CORES, lef)
    res = {"access": {c: {"aps": {str(k): v for k, v in a.aps.items()}, "cpu": {str(k): v for k, v in a.cpu.items()},
                          "failed": a.failed} for c, a in access.items()}}
    assert rc.access_fault(res, "csr_a21oi_1") == "no access point (DRT-0073) for A1"
    assert rc.access_fault(res, "csr_nor4_1") == rc.access_fault(res, "csr_o21ai_1") == ""
    s = rc.run_block("static", cells[:2], rc.macros(tmp_path / "views", lef), tmp_path / "w", CORES, copies=1,
                     lef=lef)
    res["blocks"] = {"static": s}
    assert s["status"] == "blocked", s
    met, text = rc.verdict(res, "csr_a21oi_1")
    assert not met and text.startswith("no access point (DRT-0073) for A1"), text
    assert {c for c, _, _ in s["unreachable"]} == {"csr_a21oi_1"}


# ---- least and greatest values, the CPU verdict's band ------------------------------------------

def test_fewest_access_points_in_both_orders():
    """The fewest access points per phase and per pin are minima: unequal counts in both orders."""
    for pins in ({"A": 5, "B": 3}, {"B": 3, "A": 5}):
        for aps in ({"0": pins, "1": {"A": 2, "B": 7}}, {"1": {"B": 7, "A": 2}, "0": pins}):
            a = {"aps": aps, "failed": ""}
            assert rc._fewest_by_phase(a) == "3 2"
            assert rc._fewest_by_pin(a) == "A 2, B 3"


def test_cpu_per_placement_is_the_median_in_both_orders():
    for cpu in ({"0": 0.1, "1": 0.5, "2": 0.2}, {"0": 0.5, "1": 0.2, "2": 0.1}):
        assert rc.cpu_per_placement({"cpu": cpu}) == 0.2
    assert rc.cpu_per_placement({"cpu": {"0": 0.4, "1": 0.1}}) == pytest.approx(0.25)
    assert rc.cpu_per_placement({"cpu": {}}) is None


def _cpu_res(ratio: float) -> dict:
    ok = {str(p): {"A": 3, "Y": 3} for p in range(7)}
    return {"blocks": {"static": {"cells": ["csr_nand4_1"], "status": "routed", "iterations_bound": 20,
                                  "last_iteration": 3, "per_cell": {"csr_nand4_1": {"end": 0, "zero_from": 3}}}},
            "access": {"csr_nand4_1": {"aps": ok, "cpu": {str(p): 0.1 * ratio for p in range(7)}, "failed": ""},
                       "sg13g2_nand4_1": {"aps": ok, "cpu": {str(p): 0.1 for p in range(7)}, "failed": ""}}}


@pytest.mark.parametrize("ratio, listed, met", [
    (2.0 * 3.0 * 1.01, False, False),    # just above the band: over 2x whatever the list says
    (2.0 / 3.0 / 1.01, True, True),      # just below it: within 2x whatever the list says
    (2.0 / 3.0 * 1.01, True, False), (2.0 / 3.0 * 1.01, False, True),     # in the band: the list's
    (2.0 * 3.0 / 1.01, True, False), (2.0 * 3.0 / 1.01, False, True)])
def test_pacpu_verdict_and_its_noise_band(tmp_path, ratio, listed, met):
    rows = "| id | what | target | measured now | how measured |\n|---|---|---|---|---|\n"
    if listed:
        rows += f"| pacpu-csr_nand4_1 | x | <= 2x | over 2x | `{NODE}` |\n"
    else:
        rows += "| other | x | y | z | `make x` |\n"
    (tmp_path / "UNMET.md").write_text(rows + "\n(end of the list)\n")
    f = {x.id: x for x in rc.route_figures(_cpu_res(ratio), tmp_path / "UNMET.md")}
    assert f["pacpu-csr_nand4_1"].met is met
    assert f["route-csr_nand4_1"].met


def test_route_verdict_each_term():
    """route-<cell> is met only with 0 markers at the end and every pin reached at each phase: one
    marker, a pin with no access point at one phase, a phase not measured or a blocked block each
    fail it with the cause in its text."""
    assert rc.verdict(_cpu_res(1.0), "csr_nand4_1") == (True, "0 violations after DRT iteration 3")
    res = _cpu_res(1.0)
    res["blocks"]["static"]["per_cell"]["csr_nand4_1"]["end"] = 1
    assert rc.verdict(res, "csr_nand4_1") == (False, "1 violation after DRT iteration 3")
    res = _cpu_res(1.0)
    res["access"]["csr_nand4_1"]["aps"]["4"] = {"A": 0, "Y": 3}
    assert rc.verdict(res, "csr_nand4_1") == (False, "0 violations after DRT iteration 3; no access point for A at phase 4")
    res = _cpu_res(1.0)
    del res["access"]["csr_nand4_1"]["aps"]["6"]
    assert rc.verdict(res, "csr_nand4_1")[1].endswith("pin access measured at phases 0 1 2 3 4 5 of 0..6")
    res = _cpu_res(1.0)
    res["blocks"]["static"].update(status="blocked", unreachable=[["csr_nand4_1", "B", "r_x"]])
    assert rc.verdict(res, "csr_nand4_1") == (False, "no access point (DRT-0073) for B")


def test_report_is_the_same_whatever_the_order_of_its_input(tmp_path):
    """A report written from the run in memory and from its JSON (keys sorted) is the same: blocks
    and orientations in a fixed order. Planted: the markers per orientation given in both orders."""
    def res(orients):
        r = _cpu_res(1.0)
        r["blocks"]["static"].update(copies=3, rows=2, core=[0, 0, 4.8, 7.56], instances=4, elsewhere=0,
                                     iteration_counts=[[0, 2], [3, 2]], flow_seconds=1.0)
        r["blocks"]["static"]["per_cell"]["csr_nand4_1"].update(end=2, zero_from=None, by_orient=orients)
        r["blocks"]["kit"] = dict(r["blocks"]["static"], cells=["sg13g2_nand4_1"],
                                  per_cell={"sg13g2_nand4_1": {"end": 0, "zero_from": 1}})
        r.update(seconds=60.0, cores=2)
        return r
    a = rc.write_report(res({"N": 1, "FS": 0, "FN": 1, "S": 0}), tmp_path / "a.md")
    b = rc.write_report(res({"FN": 1, "N": 1, "S": 0, "FS": 0}), tmp_path / "b.md")
    rev = res({"N": 1, "FS": 0, "FN": 1, "S": 0})
    rev["blocks"] = dict(reversed(list(rev["blocks"].items())))
    c = rc.write_report(rev, tmp_path / "c.md")
    assert a == b == c and "| 2 (N 1, FN 1) |" in a
    # the run (commit and date) is named below the compared part: another run's name is no difference
    r = res({"N": 1, "FS": 0, "FN": 1, "S": 0})
    named = rc.write_report(dict(r, run="abc1234, 2026-01-02"), tmp_path / "d.md")
    assert "the run at abc1234, 2026-01-02" in named.split(rc.NOT_COMPARED)[1]
    rc.compare_reports(named, rc.write_report(dict(r, run="def5678, 2026-01-03"), tmp_path / "e.md"))


def domino_figure(res: dict) -> Figure:
    """UNMET.md's route-check-domino: the domino library cells the suite's route-check routes."""
    dom = [c for c in figures.library_cells() if c.startswith("csr_dor")]
    n = len([c for c in rc.cell_results(res) if c in dom])
    return Figure("route-check-domino", "the 12 domino cells in the suite's `make route-check` (each routed among "
                  "kit cells in every orientation, its DRT pin access against a kit cell)",
                  f"{len(dom)} of {len(dom)}", f"{n} of {len(dom)}", n == len(dom))


def test_figure_domino(checked):
    unmet.hold([domino_figure(checked)], "tests/test_route_check.py::test_figure_domino")


def test_domino_figure_counts_the_domino_cells_routed():
    """The figure at its limit: all 12 domino cells in a block is met, 11 is not."""
    dom = sorted(c for c in figures.library_cells() if c.startswith("csr_dor"))
    block = {"status": "routed", "iterations_bound": 20, "last_iteration": 3,
             "per_cell": {c: {"end": 0, "zero_from": 3} for c in dom}}
    res = {"blocks": {"domino": dict(block, cells=dom)}}
    assert domino_figure(res).met and domino_figure(res).measured == "12 of 12"
    res = {"blocks": {"domino": dict(block, cells=dom[1:])}}
    assert not domino_figure(res).met and domino_figure(res).measured == "11 of 12"

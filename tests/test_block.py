"""The routed block (flow/, `make block`): csr_block through OpenROAD-flow-scripts with our cells
from the build, the kit's DRC (--no_density) and LVS (--run_mode=deep) on the merged GDS, timing
with our Liberty. Planted faults show each check can fail: two pins of one of our cells swapped
in the CDL (LVS), a Metal1 square added to the GDS (DRC), a clock too fast (timing), DRT-0073
lines in a flow log (the pin-access message).

The routed run is the full design (flow/rtl/csr_block.v: the two-stage domino pipeline with every
library cell), timed at typ, slow and fast, each with its RC corner (docs/block.md)."""
import re
import shutil
from pathlib import Path

import pytest
from conftest import BUILD, REPO

from checks import unmet
from checks.unmet import Figure
from flow import block

WORK = BUILD / "test" / "block"
# NUM_CORES fixed at 2 (CI's cores): the detailed router's result depends on its thread count, and
# reports/block.md, which the suite regenerates and compares, comes from a 2-thread run.
CORES = 2
LIB_CELLS = block.library_cells()

pytestmark = pytest.mark.xdist_group("block")


def rtl_cells(path: Path) -> set:
    return set(re.findall(r"^\s*(csr_\w+)\s+\w", path.read_text(), re.M))


VARIANT = "all"    # the full design: the two-stage domino pipeline with every library cell


@pytest.fixture(scope="module")
def routed():
    return block.run_block(VARIANT, WORK, CORES)


def test_block_routes(routed):
    assert routed["status"] == "routed"
    run = block.Run(VARIANT, WORK, CORES)
    assert run.gds.is_file() and run.cdl.is_file()
    # the detailed route ends at 0 violations within the iteration bound of flow/config.mk
    bound = re.search(r"^export DETAILED_ROUTE_END_ITERATION = (\d+)$",
                      (REPO / "flow" / "config.mk").read_text(), re.M)
    assert routed["drt"]["end_iter"] == int(bound.group(1))
    assert routed["drt"]["violations"][-1] == 0
    assert len(routed["drt"]["violations"]) <= routed["drt"]["end_iter"]


def test_block_drc_clean(routed):
    assert routed["drc"]["total"] == 0, routed["drc"]["rules"]


def test_block_lvs_match(routed):
    v = routed["lvs"]
    assert v["match"], v["reasons"]
    assert v["status"] == "PASS"
    # the block and every master it instances were compared (ours, kit flops and buffers)
    assert v["circuits"] >= 1 + len(routed["library_cells_used"]) + 1


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_block_timing_met(routed, corner):
    t = routed["corners"][corner]
    assert t["period"] == sdc_values((REPO / "flow" / "constraint.sdc").read_text())["period"]
    assert t["setup_violations"] == 0 and t["hold_violations"] == 0
    assert t["setup_ws"] >= 0 and t["hold_ws"] >= 0
    assert t["rc"] == block.CORNERS[corner][2]


def test_corners_are_timed_apart(routed):
    """Each corner's Liberty and RC give it timing of its own: the slow corner's worst set-up slack
    is the least, the fast corner's the greatest (min and max would swap them)."""
    ws = {c: routed["corners"][c]["setup_ws"] for c in ("typ", "slow", "fast")}
    assert ws["slow"] < ws["typ"] < ws["fast"], ws
    assert routed["timing"] == routed["corners"]["typ"]


def test_rc_extraction_of_a_missing_database_is_an_error(tmp_path):
    with pytest.raises(block.BlockError, match="wrote no SPEF"):
        block.extract_rc(tmp_path / "none.odb", "slow", tmp_path / "rc")
    with pytest.raises(block.BlockError, match="corner 'tt'"):
        block.liberty_files("tt")


def test_block_instances_every_library_cell(routed):
    # every cell the variant's RTL instances is in the routed netlist, and only library cells
    want = rtl_cells(REPO / "flow" / "rtl" / "csr_block.v")
    assert want == set(routed["library_cells_used"])
    assert want <= set(LIB_CELLS)


def test_report_rows(routed, tmp_path):
    text = block.write_report(WORK, tmp_path / "block.md")
    assert "| DRC `run_drc.py --no_density` | 0 markers |" in text
    assert "| LVS `run_lvs.py --run_mode=deep` | PASS" in text
    for corner in ("typ", "slow", "fast"):
        assert re.search(rf"\| setup / hold worst slack, {corner}, RC \w+ .*\(0 / 0 violations\) \|", text), corner
    assert re.search(r"\| detailed route \| \d+ iterations \(bound \d+\), "
                     r"violations after each: (\d+, )*0 \|", text)


# Lines of reports/block.md that give wall times (they vary from run to run): left out of the
# comparison; every other line must be what the suite's run writes.
TIME_LINES = ("| flow time", "| DRC / LVS time")


def report_differences(new: str, committed: str) -> list:
    """Lines of the committed report that the regenerated one does not have, and the reverse."""
    keep = lambda text: [l for l in text.splitlines() if not l.startswith(TIME_LINES)]
    a, b = keep(new), keep(committed)
    return [f"- {l}" for l in b if l not in a] + [f"+ {l}" for l in a if l not in b]


def test_report_is_the_committed_one(routed, tmp_path):
    """reports/block.md as the suite's run writes it (cell usage, area, DRC, LVS, DRT iterations,
    slack at each corner), wall times left out."""
    text = block.write_report(WORK, tmp_path / "block.md")
    assert report_differences(text, (REPO / "reports" / "block.md").read_text()) == []


def test_a_committed_report_with_one_area_changed_fails():
    committed = (REPO / "reports" / "block.md").read_text()
    bad = committed.replace("| die / core area | 9025 /", "| die / core area | 9026 /")
    assert bad != committed
    assert len(report_differences(committed, bad)) == 2
    # a wall time changed (and the run that measured it) is not a difference
    timed = re.sub(r"^(\| flow time \(2 cores)[^|]*\| ", r"\g<1>, run at abc1234, 2026-01-02) | 1", committed,
                   count=1, flags=re.M)
    assert timed != committed
    assert report_differences(committed, timed) == []


# ---- the domino stages' timing -----------------------------------------------------------------

@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_domino_clk_timed(routed, corner):
    t = routed["corners"][corner]
    n_dom = sum(n for c, n in routed["usage"].items() if c.startswith("csr_dor"))
    assert t["domino_cells"] == n_dom > 0
    # CLK of every domino cell is a register clock (rising_edge/falling_edge arcs): CTS sink,
    # paths launched at CLK, set-up checks at the data pins
    assert t["domino_clk_register_clocks"] == n_dom
    # a set-up check at every data pin of every domino instance (csr_dorN_*: N data pins)
    data_pins = sum(n * int(re.match(r"csr_dor(\d+)_", c).group(1)) for c, n in routed["usage"].items()
                    if c.startswith("csr_dor"))
    assert t["domino_capture_checks"] == data_pins > 0
    assert isinstance(t["domino_launch_setup_ws"], float)
    assert t["setup_violations"] == 0 and t["hold_violations"] == 0
    assert t["setup_ws"] >= 0 and t["hold_ws"] >= 0
    # R1 changes the footed gates' inputs only after their footer is off (no Liberty arc for it)
    assert t["footed_input_margin"] > 0, t.get("footed_input_margin_pin")
    assert block.timing_met(t)


# ---- planted faults ----------------------------------------------------------------------------

def test_lvs_fails_with_two_pins_swapped(routed, tmp_path):
    run = block.Run(VARIANT, WORK, CORES)
    text = run.cdl.read_text()
    line = re.search(r"^\.SUBCKT csr_a21oi_1 A1 A2 B1 Y VDD VSS$", text, re.M)
    assert line, "csr_a21oi_1 header not found in the flow's CDL"
    bad = tmp_path / "swapped.cdl"
    bad.write_text(text.replace(line.group(0), ".SUBCKT csr_a21oi_1 B1 A2 A1 Y VDD VSS"))
    # the nets the block's netlist ties to the instance's first and third ports (A1, B1 by position)
    inst = re.search(r"^X\S+ ((?:\S+ ){6})csr_a21oi_1\s*$", text, re.M | re.I)
    assert inst, "no csr_a21oi_1 instance in the flow's CDL"
    a1, _, b1 = (n.replace("\\", "") for n in inst.group(1).split()[:3])   # the CDL escapes [ ]
    v = block.run_lvs(run.gds, bad, tmp_path / "lvs")
    assert not v["match"]
    top = [r for r in v["reasons"] if r.upper().startswith(block.DESIGN.upper() + ":")]
    assert top, f"the block's own circuit not reported: {v['reasons']}"
    named = {n.upper() for n in re.findall(r"net layout (\S+) <-> schematic (\S+): Mismatch", top[0]) for n in n}
    assert {a1.upper(), b1.upper()} <= named, (a1, b1, top[0])


def test_drc_fails_with_a_shape_added(routed, tmp_path):
    import klayout.db as kdb
    run = block.Run(VARIANT, WORK, CORES)
    ly = kdb.Layout()
    ly.read(str(run.gds))
    top = ly.top_cell()
    # a 0.1 x 0.1 um Metal1 square in the margin between the die edge and the power ring
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(5000, 5000, 5100, 5100))
    bad = tmp_path / "added.gds"
    ly.write(str(bad))
    d = block.run_drc(bad, tmp_path / "drc", CORES)
    assert d["total"] > 0
    assert {"M1.a", "M1.d"} & set(d["rules"]), d["rules"]


def test_timing_fails_with_a_fast_clock(routed, tmp_path):
    """The routed block timed against a copy of its SDC whose clock is 0.5 ns (the input is wrong,
    the timing code is the product's)."""
    run = block.Run(VARIANT, WORK, CORES)
    sdc, n = re.subn(r"(create_clock\b[^\n]*-period\s+)[\d.]+", r"\g<1>0.5",
                     (run.results / "6_final.sdc").read_text())
    assert n == 1, "one create_clock with -period in the flow's SDC"
    fast = tmp_path / "fast.sdc"
    fast.write_text(sdc)
    t = block.timing(run.results / "6_final.odb", fast, run.results / "6_final.spef", tmp_path / "timing.rpt")
    assert t["period"] == 0.5
    assert t["setup_ws"] < 0 and t["setup_violations"] > 0
    assert not block.timing_met(t)


def test_cell_usage_reads_the_flow_netlist(tmp_path):
    """Instances per master of the design's own subcircuit (KLayout's SPICE reader; escaped names
    and continuation lines as OpenROAD writes them); a netlist without it is an error."""
    cdl = tmp_path / "6_final.cdl"
    cdl.write_text(f"* CDL Netlist generated by OpenROAD\n\n*.BUSDELIMITER [\n\n.SUBCKT {block.DESIGN} a[0] y VDD VSS\n"
                   "Xu_0 a\\[0\\] n1 VDD VSS\n+ csr_nor4_1\nXu_1 n1 y VDD VSS sg13g2_inv_1\n"
                   "Xu_2 n1 n2 VDD VSS csr_nor4_1\n"
                   f".ENDS {block.DESIGN}\n")
    assert block.cell_usage(cdl) == {"csr_nor4_1": 2, "sg13g2_inv_1": 1}
    cdl.write_text(".SUBCKT other A VDD VSS\n.ENDS\n")
    with pytest.raises(block.BlockError, match=f"no .SUBCKT {block.DESIGN}"):
        block.cell_usage(cdl)


def test_unreachable_pins_named(tmp_path):
    logs = tmp_path / "logs"
    logs.mkdir()
    (logs / "5_1_grt.log").write_text(
        "[INFO DRT-0150] Reading design.\n"
        "[ERROR DRT-0073] No access point for g_nib\\[0\\].u_nz/A0 (csr_dor4_ft_1).\n"
        "[ERROR DRT-0073] No access point for u_s2_8fl/CLK (csr_dor8_fl_1).\n"
        "[ERROR DRT-0073] No access point for g_nib\\[1\\].u_nz/A0 (csr_dor4_ft_1).\n"
        "Error: global_route.tcl, 121 DRT-0073\n")
    (logs / "3_3_place_gp.log").write_text("[ERROR DRT-0073] No access point for x/A (csr_x).\n")
    found = block.unreachable_pins(logs)
    assert found == [("csr_dor4_ft_1", "A0", "g_nib[0].u_nz"), ("csr_dor4_ft_1", "A0", "g_nib[1].u_nz"),
                     ("csr_dor8_fl_1", "CLK", "u_s2_8fl")]
    msg = block.access_message(found)
    assert "csr_dor4_ft_1: A0 (g_nib[0].u_nz, g_nib[1].u_nz)" in msg
    assert "csr_dor8_fl_1: CLK (u_s2_8fl)" in msg
    (logs / "5_1_grt.log").write_text("[INFO DRT-0150] Reading design.\n")
    assert block.unreachable_pins(logs) == []



def test_missing_timing_figure_is_an_error():
    # a figure flow/timing.tcl should have printed is never read as a default (0.0 passed)
    t = {"period": 5.0, "setup_ws": 1.0, "hold_ws": 0.2, "setup_tns": 0.0, "hold_tns": 0.0,
         "setup_violations": 0.0, "hold_violations": 0.0, "domino_cells": 20.0,
         "footed_cells": 3.0, "footed_cells_timed": 3.0, "report": "x/timing.rpt",
         "max_slew_violations": 0.0, "max_capacitance_violations": 0.0, "max_fanout_violations": 0.0}
    with pytest.raises(block.BlockError, match=r"'footed_input_margin' missing from x/timing.rpt"):
        block.timing_met(t)
    assert block.timing_met(dict(t, footed_input_margin=0.1))
    assert not block.timing_met(dict(t, footed_input_margin=-0.1))
    assert block.timing_met(dict(t, footed_cells=0.0))   # no footed cell: no margin to measure
    with pytest.raises(block.BlockError, match=r"'hold_violations' missing"):
        block.timing_met({k: v for k, v in dict(t, footed_input_margin=0.1).items()
                          if k != "hold_violations"})
    ok = dict(t, footed_input_margin=0.1)
    for limit in block.LIMITS:      # one limit violated, the others clean: not met
        assert not block.timing_met(dict(ok, **{f"{limit}_violations": 1.0}))
    with pytest.raises(block.BlockError, match=r"'max_fanout_violations' missing"):
        block.timing_met({k: v for k, v in ok.items() if k != "max_fanout_violations"})

# ---- the full design's function in simulation (Icarus, our Verilog models) -----------------------

def test_pipeline_simulation_passes(tmp_path):
    from flow import sim
    passed, out = sim.simulate(work=tmp_path)
    assert passed, out[-2000:]
    assert re.search(r"^PASS \d+ vectors", out, re.M)


@pytest.mark.parametrize("fault,old,new", [
    # a level-A signal (high in precharge, falling) straight into a footless gate
    ("inverting gate into stage 2",
     ".A0(b1), .A1(r[2]), .A2(c[0]), .A3(b2), .Z(d4_fl)", ".A0(a1), .A1(r[2]), .A2(c[0]), .A3(b2), .Z(d4_fl)"),
    # dominos evaluating while clk is high, i.e. while R1 changes
    ("domino clock not inverted",
     "sg13g2_nor2_2 u_lcb (.A(clk), .B(dom_stop), .Y(clk_dom))", "sg13g2_or2_1 u_lcb (.A(clk), .B(dom_stop), .X(clk_dom))"),
    # two pins of one instance swapped
    ("pins swapped", "u_b1 (.A1(a2), .A2(a4), .B1(a3)", "u_b1 (.A1(a3), .A2(a4), .B1(a2)"),
])
def test_pipeline_simulation_catches(fault, old, new, tmp_path):
    from flow import sim
    text = sim.RTL.read_text()
    assert old in text, fault
    bad = tmp_path / "csr_block.v"
    bad.write_text(text.replace(old, new))
    passed, out = sim.simulate(bad, tmp_path)
    assert not passed, f"{fault}: the simulation did not notice"
    assert "FAIL" in out


def test_pipeline_simulation_stops_at_its_cycle_bound(tmp_path):
    """A bound below what the stimulus needs (402 cycles) ends the run there, as a failure that
    names the testbench and the bound."""
    from flow import sim
    passed, out = sim.simulate(work=tmp_path, max_cycles=50)
    assert not passed
    assert "FAIL csr_block_tb: no end after MAX_CYCLES = 50 clock cycles" in out, out[-2000:]
    assert not re.search(r"^PASS", out, re.M)


# ---- shuttle-check helpers (the check itself runs in `make shuttle-check`, ~70 s) ---------------

def test_shuttle_frame_round_trip(tmp_path):
    import klayout.db as kdb
    from flow import shuttle
    ly = kdb.Layout()
    top = ly.create_cell("blk")
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 20000, 20000))
    src = tmp_path / "blk.gds"
    ly.write(str(src))
    shuttle.frame(src, tmp_path / "framed.gds")
    f = kdb.Layout()
    f.read(str(tmp_path / "framed.gds"))
    ring = kdb.Region(f.top_cell().begin_shapes_rec(f.layer(*shuttle.EDGESEAL)))
    assert ring.bbox() == kdb.Box(-1000, -1000, 21000, 21000)
    assert (ring & kdb.Region(kdb.Box(0, 0, 20000, 20000))).is_empty()   # outside the block
    shuttle.unframe(tmp_path / "framed.gds", tmp_path / "back.gds")
    assert shuttle.layer_counts(tmp_path / "back.gds")["39/0"] == 0
    assert shuttle.layer_counts(tmp_path / "back.gds")["8/0"] == 1
    with pytest.raises(block.BlockError):   # a block with EdgeSeal of its own is not framed
        shuttle.frame(tmp_path / "framed.gds", tmp_path / "twice.gds")


def test_shuttle_density_table_read(tmp_path):
    from flow import shuttle
    (tmp_path / "x_density.log").write_text(
        "Metal2     Density % = 26.79%  [Min = 35.00%,  Max = 60.00%]\n"
        "GatPoly    Density % = 22.21%  [Min = 15.00%]\n")
    d = shuttle.densities(tmp_path)
    assert d == {"Metal2": (26.79, "35-60 %"), "GatPoly": (22.21, ">= 15 %")}


def test_figure_cells_proven(routed):
    """UNMET.md's block-cells: library cells instanced in a routed block that the kit's DRC and LVS
    pass."""
    proven = routed["status"] == "routed" and routed["drc"]["total"] == 0 and routed["lvs"]["match"]
    n = len(set(routed["library_cells_used"])) if proven else 0
    unmet.hold([Figure("block-cells", "library cells proven in a routed block (kit DRC 0, LVS match)",
                       f"{len(LIB_CELLS)} of {len(LIB_CELLS)}", f"{n} of {len(LIB_CELLS)}",
                       n == len(LIB_CELLS))], "tests/test_block.py::test_figure_cells_proven")


def block_all_figure(full: dict) -> Figure:
    """UNMET.md's block-all: the full design routed, kit DRC 0 and LVS match."""
    routed = full.get("status") == "routed"
    ok = routed and full["drc"]["total"] == 0 and full["lvs"]["match"]
    measured = f"not routed ({full.get('status')})" if not routed else \
        f"DRC {full['drc']['total']} markers, LVS {'match' if full['lvs']['match'] else 'mismatch'}"
    return Figure("block-all", "routed block with every library cell (`flow/rtl/csr_block.v`): kit DRC "
                  "(--no_density) and kit LVS (deep)", "DRC 0, LVS match", measured, ok)


def test_figure_block_all(routed):
    unmet.hold([block_all_figure(routed)], "tests/test_block.py::test_figure_block_all")


def corners_figure(summary: dict) -> Figure:
    """UNMET.md's block-corners: the routed block timed at typ, slow and fast, each with its own RC
    (`corners` in the summary: {corner: {"rc": ...}}); the flow times typ with its one RC set now."""
    corners = summary.get("corners") or {}
    own = sorted(c for c, d in corners.items() if d.get("rc"))
    ok = set(own) == {"typ", "slow", "fast"} and len({corners[c]["rc"] for c in own}) == 3
    measured = (f"{len(own)} of 3 corners with their own RC ({', '.join(own)})" if corners else
                "typ only, with the flow's one RC set (OpenRCX rcx_patterns.rules); no corner has RC of its own")
    return Figure("block-corners", "block timing at typ, slow and fast, each Liberty corner with its own RC",
                  "3 corners, each with its RC", measured, ok)


def test_figure_block_corners(routed):
    unmet.hold([corners_figure(routed)], "tests/test_block.py::test_figure_block_corners")


def test_block_figures_at_their_limits():
    full = {"status": "routed", "drc": {"total": 0}, "lvs": {"match": True}}
    assert block_all_figure(full).met
    assert not block_all_figure(dict(full, drc={"total": 1})).met
    assert not block_all_figure(dict(full, lvs={"match": False})).met
    assert not block_all_figure({"status": "cts"}).met and block_all_figure({"status": "cts"}).measured == "not routed (cts)"
    three = {c: {"rc": f"{c}.rules"} for c in ("typ", "slow", "fast")}
    assert corners_figure({"corners": three}).met
    assert not corners_figure({"corners": dict(three, fast={"rc": "typ.rules"})}).met
    assert not corners_figure({"corners": dict(three, slow={})}).met
    assert not corners_figure({}).met


# ---- the block's constraints against the docs, and cases just past each limit ---------------------

def sdc_values(text: str) -> dict:
    """The SDC's stated values (flow/constraint.sdc, or the flow's 6_final.sdc as OpenROAD writes it)."""
    var = re.search(r"^set clk_period ([0-9.]+)", text, re.M)
    if var:
        text = text.replace("$clk_period", var.group(1))
    num = r"([0-9.]+)"
    pats = {"period": rf"create_clock\b[^\n]*-period\s+{num}",
            "uncertainty": rf"set_clock_uncertainty\s+(?:-\w+\s+)*{num}",
            "input_delay": rf"set_input_delay\s+{num}",
            "output_delay": rf"set_output_delay\s+{num}",
            "derate_late": rf"set_timing_derate\s+-late\s+{num}",
            "derate_early": rf"set_timing_derate\s+-early\s+{num}",
            "max_transition": rf"set_max_transition\s+{num}",
            "max_capacitance": rf"set_max_capacitance\s+{num}",
            "max_fanout": rf"set_max_fanout\s+{num}"}
    out = {}
    for k, pat in pats.items():
        m = re.search(pat, text)
        if not m:
            raise ValueError(f"SDC: no {k}")
        out[k] = float(m.group(1)) if "$" not in m.group(1) else m.group(1)
    return out


def doc_values(text: str) -> dict:
    """The constraints table of docs/block.md: {key: float} and the corner-RC pairs."""
    sec = text.split("## Constraints", 1)
    if len(sec) < 2:
        raise ValueError("docs/block.md: no '## Constraints' section")
    vals = dict((k, float(v)) for k, v in re.findall(r"^\| `(\w+)` \| ([0-9.]+) ", sec[1], re.M))
    pairs = dict(re.findall(r"^\| (typ|slow|fast) \| [^|]+ \| (nom|max|min) \|", text, re.M))
    return vals, pairs


def test_sdc_limits_and_corner_pairs_are_the_docs():
    sdc = sdc_values((REPO / "flow" / "constraint.sdc").read_text())
    vals, pairs = doc_values((REPO / "docs" / "block.md").read_text())
    assert vals == sdc, (vals, sdc)
    assert pairs == {c: rc for c, (_, rc, _) in block.CORNERS.items()}


def test_the_routed_sdc_keeps_the_constraints(routed):
    run = block.Run(VARIANT, WORK, CORES)
    got = sdc_values((run.results / "6_final.sdc").read_text())
    want = sdc_values((REPO / "flow" / "constraint.sdc").read_text())
    assert got == pytest.approx(want), (got, want)


def test_a_docs_value_that_differs_from_the_sdc_fails():
    text = (REPO / "docs" / "block.md").read_text().replace("| `max_fanout` | 8 ", "| `max_fanout` | 9 ")
    vals, _ = doc_values(text)
    sdc = sdc_values((REPO / "flow" / "constraint.sdc").read_text())
    assert vals != sdc and vals["max_fanout"] == 9
    full = (REPO / "flow" / "constraint.sdc").read_text()
    with pytest.raises(ValueError, match="no max_fanout"):
        sdc_values(re.sub(r"set_max_fanout[^\n]*", "", full))


def _typ_timing(tmp_path, edit, name):
    """The routed block timed at typ against a copy of its SDC changed by `edit` (the typ SPEF
    extracted once per test)."""
    run = block.Run(VARIANT, WORK, CORES)
    sdc = (run.results / "6_final.sdc").read_text()
    new = edit(sdc)
    assert new != sdc, f"{name}: the SDC edit changed nothing"
    p = tmp_path / f"{name}.sdc"
    p.write_text(new)
    spef = tmp_path / "rc_typ.spef"
    if not spef.is_file():
        spef = block.extract_rc(run.results / "6_final.odb", "typ", tmp_path / "rc_typ")
    return block.timing(run.results / "6_final.odb", p, spef, tmp_path / f"{name}.rpt", "typ")


def _set(pattern, value):
    return lambda s: re.sub(pattern, lambda m: m.group(1) + value, s, count=1)


PERIOD_STEPS = 9   # bisection steps for the zero-slack period (a bound by count)


def test_a_clock_faster_than_the_zero_slack_period_fails(routed, tmp_path):
    """The shortest period that leaves no set-up violation at typ, found by bisection between a
    quarter of the stated period and the stated period (9 steps; the domino evaluation paths are
    half cycles, the others whole ones), passes; 0.1 ns faster fails."""
    clock = r"(create_clock\b[^\n]*-period\s+)[0-9.]+"
    stated = routed["corners"]["typ"]["period"]
    lo, hi = stated / 4, stated
    assert not block.timing_met(_typ_timing(tmp_path, _set(clock, f"{lo:.4f}"), "lo"))
    for k in range(PERIOD_STEPS):
        mid = (lo + hi) / 2
        if block.timing_met(_typ_timing(tmp_path, _set(clock, f"{mid:.4f}"), f"p{k}")):
            hi = mid
        else:
            lo = mid
    ok = _typ_timing(tmp_path, _set(clock, f"{hi:.4f}"), "p0")
    assert block.timing_met(ok) and 0 <= ok["setup_ws"] < 0.1, (hi, ok["setup_ws"])
    bad = _typ_timing(tmp_path, _set(clock, f"{hi - 0.1:.4f}"), "fast")
    assert bad["setup_ws"] < 0 and not block.timing_met(bad), (hi, bad["setup_ws"])


@pytest.mark.parametrize("limit, cmd", [("max_slew", "set_max_transition"), ("max_capacitance", "set_max_capacitance"),
                                         ("max_fanout", "set_max_fanout")])
def test_a_limit_just_under_the_worst_value_fails(routed, tmp_path, limit, cmd):
    """Each design limit set just under the block's worst value fails that limit alone; just over,
    it passes."""
    t = routed["corners"]["typ"]
    worst = t[f"{limit}_limit"] - t[f"{limit}_slack"]
    step = 1.0 if limit == "max_fanout" else 0.001
    over = _typ_timing(tmp_path, _set(rf"({cmd}\s+)[0-9.]+", f"{worst + step:.4f}"), f"{limit}_over")
    assert over[f"{limit}_violations"] == 0 and block.timing_met(over)
    under = _typ_timing(tmp_path, _set(rf"({cmd}\s+)[0-9.]+", f"{worst - step:.4f}"), f"{limit}_under")
    assert under[f"{limit}_violations"] >= 1 and not block.timing_met(under)
    assert all(under[f"{k}_violations"] == 0 for k in block.LIMITS if k != limit)


def test_a_hold_fault_fails(routed, tmp_path):
    """Hold uncertainty 10 ps above the worst hold slack at typ: a hold violation."""
    hold = routed["corners"]["typ"]["hold_ws"]
    bad = _typ_timing(tmp_path, lambda s: s + f"\nset_clock_uncertainty -hold {hold + 0.1 + 0.01:.4f} [get_clocks core_clock]\n",
                      "hold")
    assert bad["hold_ws"] < 0 and bad["hold_violations"] >= 1 and not block.timing_met(bad)

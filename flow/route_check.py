"""make route-check: each library cell routed by OpenROAD's detailed router among kit cells, and
DRT's pin access of each cell against a kit cell of the same function; reports/route.md.

    python -m flow.route_check [--cores N] [--cells static|domino|c1,c2] [--work build/route-check]
                               [--report reports/route.md] [--lef F.lef --gds F.gds]

Blocks (groups(): static cells, domino cells, and the kit reference cells through the same
harness). In a block the cells follow the abutment sequence (every ordered pair side by side once)
in abutted runs of SEGMENT cells, each run in one orientation, with single instances until each
cell has COPIES in each of N, FS, FN, S (plan()). flow/route_check_place.tcl (ORFS
POST_FLOORPLAN_TCL) places them before global placement from the block's plan and fixes them: N
and FN runs on N rows, FS and S runs on FS rows, a run's left edge at Metal2 track phase
PHASE[o]; the placer puts the kit cells around them, in the same rows. Every signal pin has a net
of its own: an input to a kit inverter, the output to a kit flip-flop. A domino cell's CLK too is
driven by an inverter of the chain, not from `clk`: the flow's CTS would rewire a clock inverter
(repair_clock_inverters) and the routing is the same. The chain that links the instances
(flip-flop -> NAND2 -> the next cell's inverters) visits them in a stride order, so a cell's
flip-flop sits between it and a distant cell. ORFS runs each block to detailed route (5_route)
with OR_SEED and at most ITERATIONS DRT iterations, writing DRT's markers after every iteration;
a marker is attributed to every instance under test its box touches.

Pin access: checks/drt_access.phase_access, each cell alone in an N row at the seven Metal2 track
phases (x = p * 0.48 um, p = 0..6), DRT `pin_access` on one thread: valid access points per pin
at each phase and CPU per placement, as a ratio to the cell's kit reference (REFERENCE) measured
in the same run.

All runs share the cores, at once: each block's ORFS gets NUM_CORES = cores (its pin access and
detailed route spread over them; the domino block's outlasts the rest, which would leave cores
idle with a smaller share), the pin-access runs (one thread each) go `cores` at a time, widest cell
first. Everything the run writes stays under --work (one folder per block: its ORFS folders, the
generated inputs, summary.json).
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from checks import drt_access, figures, runs, unmet  # noqa: E402
from checks.unmet import Figure  # noqa: E402
from flow import block  # noqa: E402

CONFIG = REPO / "flow" / "route_check.mk"
DESIGN = "route_check"          # DESIGN_NICKNAME
LEF = REPO / "build" / "gds" / "csr_cells.lef"
GDS = REPO / "build" / "gds" / "csr_cells.gds"
SITE, ROW = 480, 3780           # nm, CoreSite
ORIENTS = ("N", "FS", "FN", "S")
FAMILY = {"N": "N", "FN": "N", "FS": "FS", "S": "FS"}   # the row an orientation sits in
MIRROR = {"N": 0, "FS": 0, "FN": 1, "S": 1}             # flipped about the vertical axis
PHASE = {"N": 0, "FS": 2, "FN": 4, "S": 6}              # left edge p * 0.06 um past a Metal2 track
COPIES = 3                      # instances per cell and orientation, at least
SEGMENT = 8                     # cells per abutted run (plan)
ITERATIONS = 20                 # DRT iteration bound (DETAILED_ROUTE_END_ITERATION)
CORE_X0, CORE_Y0 = 36, 5        # core origin in sites / rows (17.28 um, 18.9 um)
MARGIN = 17.5                   # um around the core for the power ring
ROW_FILL = 0.45                 # cell width / row length the core is sized for
MIN_CORE = 60.0                 # um: below this the power grid does not fit (PDN-0185)
INV, NAND, FLOP = "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbpq_1"
PREFIX = "r_"                   # instances under test

# The kit cell each library cell is measured against: the same function and drive where the kit has
# it, else the same function at drive 1; no kit OAI22 (an AOI22, the same pins and stack), no NOR8
# (NOR4); the domino ORs against the kit OR4 (4 inputs) and the kit's wide combinational cell
# sg13g2_mux4_1 (8 and 16 inputs).
REFERENCE = {
    "csr_a21oi_1": "sg13g2_a21oi_1", "csr_a21oi_2": "sg13g2_a21oi_2",
    "csr_a221oi_1": "sg13g2_a221oi_1", "csr_a221oi_2": "sg13g2_a221oi_1",
    "csr_a22oi_1": "sg13g2_a22oi_1", "csr_a22oi_2": "sg13g2_a22oi_1",
    "csr_nand4_1": "sg13g2_nand4_1", "csr_nor4_1": "sg13g2_nor4_1", "csr_nor8_1": "sg13g2_nor4_1",
    "csr_o21ai_1": "sg13g2_o21ai_1", "csr_o21ai_2": "sg13g2_o21ai_1",
    "csr_o22ai_1": "sg13g2_a22oi_1", "csr_o22ai_2": "sg13g2_a22oi_1", "csr_or4_1": "sg13g2_or4_1",
    **{f"csr_dor4_{f}_1": "sg13g2_or4_1" for f in ("fl", "ft", "ck", "hs")},
    **{f"csr_dor{n}_{f}_1": "sg13g2_mux4_1" for n in (8, 16) for f in ("fl", "ft", "ck", "hs")},
}
CPU_LIMIT = 2.0                 # pin-access CPU per placement within 2x of the reference
# CPU time depends on the machine's load: repeated runs of the pin-access measurement on this
# machine (2026-12-17, 8 cores, all busy) gave one cell's ratio up to 2.6x apart (csr_a21oi_1 0.48x
# and 1.25x; csr_a22oi_1 2.8x and 6.4x). A ratio within CPU_NOISE of the limit either way keeps
# UNMET.md's verdict, and the report's ratios agree with the committed ones within CPU_NOISE.
CPU_NOISE = 3.0
NOT_COMPARED = "## Not compared (CPU and wall time)"


class RouteCheckError(RuntimeError):
    """The harness cannot run or is unfair (names the block or the cell)."""


def groups() -> dict:
    """{block: cells}: the static cells, the domino cells, the kit references."""
    lib = block.library_cells()
    missing = sorted(set(lib) - set(REFERENCE))
    if missing:
        raise RouteCheckError(f"no kit reference for {', '.join(missing)} (flow/route_check.py REFERENCE)")
    return {"static": [c for c in lib if not c.startswith("csr_dor")],
            "domino": [c for c in lib if c.startswith("csr_dor")],
            "kit": sorted(set(REFERENCE[c] for c in lib))}


# ------------------------------------------------------------------------------------------------
# The views: macro widths and pins, from our LEF and the platform's kit LEF.

def kit_lef() -> Path:
    return drt_access.platform_file("lef/sg13g2_stdcell.lef")


@dataclass
class Macro:
    name: str
    sites: int
    inputs: list
    outputs: list


def macros(work: Path, lef: Path = LEF) -> dict:
    """{name: Macro} of our LEF and the kit's: width, and the signal pins by their LEF direction
    (as OpenROAD's odb reads them)."""
    out = {}
    for src, sub in ((kit_lef(), "kit"), (Path(lef), "ours")):
        texts = drt_access.split_lef(src)
        for name, cell in figures.lef_pins(src, Path(work) / "pins" / sub).items():
            sig = sorted((p, v["io"]) for p, v in cell["pins"].items() if v["use"] == "SIGNAL")
            out[name] = Macro(name, drt_access.macro_width(texts[name]) // SITE,
                              [p for p, io in sig if io == "INPUT"], [p for p, io in sig if io == "OUTPUT"])
    return out


# ------------------------------------------------------------------------------------------------
# A block: the instances under test, their plan (rows, sites), the netlist around them.

@dataclass
class Inst:
    name: str
    cell: str
    orient: str
    sites: int
    row: int = -1
    site: int = -1


@dataclass
class Plan:
    group: str
    rows: int
    sites: int                   # per row
    insts: list

    def core(self) -> tuple:
        x0, y0 = CORE_X0 * SITE / 1000, CORE_Y0 * ROW / 1000
        return (x0, y0, x0 + self.sites * SITE / 1000, y0 + self.rows * ROW / 1000)

    def die(self) -> tuple:
        x1, y1 = self.core()[2:]
        return (0, 0, math.ceil(x1 + MARGIN), math.ceil(y1 + MARGIN))


def kit_sites(m: Macro, ms: dict) -> int:
    """Kit cells the harness adds around one instance: an inverter per input, a NAND2, a flip-flop
    per output."""
    return len(m.inputs) * ms[INV].sites + ms[NAND].sites + len(m.outputs) * ms[FLOP].sites


def abutment_sequence(cells: list) -> list:
    """An Eulerian circuit of the complete directed graph with loops on `cells` (Hierholzer, out-edges
    taken in list order): n * n + 1 cells in which every ordered pair (a, b), a == b included,
    stands side by side exactly once."""
    left = {c: list(cells) for c in cells}
    stack, out = [cells[0]], []
    while stack:
        if left[stack[-1]]:
            stack.append(left[stack[-1]].pop(0))
        else:
            out.append(stack.pop())
    return out[::-1]


def segments(cells: list, copies: int = COPIES) -> list:
    """[(orientation, [cell, ...])]: the abutment sequence cut into runs of SEGMENT cells, each run
    beginning with the cell the previous one ended with (every pair of the sequence stays side by
    side in some run), each run in the orientation whose count over its cells is lowest so far;
    then single instances until every cell has `copies` in each orientation."""
    seq = abutment_sequence(cells)
    runs, k = [], 0
    while k < len(seq) - 1 or not runs:
        runs.append(seq[k:k + SEGMENT])
        k += SEGMENT - 1
    count, out = {}, []
    for run in runs:
        o = min(ORIENTS, key=lambda o: (sum(count.get((c, o), 0) for c in run), ORIENTS.index(o)))
        for c in run:
            count[(c, o)] = count.get((c, o), 0) + 1
        out.append((o, run))
    for c in cells:
        for o in ORIENTS:
            out += [(o, [c])] * max(0, copies - count.get((c, o), 0))
    return out


def plan(group: str, cells: list, ms: dict, copies: int = COPIES) -> Plan:
    """Rows for the block (square core sized for ROW_FILL, at least MIN_CORE); the runs of
    segments() each in a row of its orientation's family (greedy: widest first into the least
    filled row), spread along the row with room for kit cells between them, a run's left edge at
    its orientation's track phase and its cells abutted (in an FN or S run the cells are mirrored,
    so each meets its neighbour with its other edge)."""
    runs, seen = [], {}
    for o, run in segments(cells, copies):
        insts = []
        for c in run:
            k = seen[(c, o)] = seen.get((c, o), -1) + 1
            insts.append(Inst(f"{PREFIX}{c}_{o}_{k}", c, o, ms[c].sites))
        runs.append(insts)
    every = [i for run in runs for i in run]
    total = sum(i.sites + kit_sites(ms[i.cell], ms) for i in every) * SITE / 1000
    side = max(MIN_CORE, math.sqrt(total / ROW_FILL * ROW / 1000))
    rows = math.ceil(side / (ROW / 1000))
    rows += rows % 2
    sites = math.ceil(rows * ROW / SITE)
    load = [0] * rows
    members = [[] for _ in range(rows)]
    width = lambda run: sum(i.sites for i in run)  # noqa: E731
    for n, run in sorted(enumerate(runs), key=lambda nr: (-width(nr[1]), nr[0])):
        family = [r for r in range(rows) if (r % 2 == 0) == (FAMILY[run[0].orient] == "N")]
        r = min(family, key=lambda r: (load[r], r))
        load[r] += width(run)
        members[r].append((n, run))
    for r, row in enumerate(members):
        row.sort(key=lambda nr: nr[0])
        # the free sites spread evenly between the runs (7 of each gap kept for the phase shift),
        # the first gap 0.25 to 1.75 of the others by row, so that runs do not stack in columns
        # (runs stacked row over row crowd the horizontal tracks beside them: GRT-0116)
        gap = max(2, (sites - sum(width(run) for _, run in row)) // (len(row) + 1) - 7)
        end = int(gap * (0.25 + 1.5 * (r * 5 % 7) / 6)) - gap
        for j, (_, run) in enumerate(row):
            s = end + gap
            s += (PHASE[run[0].orient] - (CORE_X0 + s)) % 7
            if s + width(run) > sites:
                raise RouteCheckError(f"{group}: row {r} cannot hold the run from {run[0].name} (plan)")
            for inst in run:
                inst.row, inst.site, s = r, s, s + inst.sites
            end = s + 2
    return Plan(group, rows, sites, sorted(every, key=lambda i: (i.row, i.site)))


def abutted_pairs(insts: list) -> set:
    """{(left cell, right cell, orientation)} of the instances side by side in a row, their edges
    touching (Inst plan entries, or (cell, orient, row, site, sites) tuples)."""
    spots = sorted((i.row, i.site, i.sites, i.cell, i.orient) for i in insts)
    return {(a[3], b[3], a[4]) for a, b in zip(spots, spots[1:]) if a[0] == b[0] and a[1] + a[2] == b[1]}


def routed_pairs(db: dict) -> set:
    """abutted_pairs() of the instances under test as the routed design holds them (odb_insts.py's
    dump): same row, edges touching."""
    spots = sorted((d["box"][1], d["box"][0], d["box"][2], d["master"], d["orient"]) for d in db["insts"].values())
    return {(a[3], b[3], a[4]) for a, b in zip(spots, spots[1:]) if a[0] == b[0] and a[2] == b[1]}


def expected(p: Plan) -> dict:
    """{cell: {orientation: instances}} of a plan."""
    out = {}
    for i in p.insts:
        out.setdefault(i.cell, {o: 0 for o in ORIENTS})[i.orient] += 1
    return out


def chain_order(n: int) -> list:
    """A stride permutation of range(n): consecutive links of the chain are far apart in the plan."""
    stride = max(1, n // 3)
    while math.gcd(stride, n) != 1:
        stride += 1
    return [(k * stride) % n for k in range(n)]


def netlist(p: Plan, ms: dict) -> str:
    """The block's structural Verilog (module rc_<group>)."""
    lines = [f"// make route-check, block {p.group} (flow/route_check.py): generated, do not edit.",
             f"module rc_{p.group} (input wire clk, input wire rst_n, input wire en, input wire din,",
             "  output wire dout);"]
    prev = "din"
    for j, k in enumerate(chain_order(len(p.insts))):
        inst, m = p.insts[k], ms[p.insts[k].cell]
        if len(m.outputs) != 1 or not m.inputs:
            raise RouteCheckError(f"{m.name}: the harness takes cells with inputs and one output (Liberty), "
                                  f"not inputs {m.inputs}, outputs {m.outputs}")
        wires = [f"g{j}"] + [f"p{j}_{q}" for q in m.inputs] + [f"y{j}", f"q{j}"]
        lines.append(f"  wire {', '.join(wires)};")
        lines.append(f"  {NAND} k_g{j} (.A({prev}), .B(en), .Y(g{j}));")
        for q in m.inputs:
            lines.append(f"  {INV} k_i{j}_{q} (.A(g{j}), .Y(p{j}_{q}));")
        conns = [f".{q}(p{j}_{q})" for q in m.inputs] + [f".{m.outputs[0]}(y{j})"]
        lines.append(f"  {m.name} {inst.name} ({', '.join(conns)});")
        lines.append(f"  {FLOP} k_f{j} (.CLK(clk), .RESET_B(rst_n), .D(y{j}), .Q(q{j}));")
        prev = f"q{j}"
    lines += [f"  assign dout = {prev};", "endmodule", ""]
    return "\n".join(lines)


def write_inputs(p: Plan, ms: dict, folder: Path, iterations: int) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"rc_{p.group}.v").write_text(netlist(p, ms))
    (folder / "plan.txt").write_text("".join(f"{i.name} {i.row} {i.site} {MIRROR[i.orient]} {FAMILY[i.orient]}\n"
                                             for i in p.insts))
    fmt = lambda box: " ".join(f"{v:g}" for v in box)  # noqa: E731
    (folder / "block.mk").write_text(f"# generated by flow/route_check.py for block {p.group}\n"
                                     f"export DESIGN_NAME = rc_{p.group}\n"
                                     f"export FLOW_VARIANT = {p.group}\n"
                                     f"export DIE_AREA = {fmt(p.die())}\n"
                                     f"export CORE_AREA = {fmt(p.core())}\n"
                                     f"export RC_ITERATIONS = {iterations}\n")


# ------------------------------------------------------------------------------------------------
# DRT's markers and their attribution.

@dataclass(frozen=True)
class Marker:
    kind: str
    layer: str
    box: tuple                   # um


_NUM = r"\s*([-\d.]+)\s*"
_MARKER = re.compile(rf"violation type: (.*?)\s*\n(?:.*\n)*?\s*bbox = \({_NUM},{_NUM}\) - \({_NUM},{_NUM}\) "
                     r"on Layer (\S+)")


def read_markers(path: Path) -> list:
    """The markers of a DRT report (detailed_route -output_drc). A missing report, or one with a
    marker whose box or layer cannot be read, is a RouteCheckError naming the report."""
    path = Path(path)
    if not path.is_file():
        raise RouteCheckError(f"{path}: DRT's marker report is missing")
    text = path.read_text()
    out = [Marker(m.group(1), m.group(6), tuple(float(m.group(k)) for k in range(2, 6)))
           for m in _MARKER.finditer(text)]
    told = text.count("violation type:")
    if told != len(out):
        raise RouteCheckError(f"{path}: {told} markers, {len(out)} of them readable (violation type, "
                              "bbox and layer)")
    return out


def iteration_reports(reports: Path) -> dict:
    """{iteration: report} of the per-iteration marker reports (5_route_drc.rpt-<i>.rpt, after DRT's
    iteration i as its log numbers them; DRT writes none after iteration 0)."""
    out = {}
    for p in Path(reports).glob("5_route_drc.rpt-*"):
        m = re.fullmatch(r"5_route_drc\.rpt-(\d+)(?:\.rpt)?", p.name)
        if m:
            out[int(m.group(1))] = p
    return dict(sorted(out.items()))


_VIOL = re.compile(r"Start (\d+)(?:st|nd|rd|th) [\w ]*iteration\.|Number of violations = (\d+)")


def iteration_counts(log: Path) -> list:
    """[(iteration, violations)] from DRT's log (5_2_route.log), its own iteration numbers (it skips
    some when few violations are left). A log without a count is a RouteCheckError naming it."""
    log = Path(log)
    if not log.is_file():
        raise RouteCheckError(f"{log}: the detailed route's log is missing")
    counts, it = [], None
    for m in _VIOL.finditer(log.read_text(errors="replace")):
        if m.group(1) is not None:
            it = int(m.group(1))
        elif it is not None:
            counts.append((it, int(m.group(2))))
            it = None
    if not counts:
        raise RouteCheckError(f"{log}: no violation count after any DRT iteration (DRT-0199)")
    return counts


def touches(box: tuple, other: tuple) -> bool:
    return box[0] <= other[2] and other[0] <= box[2] and box[1] <= other[3] and other[1] <= box[3]


def attribute(markers: list, insts: dict) -> dict:
    """{instance: [markers whose box touches it]} over `insts` {name: box in um}; markers that
    touch none under '' (between kit cells, or routing far from the cells under test)."""
    rows = {}
    for name, box in insts.items():
        rows.setdefault(math.floor(box[1] / (ROW / 1000) + 1e-6), []).append(name)
    out = {name: [] for name in insts}
    out[""] = []
    for mk in markers:
        hit = False
        lo, hi = math.floor(mk.box[1] / (ROW / 1000)) - 1, math.floor(mk.box[3] / (ROW / 1000)) + 1
        for r in range(lo, hi + 1):
            for name in rows.get(r, ()):
                if touches(mk.box, insts[name]):
                    out[name].append(mk)
                    hit = True
        if not hit:
            out[""].append(mk)
    return out


def per_cell(markers: list, insts: dict, cell_of: dict) -> dict:
    """{cell: distinct markers touching any of its instances} and '' for the rest."""
    by_inst = attribute(markers, insts)
    out = {c: set() for c in set(cell_of.values())}
    for name, ms in by_inst.items():
        if name:
            out[cell_of[name]].update(ms)
    out[""] = set(by_inst[""])
    return out


def zero_from(series: list):
    """The first index from which every count is 0, None when the last is not 0."""
    if not series or series[-1] != 0:
        return None
    i = len(series)
    while i > 0 and series[i - 1] == 0:
        i -= 1
    return i


# ------------------------------------------------------------------------------------------------
# The runs.

def dump_insts(odb: Path, out: Path) -> dict:
    r = subprocess.run(["openroad", "-python", "-no_splash", "-exit", str(REPO / "flow" / "odb_insts.py"),
                        str(odb), PREFIX, str(out)], capture_output=True, text=True)
    if r.returncode or not out.is_file():
        raise RouteCheckError(f"reading {odb} failed: {(r.stdout + r.stderr)[-2000:]}")
    return json.loads(out.read_text())


def run_block(group: str, cells: list, ms: dict, work: Path, cores: int, iterations: int = ITERATIONS,
              copies: int = COPIES, lef: Path = LEF, gds: Path = GDS) -> dict:
    """One block through ORFS to 5_route, our cells from `lef` and `gds`; its summary (also
    <work>/<group>/<group>/summary.json)."""
    folder = Path(work) / group
    p = plan(group, cells, ms, copies)
    run = block.OrfsRun(DESIGN, group, folder, cores, CONFIG,
                        {"RC_DIR": folder.resolve(), "CSR_LEF": Path(lef).resolve(), "CSR_GDS": Path(gds).resolve()})
    run.clean()
    write_inputs(p, ms, folder, iterations)
    run.out.mkdir(parents=True, exist_ok=True)
    s = {"group": group, "cells": cells, "cores": cores, "iterations_bound": iterations, "copies": copies,
         "rows": p.rows, "core": list(p.core()), "instances": len(p.insts), "expected": expected(p),
         "abutted": sorted(abutted_pairs(p.insts))}
    t0 = time.time()
    rc = run.orfs("route", log=run.out / "orfs.log")
    s["flow_seconds"] = round(time.time() - t0, 1)
    s["stages"] = block.stage_times(run.logs)
    if rc != 0:
        found = block.unreachable_pins(run.logs)
        s["status"] = "blocked" if found else "failed"
        s["unreachable"] = [list(f) for f in found]
        made = [l.strip() for l in (run.out / "orfs.log").read_text(errors="replace").splitlines()
                if "***" in l or "Segmentation fault" in l or "core dumped" in l]
        s["error"] = block.access_message(found) if found else \
            f"ORFS exited {rc} ({'; '.join(made[-2:]) or 'no make error line'}); {block.failed_stage(run.logs)}"
        return _write(run, s)
    s["status"] = "routed"
    s.update(analyse(run, cells, s["expected"]))
    return _write(run, s)


def check_placed(db: dict, want: dict, where: str) -> None:
    """The routed design (odb_insts.py's dump `db`) holds the plan's instances under test: `want`
    {cell: {orientation: count}} (expected()), else a RouteCheckError naming the cell, what is
    missing and `where`."""
    bad = []
    for c, per in sorted(want.items()):
        have = [d["orient"] for d in db["insts"].values() if d["master"] == c]
        short = [f"{o} {have.count(o)} of {n}" for o, n in per.items() if have.count(o) != n]
        if short:
            bad.append(f"{c} ({', '.join(short)})")
    if bad:
        raise RouteCheckError(f"{where}: instances under test missing or extra: {'; '.join(bad)}")


def analyse(run: block.OrfsRun, cells: list, want: dict) -> dict:
    """A routed block's figures: where the instances under test are (5_route.odb), DRT's violation
    counts per iteration (5_2_route.log), its markers per cell after each iteration and at the end."""
    s = {}
    db = dump_insts(run.results / "5_route.odb", run.out / "insts.json")
    scale = 1.0 / db["dbu"]
    boxes = {n: tuple(v * scale for v in d["box"]) for n, d in db["insts"].items()}
    cell_of = {n: d["master"] for n, d in db["insts"].items()}
    check_placed(db, want, f"block {run.variant}, {run.results / '5_route.odb'}")
    s["placed"] = {c: {o: sum(d["master"] == c and d["orient"] == o for d in db["insts"].values()) for o in ORIENTS}
                   for c in cells}
    s["abutted_routed"] = sorted(routed_pairs(db))
    s["fixed"] = all(d["status"] == "FIRM" for d in db["insts"].values())
    s["iteration_counts"] = iteration_counts(run.logs / "5_2_route.log")
    s["last_iteration"] = s["iteration_counts"][-1][0] if s["iteration_counts"] else None
    reps = iteration_reports(run.reports)
    s["report_iterations"] = list(reps)
    series = {c: [] for c in cells}
    for rep in reps.values():
        found = per_cell(read_markers(rep), boxes, cell_of)
        for c in cells:
            series[c].append(len(found.get(c, ())))
    final_markers = read_markers(run.reports / "5_route_drc.rpt")
    if len(final_markers) != s["iteration_counts"][-1][1]:
        raise RouteCheckError(f"block {run.variant}: {run.reports / '5_route_drc.rpt'} holds {len(final_markers)} "
                              f"markers, DRT's log counts {s['iteration_counts'][-1][1]} after its last iteration")
    final = per_cell(final_markers, boxes, cell_of)
    by_inst = attribute(final_markers, boxes)
    at = list(reps) + [s["last_iteration"]]   # the iteration each count is after
    clean_first = s["iteration_counts"][:1] == [(0, 0)]
    s["per_cell"] = {}
    for c in cells:
        mine = final.get(c, set())
        by_orient = {o: len({m for n, found in by_inst.items() if n and cell_of[n] == c
                             and db["insts"][n]["orient"] == o for m in found}) for o in ORIENTS}
        zf = zero_from(series[c] + [len(mine)])
        s["per_cell"][c] = {"end": len(mine), "series": series[c], "by_orient": by_orient,
                            "zero_from": None if zf is None else (0 if clean_first else at[zf]),
                            "kinds": sorted({m.kind for m in mine})}
    s["elsewhere"] = len(final[""])
    s["markers"] = len(final_markers)
    return s


def _write(run: block.OrfsRun, s: dict) -> dict:
    run.out.mkdir(parents=True, exist_ok=True)
    (run.out / "summary.json").write_text(json.dumps(s, indent=1, sort_keys=True) + "\n")
    return s


def measure_access(cells: list, work: Path, jobs: int, lef: Path = LEF) -> dict:
    """{cell: Phases} for our cells (from `lef`) and their references, widest first, `jobs` at a
    time."""
    lef_of = {c: (kit_lef() if c.startswith("sg13g2_") else Path(lef)) for c in cells}
    order = sorted(cells, key=lambda c: -len(drt_access.split_lef(lef_of[c])[c]))
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futs = {c: pool.submit(drt_access.phase_access, c, lef_of[c], Path(work) / "pin_access") for c in order}
        return {c: futs[c].result() for c in sorted(cells)}


def check_inputs(lef: Path, gds: Path) -> None:
    """What the blocks read must be there: our LEF and GDS, the Liberty of each corner (the flow
    reads them all), the CDL of every cell; a RouteCheckError names each missing file."""
    need = [Path(lef), Path(gds)] + [REPO / "char" / "lib" / f"cellstickrouter_{c}.lib" for c in ("typ", "slow", "fast")]
    missing = [str(p) for p in need if not p.is_file()]
    if missing:
        raise RouteCheckError(f"missing: {', '.join(missing)} (`make cells` writes the LEF and GDS, "
                              "`make views` the Liberty)")
    kit_lef()  # the platform's LEF (FileNotFoundError names it)


def select(only: list = None) -> dict:
    """The blocks for the cells named (library cells, or the groups `static` and `domino`), each
    with the kit references of its cells; all blocks when none are named."""
    gs = groups()
    if not only:
        return gs
    names = set()
    for x in only:
        names |= set(gs[x]) if x in ("static", "domino") else {x}
    unknown = sorted(names - set(REFERENCE))
    if unknown:
        raise RouteCheckError(f"not library cells: {', '.join(unknown)} (library cells, static or domino)")
    gs = {g: [c for c in cs if c in names or (g == "kit" and c in {REFERENCE[x] for x in names})]
          for g, cs in gs.items()}
    return {g: cs for g, cs in gs.items() if cs}


def run_all(work: Path, cores: int, iterations: int = ITERATIONS, copies: int = COPIES,
            only: list = None, lef: Path = LEF, gds: Path = GDS) -> dict:
    """Every block (of the cells `only` names, see select()) and the pin-access measurement, in
    parallel; {"blocks": {group: summary}, "access": {cell: {...}}, "seconds": wall}, also
    <work>/route_check.json."""
    check_inputs(lef, gds)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    gs = select(only)
    ms = macros(work, lef)
    missing = sorted(c for cs in gs.values() for c in cs if c not in ms)
    if missing:
        raise RouteCheckError(f"{lef}: no MACRO {', '.join(missing)}")
    t0, stamp = time.time(), runs.stamp()
    cells = sorted({c for cs in gs.values() for c in cs})
    with ThreadPoolExecutor(len(gs) + 1) as pool:
        futs = {g: pool.submit(run_block, g, cs, ms, work, cores, iterations, copies, lef, gds) for g, cs in gs.items()}
        access = pool.submit(measure_access, cells, work, cores, lef).result()
        blocks = {g: futs[g].result() for g in gs}
    res = {"blocks": blocks, "seconds": round(time.time() - t0, 1), "cores": cores, "run": stamp,
           "access": {c: {"aps": {str(k): v for k, v in a.aps.items()}, "cpu": {str(k): v for k, v in a.cpu.items()},
                          "failed": a.failed} for c, a in access.items()}}
    (work / "route_check.json").write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    return res


# ------------------------------------------------------------------------------------------------
# Verdicts, figures, report.

def cell_results(res: dict) -> dict:
    """{cell: {"block", "status", "end", "zero_from", ...}} over every block."""
    out = {}
    for g, s in res["blocks"].items():
        for c in s["cells"]:
            if s["status"] != "routed":
                hit = sorted({p for cell, p, _ in s.get("unreachable", []) if cell == c})
                out[c] = {"block": g, "status": s["status"], "end": None, "zero_from": None,
                          "why": f"no access point (DRT-0073) for {', '.join(hit)}" if hit else
                          f"block {g} {s['status']}: {s.get('error', '')}", "bound": s["iterations_bound"]}
            else:
                out[c] = dict(s["per_cell"][c], block=g, status="routed", bound=s["iterations_bound"],
                              last_iteration=s["last_iteration"])
    return out


def unfair(res: dict) -> list:
    """What makes the harness unfair: a kit reference cell that does not route cleanly in it, or
    whose pins DRT does not reach alone."""
    bad = []
    for c, r in cell_results(res).items():
        if not c.startswith("sg13g2_"):
            continue
        if r["status"] != "routed" or r["end"] != 0:
            bad.append(f"{c}: {r['end']} DRT violations at the end" if r["status"] == "routed" else
                       f"{c}: {r['why']}")
        elif access_fault(res, c):
            bad.append(f"{c}: {access_fault(res, c)}")
    return bad


def assert_fair(res: dict) -> None:
    bad = unfair(res)
    if bad:
        raise AssertionError("route-check is unfair: kit reference cells do not route cleanly in it:\n  "
                             + "\n  ".join(bad))


def cpu_per_placement(a: dict):
    """The median CPU seconds of the cell's pin_access calls (one per phase): robust to a call the
    machine's load slowed."""
    v = sorted(a["cpu"].values()) if a and a.get("cpu") else []
    return (v[(len(v) - 1) // 2] + v[len(v) // 2]) / 2 if v else None


def cpu_ratio(res: dict, cell: str):
    mine = cpu_per_placement(res["access"].get(cell))
    ref = cpu_per_placement(res["access"].get(REFERENCE.get(cell, "")))
    return mine / ref if mine is not None and ref else None


def routed_text(r: dict) -> str:
    if r["status"] != "routed":
        return r["why"]
    return f"{r['end']} violation{'' if r['end'] == 1 else 's'} after DRT iteration {r['last_iteration']}"


def access_fault(res: dict, cell: str) -> str:
    """Why DRT's pin access alone fails the cell ('' when every signal pin has a valid access point
    at each of the 7 phases): the pins named, or the measurement's own failure."""
    a = res["access"].get(cell)
    if a is None:
        return "pin access not measured"
    zero = {}
    for ph, pins in sorted(a["aps"].items(), key=lambda kv: int(kv[0])):
        for p, n in pins.items():
            if n == 0:
                zero.setdefault(p, []).append(ph)
    if a["failed"]:          # DRT-0073 names the pin; pin_access then keeps no point for any
        return a["failed"]
    if zero:
        return "no access point for " + ", ".join(f"{p} at phase {' '.join(v)}" for p, v in sorted(zero.items()))
    if sorted(a["aps"], key=int) != [str(p) for p in range(drt_access.PHASES)]:
        return f"pin access measured at phases {' '.join(sorted(a['aps'], key=int)) or 'none'} of 0..6"
    return ""


def verdict(res: dict, cell: str) -> tuple:
    """(met, text) of one cell: routed to 0 violations in its block, and every pin reached by DRT's
    pin access at each phase."""
    r = cell_results(res)[cell]
    fault = access_fault(res, cell)
    met = r["status"] == "routed" and r["end"] == 0 and not fault
    return met, routed_text(r) + (f"; {fault}" if fault else "")


def route_figures(res: dict, unmet_file: Path = unmet.UNMET) -> list:
    """route-<cell>: 0 DRT violations at the end and every pin reached at each phase; pacpu-<cell>:
    pin-access CPU per placement within CPU_LIMIT of the reference. A CPU ratio within CPU_NOISE of
    the limit either way keeps the verdict UNMET.md holds (CPU time on a shared machine varies by
    that much from run to run)."""
    out = []
    for c in sorted(cell_results(res)):
        if c.startswith("sg13g2_"):
            continue
        met, text = verdict(res, c)
        out.append(Figure(f"route-{c}", f"{c} routes with 0 DRT violations among kit cells, every pin reached at "
                          f"the 7 track phases (make route-check, {ITERATIONS} iterations at most)",
                          "0 violations", text, met))
    rows = {r.id: r for r in unmet.read(unmet_file)} if unmet_file else {}
    for c in sorted(x for x in res["access"] if x.startswith("csr_")):
        ratio, fid = cpu_ratio(res, c), f"pacpu-{c}"
        met = ratio is not None and ratio <= CPU_LIMIT
        if ratio is not None and CPU_LIMIT / CPU_NOISE < ratio < CPU_LIMIT * CPU_NOISE:
            met = fid not in rows      # within the noise band: the list's verdict stands
        out.append(Figure(fid, f"DRT pin-access CPU per placement of {c} against {REFERENCE[c]}",
                          f"<= {CPU_LIMIT:g}x", "not measured" if ratio is None else
                          ("within 2x" if met else "over 2x"), met))
    return out


def _ratio_text(x) -> str:
    if x is None:
        return "-"
    return f"{x:.1f}x" if x < 10 else f"{x:.0f}x"


def _fewest_by_phase(a: dict) -> str:
    if a["failed"] and not a["aps"]:
        return "failed"
    return " ".join(str(min(v.values())) if v else "-" for _, v in sorted(a["aps"].items(), key=lambda kv: int(kv[0])))


def _fewest_by_pin(a: dict) -> str:
    pins = sorted({p for v in a["aps"].values() for p in v})
    return ", ".join(f"{p} {min(v.get(p, 0) for v in a['aps'].values())}" for p in pins)


def _zero_text(r: dict) -> str:
    if r["status"] != "routed":
        return "-"
    return str(r["zero_from"]) if r["zero_from"] is not None else f"not within {r['bound']}"


def write_report(res: dict, path: Path) -> str:
    cells = cell_results(res)
    bs = dict(sorted(res["blocks"].items()))
    any_b = next(iter(bs.values()))
    lines = ["# Routability: every library cell routed by OpenROAD among kit cells", "",
             "Written by `make route-check` (`flow/route_check.py`); `tests/test_route_check.py` "
             "regenerates it and compares everything above the last section (the CPU ratios within "
             f"{CPU_NOISE:g}x). Each block: the abutment sequence of its cells (every ordered pair "
             f"of them, a cell with itself too, side by side once) cut into runs of {SEGMENT} abutted "
             "cells, each run in one orientation (N, FS, FN, S), and single instances until every cell "
             f"has {any_b['copies']} in each orientation; placed and fixed before global placement in rows "
             "of kit cells (`flow/route_check_place.tcl`), a run's left edge at Metal2 track phase "
             + ", ".join(f"{PHASE[o]} ({o})" for o in ORIENTS) + " (phase p: p x 0.06 um past a 0.42 um "
             "track); every signal pin on a net of its own to a kit "
             f"inverter (`{INV}`) or flip-flop (`{FLOP}`), with `{NAND}` between the flip-flop "
             "and the next cell's inverters. ORFS to detailed route (5_route) with OR_SEED 1 and at "
             f"most {any_b['iterations_bound']} DRT iterations; a DRT marker counts for a cell when its "
             "box touches one of the cell's instances. Access points: DRT `pin_access`, the cell alone "
             "in an N row at x = p x 0.48 um, p = 0..6; the fewest valid access points of any pin at "
             "each phase, and each pin's fewest over the phases.", "",
             "| cell | block | kit reference | DRT violations at the end | 0 from iteration | "
             "fewest access points, phase 0..6 | per pin, fewest over phases | pin-access CPU, ratio to the kit's |",
             "|---|---|---|---|---|---|---|---|"]
    for c in sorted(x for x in cells if x.startswith("csr_")):
        r, a = cells[c], res["access"].get(c, {"aps": {}, "failed": "not measured"})
        end = r["end"] if r["status"] == "routed" else r["why"]
        if r["status"] == "routed" and r["end"]:
            per = ", ".join(f"{o} {r['by_orient'][o]}" for o in ORIENTS if r["by_orient"].get(o))
            end = f"{r['end']} ({per})"
        lines.append(f"| `{c}` | {r['block']} | `{REFERENCE[c]}` | {end} | {_zero_text(r)} | "
                     f"{_fewest_by_phase(a)} | {_fewest_by_pin(a)} | {_ratio_text(cpu_ratio(res, c))} |")
    lines += ["", "Kit reference cells, the same harness (block `kit`; each must end with 0 violations, "
              "else the harness is unfair and the test fails):", "",
              "| cell | DRT violations at the end | 0 from iteration | fewest access points, phase 0..6 | "
              "per pin, fewest over phases |", "|---|---|---|---|---|"]
    for c in sorted(x for x in cells if x.startswith("sg13g2_")):
        r, a = cells[c], res["access"].get(c, {"aps": {}, "failed": "not measured"})
        lines.append(f"| `{c}` | {r['end'] if r['status'] == 'routed' else r['why']} | {_zero_text(r)} | "
                     f"{_fewest_by_phase(a)} | {_fewest_by_pin(a)} |")
    lines += ["", "| block | cells | instances under test | rows x sites | DRT iteration:violations | "
              "markers on no instance under test |", "|---|---|---|---|---|---|"]
    for g, s in bs.items():
        counts = " ".join(f"{i}:{n}" for i, n in s.get("iteration_counts", [])) or s["status"]
        lines.append(f"| {g} | {len(s['cells'])} | {s['instances']} | {s['rows']} x "
                     f"{round((s['core'][2] - s['core'][0]) * 1000 / SITE)} | {counts} | "
                     f"{s.get('elsewhere', '-')} |")
    lines += ["", NOT_COMPARED, "",
              f"Pin-access CPU per placement (median of the 7 phases, one thread, the reference measured in "
              f"the same run); route-check took {res['seconds'] / 60:.1f} min on {res['cores']} cores "
              "(blocks: " + ", ".join(f"{g} {s['flow_seconds'] / 60:.1f} min" for g, s in bs.items()) + ")"
              + (f", the run at {res['run']}" if res.get("run") else "") + ".", "",
              "| cell | kit reference | CPU per placement | reference |", "|---|---|---|---|"]
    for c in sorted(x for x in res["access"] if x.startswith("csr_")):
        a, k = res["access"][c], res["access"].get(REFERENCE[c], {"cpu": {}})
        cpu = lambda d: "-" if cpu_per_placement(d) is None else f"{cpu_per_placement(d):.2f} s"  # noqa: E731
        lines.append(f"| `{c}` | `{REFERENCE[c]}` | {cpu(a)} | {cpu(k)} |")
    text = "\n".join(lines) + "\n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return text


def compared(text: str) -> str:
    """The part of the report the test compares (everything above NOT_COMPARED)."""
    return text.split(NOT_COMPARED)[0]


def _ratio_value(text: str):
    m = re.fullmatch(r"([\d.]+)x", text.strip())
    return float(m.group(1)) if m else None


def same_row(x: str, y: str) -> bool:
    """Two report lines agree: equal, or a cell table row equal but for its CPU ratio (last
    column), the two ratios within CPU_NOISE of each other (CPU time varies with the
    machine's load)."""
    if x == y:
        return True
    cx, cy = x.split(" | "), y.split(" | ")
    if not (x.startswith("| `csr_") and len(cx) == len(cy) == 8 and cx[:-1] == cy[:-1]):
        return False
    rx, ry = _ratio_value(cx[-1].rstrip(" |")), _ratio_value(cy[-1].rstrip(" |"))
    return rx is not None and ry is not None and max(rx, ry) <= CPU_NOISE * min(rx, ry)


def compare_reports(new: str, committed: str) -> None:
    """Raises AssertionError naming the first differing line of the compared parts."""
    a, b = compared(new).splitlines(), compared(committed).splitlines()
    for n, (x, y) in enumerate(zip(a, b), 1):
        if not same_row(x, y):
            raise AssertionError(f"reports/route.md line {n} differs from the run:\n  committed: {y}\n  measured:  {x}")
    if len(a) != len(b):
        raise AssertionError(f"reports/route.md has {len(b)} compared lines, the run {len(a)}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--work", type=Path, default=REPO / "build" / "route-check")
    ap.add_argument("--report", type=Path, default=None)
    ap.add_argument("--iterations", type=int, default=ITERATIONS)
    ap.add_argument("--copies", type=int, default=COPIES)
    ap.add_argument("--cells", default="", help="only these cells (and their references): library cells, "
                    "static, domino")
    ap.add_argument("--lef", type=Path, default=LEF)
    ap.add_argument("--gds", type=Path, default=GDS)
    a = ap.parse_args(argv)
    try:
        res = run_all(a.work, a.cores, a.iterations, a.copies, [c for c in a.cells.split(",") if c] or None,
                      a.lef, a.gds)
    except (RouteCheckError, block.BlockError, figures.ToolError, FileNotFoundError) as e:
        print(f"route-check: error: {e}", file=sys.stderr)
        return 1
    if a.report:
        write_report(res, a.report)
    for f in route_figures(res):
        print(f"{'met  ' if f.met else 'unmet'} {f.id}: {f.measured}")
    print(f"route-check: {res['seconds'] / 60:.1f} min on {a.cores} cores")
    bad = unfair(res)
    if bad:
        print("route-check: unfair: " + "; ".join(bad), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

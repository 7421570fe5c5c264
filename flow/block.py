"""make block: csr_block through OpenROAD-flow-scripts on ihp-sg13g2, then the kit's DRC
(run_drc.py --no_density) and LVS (run_lvs.py --run_mode=deep) on the merged GDS, timing with
our Liberty (OpenSTA), and reports/block.md.

    python -m flow.block [--cells access|all] [--cores N] [--work build/block] [--report F]

Our cells come from the repository's build (build/gds/csr_cells.{gds,lef}, `make cells`), its
Liberty (char/lib/) and the CDL written from the topology (cells/<cell>.cdl): flow/config.mk names them, so a
regenerated library is picked up as it is. Everything the run writes stays under --work
(ORFS's results/logs/reports/objects, and <variant>/ for our checks and summary.json).

A design whose pins the detailed router cannot reach stops with a message naming each cell and
pin (DRT-0073 in the flow's log), not with the flow's own error.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter, defaultdict
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from checks import drc, kit, lvs, runs  # noqa: E402

PLATFORM = "ihp-sg13g2"
DESIGN = "csr_block"
CONFIG = REPO / "flow" / "config.mk"
VARIANTS = ("all",)   # the full design, every library cell (flow/rtl/csr_block.v)
# Flow stages as ORFS numbers its logs, for the time table.
STAGES = (("synth", "1_"), ("floorplan", "2_"), ("place", "3_"), ("cts", "4_"), ("grt", "5_1_"),
          ("route", "5_2_"), ("fill", "5_3_"), ("finish", "6_"))


class BlockError(RuntimeError):
    """The block flow cannot go on (missing input, flow failure, unreachable pins)."""


def library_cells() -> list:
    from char.library import library_list
    return library_list()


def flow_home() -> Path:
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise BlockError(f"OpenROAD-flow-scripts not found: FLOW_HOME={home} has no Makefile")
    return home


def check_inputs() -> None:
    """The views the flow reads must exist: the build's GDS/LEF, the Liberty, every CDL written from the topology."""
    missing = [p for p in (REPO / "build/gds/csr_cells.gds", REPO / "build/gds/csr_cells.lef")
               if not p.is_file()]
    if missing:
        raise BlockError(f"{', '.join(map(str, missing))} missing: run `make cells` first")
    for corner in ("typ", "slow", "fast"):
        lib = REPO / "char" / "lib" / f"cellstickrouter_{corner}.lib"
        if not lib.is_file():
            raise BlockError(f"{lib} missing (make views writes it)")
    for c in library_cells():
        if not (REPO / "cells" / f"{c}.cdl").is_file():
            raise BlockError(f"cells/{c}.cdl missing: LVS needs the CDL written from the topology of every cell")
    kit.pdk_root()


class OrfsRun:
    """One ORFS run of `design` (its DESIGN_NICKNAME) under `work` (WORK_HOME): the flow's folders
    for FLOW_VARIANT `variant`, our checks in <work>/<variant>/, and the flow's make with
    DESIGN_CONFIG `config` and the make variables `make_vars`."""

    def __init__(self, design: str, variant: str, work: Path, cores: int, config: Path, make_vars=None):
        self.design, self.variant, self.work, self.cores = design, variant, Path(work).resolve(), cores
        self.config, self.make_vars = Path(config), dict(make_vars or {})
        sub = Path(PLATFORM) / design / variant
        self.results = self.work / "results" / sub
        self.logs = self.work / "logs" / sub
        self.reports = self.work / "reports" / sub
        self.objects = self.work / "objects" / sub
        self.out = self.work / variant  # our checks

    def clean(self) -> None:
        for d in (self.results, self.logs, self.reports, self.objects, self.out):
            shutil.rmtree(d, ignore_errors=True)

    def orfs(self, *targets: str, log: Path) -> int:
        env = dict(os.environ, TMPDIR="/tmp", PDK_ROOT=str(kit.pdk_root().parent))
        env.setdefault("FLOW_HOME", str(flow_home()))
        cmd = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={self.config}",
               f"WORK_HOME={self.work}", *(f"{k}={v}" for k, v in self.make_vars.items()),
               f"NUM_CORES={self.cores}", *targets]
        with open(log, "a") as f:
            f.write("$ " + " ".join(cmd) + "\n")
            f.flush()
            return subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env,
                                  cwd=self.work).returncode


class Run(OrfsRun):
    """csr_block's run of one variant under `work`."""

    def __init__(self, variant: str, work: Path, cores: int):
        if variant not in VARIANTS:
            raise BlockError(f"--cells must be one of {VARIANTS}, not {variant!r}")
        super().__init__(DESIGN, variant, work, cores, CONFIG, {"BLOCK_CELLS": variant})
        self.gds = self.results / "6_final.gds"
        self.cdl = self.objects / "6_final_concat.cdl"


# ------------------------------------------------------------------------------------------------
# Reading the flow's logs.

DRT_0073 = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+)/([^/\s]+) \((\S+)\)")


def unreachable_pins(logs: Path) -> list:
    """[(cell, pin, instance)] of every DRT-0073 in the flow's logs (pin access runs at the end
    of global routing and again in detailed routing)."""
    found = []
    for log in sorted(Path(logs).glob("5_*.log")):
        for m in DRT_0073.finditer(log.read_text(errors="replace")):
            inst = m.group(1).replace("\\", "")
            cell = m.group(3).rstrip(".").rstrip(")")
            found.append((cell, m.group(2), inst))
    return sorted(set(found))


def access_message(found: list) -> str:
    by_cell = defaultdict(lambda: defaultdict(list))
    for cell, pin, inst in found:
        by_cell[cell][pin].append(inst)
    lines = [f"the detailed router finds no access point (DRT-0073) for {len(found)} pin(s) "
             f"of {len(by_cell)} cell(s):"]
    for cell in sorted(by_cell):
        pins = ", ".join(f"{p} ({', '.join(sorted(i))})" for p, i in sorted(by_cell[cell].items()))
        lines.append(f"  {cell}: {pins}")
    return "\n".join(lines)


ELAPSED = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)")


def stage_times(logs: Path) -> dict:
    """{stage: seconds} from the 'Elapsed time' lines of the flow's logs."""
    out = {}
    for log in sorted(Path(logs).glob("*.log")):
        for m in ELAPSED.finditer(log.read_text(errors="replace")):
            h, mi, s = m.groups()
            sec = int(h or 0) * 3600 + int(mi) * 60 + float(s)
            for name, prefix in STAGES:
                if log.name.startswith(prefix):
                    out[name] = round(out.get(name, 0.0) + sec, 1)
                    break
    return out


DRT_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
DRT_END_ITER = re.compile(r"-droute_end_iter (\d+)")


def drt_iterations(logs: Path) -> dict:
    """The detailed route as its log (5_2_route.log) tells it: {'violations': [after each
    iteration], 'end_iter': the -droute_end_iter bound or None}; {} before detailed routing."""
    log = Path(logs) / "5_2_route.log"
    if not log.is_file():
        return {}
    text = log.read_text(errors="replace")
    bound = DRT_END_ITER.search(text)
    return {"violations": [int(n) for n in DRT_VIOLATIONS.findall(text)],
            "end_iter": int(bound.group(1)) if bound else None}


def failed_stage(logs: Path) -> str:
    logs_sorted = sorted(Path(logs).glob("*.log"), key=lambda p: p.stat().st_mtime)
    if not logs_sorted:
        return "the flow wrote no log"
    last = logs_sorted[-1]
    errors = [l for l in last.read_text(errors="replace").splitlines() if "ERROR" in l or "Error" in l]
    return f"{last.name}: " + ("; ".join(errors[-3:]) if errors else "see the log")


def cell_usage(cdl: Path) -> Counter:
    """Instances per master in the flow's netlist (6_final.cdl), read by KLayout
    (char.netlist.read_spice)."""
    from char.netlist import NetlistError, read_circuit
    try:
        top = read_circuit(cdl, DESIGN, ".SUBCKT")
    except NetlistError as e:
        raise BlockError(str(e)) from None
    return Counter(e.model for e in top.elements if e.kind == "X")


def report_json(logs: Path) -> dict:
    p = Path(logs) / "6_report.json"
    return json.loads(p.read_text()) if p.is_file() else {}


# ------------------------------------------------------------------------------------------------
# Checks.

# Each Liberty corner with the RC corner it is timed with: the kit's OpenRCX rules
# (libs.tech/librelane/openrcx): nom (IHP_rcx_patterns.rules, the same file as the platform's
# rcx_patterns.rules that the flow's own SPEF comes from) for typ, max for slow, min for fast. The
# kit's LibreLane set-up times all three corners with nom and names min/max as a choice (its
# commented-out RCX_RULESETS); the block is timed here with the pessimistic pairs (slow with the
# most RC, fast with the least), as docs/block.md states.
CORNERS = {
    "typ": ("sg13g2_stdcell_typ_1p20V_25C.lib", "nom", "IHP_rcx_patterns.rules"),
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "max", "ihp-sg13g2.max.magic.rules"),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", "min", "ihp-sg13g2.min.magic.rules"),
}


def liberty_files(corner: str = "typ") -> list:
    """The kit's Liberty of the corner and ours."""
    if corner not in CORNERS:
        raise BlockError(f"corner {corner!r}: one of {', '.join(CORNERS)}")
    return [str(flow_home() / "platforms" / PLATFORM / "lib" / CORNERS[corner][0]),
            str(REPO / "char" / "lib" / f"cellstickrouter_{corner}.lib")]


def rc_rules(corner: str) -> Path:
    """The kit's OpenRCX rules of the RC corner paired with `corner` (CORNERS)."""
    return kit.kit_file("libs.tech", "librelane", "openrcx", CORNERS[corner][2])


def extract_rc(odb: Path, corner: str, out: Path) -> Path:
    """The routed block's parasitics with the corner's OpenRCX rules (flow/rcx.tcl): the SPEF."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    spef, log = out.with_suffix(".spef"), out.with_suffix(".log")
    spef.unlink(missing_ok=True)
    env = dict(os.environ, CSR_ODB=str(odb), CSR_RCX_RULES=str(rc_rules(corner)), CSR_SPEF_OUT=str(spef))
    r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(REPO / "flow" / "rcx.tcl")],
                       capture_output=True, text=True, env=env)
    log.write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not spef.is_file() or spef.stat().st_size == 0:
        raise BlockError(f"OpenRCX ({corner}, {CORNERS[corner][2]}) wrote no SPEF (exit {r.returncode}), see {log}")
    return spef


def time_corners(odb: Path, sdc: Path, out: Path) -> dict:
    """{corner: timing() of the routed block with the corner's Liberty and its RC corner's SPEF,
    plus 'rc' (the rules file) and 'rc_corner'}."""
    res = {}
    for corner, (_, rc_corner, rules) in CORNERS.items():
        spef = extract_rc(odb, corner, Path(out) / f"rc_{corner}")
        t = timing(odb, sdc, spef, Path(out) / f"timing_{corner}.rpt", corner)
        res[corner] = dict(t, rc=rules, rc_corner=rc_corner)
    return res


# Figures flow/timing.tcl prints for every design (footed_input_margin too when it has footed
# cells). One missing is an error naming it and the report, never read as a default.
TIMING_FIGURES = ("period", "setup_ws", "hold_ws", "setup_tns", "hold_tns", "setup_violations",
                  "hold_violations", "domino_cells", "footed_cells", "footed_cells_timed",
                  "max_slew_violations", "max_capacitance_violations", "max_fanout_violations",
                  "max_slew_limit", "max_slew_slack", "max_capacitance_limit", "max_capacitance_slack",
                  "max_fanout_limit", "max_fanout_slack")
LIMITS = ("max_slew", "max_capacitance", "max_fanout")


def timing_figure(t: dict, key: str):
    """t[key] of a timing() result, or BlockError naming the value and its report."""
    if key not in t:
        raise BlockError(f"timing: '{key}' missing from {t.get('report', 'the timing report')} "
                         f"(flow/timing.tcl prints it as 'csr_value {key} ...')")
    return t[key]


def timing(odb: Path, sdc: Path, spef, out: Path, corner: str = "typ") -> dict:
    """flow/timing.tcl in openroad; {key: float|str} from its 'key value' lines (and 'report':
    the report's path, written to out). Every TIMING_FIGURES value must be there, and with footed
    domino cells each one timed and their footed_input_margin: else BlockError."""
    env = dict(os.environ, CSR_LIBS=" ".join(liberty_files(corner)), CSR_ODB=str(odb), CSR_SDC=str(sdc),
               CSR_SPEF=str(spef or ""),
               PLATFORM_DIR=str(flow_home() / "platforms" / PLATFORM))
    r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(REPO / "flow" / "timing.tcl")],
                       capture_output=True, text=True, env=env)
    Path(out).write_text(r.stdout + r.stderr)
    vals = {}
    for line in r.stdout.splitlines():
        w = line.split()
        if len(w) == 3 and w[0] == "csr_value":
            w = w[1:]
            try:
                vals[w[0]] = float(w[1])
            except ValueError:
                vals[w[0]] = w[1]
    vals["report"] = str(out)
    if r.returncode != 0:
        raise BlockError(f"timing (openroad flow/timing.tcl) failed (exit {r.returncode}), see {out}")
    for key in TIMING_FIGURES:
        timing_figure(vals, key)
    if vals["footed_cells"]:
        if vals["footed_cells_timed"] != vals["footed_cells"]:
            raise BlockError(f"timing: only {int(vals['footed_cells_timed'])} of "
                             f"{int(vals['footed_cells'])} footed domino cells have a falling CLK "
                             f"arrival for footed_input_margin, see {out}")
        timing_figure(vals, "footed_input_margin")
    return vals


def timing_met(t: dict) -> bool:
    """No set-up or hold violation, no pin over the SDC's max transition, capacitance or fanout and,
    with footed domino gates, their inputs change only after the footer is off
    (footed_input_margin, measured by flow/timing.tcl: no Liberty arc covers it)."""
    setup_ws, hold_ws = timing_figure(t, "setup_ws"), timing_figure(t, "hold_ws")
    footed_ok = timing_figure(t, "footed_cells") == 0 or timing_figure(t, "footed_input_margin") >= 0
    limits_ok = all(timing_figure(t, f"{k}_violations") == 0 for k in LIMITS)
    return (timing_figure(t, "setup_violations") == 0 and timing_figure(t, "hold_violations") == 0
            and isinstance(setup_ws, float) and setup_ws >= 0
            and isinstance(hold_ws, float) and hold_ws >= 0 and footed_ok and limits_ok)


def run_drc(gds: Path, run_dir: Path, cores: int) -> dict:
    t0 = time.time()
    markers = drc.run_drc(gds, run_dir, threads=cores)
    counts = drc.count_by_rule(markers)
    return {"total": sum(counts.values()), "rules": dict(sorted(counts.items())),
            "seconds": round(time.time() - t0, 1)}


STATUS = re.compile(r"\|\s*Status\s*\|\s*(\w+)")


def lvs_status_line(run_dir: Path) -> str:
    """The Status cell of run_lvs.py's summary table ('PASS'/'FAIL'), '' if absent."""
    for p in sorted(Path(run_dir).glob("*.log")) + [Path(run_dir) / "run_lvs.out"]:
        if p.is_file():
            m = STATUS.search(p.read_text(errors="replace"))
            if m:
                return m.group(1)
    return ""


def run_lvs(gds: Path, cdl: Path, run_dir: Path) -> dict:
    """Kit LVS, hierarchical. Match = the log's Status PASS and, in the .lvsdb, every circuit
    pair (the block and each cell master) a match with no error entry (checks.lvs)."""
    t0 = time.time()
    lvs.run(gds, cdl, DESIGN, run_dir, run_mode="deep")
    status = lvs_status_line(run_dir)
    verdicts = lvs.read_verdicts(run_dir)
    bad = {name: v.reasons for name, v in verdicts.items() if not v.match}
    top = any(n.upper() == DESIGN.upper() for n in verdicts)
    match = status == "PASS" and top and not bad
    reasons = [] if match else ([f"log Status: {status or 'missing'}"] if status != "PASS" else []) + \
        ([] if top else [f"{DESIGN} not in the cross-reference"]) + \
        [f"{n}: {'; '.join(r)}" for n, r in sorted(bad.items())]
    return {"match": match, "status": status, "circuits": len(verdicts), "reasons": reasons,
            "seconds": round(time.time() - t0, 1)}


# ------------------------------------------------------------------------------------------------
# The run.

def run_block(variant: str, work: Path, cores: int, keep: bool = False) -> dict:
    """Flow, DRC, LVS, timing of one variant; the summary (also written to <work>/<variant>/
    summary.json). Raises BlockError when the flow cannot produce the layout."""
    check_inputs()
    run = Run(variant, work, cores)
    if not keep:
        run.clean()
    run.out.mkdir(parents=True, exist_ok=True)
    log = run.out / "orfs.log"
    summary = {"variant": variant, "cores": cores, "design": DESIGN, "run": runs.stamp()}
    t0 = time.time()
    rc = run.orfs("finish", log=log)
    summary["flow_seconds"] = round(time.time() - t0, 1)
    summary["stages"] = stage_times(run.logs)
    summary["drt"] = drt_iterations(run.logs)
    if rc != 0:
        found = unreachable_pins(run.logs)
        summary["status"] = "blocked" if found else "failed"
        summary["unreachable"] = [list(f) for f in found]
        cts = run.results / "4_cts.odb"
        if cts.is_file():  # the design's timing after CTS (placement parasitics)
            summary["timing_cts"] = timing(cts, run.results / "4_cts.sdc", None, run.out / "timing_cts.rpt")
        if (run.results / "1_synth.v").is_file() or (run.results / "1_2_yosys.v").is_file():
            summary["synth_usage"] = dict(synth_usage(run))
        write_summary(run, summary)
        if found:
            raise BlockError(f"{DESIGN} ({variant}): " + access_message(found) +
                             f"\n(log: {run.logs}; the cells need pin access on the ORFS tracks, "
                             f"see checks/pin_access.py; `make block BLOCK_CELLS=access` runs the "
                             f"variant with reachable cells)")
        raise BlockError(f"{DESIGN} ({variant}): the flow failed at {failed_stage(run.logs)} "
                         f"(full output: {log})")
    if run.orfs(str(run.cdl), log=log) != 0 or not run.cdl.is_file():
        raise BlockError(f"writing {run.cdl} failed (see {log})")
    summary["status"] = "routed"
    use = cell_usage(run.results / "6_final.cdl")
    ours = sorted(c for c in use if c.startswith("csr_"))
    summary["usage"] = dict(sorted(use.items()))
    summary["library_cells_used"] = ours
    summary["library_cells_missing"] = sorted(set(library_cells()) - set(ours)) if variant == "all" else []
    rep = report_json(run.logs)
    summary["area"] = {k: rep.get(f"finish__design__{k}") for k in
                       ("die__area", "core__area", "instance__area", "instance__utilization")}
    summary["corners"] = time_corners(run.results / "6_final.odb", run.results / "6_final.sdc", run.out)
    summary["timing"] = summary["corners"]["typ"]
    summary["drc"] = run_drc(run.gds, run.out / "drc", cores)
    summary["lvs"] = run_lvs(run.gds, run.cdl, run.out / "lvs")
    summary["ok"] = (summary["drc"]["total"] == 0 and summary["lvs"]["match"]
                     and all(timing_met(t) for t in summary["corners"].values())
                     and not summary["library_cells_missing"])
    write_summary(run, summary)
    return summary


def synth_usage(run: Run) -> Counter:
    """Instances per master in the synthesized netlist (yosys keeps our cells as instances)."""
    for name in ("1_synth.v", "1_2_yosys.v"):
        p = run.results / name
        if p.is_file():
            text = p.read_text()
            return Counter(m.group(1) for m in re.finditer(r"^\s*(\w+)\s+\\?\S+\s*\(", text, re.M)
                           if m.group(1) not in ("module", "input", "output", "wire", "inout", "assign"))
    return Counter()


def write_summary(run: Run, summary: dict) -> None:
    run.out.mkdir(parents=True, exist_ok=True)
    (run.out / "summary.json").write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")


def load_summary(work: Path, variant: str):
    p = Path(work) / variant / "summary.json"
    return json.loads(p.read_text()) if p.is_file() else None


# ------------------------------------------------------------------------------------------------
# reports/block.md

def _ns(v) -> str:
    return f"{v:.3f} ns" if isinstance(v, float) else str(v)


def _drt_text(drt: dict) -> str:
    v = drt["violations"]
    return (f"{len(v)} iterations (bound {drt['end_iter']}), violations after each: "
            + ", ".join(map(str, v)))


def write_report(work: Path, path: Path) -> str:
    lines = ["# csr_block: a routed block with OpenROAD", "",
             "Made by `make block` (`python -m flow.block`); `tests/test_block.py` regenerates it and "
             "compares it with this file, every line but the two wall-time lines, which name the run "
             "that measured them.", "",
             "`flow/block.py`: OpenROAD-flow-scripts on ihp-sg13g2 "
             "(`flow/config.mk`), then the kit's `run_drc.py --no_density` and "
             "`run_lvs.py --run_mode=deep` (against the flow's netlist with our CDL written from the topology) on the "
             "merged GDS, OpenSTA at typ, slow and fast, each with our Liberty and the kit's of the corner and "
             "the SPEF of its RC corner (OpenRCX with the kit's rules: typ nom, slow max, fast min).", ""]
    for variant in VARIANTS:
        s = load_summary(work, variant)
        if s is None:
            continue
        title = {"all": "Full design `all` (every library cell)"}[variant]
        lines += [f"## {title}", ""]
        if s.get("status") != "routed":
            if s.get("unreachable"):
                by = defaultdict(set)
                for cell, pin, _ in s["unreachable"]:
                    by[cell].add(pin)
                lines.append(f"Blocked at pin access: DRT-0073 on {len(s['unreachable'])} instances "
                             f"of {len(by)} cells (the log names one pin per instance): " +
                             ", ".join(f"`{c}` {'/'.join(sorted(p))}" for c, p in sorted(by.items())) + ".")
            else:
                lines.append(f"Flow failed: {s.get('status')}.")
            if (s.get("drt") or {}).get("violations"):
                lines += ["", f"Detailed route: {_drt_text(s['drt'])}."]
            t = s.get("timing_cts")
            if t:
                lines += ["", f"Timing after CTS (placement parasitics), clock {_ns(t['period'])}: "
                          f"setup WS {_ns(t['setup_ws'])}, hold WS {_ns(t['hold_ws'])}; "
                          f"{int(t.get('domino_cells', 0))} domino cells, "
                          f"{int(t.get('domino_clk_register_clocks', 0))} with CLK as a register clock, "
                          f"{int(t.get('domino_capture_checks', 0))} set-up checks at domino data pins; "
                          f"footed inputs change {_ns(t.get('footed_input_margin', 'n/a'))} after the footer "
                          f"turns off (worst: `{t.get('footed_input_margin_pin', '-')}`)."]
            su = s.get("synth_usage", {})
            if su:
                n = sum(v for c, v in su.items() if c.startswith("csr_"))
                kinds = sorted(c for c in su if c.startswith("csr_"))
                lines += ["", f"Synthesized netlist: {n} instances of {len(kinds)} of our "
                          f"{len(library_cells())} cells."]
            lines.append("")
            continue
        t, d, v, a = s["timing"], s["drc"], s["lvs"], s["area"]
        use = s["usage"]
        ours = {c: n for c, n in use.items() if c.startswith("csr_")}
        kit_n = sum(n for c, n in use.items() if not c.startswith("csr_") and "fill" not in c)
        lines += ["| | |", "|---|---|",
                  f"| clock | {_ns(t['period'])} (core_clock on `clk`) |"]
        corners = s.get("corners", {"typ": t})
        for cn, ct in sorted(corners.items(), key=lambda kv: list(CORNERS).index(kv[0])):
            rc = f", RC {ct['rc_corner']} (`{ct['rc']}`)" if "rc" in ct else ""
            lines.append(f"| setup / hold worst slack, {cn}{rc} | {_ns(ct['setup_ws'])} / {_ns(ct['hold_ws'])} "
                         f"({int(ct['setup_violations'])} / {int(ct['hold_violations'])} violations) |")
        lines += [f"| die / core area | {a['die__area']:.0f} / {a['core__area']:.0f} um² |",
                  f"| cell area, utilization | {a['instance__area']:.1f} um², "
                  f"{100 * a['instance__utilization']:.1f} % |",
                  f"| instances | {sum(ours.values())} of our cells ({len(ours)} kinds), {kit_n} kit "
                  f"cells (fill cells not counted) |",
                  f"| DRC `run_drc.py --no_density` | {d['total']} markers |",
                  f"| LVS `run_lvs.py --run_mode=deep` | {'PASS' if v['match'] else 'FAIL'} "
                  f"(log Status {v['status']}, {v['circuits']} circuits matched in the .lvsdb) |"]
        if "domino_cells" in t and t["domino_cells"]:
            lines.append(f"| domino timing | {int(t['domino_cells'])} cells, CLK a register clock on "
                         f"{int(t['domino_clk_register_clocks'])}; worst launched from CLK "
                         f"{_ns(t['domino_launch_setup_ws'])}, at data set-up checks "
                         f"{_ns(t['domino_capture_setup_ws'])}; footed inputs change "
                         f"{_ns(t.get('footed_input_margin', 'n/a'))} after the footer turns off |")
        if (s.get("drt") or {}).get("violations"):
            lines.append(f"| detailed route | {_drt_text(s['drt'])} |")
        st = s["stages"]
        at = f", run at {s['run']}" if s.get("run") else ""
        lines.append("| flow time ({} cores{}) | {} s: {} |".format(
            s["cores"], at, round(s["flow_seconds"]),
            ", ".join(f"{k} {st[k]:.0f}" for k, _ in STAGES if k in st)))
        lines.append(f"| DRC / LVS time{f' ({at[2:]})' if at else ''} | {d['seconds']:.0f} s / "
                     f"{v['seconds']:.0f} s |")
        lines += ["", "Our cells: " + ", ".join(f"`{c}` {n}" for c, n in sorted(ours.items())) + ".",
                  "Kit cells: " + ", ".join(f"`{c}` {n}" for c, n in sorted(use.items())
                                           if not c.startswith("csr_") and "fill" not in c) + ".", ""]
    text = "\n".join(lines).rstrip() + "\n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return text


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cells", default="all", choices=VARIANTS)
    ap.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--work", type=Path, default=REPO / "build" / "block")
    ap.add_argument("--keep", action="store_true", help="reuse the flow's earlier results")
    ap.add_argument("--report", type=Path, default=None, help="write the Markdown report here")
    a = ap.parse_args(argv)
    try:
        s = run_block(a.cells, a.work, a.cores, a.keep)
    except BlockError as e:
        if a.report:
            write_report(a.work, a.report)
        print(f"block: error: {e}", file=sys.stderr)
        return 1
    if a.report:
        write_report(a.work, a.report)
    t = s["timing"]
    print(f"block ({a.cells}): DRC {s['drc']['total']} markers, LVS "
          f"{'PASS' if s['lvs']['match'] else 'FAIL'}, setup WS {_ns(t['setup_ws'])}, hold WS "
          f"{_ns(t['hold_ws'])} at {_ns(t['period'])}, flow {s['flow_seconds']:.0f} s")
    if not s["ok"]:
        why = []
        if s["drc"]["total"]:
            why.append(f"DRC markers {s['drc']['rules']}")
        if not s["lvs"]["match"]:
            why.append("LVS: " + "; ".join(s["lvs"]["reasons"]))
        late = [c for c, ct in s["corners"].items() if not timing_met(ct)]
        if late:
            why.append(f"timing violated at {', '.join(late)} (see timing_<corner>.rpt)")
        if s["library_cells_missing"]:
            why.append(f"library cells not instanced: {s['library_cells_missing']}")
        print("block: FAIL: " + " | ".join(why), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

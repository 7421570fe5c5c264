"""Characterization of one cell at one corner: runs the benches, returns table data."""
from __future__ import annotations

import time
from dataclasses import dataclass, field

from . import libparse
from .bench import (RAMP_PER_SLEW as RAMP, SLEW_HI, SLEW_LO, Bench, BenchError, Run, T_LEAD, failure, is_num, parse_records, ran, ramp_of, trouble, run_parallel,
                    settle_time, max_step, workers)
from .corners import Corner
from .spec import Arc, CellSpec

DECKS_PER_CELL = 4      # (arc, slew) decks per cell at least (see characterize)
RETRIES = 2             # a point whose output has not settled is re-run with a 4x longer window
CAP_SLEW_INDEX = 1      # input capacitance is read at index_1[1] (0.0966 ns) ...
CAP_LOAD_INDEX = 1      # ... and index_2[1] (0.0234 pF), like the kit's reference point


@dataclass
class Grid:
    slews: list                   # ns, index_1 of the delay/power templates
    loads: list                   # pF, index_2
    delay_template: str
    power_template: str
    cons_index: list              # ns, constraint template index (both axes)
    cons_template: str


def kit_grid(kit_lib) -> Grid:
    lib = libparse.read(kit_lib)
    d = lib.one("lu_table_template", "TIMING_DELAY_7x7ds1")
    c = lib.one("lu_table_template", "CONSTRAINT_4x4")
    return Grid(libparse.floats(d.cplx("index_1")[0]), libparse.floats(d.cplx("index_2")[0]),
                "TIMING_DELAY_7x7ds1", "POWER_7x7ds1", libparse.floats(c.cplx("index_1")[0]),
                "CONSTRAINT_4x4")


@dataclass
class ArcTables:
    related: str
    output: str
    kind: str                     # combinational | rising_edge | falling_edge
    sense: str
    tables: dict = field(default_factory=dict)   # cell_rise, rise_transition, ... -> rows
    power: dict = field(default_factory=dict)    # rise_power / fall_power -> rows (pJ)
    when: str = ""                # a state-dependent arc: its side vector (spec.arc_when)
    sdf_cond: str = ""


def worst_arc(arcs: list) -> ArcTables:
    """The default arc of a pin with state-dependent arcs: at each table point the largest
    value over `arcs` of every delay, transition and energy table (the worst vector)."""
    a0 = arcs[0]
    out = ArcTables(a0.related, a0.output, a0.kind, a0.sense)
    for at in arcs:
        for src, dst in ((at.tables, out.tables), (at.power, out.power)):
            for name, tab in src.items():
                dst[name] = [list(r) for r in tab] if name not in dst else _max(dst[name], tab)
    return out


@dataclass
class CellResult:
    spec: CellSpec
    corner: Corner
    grid: Grid
    arcs: list                    # ArcTables, fixed order
    pin_cap: dict                 # pin -> {"rise": pF, "fall": pF}
    leakage: list                 # (when, pW) in state order
    constraints: list = field(default_factory=list)   # (pin, related, type, {rise_constraint: rows, ...})
    seconds: float = 0.0
    sims: int = 0
    cpu: float = 0.0              # s, CPU time of the cell's ngspice processes
    clock_power: list = field(default_factory=list)   # domino: (when, {rise_power: [pJ per CLK slew], ...})


def _edge_runs(spec: CellSpec, arc: Arc, ai: int, si: int, slew: float, loads: list,
               scale: float = 1.0, only: set | None = None, trpp: dict | None = None) -> list:
    """Transient runs of arc `ai` at slew index si, one per load and measured output edge."""
    runs = []
    ramp = ramp_of(slew)
    fast = ramp_of(0.0186)
    # loads inner: successive runs differ in the load only, so the input sources stay as they are
    for out_dir in arc.out_edges:
        for lj, load in enumerate(loads):
            tag = f"a{ai}_s{si}_l{lj}_{out_dir}"
            if only is not None and tag not in only:
                continue
            events, levels = [], dict(arc.side)
            t_edge = T_LEAD
            if arc.kind == "combinational" and spec.kind == "combinational":
                pos = arc.sense == "positive_unate" or (arc.sense == "non_unate" and _is_pos(spec, arc))
                in_dir = out_dir if pos else ("fall" if out_dir == "rise" else "rise")
                levels[arc.related] = 0 if in_dir == "rise" else 1
            elif arc.kind == "rising_edge":
                # domino evaluate: from the precharged state (CLK and data low), CLK rises and
                # the sensitizing data input rises with it (same start, same ramp); a footless
                # cell must not see its data high during the precharge
                in_dir = "rise"
                levels = {k: 0 for k in levels}
                levels[arc.related] = 0
                for k, v in arc.side.items():
                    if v:
                        events.append((k, T_LEAD, 1, ramp))
            elif arc.kind == "falling_edge":
                # domino precharge: from the evaluated state (CLK and the data high, Z high) the
                # data input falls, then CLK falls and Z falls
                in_dir = "fall"
                levels[arc.related] = 1
                t_edge = T_LEAD + fast + 0.3
                for k, v in arc.side.items():
                    if v:
                        events.append((k, T_LEAD, 0, fast))
            else:                                    # domino data input during evaluation
                in_dir = "rise"
                levels[arc.related] = 0
                levels[spec.clock] = 0
                events.append((spec.clock, T_LEAD, 1, fast))
                t_edge = T_LEAD + fast + 0.5
            events.append((arc.related, t_edge, 1 if in_dir == "rise" else 0, ramp))
            k, c0 = (trpp or {}).get((ai, out_dir), (4.0, 0.6))
            t_stop = t_edge + settle_time(ramp, load, max(12.0, 3.5 * k), c0) * scale
            runs.append(Run(tag, levels, events, arc.related, in_dir, t_edge, arc.output, out_dir,
                            load, t_stop, max_step(t_stop, ramp)))
    return runs


def _is_pos(spec: CellSpec, arc: Arc) -> bool:
    f = spec.funcs[arc.output]
    return f({**arc.side, arc.related: 1}) > f({**arc.side, arc.related: 0})


def characterize(spec: CellSpec, netlist, corner: Corner, workdir, kit_lib,
                 nworkers: int | None = None) -> CellResult:
    """Runs in <workdir>/<cell>/<corner>/<deck id>/, one folder per ngspice run (deterministic
    names: the decks do not depend on the number of workers)."""
    t0 = time.monotonic()
    grid = kit_grid(kit_lib)
    bench = Bench(netlist, spec.cell, spec.inputs + list(spec.outputs), spec.power, spec.ground,
                  corner, workdir)
    all_arcs = spec.arcs()
    arcs, rep, probe_caps, nprobe = all_arcs, None, {}, 0
    if spec.kind == "domino" and len(spec.data_inputs) > 1:
        rep, probe_caps, nprobe = domino_representative(bench, spec, all_arcs, grid)
        arcs = [a for a in all_arcs if a.related in (spec.clock, rep)]
    outputs = list(spec.outputs)
    vdd = corner.vdd

    # ---- timing / power / input capacitance: decks of one or more (arc, slew) pairs, each
    # sweeping the loads; at least DECKS_PER_CELL decks, few start-ups otherwise. The grouping
    # does not depend on the number of CPUs, so every machine runs the same decks (the
    # committed Liberty is compared byte for byte with what the tests regenerate)
    pairs = [(ai, si) for ai in range(len(arcs)) for si in range(len(grid.slews))]
    nw = nworkers or workers()
    per_deck = max(1, min(len(grid.slews), len(pairs) // DECKS_PER_CELL))
    jobs = [pairs[k:k + per_deck] for k in range(0, len(pairs), per_deck)]

    trpp, nprobe2 = probe_edges(bench, spec, arcs, grid)

    def run_job(job, scale=1.0, only=None):
        runs = []
        for ai, si in job:
            runs += _edge_runs(spec, arcs[ai], ai, si, grid.slews[si], grid.loads, scale, only, trpp)
        ai0, si0 = job[0]
        deck = bench.tran_deck(f"{spec.cell}: {len(job)} (arc, slew) pairs from arc "
                               f"{arcs[ai0].key} slew {grid.slews[si0]}", runs, spec.inputs, outputs)
        name = f"arc{ai0}_s{si0}_n{len(job)}" + ("" if scale == 1.0 else f"_x{int(scale)}")
        log = bench.run(name, deck)
        return runs, parse_records(log, "RES"), log

    results, nsims, logs = {}, nprobe2, {}
    for runs, recs, log in run_parallel(run_job, jobs, nw):
        nsims += len(runs)
        for r in runs:
            results[r.tag] = (r, recs.get(r.tag))
            logs[r.tag] = log

    def bad(tag):
        r, rec = results[tag]
        if not ran(rec) or not all(is_num(rec.get(k)) for k in ("qdd", "qss", "qinr", "vend")):
            return True
        if r.out_dir and not (is_num(rec.get("dl")) and is_num(rec.get("tr"))):
            return True
        if r.out_dir:   # settled at the end of the window
            want = vdd if r.out_dir == "rise" else 0.0
            return abs(rec["vend"] - want) > 0.02 * vdd
        return False

    scale = 1.0
    for _ in range(RETRIES):
        failed = sorted(t for t in results if bad(t))
        if not failed:
            break
        scale *= 4.0
        again = sorted({(int(t.split("_")[0][1:]), int(t.split("_")[1][1:])) for t in failed})
        again = [[p] for p in again]
        for runs, recs, log in run_parallel(lambda j: run_job(j, scale, set(failed)), again, nw):
            nsims += len(runs)
            for r in runs:
                results[r.tag] = (r, recs.get(r.tag))
                logs[r.tag] = log
    failed = sorted(t for t in results if bad(t))
    if failed:
        def name(tag):
            r, rec = results[tag]
            a = arcs[int(tag.split("_")[0][1:])]
            if not ran(rec) or not all(is_num(rec.get(k)) for k in ("dl", "tr") if r.out_dir):
                what = failure(rec, logs[tag])
            elif not all(is_num(rec.get(k)) for k in ("qdd", "qss", "qinr", "vend")):
                what = "measurement did not trigger"
            else:
                what = "output did not settle"
            return (f"arc {a.related}->{a.output} ({a.kind}) output {r.out_dir or '-'} at slew "
                    f"{r.in_ramp / RAMP:.4g} ns load {r.load:.4g} pF: {what}")
        raise BenchError(f"{spec.cell} at corner {corner.name}: " + "; ".join(name(t) for t in failed[:4])
                         + (f" (+{len(failed) - 4} more)" if len(failed) > 4 else "")
                         + f" (decks and logs in {bench.workdir})")

    ns, nl = len(grid.slews), len(grid.loads)
    merged: dict = {}
    caps: dict = {}
    for ai, arc in enumerate(arcs):
        key = (arc.related, arc.output, arc.kind, arc.when)
        at = merged.get(key)
        if at is None:
            at = merged[key] = ArcTables(arc.related, arc.output, arc.kind, arc.sense, when=arc.when,
                                         sdf_cond=spec.sdf_cond(arc.side) if arc.when else "")
        for out_dir in arc.out_edges:
            dl = [[0.0] * nl for _ in range(ns)]
            tr = [[0.0] * nl for _ in range(ns)]
            pw = [[0.0] * nl for _ in range(ns)]
            for si in range(ns):
                for lj in range(nl):
                    r, rec = results[f"a{ai}_s{si}_l{lj}_{out_dir}"]
                    dl[si][lj] = rec["dl"]
                    tr[si][lj] = rec["tr"]
                    pw[si][lj] = internal_energy(rec, r.load, vdd)
                    if si == CAP_SLEW_INDEX and lj == CAP_LOAD_INDEX:
                        caps.setdefault(arc.related, {}).setdefault(r.trig_dir, []).append(
                            input_cap(rec, r.trig_dir, vdd))
            names = (("cell_rise", "rise_transition", "rise_power") if out_dir == "rise"
                     else ("cell_fall", "fall_transition", "fall_power"))
            for name, tab in zip(names, (dl, tr, pw)):
                if name.endswith("power"):
                    old = at.power.get(name)
                    at.power[name] = tab if old is None else _max(old, tab)
                else:
                    old = at.tables.get(name)
                    at.tables[name] = tab if old is None else _max(old, tab)
    # seconds -> ns
    for at in merged.values():
        for name, tab in at.tables.items():
            at.tables[name] = [[v * 1e9 for v in row] for row in tab]

    if rep is not None:
        # the other data inputs carry the tables of the slowest one (see domino_representative)
        for (related, out, kind, when), at in list(merged.items()):
            if related != rep:
                continue
            for pin in spec.data_inputs:
                if pin != rep:
                    merged[(pin, out, kind, when)] = ArcTables(
                        pin, out, kind, at.sense, {k: [list(r) for r in v] for k, v in at.tables.items()},
                        {k: [list(r) for r in v] for k, v in at.power.items()})
        for pin, c in probe_caps.items():
            if pin != rep:
                caps[pin] = c
        nsims += nprobe
    pin_cap = {}
    for pin in spec.inputs:
        ref = caps.get(pin)
        if ref is None:
            raise BenchError(f"{spec.cell} at corner {corner.name}: input {pin} has no arc, so no "
                             "capacitance measurement")
        rise = sum(ref["rise"]) / len(ref["rise"]) if "rise" in ref else None
        fall = sum(ref["fall"]) / len(ref["fall"]) if "fall" in ref else None
        # a domino data input is only driven rising (it must not fall while CLK is high)
        pin_cap[pin] = {"rise": rise if rise is not None else fall,
                        "fall": fall if fall is not None else rise}

    leakage, nleak = measure_leakage(bench, spec, vdd, nw)
    nsims += nleak
    constraints = []
    if spec.kind == "domino":
        from .domino import setup_constraints
        constraints, n = setup_constraints(bench, spec, grid, nw, [rep] if rep else None)
        nsims += n
    clock_power = []
    if spec.kind == "domino":
        from .domino import clock_power as measure_clock_power
        clock_power, n = measure_clock_power(bench, spec, grid, nw)
        nsims += n
    return CellResult(spec, corner, grid, ordered_arcs(all_arcs, merged), pin_cap, leakage,
                      constraints, time.monotonic() - t0, nsims, bench.cpu, clock_power)


def ordered_arcs(all_arcs: list, merged: dict) -> list:
    """The arcs to write, in the order of CellSpec.arcs(); after the state-dependent arcs of a
    pin, its default arc (worst_arc of them), as the kit's Liberty lists them."""
    order = {}
    for arc in all_arcs:
        order.setdefault((arc.related, arc.output, arc.kind, arc.when), len(order))
    out, family = [], []
    for k in sorted(merged, key=lambda k: order[k]):
        at = merged[k]
        if family and (family[0].related, family[0].output, family[0].kind) != (at.related, at.output, at.kind):
            out.append(worst_arc(family))
            family = []
        out.append(at)
        if at.when:
            family.append(at)
    if family:
        out.append(worst_arc(family))
    return out


PROBE_K = 80.0      # ns/pF: the probe's window, long enough for any drive-1 output


def probe_edges(bench: Bench, spec: CellSpec, arcs: list, grid: Grid) -> tuple:
    """Per (arc, output edge), from transients at the fastest input in long windows: the output
    transition per pF (ns/pF, at the largest load) and the time the output takes to settle with
    the smallest load (ns). They set each table point's window: a weak edge (a NOR4 rise at
    0.3 pF takes 5 ns) needs a window several times the default; a light load settles long
    before the default 0.6 ns. Returns
    ({(arc index, edge): (ns/pF, ns)}, number of runs)."""
    runs = []
    lo, hi = grid.loads[0], grid.loads[-1]
    for ai, arc in enumerate(arcs):
        for r in _edge_runs(spec, arc, ai, 0, grid.slews[0], [lo, hi]):
            r.t_stop = r.t_edge + settle_time(r.in_ramp, r.load, PROBE_K)
            r.tmax = max_step(r.t_stop)
            runs.append(r)
    names = ", ".join(dict.fromkeys(f"{a.related}->{a.output}" for a in arcs))
    deck = bench.tran_deck(f"{spec.cell}: edge probe of {names} (slew {grid.slews[0]} ns, loads "
                           f"{lo}, {hi} pF)", runs, spec.inputs, list(spec.outputs))
    log = bench.run("edge_probe", deck)
    recs = parse_records(log, "RES")
    out = {}
    for r in runs:
        rec = recs.get(r.tag) or {}
        ai = int(r.tag.split("_")[0][1:])
        if not (ran(rec) and is_num(rec.get("tr")) and is_num(rec.get("dl"))):
            a = arcs[ai]
            raise BenchError(f"{spec.cell} at corner {bench.corner.name}: arc {a.related}->{a.output} "
                             f"({a.kind}) output {r.out_dir} at slew {grid.slews[0]} ns load {r.load} pF: "
                             f"{failure(rec, log)} (deck {bench.deck_path('edge_probe')})")
        key = (ai, r.out_dir)
        k, c0 = out.get(key, (4.0, 0.6))
        if r.load == hi:
            k = rec["tr"] * 1e9 / hi
        else:
            # input edge start to the output's 50 % point, plus four of its 20-80 % times
            c0 = max(0.1, 1.5 * ((rec["dl"] + 4.0 * rec["tr"]) * 1e9 + r.in_ramp / 2))
        out[key] = (k, c0)
    return out, len(runs)


def domino_representative(bench: Bench, spec: CellSpec, arcs: list, grid: Grid) -> tuple:
    """The data inputs of a domino OR are parallel pull-down transistors of one size: each is
    simulated at the reference point (slew index_1[CAP_SLEW_INDEX], load index_2[CAP_LOAD_INDEX]),
    which also gives its input capacitance; the full tables and set-up constraints are then
    characterized for the slowest input and written for every data input (the worst case).
    Returns (pin, {pin: {"rise": [pF]}}, number of runs)."""
    runs, pin_of = [], {}
    slew, load = grid.slews[CAP_SLEW_INDEX], grid.loads[CAP_LOAD_INDEX]
    for ai, arc in enumerate(arcs):
        if arc.related == spec.clock or arc.kind != "combinational":
            continue
        for r in _edge_runs(spec, arc, ai, CAP_SLEW_INDEX, slew, [load]):
            runs.append(r)
            pin_of[r.tag] = arc.related
    deck = bench.tran_deck(f"{spec.cell}: data inputs at the reference point (slew {slew} ns, "
                           f"load {load} pF)", runs, spec.inputs, list(spec.outputs))
    log = bench.run("data_probe", deck)
    recs = parse_records(log, "RES")
    worst, caps = None, {}
    for r in runs:
        rec = recs.get(r.tag)
        pin = pin_of[r.tag]
        if not ran(rec) or not is_num(rec.get("dl")) or not is_num(rec.get("qinr")):
            raise BenchError(f"{spec.cell} at corner {bench.corner.name}: arc {pin}->{r.out} "
                             f"(combinational) at slew {slew} ns load {load} pF: "
                             f"{failure(rec, log)} (deck {bench.deck_path('data_probe')})")
        caps[pin] = {"rise": [input_cap(rec, "rise", bench.corner.vdd)]}
        if worst is None or rec["dl"] > worst[1] * (1 + 1e-9):
            worst = (pin, rec["dl"])
    return worst[0], caps, len(runs)


def _max(a, b):
    return [[max(x, y) for x, y in zip(ra, rb)] for ra, rb in zip(a, b)]


def input_cap(rec: dict, direction: str, vdd: float) -> float:
    """pF: charge the driver delivers while the (linear) input goes from 20 % to 80 % of VDD,
    over that 60 % swing; includes the Miller charge of that interval."""
    q = -rec["qinr"] if direction == "rise" else rec["qinr"]
    return q / ((SLEW_HI - SLEW_LO) * vdd) * 1e12


def internal_energy(rec: dict, load: float, vdd: float) -> float:
    """pJ. Charge drawn from VDD and charge returned into VSS over the window, averaged
    (Q = (Q_vdd + Q_vss) / 2), times VDD, less the half C_L.VDD^2 that the load takes (on a
    rise it is stored, on a fall dissipated): the same formula for both edges."""
    q_vdd = -rec["qdd"]          # i(Vdd) < 0 when the source delivers
    q_vss = rec["qss"]           # i(Vss) > 0 when current flows from the cell into VSS
    e = vdd * 0.5 * (q_vdd + q_vss) - 0.5 * load * 1e-12 * vdd * vdd
    return e * 1e12


LEAK_CHUNK = 16      # states per domino leakage deck (one instance per state, a long transient)


def measure_leakage(bench: Bench, spec: CellSpec, vdd: float, nworkers: int | None = None) -> tuple:
    """[(when, pW)] in state order, and the number of decks. A static cell: one deck, one
    operating point per state. A domino cell: decks of LEAK_CHUNK instances (see leak_deck)."""
    pairs = spec.leak_states()
    clock = spec.clock if spec.kind == "domino" else ""
    size = LEAK_CHUNK if clock else len(pairs)
    chunks = [list(range(k, min(k + size, len(pairs)))) for k in range(0, len(pairs), size)]

    def run(chunk):
        states = [pairs[k][1] for k in chunk]
        name = "leakage" if len(chunks) == 1 else f"leakage_{chunk[0]}"
        deck = bench.leak_deck(f"{spec.cell} leakage, states {chunk[0]}..{chunk[-1]}", states, clock)
        log = bench.run(name, deck)
        return name, parse_records(log, "LEAK"), log

    out = []
    for chunk, (name, recs, log) in zip(chunks, run_parallel(run, chunks, nworkers)):
        for i, k in enumerate(chunk):
            when = pairs[k][0]
            rec = recs.get(str(i))
            if rec is None or not is_num(rec.get("l")):
                note = trouble(log)
                raise BenchError(f"{spec.cell} at corner {bench.corner.name}: leakage of state {when} "
                                 f"not measured" + (f", ngspice does not converge ({note})" if note else "")
                                 + f" (log {bench.deck_path(name).with_suffix('.log')})")
            out.append((when, -rec["l"] * vdd * 1e12))
    return out, (len(chunks) if clock else len(pairs))

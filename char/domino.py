"""Set-up constraints of domino data inputs to the evaluating (rising) clock edge, the hs
late-input window, and the energy of the CLK pin.

For a data pin D with the other data inputs at a sensitizing vector, offset s = t50(CLK rise)
- t50(D edge) (positive: D switches before the clock), CONSTRAINT_4x4 index_1 = D slew,
index_2 = CLK slew, output load index_2[1] of the delay template:

* fall_constraint (D falls before evaluation; D high during precharge): too late and the
  dynamic node discharges. Pass = the output stays at most GLITCH_FRAC * VDD from the start of
  the CLK rise through the evaluation. A footless cell (fl, ck, hs) starts from the evaluated
  state (CLK and D high, Z high): CLK falls, the precharge fights D until D falls, then CLK rises;
  a footed cell starts precharged with D high (its foot is off while CLK is low).
* rise_constraint of a footed cell (D rises before evaluation): pass = CLK-to-output delay at
  most (1 + PUSHOUT) x the delay with D settled long before.
* rise_constraint of an hs cell, the late-input window W (written as -W: a data rise later than
  W after the CLK rise is a set-up violation): from the precharged state CLK rises, then D. An
  input that rises after the delayed clock turned the keeper on fights the keeper until CLK
  falls. The current the cell draws from VDD, averaged over FIGHT_AVG at the end of
  FIGHT_SETTLE after both edges: pass = at most FIGHT_FRAC of the way from what an early input
  draws (its edge ending as the CLK edge starts) to what a late one draws (starting LATE after
  the CLK edge ends); with a slow CLK edge the keeper is partly on from the start.

The smallest passing s is found per table point by bisection inside a bracket checked first
(a fixed count of steps), all 16 points of a (pin, edge) in one batch per step, the steps in
one ngspice session; the table holds the passing end.

CLK energy (clock_power): with every data input low, one CLK rise from the precharged state
and one CLK fall after an evaluation per CLK slew (index_1 of the delay template): the
energy drawn from VDD over each edge (clock_energy; no output moves), the delayed-clock chain
of the ck and hs forms included. Their sum is what one precharge/evaluate cycle draws.
"""
from __future__ import annotations

from .bench import (BenchError, Run, Session, _num, failure, is_num, max_step, parse_records, ramp_of,
                    ran, run_parallel)

GLITCH_FRAC = 0.1
PUSHOUT = 0.10
FIGHT_FRAC = 0.1     # late-input window: fight current at most this share of a late input's
FIGHT_SETTLE = 2.0   # ns after the data edge ends ...
FIGHT_AVG = 0.5      # ns ... the last this many of them averaged
LATE = 1.0           # ns after the CLK edge ends: a late input (the window's failing end)
ITERATIONS = 8   # bisection steps: resolution = bracket / 256 (1.4 ps ... 18 ps over the grid)
WINDOW_ITERATIONS = 14   # the window's: bracket / 16384 (0.07 ... 0.6 ps), W is a few 10 ps
CLK_SETTLE = 3.0     # ns after a CLK edge ends: the cell settled (energy window; the slow
                     # tails of the coupling charge of the precharge and foot gates)
MARGIN = 0.15    # ns, bracket margin on the failing side
EXTEND, EXTEND_BY = 3, 0.5   # failing end moved later by 0.5, 1, 2 ns at most (see setup_constraints)
MARGIN_PASS = 0.6  # ns, on the passing side (a footless cell's dynamic node must recharge)
MARGIN_PRECHARGE = 2.0   # ns, the same for a footless cell's fall (the precharge after the data
                         # fall: csr_dor16_ck_1 slow needs more than 0.6 ns)
FOOTLESS_ITERATIONS = 10  # its bisection steps: the wider bracket / 1024
EARLY = 1.0      # ns, the reference run: data this far before the clock (plus both ramps)


def _run(spec, pin, side, edge, s, slew_d, slew_c, load, tag):
    rd, rc = ramp_of(slew_d), ramp_of(slew_c)
    gap = rd / 2 + s - rc / 2                          # t_c - t_d
    clk0, pre = 0, []
    if edge == "late":
        # from the precharged state: CLK rises, D rises about when (s > 0: before, s < 0: after)
        t_d = 0.02 + max(0.0, -gap)
        t_c = t_d + gap
        levels = {**side, spec.clock: 0, pin: 0}
        t_stop = max(t_d + rd, t_c + rc) + FIGHT_SETTLE
    elif edge == "fall" and spec.footless:
        # from the evaluated state: CLK falls (its low phase long enough for D to fall inside it
        # at any offset of the bracket, 1 ns after the CLK fall at least), D falls, CLK rises
        clk0 = 1
        t_c = 0.02 + rc + rd + rc + 1.0 + MARGIN_PRECHARGE + 1.0
        t_d = t_c - gap
        pre = [(spec.clock, 0.02, 0, rc)]
        levels = {**side, spec.clock: 1, pin: 1}
        t_stop = max(t_c + rc, t_d + rd) + 0.6 + 12.0 * load
    else:
        t_d = 0.02 + max(0.0, -gap)                    # the first edge starts at 0.02 ns
        t_c = t_d + gap
        levels = {**side, spec.clock: 0, pin: 1 if edge == "fall" else 0}
        t_stop = max(t_c + rc, t_d + rd) + 0.6 + 12.0 * load
    events = sorted(pre + [(pin, t_d, 0 if edge == "fall" else 1, rd), (spec.clock, t_c, 1, rc)],
                    key=lambda e: e[1])
    assert levels[spec.clock] == clk0
    # the load on the cell's output (a Run's load sits on its `out`)
    out = next(iter(spec.outputs))
    return Run(tag, levels, events, spec.clock, "rise", t_c, out, None, load, t_stop, max_step(t_stop),
               extra={"s": s, "edge": edge, "t_c": t_c, "t_d": t_d, "rd": rd})


def _measures(bench, out):
    vdd = bench.corner.vdd

    def measure(r):
        td = _num(r.extra["t_c"] * 1e-9)
        o = f"n_{out.lower()}"
        c = f"n_{r.trig.lower()}"
        if r.extra["edge"] == "fall":
            # from the start of the clock edge: before it a footless cell precharges against
            # its still-high input (the data of the previous cycle)
            return [f"meas tran vmax max v({o}) from={td} to={_num(r.t_stop * 1e-9)}"], ["vmax"]
        if r.extra["edge"] == "late":
            return [f"meas tran idd avg i(Vdd) from={_num((r.t_stop - FIGHT_AVG) * 1e-9)} "
                    f"to={_num(r.t_stop * 1e-9)}"], ["idd"]
        return [f"meas tran dz trig v({c}) val={_num(vdd / 2)} td={td} rise=1 "
                f"targ v({o}) val={_num(vdd / 2)} td={td} rise=1"], ["dz"]
    return measure


def setup_constraints(bench, spec, grid, nworkers, pins=None) -> tuple:
    """[(pin, CLK, 'setup_rising', {'rise_constraint': rows, 'fall_constraint': rows})], #sims.
    With `pins`, only those data inputs are simulated; every other data input gets the tables
    of the first of them (the engine passes the slowest, parallel input)."""
    load = grid.loads[1]
    idx = grid.cons_index
    out = next(iter(spec.outputs))
    f = spec.funcs[out]
    chains = []
    for pin in pins or spec.data_inputs:
        side = next(v for v, _ in spec._side_vectors(out, pin, {spec.clock: 1}))
        side = {k: v for k, v in side.items() if k != spec.clock}
        assert f({**side, spec.clock: 1, pin: 1}) == 1 and f({**side, spec.clock: 1, pin: 0}) == 0
        # footless: a data input must not be high during the precharge, so a data rise before
        # the clock is no set-up case (it is timed by the data->Z arc when it comes after)
        for edge in (("fall",) if spec.footless else ("rise", "fall")):
            chains.append((pin, side, edge))
        if has_window(spec):
            chains.append((pin, side, "late"))
    measure = _measures(bench, out)
    vdd = bench.corner.vdd
    points = [(i, j) for i in range(len(idx)) for j in range(len(idx))]

    def chain(job):
        """One (pin, edge): the bracket and the bisection steps, all in one ngspice session
        (each step's offsets depend on the last step's results)."""
        pin, side, edge = job
        sims = 0
        name = f"setup_{pin}_{edge}"

        def runs_of(svals):
            return [_run(spec, pin, side, edge, sv, idx[i], idx[j], load, f"p{k}")
                    for k, (sv, (i, j)) in enumerate(zip(svals, points * (len(svals) // len(points))))]

        def evaluate(session, svals, step):
            """metric per offset (output peak in V, or CLK->output delay in s; None: no edge)"""
            nonlocal sims
            runs = runs_of(svals)
            log = session.run(runs)
            recs = parse_records(log, "RES")
            sims += len(runs)
            vals = []
            for k in range(len(svals)):
                rec = recs.get(f"p{k}")
                if not ran(rec):
                    i, j = points[k % len(points)]
                    raise BenchError(f"{spec.cell} at corner {bench.corner.name}: setup {pin} {edge} "
                                     f"to {spec.clock} rise at data slew {idx[i]} ns, clock slew {idx[j]} ns, "
                                     f"offset {svals[k]:.4g} ns: {failure(rec, log)} "
                                     f"(step {step}, deck {session.deck})")
                v = (rec or {}).get({"fall": "vmax", "rise": "dz", "late": "idd"}[edge])
                vals.append(v if is_num(v) else None)
            return vals

        n = len(points)
        # bracket: data settled half a ramp + MARGIN before the clock starts (pass), and data
        # switching MARGIN after the clock has finished (fail)
        precharge = edge == "fall" and spec.footless
        hi = [ramp_of(idx[i]) / 2 + ramp_of(idx[j]) / 2 + (MARGIN_PRECHARGE if precharge else MARGIN_PASS)
              for i, j in points]
        lo = [-(ramp_of(idx[j]) / 2 + ramp_of(idx[i]) / 2 + MARGIN) for i, j in points]
        if edge == "late":
            # early (pass): D's edge ends as the CLK edge starts; late (fail): D starts LATE
            # after the CLK edge has ended
            hi = [ramp_of(idx[i]) / 2 + ramp_of(idx[j]) / 2 for i, j in points]
            lo = [-(ramp_of(idx[j]) / 2 + ramp_of(idx[i]) / 2 + LATE) for i, j in points]
        # the rise case compares with the CLK->Z delay of data settled long before (v_ref);
        # the glitch case needs no reference
        early = [ramp_of(idx[i]) + ramp_of(idx[j]) + EARLY for i, j in points] if edge == "rise" else []
        first = runs_of(hi)[0]
        with Session(bench, name, f"setup {pin} {edge}", first, spec.inputs, list(spec.outputs),
                     measure) as session:
            both = evaluate(session, hi + lo + early, "bracket")
            v_hi, v_lo, v_ref = both[:n], both[n:2 * n], both[2 * n:]
            if edge == "rise":
                if any(v is None for v in v_ref):
                    raise BenchError(f"{spec.cell} at corner {bench.corner.name}: setup {pin} rise to "
                                     f"{spec.clock} rise: no output edge with early data")
                fails = lambda k, v: v is None or v > (1 + PUSHOUT) * v_ref[k]   # noqa: E731
            elif edge == "late":
                # the early and the late input's currents are the references (i(Vdd) < 0: drawn)
                for k in range(n):
                    if v_lo[k] is None or v_hi[k] is None or -v_lo[k] < 2 * max(-v_hi[k], 0.0) or v_lo[k] >= 0:
                        raise BenchError(f"{spec.cell} at corner {bench.corner.name}: window {pin} at point "
                                         f"{points[k]}: a late input draws {v_lo[k]} A, an early one {v_hi[k]} A "
                                         f"(no keeper fight to time); deck {session.deck}")
                fails = lambda k, v: v is None or window_fails(v, v_hi[k], v_lo[k])  # noqa: E731
            else:
                fails = lambda k, v: v is None or v > GLITCH_FRAC * vdd           # noqa: E731
            # a point whose failing end passes (a heavy dynamic node at the slow corner keeps Z
            # low longer) has that end moved later, EXTEND times at most
            for t in range(EXTEND if edge != "late" else 0):
                if all(fails(k, v_lo[k]) for k in range(n)):
                    break
                lo = [lo[k] - (0 if fails(k, v_lo[k]) else EXTEND_BY * 2 ** t) for k in range(n)]
                v_lo = evaluate(session, lo, f"bracket {t + 1}")
            for k in range(n):
                if fails(k, v_hi[k]) or not fails(k, v_lo[k]):
                    raise BenchError(f"{spec.cell} at corner {bench.corner.name}: setup {pin} {edge} to "
                                     f"{spec.clock} rise at point {points[k]}: "
                                     f"bracket [{lo[k]:.3g}, {hi[k]:.3g}] ns does not hold "
                                     f"(metrics {v_lo[k]}, {v_hi[k]}); deck {session.deck}")
            steps = WINDOW_ITERATIONS if edge == "late" else FOOTLESS_ITERATIONS if precharge else ITERATIONS

            def fails_at(mid, step):
                vm = evaluate(session, mid, step)
                return [fails(k, vm[k]) for k in range(n)]
            kept = bisect_passing(lo, hi, fails_at, steps)
        rows = [[0.0] * len(idx) for _ in idx]
        for k, (i, j) in enumerate(points):
            rows[i][j] = kept[k]
        return pin, edge, rows, sims

    out_tables, nsims = {}, 0
    for pin, edge, rows, sims in run_parallel(chain, chains, nworkers):
        # the late-input window is the hs cell's rise_constraint (-W, see the module text)
        out_tables.setdefault(pin, {})["rise_constraint" if edge == "late" else f"{edge}_constraint"] = rows
        nsims += sims
    first = (pins or spec.data_inputs)[0]
    return [(pin, spec.clock, "setup_rising", out_tables.get(pin, out_tables[first]))
            for pin in spec.data_inputs], nsims


def bisect_passing(fail_end: list, pass_end: list, fails_at, steps: int) -> list:
    """Each bracket [fail_end, pass_end] halved `steps` times (fails_at(mids, step) -> [bool] for
    all brackets at once); the ends that passed are kept: the smallest offset seen to pass, the
    safe side of each constraint."""
    lo, hi = list(fail_end), list(pass_end)
    for step in range(steps):
        mid = [0.5 * (a + b) for a, b in zip(lo, hi)]
        for k, failed in enumerate(fails_at(mid, step)):
            if failed:
                lo[k] = mid[k]
            else:
                hi[k] = mid[k]
    return hi


def window_fails(i_dd: float, i_early: float, i_late: float) -> bool:
    """A data rise is late when the current it leaves the cell drawing from VDD (i(Vdd), negative
    when drawn) is more than FIGHT_FRAC of the way from an early input's to a late input's."""
    return -i_dd > -i_early + FIGHT_FRAC * (i_early - i_late)


def clock_energy(rec: dict, vdd: float) -> float:
    """pJ: the energy drawn from VDD over a CLK edge's window (i(Vdd) < 0 when the source
    delivers). Not the average of the VDD and VSS charges of engine.internal_energy: the hs
    form's keeper gate is driven from CLK through a pass transistor, so the CLK driver's net
    charge over a cycle is not zero and that average would count half of it; the energy of the
    clock net itself (its pin capacitance) is the driver's."""
    return -rec["qdd"] * vdd * 1e12


def has_window(spec) -> bool:
    """The hs form (keeper gate through the delayed clock) has a late-input window."""
    return spec.kind == "domino" and spec.footless and spec.cell.split("_")[-2] == "hs"


def clock_power(bench, spec, grid, nworkers=None) -> tuple:
    """([(when, {"rise_power": [pJ per CLK slew], "fall_power": [...]})], #sims): the internal
    energy of a CLK edge with every data input low (no output moves), per CLK slew of the delay
    template; `when` = every data input low."""
    vdd = bench.corner.vdd
    load = grid.loads[0]
    out = next(iter(spec.outputs))
    runs = []
    fast = ramp_of(grid.slews[0])
    for si, slew in enumerate(grid.slews):
        rc = ramp_of(slew)
        levels = {p: 0 for p in spec.data_inputs}
        levels[spec.clock] = 0
        # both from the precharged operating point: with CLK high and the data low the dynamic
        # node has two DC solutions (held high, or low with the keeper off), so the fall's run
        # first evaluates with a fast CLK rise and settles, then the CLK fall under test
        for edge, events, t_edge in (("rise", [], 0.02),
                                     ("fall", [(spec.clock, 0.02, 1, fast)], 0.02 + fast + CLK_SETTLE)):
            events = events + [(spec.clock, t_edge, 1 if edge == "rise" else 0, rc)]
            t_stop = t_edge + rc + CLK_SETTLE
            runs.append(Run(f"c{si}_{edge}", dict(levels), events, spec.clock, edge, t_edge, out, None, load,
                            t_stop, max_step(t_stop, rc)))
    deck = bench.tran_deck(f"{spec.cell}: CLK energy, data low, CLK slews {grid.slews[0]}..{grid.slews[-1]} ns",
                           runs, spec.inputs, list(spec.outputs))
    log = bench.run("clock_power", deck)
    recs = parse_records(log, "RES")
    tables = {"rise_power": [], "fall_power": []}
    for r in runs:
        rec = recs.get(r.tag)
        if not ran(rec) or not all(is_num(rec.get(k)) for k in ("qdd", "qss", "vend")):
            raise BenchError(f"{spec.cell} at corner {bench.corner.name}: CLK {r.trig_dir} energy at slew "
                             f"{r.in_ramp * 0.6:.4g} ns: {failure(rec, log)} (deck {bench.deck_path('clock_power')})")
        if abs(rec["vend"]) > GLITCH_FRAC * vdd:
            raise BenchError(f"{spec.cell} at corner {bench.corner.name}: CLK {r.trig_dir} with the data low "
                             f"moves {out} to {rec['vend']:.3g} V (deck {bench.deck_path('clock_power')})")
        tables[f"{r.trig_dir}_power"].append(clock_energy(rec, vdd))
    return [(spec.arc_when({p: 0 for p in spec.data_inputs}), tables)], len(runs)

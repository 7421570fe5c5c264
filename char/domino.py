"""Setup constraints of domino data inputs to the evaluating (rising) clock edge.

For a data pin D with the other data inputs at a sensitizing vector, offset s = t50(CLK rise)
- t50(D edge) (positive: D switches before the clock), CONSTRAINT_4x4 index_1 = D slew,
index_2 = CLK slew, output load index_2[1] of the delay template:

* fall_constraint (D falls before evaluation; D high during precharge): too late and the
  dynamic node discharges. Pass = the output stays below GLITCH_FRAC * VDD.
* rise_constraint (D rises before evaluation): pass = CLK-to-output delay at most
  (1 + PUSHOUT) x the delay with D settled long before.

The smallest passing s is found per table point by bisection inside a bracket checked first,
all 16 points of a (pin, edge) in one batch per step, the steps in one ngspice session; the
table holds the passing end.
"""
from __future__ import annotations

from .bench import (BenchError, Run, Session, _num, failure, is_num, max_step, parse_records, ramp_of,
                    ran, run_parallel)

GLITCH_FRAC = 0.1
PUSHOUT = 0.10
ITERATIONS = 8   # bisection steps: resolution = bracket / 256 (1.4 ps ... 18 ps over the grid)
MARGIN = 0.15    # ns, bracket margin on the failing side
MARGIN_PASS = 0.6  # ns, on the passing side (a footless cell's dynamic node must recharge)
EARLY = 1.0      # ns, the reference run: data this far before the clock (plus both ramps)
DEBUG = False


def _run(spec, pin, side, edge, s, slew_d, slew_c, load, tag):
    rd, rc = ramp_of(slew_d), ramp_of(slew_c)
    gap = rd / 2 + s - rc / 2                          # t_c - t_d
    t_d = 0.02 + max(0.0, -gap)                        # the first edge starts at 0.02 ns
    t_c = t_d + gap
    levels = {**side, spec.clock: 0, pin: 1 if edge == "fall" else 0}
    events = sorted([(pin, t_d, 0 if edge == "fall" else 1, rd), (spec.clock, t_c, 1, rc)],
                    key=lambda e: e[1])
    t_stop = max(t_c + rc, t_d + rd) + 0.6 + 12.0 * load
    return Run(tag, levels, events, spec.clock, "rise", t_c, pin, None, load, t_stop, max_step(t_stop),
               extra={"s": s, "edge": edge, "t_c": t_c})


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
                v = (rec or {}).get("vmax" if edge == "fall" else "dz")
                vals.append(v if is_num(v) else None)
            return vals

        n = len(points)
        # bracket: data settled half a ramp + MARGIN before the clock starts (pass), and data
        # switching MARGIN after the clock has finished (fail)
        hi = [ramp_of(idx[i]) / 2 + ramp_of(idx[j]) / 2 + MARGIN_PASS for i, j in points]
        lo = [-(ramp_of(idx[j]) / 2 + ramp_of(idx[i]) / 2 + MARGIN) for i, j in points]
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
            else:
                fails = lambda k, v: v is None or v > GLITCH_FRAC * vdd           # noqa: E731
            for k in range(n):
                if fails(k, v_hi[k]) or not fails(k, v_lo[k]):
                    raise BenchError(f"{spec.cell} at corner {bench.corner.name}: setup {pin} {edge} to "
                                     f"{spec.clock} rise at point {points[k]}: "
                                     f"bracket [{lo[k]:.3g}, {hi[k]:.3g}] ns does not hold "
                                     f"(metrics {v_lo[k]}, {v_hi[k]}); deck {session.deck}")
            for step in range(ITERATIONS):
                mid = [0.5 * (lo[k] + hi[k]) for k in range(n)]
                vm = evaluate(session, mid, step)
                for k in range(n):
                    if fails(k, vm[k]):
                        lo[k] = mid[k]
                    else:
                        hi[k] = mid[k]
                if DEBUG:
                    print(pin, edge, step, " ".join(f"{(hi[k] - lo[k]) * 1e3:.1f}" for k in range(n)))
        rows = [[0.0] * len(idx) for _ in idx]
        for k, (i, j) in enumerate(points):
            rows[i][j] = hi[k]                # smallest offset seen to pass (the safe side)
        return pin, edge, rows, sims

    out_tables, nsims = {}, 0
    for pin, edge, rows, sims in run_parallel(chain, chains, nworkers):
        out_tables.setdefault(pin, {})[f"{edge}_constraint"] = rows
        nsims += sims
    first = (pins or spec.data_inputs)[0]
    return [(pin, spec.clock, "setup_rising", out_tables.get(pin, out_tables[first]))
            for pin in spec.data_inputs], nsims

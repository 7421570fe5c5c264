"""Unit noise gain (UNG) bench of the wide ORs (definition and bench in char/orbench.py).

    python -m char.noise [--n 4,8,16] [--forms fl,ft,hs,ck] [--no-kit] [--corner typ,slow]
                         [--sweep STEP]

Prints the UNG point (V, found by bisection to 1 mV) of each cell and its ratio to the footless
form of the same width; --sweep STEP also runs the coarse linear sweep (STEP V) and prints the
bracket in which it sees the output disturbance overtake the noise amplitude.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from .bench import BenchError, run_parallel, workers
from .corners import corner as get_corner
from .orbench import REPO, Runner, prepare

WORK = REPO / "build" / "noise"


def sweep_bracket(points) -> tuple:
    """(last amplitude below, first amplitude at or above): where disturbance >= amplitude
    first holds in a coarse sweep [(amplitude, disturbance)]."""
    prev = 0.0
    for a, dist in points:
        if dist >= a:
            return prev, a
        prev = a
    raise BenchError("the coarse sweep never sees the disturbance reach the noise amplitude")


def ung_all(duts, load, corners, workdir, nworkers=None) -> dict:
    """{(dut name, corner name): (UNG V, runs)}"""
    jobs = [(d, c) for c in corners for d in duts]

    def one(job):
        d, c = job
        return Runner(d, get_corner(c), load, Path(workdir) / c / d.name).ung()
    return {(d.name, c): r for (d, c), r in zip(jobs, run_parallel(one, jobs, nworkers))}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m char.noise", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--n", default="4,8,16")
    ap.add_argument("--forms", default="fl,ft,hs,ck")
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--no-kit", action="store_true")
    ap.add_argument("--sweep", type=float, default=0.0, help="coarse sweep step, V")
    ap.add_argument("--workdir", default=str(WORK))
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    ns = [int(x) for x in a.n.split(",")]
    forms = a.forms.split(",")
    corners = a.corner.split(",")
    for c in corners:
        get_corner(c)
    duts, load, notes = prepare(a.workdir, ns, forms, not a.no_kit)
    res = ung_all(duts, load, corners, Path(a.workdir) / "run")
    for line in notes:
        print("note:", line)
    print(f"{'cell':26} {'corner':6} {'UNG V':>8} {'/ fl':>6} {'runs':>4}  source")
    for c in corners:
        for d in duts:
            u, runs = res[(d.name, c)]
            fl = res.get((f"csr_dor{d.n}_fl_1", c))
            ratio = f"{u / fl[0]:6.3f}" if fl else "     -"
            print(f"{d.name:26} {c:6} {u:8.4f} {ratio} {runs:4d}  {d.source}")
            if a.sweep > 0:
                r = Runner(d, get_corner(c), load, Path(a.workdir) / "run" / c / d.name)
                lo, hi = sweep_bracket(r.noise_sweep(a.sweep))
                ok = lo - 1e-3 <= u <= hi + 1e-3
                print(f"{'':26} sweep step {a.sweep:g} V: bracket ({lo:.3f}, {hi:.3f}] "
                      f"{'contains' if ok else 'DOES NOT contain'} the bisection point")
    print(f"{time.monotonic() - t0:.1f} s on {workers()} CPUs")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Keeper trade-off bench: the keeper pMOS of one domino cell swept in width (and length).

    python -m char.keeper [--cell 8,fl] [--w 0.15,0.22,...] [--l 0.13,0.18,0.26,0.50]
                          [--corner typ] [--png build/keeper_tradeoff.png]

Each point is the cell's CDL written from the topology (cells/<cell>.cdl) with the keeper's W/L replaced, written to
build/keeper/<cell>_k<W>x<L>/schematic.sp (no parasitics: the layout is not redrawn per point).
Per point, with the benches of char/orbench.py: CLK-to-Z delay (an input rising with CLK, the
keeper on at the start of evaluation), the late input-to-Z delay, standby leakage from VDD
(CLK high, all inputs low) and the UNG point.
"""
from __future__ import annotations

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .bench import run_parallel, workers
from .corners import corner as get_corner
from .orbench import REPO, Runner, domino_cell, load_netlist, our_dut, pyplot, save_png

WORK = REPO / "build" / "keeper"
W_GRID = (0.15, 0.22, 0.30, 0.42, 0.55, 0.74, 1.00)
L_GRID = (0.13, 0.18, 0.26, 0.50)
# minimum pMOS of the kit: W 0.15 um, L 0.13 um


@dataclass
class Point:
    w: float
    l: float
    d_clkz: float     # s
    d_in: float       # s
    leak: float       # A
    ung: float        # V


def sweep(n=8, form="fl", ws=W_GRID, ls=L_GRID, corner="typ", workdir=WORK,
          nworkers=None) -> list:
    """[Point] over ws x ls, sorted by (l, w)."""
    workdir = Path(workdir)
    load = load_netlist(workdir)
    c = get_corner(corner)
    jobs = [(w, l) for l in ls for w in ws]

    def one(wl):
        dut = our_dut(n, form, workdir, keeper=wl)
        r = Runner(dut, c, load, workdir / corner / dut.name)
        d = r.delay()
        return Point(wl[0], wl[1], d["d_clkz"], d["d_in"], r.leakage(), r.ung()[0])
    return sorted(run_parallel(one, jobs, nworkers), key=lambda p: (p.l, p.w))


DELAY_TOL = 1e-12   # s: a delay may dip this much between neighbouring widths (solver noise)
UNG_TOL_W = 1e-3    # V: the same for the UNG point (its bisection resolution)
LEAK_TOL = 0.01     # relative, the same for the standby leakage


def trend_problems(points, vdd: float) -> list:
    """What breaks the expected trends along keeper W (at each L): CLK-to-Z delay and UNG rise
    with W (a stronger keeper fights the pull-down longer and holds the node against more
    noise); standby leakage does not fall with W: the subthreshold current of the off pull-down
    flows from VDD through the keeper whatever its width, and a larger keeper adds its own gate
    current (it is on in standby), so the measured leakage rises slightly, about with W x L."""
    out = []
    for l in sorted({p.l for p in points}):
        ps = sorted((p for p in points if p.l == l), key=lambda p: p.w)
        for a, b in zip(ps, ps[1:]):
            at = f"L={l:.2f} W {a.w:.2f} -> {b.w:.2f}"
            if b.d_clkz < a.d_clkz - DELAY_TOL:
                out.append(f"{at}: CLK-to-Z falls {a.d_clkz * 1e12:.1f} -> {b.d_clkz * 1e12:.1f} ps")
            if b.ung < a.ung - UNG_TOL_W:
                out.append(f"{at}: UNG falls {a.ung:.4f} -> {b.ung:.4f} V")
            if b.leak < a.leak * (1 - LEAK_TOL):
                out.append(f"{at}: leakage falls {a.leak * 1e9:.4f} -> {b.leak * 1e9:.4f} nA")
        for p in ps:
            if not (0 < p.ung < vdd) or p.leak <= 0 or p.d_clkz <= 0:
                out.append(f"L={l:.2f} W={p.w:.2f}: unphysical point {p}")
    return out


def table(points) -> list:
    rows = ["| keeper W um | L um | CLK-to-Z ps | late input-to-Z ps | standby leakage nA | UNG V |",
            "|---:|---:|---:|---:|---:|---:|"]
    for p in points:
        rows.append(f"| {p.w:.2f} | {p.l:.2f} | {p.d_clkz * 1e12:.1f} | {p.d_in * 1e12:.1f} | "
                    f"{p.leak * 1e9:.3f} | {p.ung:.4f} |")
    return rows


def plot(points, png, title):
    """Four panels against keeper W, one line per L: delays, leakage, UNG; and UNG vs delay."""
    plt = pyplot()
    fig, ax = plt.subplots(2, 2, figsize=(10, 7.5))
    for l in sorted({p.l for p in points}):
        ps = [p for p in points if p.l == l]
        w = [p.w for p in ps]
        lab = f"L = {l:.2f} um"
        ax[0, 0].plot(w, [p.d_clkz * 1e12 for p in ps], "o-", label=lab)
        ax[0, 1].plot(w, [p.leak * 1e9 for p in ps], "o-", label=lab)
        ax[1, 0].plot(w, [p.ung for p in ps], "o-", label=lab)
        ax[1, 1].plot([p.d_clkz * 1e12 for p in ps], [p.ung for p in ps], "o-", label=lab)
    for a, (x, y) in zip(ax.flat, [("keeper W (um)", "CLK-to-Z delay (ps)"),
                                   ("keeper W (um)", "standby leakage (nA)"),
                                   ("keeper W (um)", "UNG (V)"),
                                   ("CLK-to-Z delay (ps)", "UNG (V)")]):
        a.set_xlabel(x)
        a.set_ylabel(y)
        a.grid(True, alpha=0.3)
        a.legend(fontsize=8)
    fig.suptitle(title)
    fig.tight_layout()
    return save_png(fig, png)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m char.keeper", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", default="8,fl", help="N,form of csr_dor<N>_<form>_1 (fl, ft, hs)")
    ap.add_argument("--w", default=",".join(map(str, W_GRID)))
    ap.add_argument("--l", default=",".join(map(str, L_GRID)))
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--png", default=str(REPO / "build" / "keeper_tradeoff.png"))
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    n, form = a.cell.split(",")
    pts = sweep(int(n), form, [float(x) for x in a.w.split(",")],
                [float(x) for x in a.l.split(",")], a.corner)
    print("\n".join(table(pts)))
    for line in trend_problems(pts, get_corner(a.corner).vdd):
        print("trend:", line)
    png = plot(pts, a.png, f"{domino_cell(int(n), form)} keeper sweep, {a.corner} (schematic)")
    print(f"wrote {png}; {time.monotonic() - t0:.1f} s on {workers()} CPUs")
    return 0


if __name__ == "__main__":
    sys.exit(main())

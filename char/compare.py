"""Our domino ORs against the kit's static ORs, all extracted the same way (char/orbench.py).

    python -m char.compare [--corner typ,slow] [--n 4,8,16] [--forms fl,ft,hs,ck]
                           [--out reports/compare.md] [--keeper] [-j N]

For every domino cell of cells/ (csr_dor{N}_{form}_1) and the kit OR of the same width
(sg13g2_or4_1; nor4_1 x2 -> nand2_1; nor4_1 x4 -> nand4_1): worst delay (domino: CLK-to-Z on
evaluation and precharge, worst late input-to-Z; static: worst input edge), energy per cycle at
1/PERIOD with A0 active and with no input active, area, UNG. Writes the markdown report (atomic)
and build/compare_*.png; --keeper also runs the keeper sweep (char/keeper.py) into build/.
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from pathlib import Path

from checks import runs

from .bench import run_parallel, workers
from .corners import corner as get_corner
from .orbench import (FORMS, N_LOAD, PERIOD, PULSE_FRAC, RAMP, REPO, UNG_TOL, WIDTHS, Runner,
                      prepare, pyplot, save_png, write_atomic)

WORK = REPO / "build" / "compare"

# Table I (8-input OR) and Table II (16-input OR) of the comparison of domino topologies for
# wide OR gates (its section III, performance comparison): delay, UNG and power of each form relative to the standard
# footless form, simulated there at 1 V and 2 GHz. Printed beside our ratios for reference
# only: never a mark or a pass criterion.
SURVEY = {
    8: {"ft": (1.07, 1.01, 0.85), "ck": (1.01, 0.92, 1.02), "hs": (0.94, 1.04, 1.11)},
    16: {"ft": (1.09, 1.03, 0.77), "ck": (1.05, 0.90, 1.05), "hs": (0.951, 0.95, 1.13)},
}
SURVEY_NAMES = {"fl": "SFLD", "ft": "SFD", "ck": "CKD", "hs": "HS"}


def measure(dut, corner, load, workdir) -> dict:
    r = Runner(dut, get_corner(corner), load, Path(workdir) / corner / dut.name)
    out = r.delay()
    out["e_act"] = r.energy(True)
    out["e_none"] = r.energy(False)
    out["ung"], out["ung_runs"] = r.ung()
    return out


def run(corners, ns=WIDTHS, forms=FORMS, workdir=WORK, nworkers=None) -> tuple:
    """(duts, {(dut name, corner): results}, notes)"""
    duts, load, notes = prepare(workdir, ns, forms, True, nworkers=nworkers)
    jobs = [(d, c) for c in corners for d in duts]
    # the widest cells first: they take longest
    jobs.sort(key=lambda j: -j[0].n)
    res = run_parallel(lambda j: measure(j[0], j[1], load, Path(workdir) / "run"), jobs, nworkers)
    return duts, {(d.name, c): r for (d, c), r in zip(jobs, res)}, notes


def _ps(x):
    return "-" if x is None else f"{x * 1e12:.1f}"


def _fj(x):
    return f"{x * 1e15:.2f}" if x >= 1e-16 else f"{x * 1e18:.1f} aJ"


def _area(a):
    return "-" if math.isnan(a) else f"{a:.2f}"


def report(duts, res, notes, corners, seconds, cpus, cmd="python -m char.compare", stamp=None) -> str:
    """The Markdown report; its first line names the run: the command `cmd` and `stamp`, the
    commit and date it ran at (default checks.runs.stamp(), now)."""
    stamp = runs.stamp() if stamp is None else stamp
    L = ["# Domino ORs against the kit's static ORs",
         "",
         f"Made by `{cmd}` at {stamp} (`make compare` runs `python -m char.compare --keeper`; the "
         "test suite does not regenerate this file).",
         "",
         "Every number is measured by the "
         "benches of `char/orbench.py` on netlists extracted from the GDS (kit cells from the kit "
         "GDS, ours from `build/gds/csr_cells.gds`; klayout-pex 2.5D), "
         "except where the source column says schematic.",
         "",
         f"Conditions: input and CLK ramps {RAMP * 0.6 * 1e3:.0f} ps 20-80 % "
         f"({RAMP * 1e3:.0f} ps 0-100 %); load {N_LOAD} x sg13g2_inv_1 (extracted, own supply); "
         f"clock {1 / PERIOD:.1f} GHz (period {PERIOD:g} ns, CLK high in the second half). "
         "Delays 50-50 %. Domino: CLK-to-Z on evaluation (A0 rising with CLK) and precharge "
         f"(CLK fall), worst input-to-Z with the input rising 0.4 ns into evaluation; static: "
         "worst input edge (rise or fall, other inputs low). Energy per cycle: VDD x charge from "
         "VDD plus VDD x charge pushed into the input and CLK pins; A0 active = A0 high during "
         "every evaluation. UNG: a pulse on all inputs at once during evaluation, "
         f"{PULSE_FRAC * 100:.0f} % of the clock period wide; the amplitude at which the "
         f"disturbance of Z equals it, by bisection to {UNG_TOL * 1e3:.0f} mV. "
         "Kit OR8 / OR16 are two / four sg13g2_nor4_1 into sg13g2_nand2_1 / sg13g2_nand4_1, the "
         "wires between them not modelled, area = sum of the cells.",
         ""]
    for c in corners:
        k = get_corner(c)
        L += [f"## {c} ({k.mos}, {k.vdd:.2f} V, {k.temp:g} C)", "",
              "| cell | source | area um2 | CLK-to-Z ps | precharge ps | worst input-to-Z ps | "
              "E/cycle A0 fJ | E/cycle idle fJ | UNG V | UNG / fl |",
              "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
        for n in sorted({d.n for d in duts}):
            fl = res.get((f"csr_dor{n}_fl_1", c))
            for d in [d for d in duts if d.n == n]:
                r = res[(d.name, c)]
                ratio = f"{r['ung'] / fl['ung']:.3f}" if fl else "-"
                L.append(f"| {d.name} | {d.source} | {_area(d.area)} | {_ps(r.get('d_clkz'))} | "
                         f"{_ps(r.get('d_pre'))} | {_ps(r['d_in'])} ({r['worst']}) | "
                         f"{_fj(r['e_act'])} | {_fj(r['e_none'])} | {r['ung']:.4f} | {ratio} |")
        L.append("")
    c0 = corners[0]
    L += [f"## Ratios to the footless form ({c0}) beside the survey's",
          "",
          "Ours: worst input-to-Z, UNG and energy per cycle (A0 active) over those of "
          "csr_dor{N}_fl_1. The survey columns: survey Table I (8 inputs) / survey Table II "
          "(16 inputs) of the comparison of domino topologies for wide OR gates (its section III, "
          "1 V, 2 GHz), "
          "printed for reference only (not a target).",
          "",
          "| N | form | delay ours | delay survey | UNG ours | UNG survey | energy ours | "
          "power survey |",
          "|---:|---|---:|---:|---:|---:|---:|---:|"]
    for n, table in SURVEY.items():
        fl = res.get((f"csr_dor{n}_fl_1", c0))
        for form, (sd, su, sp) in table.items():
            r = res.get((f"csr_dor{n}_{form}_1", c0))
            if not (fl and r):
                continue
            L.append(f"| {n} | {form} ({SURVEY_NAMES[form]}) | {r['d_in'] / fl['d_in']:.3f} | {sd} | "
                     f"{r['ung'] / fl['ung']:.3f} | {su} | {r['e_act'] / fl['e_act']:.3f} | {sp} |")
    L.append("")
    if notes:
        L += ["## Cells without layout", ""] + [f"- {x}" for x in notes] + [""]
    L += [f"Run time: {seconds:.0f} s on {cpus} CPUs (extraction included).", ""]
    return "\n".join(L)


def plot(duts, res, corners, png):
    plt = pyplot()
    names = [d.name.replace("csr_", "").replace("sg13g2_", "kit_") for d in duts]
    fig, ax = plt.subplots(1, 3, figsize=(15, 4.8))
    x = range(len(duts))
    wdt = 0.8 / len(corners)
    for i, c in enumerate(corners):
        xs = [v + i * wdt for v in x]
        ax[0].bar(xs, [res[(d.name, c)]["d_in"] * 1e12 for d in duts], wdt, label=c)
        ax[1].bar(xs, [res[(d.name, c)]["e_act"] * 1e15 for d in duts], wdt, label=c)
        ax[2].bar(xs, [res[(d.name, c)]["ung"] for d in duts], wdt, label=c)
    for a, t in zip(ax, ["worst input-to-Z (ps)", "energy / cycle, A0 active (fJ)", "UNG (V)"]):
        a.set_xticks([v + 0.4 - wdt / 2 for v in x])
        a.set_xticklabels(names, rotation=70, fontsize=7)
        a.set_title(t)
        a.grid(True, axis="y", alpha=0.3)
        a.legend(fontsize=8)
    fig.tight_layout()
    save_png(fig, png)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m char.compare", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="typ,slow")
    ap.add_argument("--n", default="4,8,16")
    ap.add_argument("--forms", default=",".join(FORMS))
    ap.add_argument("--out", default=str(REPO / "reports" / "compare.md"))
    ap.add_argument("--png", default=str(REPO / "build" / "compare.png"))
    ap.add_argument("--keeper", action="store_true", help="also the keeper sweep (char/keeper.py)")
    ap.add_argument("-j", type=int, default=0, help="parallel ngspice runs (default: CPUs)")
    argv = sys.argv[1:] if argv is None else list(argv)
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    stamp = runs.stamp()
    corners = a.corner.split(",")
    for c in corners:
        get_corner(c)
    ns = [int(x) for x in a.n.split(",")]
    bad = [n for n in ns if n not in WIDTHS]
    if bad:
        ap.error(f"--n: {bad} not among {WIDTHS}")
    forms = a.forms.split(",")
    bad = [f for f in forms if f not in FORMS]
    if bad:
        ap.error(f"--forms: {bad} not among {FORMS}")
    nw = a.j or workers()
    duts, res, notes = run(corners, ns, forms, WORK, nw)
    extra = ""
    if a.keeper:
        from . import keeper
        pts = keeper.sweep(corner=corners[0], nworkers=nw)
        keeper.plot(pts, REPO / "build" / "keeper_tradeoff.png",
                    f"csr_dor8_fl_1 keeper sweep, {corners[0]} (schematic)")
        extra = "\n".join(["## Keeper trade-off (csr_dor8_fl_1, " + corners[0] + ")", "",
                           "The CDL written from the topology with the keeper W/L replaced (schematic, no parasitics); "
                           "plot in build/keeper_tradeoff.png.", ""] + keeper.table(pts) + ["", ""])
    plot(duts, res, corners, a.png)
    seconds = time.monotonic() - t0
    text = report(duts, res, notes, corners, seconds, nw, runs.command("char.compare", argv), stamp)
    if extra:
        text = text.replace("\nRun time:", "\n" + extra + "Run time:")
    write_atomic(Path(a.out), text)
    print(text)
    print(f"wrote {a.out} and {a.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

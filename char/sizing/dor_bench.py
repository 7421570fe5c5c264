#!/usr/bin/env python3
"""Sizing bench for the domino wide-OR cells (csr_dor{N}_{fl,ft,ck,hs}_1).

Writes ngspice decks that netlist one domino form from a set of widths (the bench has its own
netlister, independent of cells/*.cdl), runs them in parallel and prints the figures used in
cells/SIZING.md:

  typ deck  (mos_tt, 1.2 V, 25 C), load CL on Z, inputs and CLK are 50 ps linear ramps:
    d_eval   A0 rises together with CLK (start of evaluation) -> Z rise, 50 %-50 %   [ps]
    d_late   A0 rises 0.6 ns into evaluation (full keeper on) -> Z rise             [ps]
    d_pre    CLK fall -> Z fall (precharge)                                         [ps]
    vnoise   all inputs ramp together 0 -> VDD in 10 ns during evaluation; input voltage at
             which Z crosses VDD/2 (quasi-static noise tolerance of the keeper)     [V]
  corner decks (leak: mos_ff 1.32 V 125 C; slow: mos_ss 1.08 V 125 C):
    vdyn_min lowest V(dyn) over 11 ns of standby (CLK high, all inputs low)         [V]
    vz_max   highest V(Z) over the same window                                      [V]
    vdyn_nk  the same standby without any keeper (how far leakage alone would pull) [V]
    d_eval   A0 with CLK -> Z rise at that corner                                   [ps]
    d_late   A0 0.6 ns into evaluation -> Z rise at that corner                     [ps]
    vdyn_late V(dyn) at the end of that late evaluation (hs: the keeper stays on for a
             late input, dyn settles ratioed above 0 V)                             [V]
    vnoise   as above, at that corner                                               [V]

Usage:  python3 char/sizing/dor_bench.py            # the chosen sizes, all forms, N = 4 8 16
        python3 char/sizing/dor_bench.py --sweep    # keeper sweeps that chose them
        python3 char/sizing/dor_bench.py --forms hs --n 16 --set wkp=0.74   # one width changed
Output decks and logs go to build/sizing/.  Needs PDK_ROOT (default /opt/pdk) and ngspice.
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
OUT = REPO / "build" / "sizing"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
sys.path.insert(0, str(REPO))
from char.bench import spiceinit_text  # noqa: E402  (the kit's .spiceinit, one ngspice thread)

CL = 10e-15          # load on Z [F]
SLEW = 50e-12        # 0-100 % ramp of CLK and inputs [s]

# The chosen sizes (um). Same keys for every N; 'wk' is the keeper of fl/ft, split in ck.
CHOSEN = {
    "fl": dict(wpre=0.55, wn=0.55, wk=0.30, lk=0.18, inv_wn=0.42, inv_wp=1.12),
    "ft": dict(wpre=0.55, wn=0.55, wfoot=1.48, wk=0.30, lk=0.26, inv_wn=0.42, inv_wp=1.12),
    "ck": dict(wpre=0.55, wn=0.55, wk2=0.30, lk2=0.50, wk1=0.30, lk=0.13, inv_wn=0.42, inv_wp=1.12,
               dl_wn=0.30, dl_wp=0.30, nd_wn=0.30, nd_wp=0.30),
    "hs": dict(wpre=0.55, wn=0.55, wk=0.30, lk=0.26, inv_wn=0.42, inv_wp=1.12,
               dl_wn=0.30, dl_wp=0.30, wkp=0.42, wkn=0.30),
}
# Per-N overrides of CHOSEN: none, one set of sizes per form serves N = 4, 8 and 16.
CHOSEN_N = {}


# --sweep: the keeper variants that chose the sizes (each a change of the chosen set).
_W = (0.30, 0.42, 0.55, 0.74)
SWEEP = {
    "fl": [dict(wk=w, lk=0.13) for w in _W] + [dict(wk=0.30, lk=l) for l in (0.18, 0.26)],
    "ft": [dict(wk=w, lk=0.13) for w in _W] + [dict(wk=0.30, lk=l) for l in (0.18, 0.26)],
    "ck": [dict(wk1=w) for w in _W] + [dict(lk2=l) for l in (0.13, 0.18, 0.26, 0.50)],
    "hs": [dict(wk=w, lk=0.13) for w in _W] + [dict(wk=0.30, lk=l) for l in (0.18, 0.26)]
          + [dict(wkp=w) for w in (0.30, 0.55, 0.74)],
}


def sizes(form, n):
    p = dict(CHOSEN[form])
    p.update(CHOSEN_N.get((form, n), {}))
    return p


def nm(x):
    return f"{x:.3f}u"


def subckt(form, n, p, keeper=True):
    """The domino cell as a SPICE subckt (X instances of the kit's device subckts)."""
    ins = [f"A{i}" for i in range(n)]
    lines = [f".subckt dut CLK {' '.join(ins)} Z VDD VSS"]
    dev = []

    def m(kind, d, g, s, w, l=0.13):
        b = "VSS" if kind == "n" else "VDD"
        dev.append(f"X{len(dev)} {d} {g} {s} {b} sg13_lv_{'n' if kind == 'n' else 'p'}mos "
                   f"w={nm(w)} l={nm(l)}")

    m("p", "dyn", "CLK", "VDD", p["wpre"])
    bottom = "foot" if form == "ft" else "VSS"
    for a in ins:
        m("n", "dyn", a, bottom, p["wn"])
    if form == "ft":
        m("n", "foot", "CLK", "VSS", p["wfoot"])
    m("n", "Z", "dyn", "VSS", p["inv_wn"])
    m("p", "Z", "dyn", "VDD", p["inv_wp"])
    if keeper:
        if form in ("fl", "ft"):
            m("p", "dyn", "Z", "VDD", p["wk"], p["lk"])
        if form in ("ck", "hs"):
            m("n", "clkb", "CLK", "VSS", p["dl_wn"])
            m("p", "clkb", "CLK", "VDD", p["dl_wp"])
            m("n", "clkd", "clkb", "VSS", p["dl_wn"])
            m("p", "clkd", "clkb", "VDD", p["dl_wp"])
        if form == "ck":
            m("p", "dyn", "Z", "VDD", p["wk2"], p["lk2"])
            m("n", "k1", "clkd", "nd", p["nd_wn"])
            m("n", "nd", "dyn", "VSS", p["nd_wn"])
            m("p", "k1", "clkd", "VDD", p["nd_wp"])
            m("p", "k1", "dyn", "VDD", p["nd_wp"])
            m("p", "dyn", "k1", "VDD", p["wk1"], p["lk"])
        if form == "hs":
            m("p", "k", "clkd", "CLK", p["wkp"])
            m("n", "k", "dyn", "VSS", p["wkn"])
            m("p", "dyn", "k", "VDD", p["wk"], p["lk"])
    return "\n".join(lines + dev + [".ends"])


def pwl(points):
    return "PWL(" + " ".join(f"{t * 1e9:.4f}n {v:.4f}" for t, v in points) + ")"


def ramp(edges, vdd, v0=0.0):
    """PWL from a list of (time, level) edges, each a SLEW ramp starting at time."""
    pts, cur = [(0.0, v0)], v0
    for t, lvl in edges:
        pts += [(t, cur), (t + SLEW, lvl)]
        cur = lvl
    return pwl(pts)


def typ_deck(form, n, p, corner="mos_tt", vdd=1.2, temp=25):
    """Delays and noise tolerance."""
    ns = 1e-9
    # CLK: low 0-1, high 1-2 (d_eval), low 2-3, high 3-4 (d_late), low 4-5, high 5-17 (noise)
    clk = ramp([(1 * ns, vdd), (2 * ns, 0), (3 * ns, vdd), (4 * ns, 0), (5 * ns, vdd), (17 * ns, 0)], vdd)
    a0 = ramp([(1 * ns, vdd), (2.05 * ns, 0), (3.6 * ns, vdd), (4.05 * ns, 0)], vdd)
    noise = pwl([(0, 0), (5.2 * ns, 0), (15.2 * ns, vdd), (15.3 * ns, 0)])
    src = [f"VCLK CLK 0 {clk}", f"VA0 A0 0 {a0}"]
    src += [f"VA{i} A{i} 0 {noise}" for i in range(1, n)]
    meas = [
        f".meas tran d_eval TRIG v(A0) VAL={vdd / 2} RISE=1 TARG v(Z) VAL={vdd / 2} RISE=1",
        f".meas tran d_late TRIG v(A0) VAL={vdd / 2} RISE=2 TARG v(Z) VAL={vdd / 2} RISE=2",
        f".meas tran d_pre TRIG v(CLK) VAL={vdd / 2} FALL=1 TARG v(Z) VAL={vdd / 2} FALL=1",
        f".meas tran vnoise FIND v(A1) WHEN v(Z)={vdd / 2} RISE=3",
    ]
    return deck(form, n, p, corner, vdd, temp, src, meas, 17.5e-9)


def corner_deck(form, n, p, corner, vdd, temp, keeper=True):
    """Standby hold over 11 ns, one evaluation with A0 together with CLK, one with A0 late
    (0.6 ns into evaluation), then the noise ramp."""
    ns = 1e-9
    clk = ramp([(1 * ns, vdd), (12 * ns, 0), (13 * ns, vdd), (14 * ns, 0), (15 * ns, vdd), (16 * ns, 0),
                (17 * ns, vdd), (29 * ns, 0)], vdd)
    a0 = ramp([(13 * ns, vdd), (14.05 * ns, 0), (15.6 * ns, vdd), (16.05 * ns, 0)], vdd)
    noise = pwl([(0, 0), (17.2 * ns, 0), (27.2 * ns, vdd), (27.3 * ns, 0)])
    src = [f"VCLK CLK 0 {clk}", f"VA0 A0 0 {a0}"]
    src += [f"VA{i} A{i} 0 {noise}" for i in range(1, n)]
    meas = [
        ".meas tran vdyn_min MIN v(dyn) FROM=1.2n TO=12n",
        ".meas tran vz_max MAX v(Z) FROM=1.2n TO=12n",
    ]
    if keeper:
        meas += [
            f".meas tran d_eval TRIG v(A0) VAL={vdd / 2} RISE=1 TARG v(Z) VAL={vdd / 2} RISE=1",
            f".meas tran d_late TRIG v(A0) VAL={vdd / 2} RISE=2 TARG v(Z) VAL={vdd / 2} RISE=2",
            ".meas tran vdyn_late FIND v(dyn) AT=15.95n",
            f".meas tran vnoise FIND v(A1) WHEN v(Z)={vdd / 2} RISE=3",
        ]
    return deck(form, n, p, corner, vdd, temp, src, meas, 29.5e-9, keeper)


def deck(form, n, p, corner, vdd, temp, src, meas, tstop, keeper=True):
    ins = " ".join(f"A{i}" for i in range(n))
    return "\n".join([
        f"* domino OR sizing bench: {form} N={n} {corner} {vdd} V {temp} C",
        f".lib cornerMOSlv.lib {corner}",
        f".temp {temp}",
        ".option method=gear",
        subckt(form, n, p, keeper),
        f"XDUT CLK {ins} Z VDD 0 dut",
        f"VDD VDD 0 {vdd}",
        f"CL Z 0 {CL}",
        *src,
        *meas,
        f".tran 10p {tstop * 1e9:.3f}n",
        ".end",
    ]).replace("v(dyn)", "v(xdut.dyn)")  # the dynamic node inside the instance


MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def run(name, text):
    """Runs one deck in build/sizing/<name>/ and returns {meas: value} (None when it failed)."""
    d = OUT / name
    d.mkdir(parents=True, exist_ok=True)
    # one OpenMP thread per run: ngspice defaults to two, which spin against each other when
    # several runs share the cores
    (d / ".spiceinit").write_text(spiceinit_text())
    (d / "deck.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=env, capture_output=True, text=True)
    (d / "deck.log").write_text(r.stdout + r.stderr)
    vals = {k.lower(): float(v) for k, v in MEAS.findall(r.stdout)}
    want = [l.split()[2] for l in text.splitlines() if l.startswith(".meas")]
    return {w: vals.get(w) for w in want}


CORNERS = {"leak": ("mos_ff", 1.32, 125), "slow": ("mos_ss", 1.08, 125)}


def characterise(form, n, p, tag=""):
    jobs = {("typ",): typ_deck(form, n, p)}
    for c, (lib, v, t) in CORNERS.items():
        jobs[(c,)] = corner_deck(form, n, p, lib, v, t)
        jobs[(c, "nk")] = corner_deck(form, n, p, lib, v, t, keeper=False)
    return jobs


def fmt(v, scale=1.0, nd=0):
    return "fail" if v is None else f"{v * scale:.{nd}f}"


def report(results):
    hdr = ("cell", "d_eval", "d_late", "d_pre", "vnoise", "| leak: vdyn_min", "vdyn_nk", "vz_max",
           "vnoise", "| slow: vdyn_min", "d_eval", "d_late", "vdyn_late", "vnoise")
    print(" ".join(f"{h:>10}" for h in hdr))
    for key, r in results.items():
        t, lk, lnk, sl = r[("typ",)], r[("leak",)], r[("leak", "nk")], r[("slow",)]
        row = (key, fmt(t["d_eval"], 1e12), fmt(t["d_late"], 1e12), fmt(t["d_pre"], 1e12),
               fmt(t["vnoise"], 1, 3), fmt(lk["vdyn_min"], 1, 3), fmt(lnk["vdyn_min"], 1, 3),
               fmt(lk["vz_max"], 1, 3), fmt(lk["vnoise"], 1, 3), fmt(sl["vdyn_min"], 1, 3),
               fmt(sl["d_eval"], 1e12), fmt(sl["d_late"], 1e12), fmt(sl["vdyn_late"], 1, 3),
               fmt(sl["vnoise"], 1, 3))
        print(" ".join(f"{c:>10}" for c in row))


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--sweep", action="store_true", help="keeper-width sweeps")
    ap.add_argument("--forms", default="fl,ft,ck,hs")
    ap.add_argument("--n", default="4,8,16")
    ap.add_argument("-j", type=int, default=os.cpu_count())
    ap.add_argument("--set", action="append", default=[], help="KEY=VAL override of a width (um)")
    args = ap.parse_args()
    cases = {}
    for form in args.forms.split(","):
        for n in map(int, args.n.split(",")):
            base = sizes(form, n)
            for kv in args.set:
                k, v = kv.split("=")
                if k in base:
                    base[k] = float(v)
            variants = [("", base)]
            if args.sweep:
                variants = [(",".join(f"{k}={v}" for k, v in o.items()), dict(base, **o))
                            for o in SWEEP[form]]
            for tag, p in variants:
                cases[f"dor{n}_{form}{(' ' + tag) if tag else ''}"] = p
    jobs = {}
    for name, p in cases.items():
        form, n = name.split()[0].split("_")[1], int(name.split("_")[0][3:])
        for k, text in characterise(form, n, p).items():
            jobs[(name, k)] = text
    with ThreadPoolExecutor(args.j) as pool:
        futs = {key: pool.submit(run, re.sub(r"[^\w.=-]+", "_", "_".join((key[0],) + key[1])), text)
                for key, text in jobs.items()}
        res = {}
        for (name, k), f in futs.items():
            res.setdefault(name, {})[k] = f.result()
    report(res)


if __name__ == "__main__":
    sys.exit(main())

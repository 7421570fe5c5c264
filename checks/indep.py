"""Plain ngspice decks, independent of char/ (its benches, slews and arc lists), that measure what
the Liberty claims for a cell after extraction:

    python -m checks.indep vectors CELL PIN [--corner typ] [--slew 0.0966] [--load 0.0234]
        the pin's delay and output transition at every sensitizing side vector (the output edge the
        pin's falling edge makes first, then the rising one): the worst is what a table must hold;
    python -m checks.indep setup CELL PIN [--corner typ] [--slew 0.0186] [--clk-slew 0.0186]
        a domino data pin's set-up for a falling data edge before the CLK rise, by bisection (a
        fixed count of halvings) on the library's criterion: Z at most 10 % of VDD from the start
        of the CLK rise through a 2 ns evaluation;
    python -m checks.indep window CELL PIN [--corner typ] [--slew 0.0186] [--clk-slew 0.0186]
        an hs cell's late-input window: how long after the CLK rise (50 % to 50 %) a data rise
        still leaves the cell drawing from VDD at most 10 % of the way from what an early input
        (its edge ending as the CLK edge starts) to what a late one (starting 1 ns after the CLK
        edge ends) draws 2 ns after both edges, by bisection;
    python -m checks.indep clock CELL [--corner typ] [--clk-slew 0.0966]
        the energy a domino cell draws from VDD over one precharge/evaluate cycle with every
        data input low (CLK rises, stays high 3 ns, falls; 3 ns after the fall).

Slews are 20-80 % times (the Liberty's thresholds, slew derate 1); ramps are linear, so the full
ramp is slew / 0.6. Delays are 50-50 %. The netlist is the extracted one of `make views`
(build/views/extract/<cell>.spice); the corners are the brief's (typ mos_tt 1.20 V 25 C, slow
mos_ss 1.08 V 125 C, fast mos_ff 1.32 V -40 C). One ngspice process at a time, one thread, in a
run folder of its own per cell, pin and corner.
"""
from __future__ import annotations

import argparse
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

from checks import kit

REPO = Path(__file__).resolve().parents[1]
EXTRACT = REPO / "build" / "views" / "extract"
WORK = REPO / "build" / "indep"
CORNERS = {"typ": ("mos_tt", 1.20, 25.0), "slow": ("mos_ss", 1.08, 125.0), "fast": ("mos_ff", 1.32, -40.0)}
HALVINGS = 12           # bisection steps: 0.5 ps resolution over the 2 ns set-up range
SETUP_RANGE = (-0.5e-9, 1.5e-9)


class DeckError(RuntimeError):
    """A deck failed or measured nothing: names the cell, pin, corner and the log."""


def ports(netlist: Path, cell: str) -> list:
    """Ports of `.subckt cell` in the netlist's order, read by KLayout (char.netlist)."""
    from char.netlist import NetlistError, subckt_ports
    try:
        return subckt_ports(netlist, cell)
    except NetlistError as e:
        raise DeckError(str(e)) from None


def _eval(function: str, values: dict) -> bool:
    expr = re.sub(r"[A-Za-z_]\w*", lambda g: str(int(values[g.group(0)])), function)
    for a, b in (("!", " not "), ("&", " and "), ("*", " and "), ("|", " or "), ("+", " or ")):
        expr = expr.replace(a, b)
    return bool(eval(expr, {"__builtins__": {}}))


class Deck:
    def __init__(self, cell: str, corner: str, tag: str, netlist: Path | None = None, work: Path = WORK):
        if corner not in CORNERS:
            raise DeckError(f"unknown corner {corner!r}: one of {', '.join(CORNERS)}")
        self.cell, self.corner = cell, corner
        self.mos, self.vdd, self.temp = CORNERS[corner]
        self.netlist = Path(netlist or EXTRACT / f"{cell}.spice").resolve()
        if not self.netlist.is_file():
            raise DeckError(f"{self.netlist}: no extracted netlist of {cell} (run `make views`)")
        self.ports = ports(self.netlist, cell)
        self.dir = Path(work) / cell / f"{tag}_{corner}"
        self.dir.mkdir(parents=True, exist_ok=True)
        init = kit.kit_file("libs.tech", "ngspice", ".spiceinit").read_text()
        (self.dir / ".spiceinit").write_text(init + "\nset num_threads=1\n")

    def run(self, body: list, measures: list) -> dict:
        """Runs the deck; the values of the named `meas` statements (name -> float)."""
        names = [m.split()[2] for m in measures]
        lines = [f"* {self.cell} {self.corner}", f".lib cornerMOSlv.lib {self.mos}", f".temp {self.temp:g}",
                 f".include {self.netlist}", f"vdd VDD 0 {self.vdd:g}", "vss VSS 0 0",
                 f"xdut {' '.join(self.ports)} {self.cell}", *body, ".control", "run", *measures,
                 "echo VALUES " + " ".join(f"$&{n}" for n in names), "quit", ".endc", ".end"]
        deck = self.dir / "deck.sp"
        deck.write_text("\n".join(lines) + "\n")
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root().parent))
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=self.dir, capture_output=True, text=True, env=env)
        (self.dir / "deck.log").write_text(r.stdout + r.stderr)
        m = re.search(r"^VALUES (.*)$", r.stdout, re.M)
        vals = m.group(1).split() if m else []
        if r.returncode or len(vals) != len(names) or not all(re.match(r"^-?[\d.]+(e[-+]?\d+)?$", v, re.I) for v in vals):
            raise DeckError(f"{self.cell} {self.corner}: ngspice measured nothing, see {self.dir / 'deck.log'}")
        return dict(zip(names, map(float, vals)))


def vectors(cell: str, pin: str, function: str, output: str, corner: str = "typ", slew: float = 0.0966e-9,
            load: float = 0.0234e-12, work: Path = WORK, netlist: Path | None = None) -> list:
    """[(side vector, input edge, output edge, delay s, transition s)] at every sensitizing vector."""
    d = Deck(cell, corner, f"vectors_{pin}", netlist, work)
    inputs = [p for p in d.ports if p not in (output, "VDD", "VSS")]
    if pin not in inputs:
        raise DeckError(f"{cell}: no input pin {pin} (inputs {', '.join(inputs)})")
    others = [p for p in inputs if p != pin]
    ramp, out = slew / 0.6, []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        high = _eval(function, {**side, pin: True})
        if high == _eval(function, {**side, pin: False}):
            continue
        for rise_in in (False, True):
            a, b = (0.0, d.vdd) if rise_in else (d.vdd, 0.0)
            rise_out = high if rise_in else not high
            e_in, e_out = ("rise" if rise_in else "fall"), ("rise" if rise_out else "fall")
            body = [f"v{p} {p} 0 {d.vdd * side[p]:g}" for p in others]
            body += [f"vin {pin} 0 pwl(0 {a:g} 1n {a:g} {1e-9 + ramp:.6g} {b:g})", f"cl {output} 0 {load:g}",
                     ".tran 1p 5n"]
            lo, hi = (0.2, 0.8) if rise_out else (0.8, 0.2)
            v = d.run(body, [f"meas tran delay trig v({pin}) val={d.vdd / 2:g} {e_in}=1 "
                             f"targ v({output}) val={d.vdd / 2:g} {e_out}=1",
                             f"meas tran trans trig v({output}) val={lo * d.vdd:g} {e_out}=1 "
                             f"targ v({output}) val={hi * d.vdd:g} {e_out}=1"])
            out.append((side, e_in, e_out, v["delay"], v["trans"]))
    return out


def z_peak(cell: str, pin: str, t_setup: float, corner: str = "typ", slew: float = 0.0186e-9,
           clk_slew: float = 0.0186e-9, load: float = 0.0234e-12, work: Path = WORK,
           netlist: Path | None = None) -> float:
    """V: the highest Z from the start of the CLK rise through a 2 ns evaluation, the data having
    fallen `t_setup` s before the CLK rise (50 % to 50 %): evaluation until 0.5 ns, precharge
    (fighting the still-high data of a footless cell), then the CLK rise under test."""
    return _z_peak_fn(Deck(cell, corner, f"zpeak_{pin}", netlist, work), pin, slew, clk_slew, load)(t_setup)


def _z_peak_fn(d: Deck, pin: str, slew: float, clk_slew: float, load: float):
    cr, dr, tc = clk_slew / 0.6, slew / 0.6, 3e-9
    c0 = tc - cr / 2

    def z_max(t_setup: float) -> float:
        d0 = tc - t_setup - dr / 2
        body = [f"v{p} {p} 0 0" for p in d.ports if p.startswith("A") and p != pin]
        body += [f"vclk CLK 0 pwl(0 {d.vdd:g} 0.5n {d.vdd:g} {0.5e-9 + cr:.6g} 0 {c0:.6g} 0 {c0 + cr:.6g} {d.vdd:g})",
                 f"vin {pin} 0 pwl(0 {d.vdd:g} {d0:.6g} {d.vdd:g} {d0 + dr:.6g} 0)", f"cl Z 0 {load:g}",
                 f".tran 1p {tc + 2e-9:.6g}"]
        return d.run(body, [f"meas tran zmax max v(Z) from={c0:.6g} to={tc + 2e-9:.6g}"])["zmax"]
    return z_max


def setup(cell: str, pin: str, corner: str = "typ", slew: float = 0.0186e-9, clk_slew: float = 0.0186e-9,
          load: float = 0.0234e-12, work: Path = WORK, netlist: Path | None = None) -> float:
    """The set-up (s) of a falling data edge before the CLK rise: data 50 % to CLK 50 %."""
    d = Deck(cell, corner, f"setup_{pin}", netlist, work)
    z_max = _z_peak_fn(d, pin, slew, clk_slew, load)
    lo, hi = SETUP_RANGE
    if z_max(hi) > 0.1 * d.vdd:
        raise DeckError(f"{cell} {pin} {corner}: Z rises even with the data {hi * 1e9:g} ns before CLK")
    for _ in range(HALVINGS):
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if z_max(mid) <= 0.1 * d.vdd else (mid, hi)
    return hi


def window(cell: str, pin: str, corner: str = "typ", slew: float = 0.0186e-9, clk_slew: float = 0.0186e-9,
           load: float = 0.0234e-12, work: Path = WORK, netlist: Path | None = None) -> float:
    """The late-input window (s): the latest data rise (50 %) after the CLK rise (50 %) that is
    not late (see the module text)."""
    d = Deck(cell, corner, f"window_{pin}", netlist, work)
    cr, dr = clk_slew / 0.6, slew / 0.6
    tc = cr / 2 + dr + 0.5e-9                            # the CLK rise's 50 % point
    others = [p for p in d.ports if p.startswith("A") and p != pin]

    def i_vdd(late: float) -> float:
        """Mean current drawn from VDD (A, positive) 2 ns after both edges, data late by `late`."""
        d0 = tc + late - dr / 2
        t_end = max(d0 + dr, tc + cr / 2) + 2e-9
        body = [f"v{p} {p} 0 0" for p in others]
        body += [f"vclk CLK 0 pwl(0 0 {tc - cr / 2:.6g} 0 {tc + cr / 2:.6g} {d.vdd:g})",
                 f"vin {pin} 0 pwl(0 0 {d0:.6g} 0 {d0 + dr:.6g} {d.vdd:g})", f"cl Z 0 {load:g}",
                 f".tran 1p {t_end:.6g}"]
        return -d.run(body, [f"meas tran idd avg i(vdd) from={t_end - 0.5e-9:.6g} to={t_end:.6g}"])["idd"]

    early, late = -(cr / 2 + dr / 2), cr / 2 + dr / 2 + 1e-9
    i_early, i_late = i_vdd(early), i_vdd(late)
    if not i_late > 2 * max(i_early, 0.0):
        raise DeckError(f"{cell} {pin} {corner}: a late input draws {i_late:.3g} A, an early one "
                        f"{i_early:.3g} A: no keeper fight to time")
    limit = i_early + 0.1 * (i_late - i_early)
    lo, hi = early, late                 # lo passes, hi is late
    for _ in range(HALVINGS):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if i_vdd(mid) <= limit else (lo, mid)
    return lo


def clock_energy(cell: str, corner: str = "typ", clk_slew: float = 0.0966e-9, work: Path = WORK,
                 netlist: Path | None = None) -> float:
    """J drawn from VDD over one CLK cycle with every data input low."""
    d = Deck(cell, corner, "clock", netlist, work)
    cr, t1 = clk_slew / 0.6, 1e-9
    t2 = t1 + cr + 3e-9
    t_end = t2 + cr + 3e-9
    body = [f"v{p} {p} 0 0" for p in d.ports if p.startswith("A")]
    body += [f"vclk CLK 0 pwl(0 0 {t1:.6g} 0 {t1 + cr:.6g} {d.vdd:g} {t2:.6g} {d.vdd:g} {t2 + cr:.6g} 0)",
             f".tran 1p {t_end:.6g}"]
    v = d.run(body, [f"meas tran q integ i(vdd) from={t1:.6g} to={t_end:.6g}",
                     f"meas tran zmax max v(Z) from={t1:.6g} to={t_end:.6g}"])
    if v["zmax"] > 0.1 * d.vdd:
        raise DeckError(f"{cell} {corner}: Z rises to {v['zmax']:.3g} V with the data low")
    return -v["q"] * d.vdd


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m checks.indep", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=["vectors", "setup", "window", "clock"])
    ap.add_argument("cell")
    ap.add_argument("pin", nargs="?", default="A0")
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--function", help="vectors: the output's function (Liberty syntax)")
    ap.add_argument("--output", default="Y")
    ap.add_argument("--slew", type=float, help="ns, 20-80 %%")
    ap.add_argument("--clk-slew", type=float, default=0.0186, help="ns, 20-80 %%")
    ap.add_argument("--load", type=float, default=0.0234, help="pF")
    a = ap.parse_args(argv)
    try:
        if a.what == "vectors":
            if not a.function:
                ap.error("vectors needs --function")
            for side, e_in, e_out, delay, trans in vectors(a.cell, a.pin, a.function, a.output, a.corner,
                                                           (a.slew or 0.0966) * 1e-9, a.load * 1e-12):
                print(f"{a.pin} {e_in} -> {a.output} {e_out} at {side}: delay {delay * 1e12:.1f} ps, "
                      f"transition {trans * 1e12:.1f} ps")
        elif a.what == "setup":
            t = setup(a.cell, a.pin, a.corner, (a.slew or 0.0186) * 1e-9, a.clk_slew * 1e-9, a.load * 1e-12)
            print(f"{a.cell} {a.pin} {a.corner}: set-up {t * 1e9:.3f} ns")
        elif a.what == "window":
            t = window(a.cell, a.pin, a.corner, (a.slew or 0.0186) * 1e-9, a.clk_slew * 1e-9, a.load * 1e-12)
            print(f"{a.cell} {a.pin} {a.corner}: late-input window {t * 1e9:.4f} ns after the CLK rise")
        else:
            e = clock_energy(a.cell, a.corner, a.clk_slew * 1e-9)
            print(f"{a.cell} {a.corner}: {e * 1e15:.3f} fJ per CLK cycle with the data low "
                  f"(CLK slew {a.clk_slew} ns)")
    except (DeckError, kit.KitError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Functional check of a cell's CDL written from the topology against its Verilog model.

The same stimulus plan (input edges and sample times) drives an ngspice transient of the CDL with
the kit's models and an Icarus run of the Verilog model; every sample of the SPICE output is
turned into 0/1 (x between 20 % and 80 % of VDD) and compared with the model's value. A mismatch
names the cell, the vector and the time.

Static cells: every input vector, in Gray-code order (each step is one single-input transition).
Domino cells: precharge/evaluate cycles with no input, each input alone, all inputs, no input,
and (forms that latch) an input pulse inside the evaluation: see domino_plan.
"""
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from char.netlist import ModelError, NetlistError, read_circuit, verilog_ports
from char.netlist import subckt_ports as netlist_ports

from . import cdl, kit

VDD = 1.2
SLEW_PS = 50          # 0-100 % ramp of every stimulus edge
LOAD_F = 5e-15        # load on the output
STATIC_PERIOD_PS = 1000
DOMINO_HALF_PS = 1000


class SimError(RuntimeError):
    """A tool did not run or did not give the expected output."""


@dataclass
class Plan:
    inputs: list                  # input pins (Verilog order)
    output: str
    events: list = field(default_factory=list)    # (t_ps, pin, 0/1), t = 50 % point
    samples: list = field(default_factory=list)   # (t_ps, label)
    tstop_ps: int = 0


# ---------------------------------------------------------------------------------------------
# Verilog model ports



# ---------------------------------------------------------------------------------------------
# stimulus plans

def gray(n):
    return [i ^ (i >> 1) for i in range(1 << n)]


def static_plan(inputs, output) -> Plan:
    """Every input vector in Gray-code order; sample at 90 % of each period."""
    p = Plan(list(inputs), output)
    k = len(inputs)
    prev = None
    for step, code in enumerate(gray(k)):
        t0 = step * STATIC_PERIOD_PS
        bits = {pin: (code >> (k - 1 - i)) & 1 for i, pin in enumerate(inputs)}
        for pin, v in bits.items():
            if prev is None or prev[pin] != v:
                p.events.append((t0 + (SLEW_PS if prev is None else 0), pin, v))
        label = " ".join(f"{pin}={v}" for pin, v in bits.items())
        p.samples.append((t0 + STATIC_PERIOD_PS * 9 // 10, label))
        prev = bits
    p.tstop_ps = len(gray(k)) * STATIC_PERIOD_PS
    return p


def domino_plan(clk, inputs, output, pulse=True) -> Plan:
    """Cycles with CLK low in the first half (precharge) and high in the second (evaluation):
    no input, each input alone, all inputs, no input. An input rises 100 ps after CLK rises (late
    for the hs keeper window: the keeper is fully on) and falls 100 ps after CLK falls, as the
    output of a preceding domino stage does. With `pulse`, a last cycle in which A0 rises and
    falls again inside the evaluation checks that Z stays high once it has risen. Samples leave
    700 ps after an input edge (0.55 ns after the pulse's rise): enough for a 16-input cell at
    the slow corner (mos_ss, 1.08 V, 125 C)."""
    data = [i for i in inputs if i != clk]
    p = Plan(list(inputs), output)
    cycles = [[]] + [[a] for a in data] + [list(data), []]
    h = DOMINO_HALF_PS
    p.events.append((0, clk, 0))
    for pin in data:
        p.events.append((0, pin, 0))
    c = 0
    for c, high in enumerate(cycles):
        t0 = 2 * h * c
        name = "none high" if not high else ("all high" if len(high) > 1 else f"{high[0]} high")
        p.events += [(t0 + h, clk, 1), (t0 + 2 * h, clk, 0)]
        for pin in high:
            p.events += [(t0 + h + 100, pin, 1), (t0 + 2 * h + 100, pin, 0)]
        p.samples.append((t0 + h - 50, f"cycle {c} ({name}): precharge"))
        p.samples.append((t0 + h + 800, f"cycle {c} ({name}): evaluation"))
        p.samples.append((t0 + 2 * h - 50, f"cycle {c} ({name}): end of evaluation"))
    if pulse:
        c += 1
        t0 = 2 * h * c
        name = f"{data[0]} pulse inside evaluation"
        p.events += [(t0 + h, clk, 1), (t0 + 2 * h, clk, 0),
                     (t0 + h + 100, data[0], 1), (t0 + h + 700, data[0], 0)]
        p.samples.append((t0 + h - 50, f"cycle {c} ({name}): precharge"))
        p.samples.append((t0 + h + 650, f"cycle {c} ({name}): {data[0]} high"))
        p.samples.append((t0 + 2 * h - 50, f"cycle {c} ({name}): {data[0]} low again, Z held"))
    p.tstop_ps = 2 * h * (c + 1) + h // 2
    return p


# Domino forms whose keeper is turned off by the evaluated node (fl, ft through Z; ck through Z
# and k1 = !(clkd & dyn)) hold Z high after an input pulse. The hs keeper is released only inside
# the clkd window at the start of evaluation; an input arriving later discharges dyn against a
# keeper that stays on (ratioed), so a pulse that ends inside the evaluation lets dyn recover.
# That input is outside the domino contract (inputs rise monotonically and stay high until
# precharge), so hs cells are checked without the pulse cycle (see cells/SIZING.md).
def holds_after_pulse(module: str) -> bool:
    return "_hs_" not in module


def plan_for(vfile: Path) -> Plan:
    module, ports, ins, outs = verilog_ports(vfile)
    if len(outs) != 1:
        raise SimError(f"{vfile}: expected one output, got {outs}")
    if "CLK" in ins:
        return domino_plan("CLK", ins, outs[0], pulse=holds_after_pulse(module))
    return static_plan(ins, outs[0])


# ---------------------------------------------------------------------------------------------
# Icarus

def run_verilog(vfile: Path, plan: Plan, work: Path) -> list:
    """The model's output at each sample time: '0', '1', 'x' or 'z'."""
    module, ports, _, _ = verilog_ports(vfile)
    work.mkdir(parents=True, exist_ok=True)
    tb = ["`timescale 1ps/1ps", "module tb;"]
    tb += [f"  reg {p};" for p in plan.inputs]
    tb.append(f"  wire {plan.output};")
    tb.append(f"  {module} dut ({', '.join(f'.{p}({p})' for p in ports)});")
    tb.append("  initial begin")
    t = 0
    for te, pin, v in sorted(plan.events, key=lambda e: e[0]):
        if te > t:
            tb.append(f"    #{te - t};")
            t = te
        tb.append(f"    {pin} = 1'b{v};")
    tb.append("  end")
    tb.append("  initial begin")
    t = 0
    for i, (ts, _) in enumerate(plan.samples):
        tb.append(f"    #{ts - t} $display(\"S {i} %b\", {plan.output});")
        t = ts
    tb.append("    $finish;")
    tb.append("  end")
    tb.append("endmodule")
    (work / "tb.v").write_text("\n".join(tb) + "\n")
    exe = work / "tb.vvp"
    r = subprocess.run(["iverilog", "-gspecify", "-o", str(exe), str(work / "tb.v"), str(vfile)],
                       capture_output=True, text=True)
    if r.returncode:
        raise SimError(f"iverilog failed on {vfile}:\n{r.stderr}")
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    vals = dict(re.findall(r"^S (\d+) (\S+)$", r.stdout, re.M))
    if len(vals) != len(plan.samples):
        raise SimError(f"vvp gave {len(vals)} of {len(plan.samples)} samples for {vfile}:\n{r.stdout}{r.stderr}")
    return [vals[str(i)].lower() for i in range(len(plan.samples))]


# ---------------------------------------------------------------------------------------------
# ngspice

def cdl_to_spice(sub: cdl.Subckt) -> str:
    """The CDL subckt with X instances of the kit's device subckts (ngspice needs X for them)."""
    lines = [f".subckt {sub.name} {' '.join(sub.ports)}"]
    for d in sub.devices:
        model = "sg13_lv_nmos" if d.kind == "nmos" else "sg13_lv_pmos"
        lines.append(f"X{d.name} {d.d} {d.g} {d.s} {d.b} {model} w={d.w / 1000:.3f}u l={d.l / 1000:.3f}u m={d.m}")
    lines.append(".ends")
    return "\n".join(lines)


def pwl(events, pin, vdd):
    """A PWL source for one pin: every change is a SLEW_PS ramp centred on its event time."""
    pts, cur = [(0.0, 0.0)], 0.0
    for t, v in sorted((t, v) for t, p, v in events if p == pin):
        lvl = v * vdd
        if lvl == cur:
            continue
        a = max(t - SLEW_PS / 2, pts[-1][0] + 1)
        pts += [(a, cur), (a + SLEW_PS, lvl)]
        cur = lvl
    return "PWL(" + " ".join(f"{t:g}p {v:g}" for t, v in pts) + ")"


def spice_deck(sub: cdl.Subckt, ports, plan: Plan, corner="mos_tt", temp=25, vdd=VDD, step_ps=10) -> str:
    node = {"VSS": "0", "VDD": "vdd"}
    lines = [f"* functional check of {sub.name} ({corner}, {vdd} V, {temp} C)",
             f".lib cornerMOSlv.lib {corner}", f".temp {temp}", ".option method=gear",
             cdl_to_spice(sub),
             f"XDUT {' '.join(node.get(p, p) for p in list(ports) + ['VDD', 'VSS'])} {sub.name}",
             f"VVDD vdd 0 {vdd}", f"CLOAD {plan.output} 0 {LOAD_F}"]
    return _stimulus_deck(lines, plan, vdd, step_ps)


def _stimulus_deck(lines: list, plan: Plan, vdd: float, step_ps) -> str:
    """`lines` (models, DUT, supply, load) plus the plan's PWL sources, samples and .tran."""
    lines = list(lines)
    for pin in plan.inputs:
        lines.append(f"V{pin} {pin} 0 {pwl(plan.events, pin, vdd)}")
    for i, (t, _) in enumerate(plan.samples):
        lines.append(f".meas tran s{i} FIND v({plan.output}) AT={t}p")
    lines.append(f".tran {step_ps}p {plan.tstop_ps}p")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def write_spiceinit(work: Path):
    """The kit's .spiceinit (model path, OSDI) next to the deck, with one OpenMP thread: ngspice
    reads it from the deck's folder (char.bench.spiceinit_text, the one writer of it)."""
    from char.bench import spiceinit_text
    (work / ".spiceinit").write_text(spiceinit_text())


_MEAS = re.compile(r"^\s*s(\d+)\s*=\s*([-+0-9.eE]+)", re.M)


def run_spice(deck: str, work: Path) -> list:
    work.mkdir(parents=True, exist_ok=True)
    write_spiceinit(work)
    (work / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root().parent), OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=env, capture_output=True, text=True)
    (work / "deck.log").write_text(r.stdout + r.stderr)
    vals = {int(i): float(v) for i, v in _MEAS.findall(r.stdout)}
    n = deck.count(".meas tran")
    if len(vals) != n:
        raise SimError(f"ngspice gave {len(vals)} of {n} measurements (log: {work / 'deck.log'})")
    return [vals[i] for i in range(n)]


def level(v, vdd=VDD):
    return "1" if v > 0.8 * vdd else "0" if v < 0.2 * vdd else "x"


@dataclass
class Result:
    cell: str
    mismatches: list      # messages
    samples: int


def functional_check(cell: str, cdl_path: Path, vfile: Path, work: Path) -> Result:
    """Simulates the CDL of `cell` in ngspice at typ and compares it with the Verilog model."""
    subs = cdl.parse_cdl(Path(cdl_path))
    if cell not in subs:
        raise SimError(f"{cdl_path}: no .SUBCKT {cell}")
    _, ports, _, _ = verilog_ports(vfile)
    plan = plan_for(vfile)
    model = run_verilog(vfile, plan, work / "verilog")
    try:
        volts = run_spice(spice_deck(subs[cell], ports, plan), work / "spice")
    except SimError:
        # ngspice sometimes stops with "timestep too small" at an input edge; a finer time
        # step gets through. The check itself is the same.
        volts = run_spice(spice_deck(subs[cell], ports, plan, step_ps=4), work / "spice")
    return compare_samples(cell, plan, model, volts, VDD)


def compare_samples(who: str, plan: Plan, model: list, volts: list, vdd: float) -> Result:
    """The SPICE samples against the model's; each mismatch names `who`, the time and vector."""
    bad = []
    for (t, label), want, v in zip(plan.samples, model, volts):
        got = level(v, vdd)
        if want not in ("0", "1"):
            bad.append(f"{who}: at t={t / 1000:.3f} ns, {label}: the Verilog model gives {want}")
        elif got != want:
            bad.append(f"{who}: at t={t / 1000:.3f} ns, {label}: SPICE {plan.output}={v:.3f} V ({got}), "
                       f"Verilog model {want}")
    return Result(who.split()[0], bad, len(plan.samples))


# ---------------------------------------------------------------------------------------------
# The extracted (post-layout) netlist against the Verilog model, at a PVT corner

# name -> (model section, VDD, temperature): the char/corners.py corners
CORNERS = {"typ": ("mos_tt", 1.20, 25), "slow": ("mos_ss", 1.08, 125), "fast": ("mos_ff", 1.32, -40)}


def subckt_ports(netlist: Path, cell: str) -> list:
    """Ports of `.subckt cell` in the netlist's own order (each extractor has its own), read by
    KLayout (char.netlist.subckt_ports)."""
    try:
        return netlist_ports(netlist, cell)
    except NetlistError as e:
        raise SimError(str(e)) from None


def netlist_deck(netlist: Path, cell: str, plan: Plan, corner: str, step_ps=10) -> str:
    """The deck of spice_deck with the extracted subckt included as it is (its port order)."""
    mos, vdd, temp = CORNERS[corner]
    ports = subckt_ports(netlist, cell)
    pins = {p.lower(): p for p in plan.inputs + [plan.output]}
    nodes = []
    for p in ports:
        if p.upper() == "VDD":
            nodes.append("vdd")
        elif p.upper() == "VSS":
            nodes.append("0")
        elif p.lower() in pins:
            nodes.append(pins[p.lower()])
        else:
            raise SimError(f"{netlist}: port {p} of {cell} is not a pin of the Verilog model")
    missing = set(pins) - {p.lower() for p in ports}
    if missing:
        raise SimError(f"{netlist}: pins {sorted(missing)} of the Verilog model are not ports of {cell}")
    lines = [f"* functional check of extracted {cell} ({corner}: {mos}, {vdd} V, {temp} C)",
             f".lib cornerMOSlv.lib {mos}", f".temp {temp}", ".option method=gear",
             f".include {Path(netlist).resolve()}",
             f"XDUT {' '.join(nodes)} {cell}", f"VVDD vdd 0 {vdd}", f"CLOAD {plan.output} 0 {LOAD_F}"]
    return _stimulus_deck(lines, plan, vdd, step_ps)


def functional_check_extracted(cell: str, netlist: Path, vfile: Path, work: Path, corner: str) -> Result:
    """The extracted netlist of `cell` in ngspice at `corner` against the Verilog model on the
    same stimulus; a mismatch names the cell, corner, vector and time."""
    if corner not in CORNERS:
        raise SimError(f"unknown corner {corner!r}: one of {', '.join(CORNERS)}")
    vdd = CORNERS[corner][1]
    plan = plan_for(vfile)
    model = run_verilog(vfile, plan, work / "verilog")
    try:
        volts = run_spice(netlist_deck(netlist, cell, plan, corner), work / "spice")
    except SimError:
        volts = run_spice(netlist_deck(netlist, cell, plan, corner, step_ps=4), work / "spice")
    return compare_samples(f"{cell} ({corner})", plan, model, volts, vdd)


def cut_inner_node(netlist: Path, cell: str, dst: Path) -> str:
    """Planted fault: the extracted netlist with one inner node cut. The inner net (not a port)
    joining the fewest source/drain terminals (at least two: a series node) is split: the first
    device on it gets a new node `cut_<net>` instead. Returns the net's name. The netlist is read
    by KLayout (char.netlist.read_spice); the device's line is then rewritten in the text."""
    try:
        circuit = read_circuit(netlist, cell)
    except NetlistError as e:
        raise SimError(str(e)) from None
    ports = {p.lower() for p in circuit.ports}
    sd = {}
    for d in circuit.devices():
        for pos in (0, 2):                # drain, source
            if d.nets[pos].lower() not in ports:
                sd.setdefault(d.nets[pos], []).append((d, pos))
    cands = sorted((len(v), n) for n, v in sd.items() if len(v) >= 2)
    if not cands:
        raise SimError(f"{netlist}: no inner source/drain node to cut in {cell}")
    net = cands[0][1]
    dev, pos = sd[net][0]
    lines = Path(netlist).read_text().splitlines()
    # the device's card: its first line (a name written with escapes, e.g. X\$1, unescaped as read)
    k = next((k for k, line in enumerate(lines) if line.split()[:1]
              and re.sub(r"\\(.)", r"\1", line.split()[0]).lower() == dev.name.lower()), None)
    w = lines[k].split() if k is not None else []
    if len(w) <= pos + 1 or re.sub(r"\\(.)", r"\1", w[pos + 1]).lower() != net.lower():
        raise SimError(f"{netlist}: the card of {dev.name} does not start with its nets on one line")
    w[pos + 1] = f"cut_{net.replace('$', 'n')}"
    lines[k] = " ".join(w)
    Path(dst).write_text("\n".join(lines) + "\n")
    return net


def functional_check_library(cells: list, netlists: dict, work: Path, corners=("typ", "slow"),
                             nworkers: int | None = None) -> dict:
    """functional_check_extracted of every (cell, corner) pair, one ngspice process per CPU
    this process may use (honours taskset). Returns {(cell, corner): Result or SimError}: a
    job's own error is returned in its place, so the others still run and report."""
    from concurrent.futures import ThreadPoolExecutor
    jobs = [(c, cn) for c in cells for cn in corners]
    n = nworkers or max(1, len(os.sched_getaffinity(0)))
    repo = Path(__file__).resolve().parents[1]

    def one(job):
        cell, cn = job
        try:
            return functional_check_extracted(cell, netlists[cell], repo / "cells" / "verilog" / f"{cell}.v",
                                              Path(work) / f"{cell}_{cn}", cn)
        except (SimError, ModelError) as e:
            return SimError(f"{cell} ({cn}): {e}")
    with ThreadPoolExecutor(max_workers=n) as pool:
        return dict(zip(jobs, pool.map(one, jobs)))


def main(argv=None) -> int:
    """python -m checks.spice [--cells a,b] [--corners typ,slow,fast]: the extracted netlists of
    build/views/extract (char/library.py extract) against the Verilog models."""
    import argparse
    import sys
    import time
    repo = Path(__file__).resolve().parents[1]
    sys.path.insert(0, str(repo))
    from char.library import library_list, netlist_path
    ap = argparse.ArgumentParser(prog="python -m checks.spice", description=main.__doc__)
    ap.add_argument("--cells")
    ap.add_argument("--corners", default="typ,slow,fast")
    ap.add_argument("--work", default=str(repo / "build" / "views" / "func"))
    a = ap.parse_args(argv)
    cells = a.cells.split(",") if a.cells else library_list()
    missing = [c for c in cells if not netlist_path(c).is_file()]
    if missing:
        print(f"error: no extracted netlist for {', '.join(missing)}: run `python -m char.library extract`",
              file=sys.stderr)
        return 2
    t0 = time.monotonic()
    res = functional_check_library(cells, {c: netlist_path(c) for c in cells}, Path(a.work),
                                   a.corners.split(","))
    bad = 0
    for (cell, cn), r in res.items():
        if isinstance(r, SimError):
            print(f"ERROR {cell} {cn}: {r}")
            bad += 1
        elif r.mismatches:
            print("\n".join(r.mismatches))
            bad += 1
        else:
            print(f"ok {cell} {cn}: {r.samples} samples")
    print(f"functional check: {len(res) - bad} of {len(res)} (cell, corner) pairs pass, "
          f"{time.monotonic() - t0:.1f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())

"""Wide-OR benches shared by the noise, keeper and comparison benches (char/noise.py,
char/keeper.py, char/compare.py).

Every device under test (DUT) is wrapped into one subckt `dut` with the ports
`[CLK] A0 .. A<n-1> Z VDD VSS`, written into its work folder:

* our domino cells: extracted from build/gds/csr_cells.gds (char.extract, LVS-checked against
  cells/<cell>.cdl), or the CDL written from the topology itself ("schematic") when the cell has no layout yet;
* kit references, extracted the same way from the kit GDS: sg13g2_or4_1, and OR8 / OR16 built
  from kit gates (two sg13g2_nor4_1 into sg13g2_nand2_1; four nor4_1 into nand4_1; the wires
  between the gates are not modelled).

The bench around it (same for every DUT): linear input and CLK ramps of RAMP ns (0-100 %), the
output Z loaded by four extracted sg13g2_inv_1 on their own supply (their current is not counted),
clock period PERIOD ns with CLK low in the first half (precharge) and high in the second
(evaluation). Measures are `.meas` lines; one ngspice process per transient (a few ns each).

Unit noise gain (UNG): during evaluation every input gets the same pulse, PULSE_FRAC of the clock
period wide (at half amplitude); the output disturbance is the highest V(Z) in the evaluation
window minus V(Z) when the pulse starts. The UNG point is the pulse amplitude at which the
disturbance equals the amplitude; it is found by bisection to UNG_TOL.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from .bench import BenchError, kit_root, run_ngspice
from .corners import Corner
from .extract import extract, kit_cell_files
from .netlist import port_map, subckt_ports

REPO = Path(__file__).resolve().parents[1]
CELLS = REPO / "cells"
OUR_GDS = REPO / "build" / "gds" / "csr_cells.gds"
OUR_LEF = REPO / "build" / "gds" / "csr_cells.lef"

PERIOD = 2.0          # ns, clock period (500 MHz) of every bench
RAMP = 0.05 / 0.6     # ns, 0-100 % ramp of CLK and inputs: 50 ps 20-80 % slew
N_LOAD = 4            # sg13g2_inv_1 loads on Z
PULSE_FRAC = 0.30     # noise pulse width / clock period
PULSE_START = 0.15    # ns after the CLK rise (50 %) to the pulse's 50 % rise
LATE = 0.40           # ns after the CLK rise (50 %): a late input (keeper fully on)
UNG_TOL = 1e-3        # V, bisection stops when the bracket is this narrow
UNG_HI_FRAC = 0.9     # upper bracket end, fraction of VDD (must fail: disturbance > amplitude)
FORMS = ("fl", "ft", "hs", "ck")
WIDTHS = (4, 8, 16)


def domino_cell(n: int, form: str) -> str:
    return f"csr_dor{n}_{form}_1"


def library_cells() -> list:
    from .library import library_list
    return library_list()


# ------------------------------------------------------------------ devices under test
@dataclass
class Dut:
    name: str                 # cell name, or kit_or8 / kit_or16 for the composites
    n: int                    # data inputs
    clocked: bool             # domino (CLK pin) or static
    wrapper: Path             # file holding `.subckt dut ...` and everything it instantiates
    source: str               # "extracted (kpex)", "schematic (CDL written from the topology)", ...
    area: float               # um^2
    parts: list = field(default_factory=list)

    @property
    def inputs(self) -> list:
        return [f"A{i}" for i in range(self.n)]

    @property
    def ports(self) -> list:
        return (["CLK"] if self.clocked else []) + self.inputs + ["Z", "VDD", "VSS"]


def _fresh(out: Path, *deps) -> bool:
    return out.is_file() and all(out.stat().st_mtime >= Path(d).stat().st_mtime for d in deps)


def extracted(gds, cell, cdl, workdir) -> Path:
    """The extracted netlist of one cell, re-used while newer than the GDS and CDL."""
    cand = Path(workdir) / f"{cell}_kpex.spice"
    return cand if _fresh(cand, gds, cdl) else extract(gds, cell, cdl, workdir)


def _inst(name, netlist, cell, conn: dict) -> str:
    """X line for `cell` of `netlist`, connecting pin -> node (pins matched case-insensitively)."""
    ports = subckt_ports(netlist, cell)
    pm = port_map(ports, list(conn))
    back = {v: k for k, v in pm.items()}
    return f"X{name} " + " ".join(conn[back[p]] for p in ports) + f" {cell}"


def lef_area(lef: Path, cell: str) -> float:
    text = lef.read_text()
    m = re.search(rf"MACRO {re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        raise BenchError(f"{lef}: no SIZE for {cell}")
    return float(m.group(1)) * float(m.group(2))


def kit_lef() -> Path:
    return kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def write_atomic(path: Path, text: str):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def pyplot():
    """matplotlib.pyplot on the file-only Agg back-end."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save_png(fig, png) -> Path:
    """Writes the figure to `png` atomically and closes it."""
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    tmp = png.with_name(png.stem + ".tmp.png")
    fig.savefig(tmp, dpi=110)
    pyplot().close(fig)
    tmp.replace(png)
    return png


def has_layout(cell: str, gds=OUR_GDS, lef=OUR_LEF) -> bool:
    """The library builds the cell (cells/library.list) and it is in the GDS (build/gds/)."""
    gds, lef = Path(gds), Path(lef)
    return (cell in library_cells() and gds.is_file() and lef.is_file()
            and re.search(rf"^MACRO {re.escape(cell)}$", lef.read_text(), re.M) is not None)


def keeper_devices(sub) -> list:
    """The keeper pMOS of a domino subckt: a pMOS from VDD onto the dynamic node (the node the
    precharge device, gate CLK, drives) whose gate is not CLK."""
    pre = [d for d in sub.devices if d.kind == "pmos" and d.g.upper() == "CLK"
           and "VDD" in (d.s.upper(), d.d.upper())]
    if not pre:
        raise BenchError(f"{sub.name}: no precharge pMOS (gate CLK)")
    dyn = pre[0].d if pre[0].s.upper() == "VDD" else pre[0].s
    return [d for d in sub.devices if d.kind == "pmos" and d.g.upper() != "CLK"
            and {d.d, d.s} == {dyn, "VDD"}]


def schematic(cdl: Path, cell: str, out: Path, keeper: tuple | None = None) -> Path:
    """The CDL written from the topology as an ngspice subckt; keeper = (W um, L um) replaces the keeper's size
    (the single keeper of fl/ft/hs; ck has two and is refused)."""
    from checks.cdl import parse_cdl
    from checks.spice import cdl_to_spice
    sub = parse_cdl(Path(cdl)).get(cell)
    if sub is None:
        raise BenchError(f"{cdl}: no .SUBCKT {cell}")
    if keeper is not None:
        ks = keeper_devices(sub)
        if len(ks) != 1:
            raise BenchError(f"{cell}: keeper sweep needs exactly one keeper pMOS, found "
                             f"{[k.name for k in ks]}")
        w, l = keeper
        if not (0.15 <= w <= 10 and 0.13 <= l <= 10):
            raise BenchError(f"{cell}: keeper W={w} um / L={l} um outside W 0.15..10, L 0.13..10")
        sub.devices = [replace(d, w=round(w * 1000), l=round(l * 1000)) if d is ks[0] else d
                       for d in sub.devices]
    write_atomic(out, cdl_to_spice(sub) + "\n")
    return out


def our_dut(n, form, workdir, keeper=None, gds=OUR_GDS, lef=OUR_LEF) -> Dut:
    """One of our domino cells: extracted from `gds` when the library builds it (has_layout),
    else the CDL written from the topology ("schematic"). keeper = (W, L) um: the CDL written from the topology with the keeper resized."""
    cell = domino_cell(n, form)
    tag = "" if keeper is None else f"_k{keeper[0]:.2f}x{keeper[1]:.2f}"
    workdir = Path(workdir) / (cell + tag)
    workdir.mkdir(parents=True, exist_ok=True)
    cdl = CELLS / f"{cell}.cdl"
    if not cdl.is_file():
        raise BenchError(f"{cell}: no CDL at {cdl}")
    layout = has_layout(cell, gds, lef)
    if layout and keeper is None:
        net = extracted(gds, cell, cdl, workdir / "extract")
        source, area = "extracted (kpex)", lef_area(Path(lef), cell)
    else:
        net = schematic(cdl, cell, workdir / "schematic.sp", keeper)
        source = "schematic (CDL written from the topology)" + ("" if keeper is None else " keeper W/L edited")
        area = lef_area(Path(lef), cell) if layout else float("nan")
    conn = {p: p for p in ["CLK"] + [f"A{i}" for i in range(n)] + ["Z", "VDD", "VSS"]}
    text = "\n".join([f".include {net.resolve()}",
                      ".subckt dut CLK " + " ".join(f"A{i}" for i in range(n)) + " Z VDD VSS",
                      _inst("c", net, cell, conn), ".ends", ""])
    wrapper = workdir / "dut.sp"
    write_atomic(wrapper, text)
    return Dut(cell + tag, n, True, wrapper, source, area, [cell])


KIT_OR = {4: ("sg13g2_or4_1", None), 8: ("sg13g2_nor4_1", "sg13g2_nand2_1"),
          16: ("sg13g2_nor4_1", "sg13g2_nand4_1")}


def kit_dut(n, workdir) -> Dut:
    """kit OR: sg13g2_or4_1 (n=4), nor4_1 x2 -> nand2_1 (8), nor4_1 x4 -> nand4_1 (16)."""
    if n not in KIT_OR:
        raise BenchError(f"kit OR reference: n={n} not in {sorted(KIT_OR)}")
    gds, cdl = kit_cell_files()
    first, second = KIT_OR[n]
    name = "sg13g2_or4_1" if n == 4 else f"kit_or{n}"
    workdir = Path(workdir) / name
    workdir.mkdir(parents=True, exist_ok=True)
    nets = {c: extracted(gds, c, cdl, Path(workdir).parent / "kit_extract" / c)
            for c in (first, second) if c}
    ins = [f"A{i}" for i in range(n)]
    lines = [f".include {p.resolve()}" for p in nets.values()]
    lines.append(".subckt dut " + " ".join(ins) + " Z VDD VSS")
    sup = {"VDD": "VDD", "VSS": "VSS"}
    lef = kit_lef()
    if n == 4:
        lines.append(_inst("or", nets[first], first,
                           {"A": "A0", "B": "A1", "C": "A2", "D": "A3", "X": "Z", **sup}))
        area, parts = lef_area(lef, first), [first]
    else:
        k = n // 4
        for g in range(k):
            lines.append(_inst(f"nor{g}", nets[first], first,
                               {**dict(zip("ABCD", ins[4 * g:4 * g + 4])), "Y": f"nr{g}", **sup}))
        lines.append(_inst("nand", nets[second], second,
                           {**{p: f"nr{g}" for g, p in enumerate("ABCD"[:k])}, "Y": "Z", **sup}))
        area = k * lef_area(lef, first) + lef_area(lef, second)
        parts = [f"{k} x {first}", second]
    lines += [".ends", ""]
    write_atomic(workdir / "dut.sp", "\n".join(lines))
    return Dut(name, n, False, workdir / "dut.sp", "extracted (kpex)", area, parts)


def load_netlist(workdir) -> Path:
    gds, cdl = kit_cell_files()
    return extracted(gds, "sg13g2_inv_1", cdl, Path(workdir) / "kit_extract" / "sg13g2_inv_1")


# ------------------------------------------------------------------ decks
def _n(x: float) -> str:
    return f"{x:.6g}"


def pwl(points) -> str:
    """points: [(t ns, v)] -> PWL text."""
    return "PWL(" + " ".join(f"{_n(t * 1e-9)} {_n(v)}" for t, v in points) + ")"


def edges(v0: float, evs) -> list:
    """[(t_start ns, new level V)] edges, each a RAMP ramp -> PWL points."""
    pts, cur = [(0.0, v0)], v0
    for t, v in evs:
        pts += [(t, cur), (t + RAMP, v)]
        cur = v
    return pts


def clk_rise(k: int) -> float:
    """ns, 50 % point of the k-th CLK rise (cycle k: precharge then evaluation)."""
    return k * PERIOD + PERIOD / 2


def clock_wave(vdd, cycles) -> list:
    evs = []
    for k in range(cycles):
        evs += [(clk_rise(k) - RAMP / 2, vdd), (clk_rise(k) + PERIOD / 2 - RAMP / 2, 0.0)]
    return edges(0.0, evs)


class Runner:
    """Decks of one DUT at one corner, each run in its own folder <workdir>/<deck name>/ (see
    bench.run_folder)."""

    def __init__(self, dut: Dut, corner: Corner, load: Path, workdir):
        self.dut, self.corner, self.load = dut, corner, Path(load).resolve()
        self.workdir = Path(workdir)

    def deck(self, title, waves: dict, tstop, meas, tmax=0.005, extra=()) -> str:
        """waves: pin -> PWL points (pins not given are held at 0 V)."""
        c, d = self.corner, self.dut
        lines = [f"* {title}", f".lib cornerMOSlv.lib {c.mos}", f".temp {_n(c.temp)}",
                 f".include {d.wrapper.resolve()}", f".include {self.load}",
                 ".option method=gear reltol=1e-4",
                 f"Vdd vdd 0 {_n(c.vdd)}", f"Vddl vddl 0 {_n(c.vdd)}",
                 "Xdut " + " ".join({"VDD": "vdd", "VSS": "0"}.get(p, p.lower()) for p in d.ports)
                 + " dut"]
        inv_ports = subckt_ports(self.load, "sg13g2_inv_1")
        pm = port_map(inv_ports, ["A", "Y", "VDD", "VSS"])
        back = {v: k for k, v in pm.items()}
        for k in range(N_LOAD):
            node = {"A": "z", "Y": f"ly{k}", "VDD": "vddl", "VSS": "0"}
            lines.append(f"Xload{k} " + " ".join(node[back[p]] for p in inv_ports) + " sg13g2_inv_1")
        for p in d.ports[:-3]:
            pts = waves.get(p, [(0.0, 0.0)])
            lines.append(f"V{p.lower()} {p.lower()} 0 {pwl(pts)}")
        lines += list(extra)
        lines += meas
        lines += [f".tran {_n(tmax * 1e-9)} {_n(tstop * 1e-9)} 0 {_n(tmax * 1e-9)}", ".end", ""]
        return "\n".join(lines)

    def run(self, name: str, deck: str) -> dict:
        """{meas name: value or None}"""
        log = run_ngspice(self.workdir, name, deck)
        vals = {}
        for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
            try:
                vals[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
        want = [l.split()[2].lower() for l in deck.splitlines() if l.lower().startswith(".meas")]
        return {w: vals.get(w) for w in want}

    # -------------------------------------------------------------- noise
    def noise_deck(self, amp: float) -> str:
        vdd = self.corner.vdd
        tc = clk_rise(0)
        t0 = tc + PULSE_START - RAMP / 2
        t1 = tc + PULSE_START + PULSE_FRAC * PERIOD - RAMP / 2
        waves = {a: edges(0.0, [(t0, amp), (t1, 0.0)]) for a in self.dut.inputs}
        if self.dut.clocked:
            waves["CLK"] = clock_wave(vdd, 1)
        tend = tc + PERIOD / 2 - RAMP / 2           # CLK starts to fall: end of evaluation
        meas = [f".meas tran zbase FIND v(z) AT={_n(t0 * 1e-9)}",
                f".meas tran zmax MAX v(z) FROM={_n(t0 * 1e-9)} TO={_n(tend * 1e-9)}"]
        return self.deck(f"{self.dut.name} noise {amp:.6f} V", waves, tend, meas)

    def disturbance(self, amp: float) -> float:
        """V: output disturbance for a noise pulse of `amp` V on all inputs."""
        r = self.run(f"noise_{amp:.6f}", self.noise_deck(amp))
        if r["zmax"] is None or r["zbase"] is None:
            raise BenchError(f"{self.dut.name}: noise run at {amp} V has no result "
                             f"(log in {self.workdir})")
        return r["zmax"] - r["zbase"]

    def ung(self, tol=UNG_TOL) -> tuple:
        """(UNG point in V, number of runs): bisection of disturbance(a) - a = 0 on
        [0, UNG_HI_FRAC * VDD]; the upper end must fail (disturbance above the amplitude)."""
        lo, hi = 0.0, UNG_HI_FRAC * self.corner.vdd
        runs = 1
        if self.disturbance(hi) <= hi:
            raise BenchError(f"{self.dut.name}: a {hi:.3f} V noise pulse does not upset the output "
                             f"at {self.corner.name}: no UNG point below it")
        while hi - lo > tol:
            mid = 0.5 * (lo + hi)
            runs += 1
            if self.disturbance(mid) >= mid:
                hi = mid
            else:
                lo = mid
        return 0.5 * (lo + hi), runs

    def noise_sweep(self, step: float, stop=True) -> list:
        """[(amplitude, disturbance)] at step, 2 step, ... up to UNG_HI_FRAC * VDD (the coarse
        linear sweep); stop: end at the first amplitude whose disturbance reaches it."""
        out, k = [], 1
        while k * step <= UNG_HI_FRAC * self.corner.vdd + 1e-12:
            a = k * step
            out.append((a, self.disturbance(a)))
            if stop and out[-1][1] >= a:
                break
            k += 1
        return out

    # -------------------------------------------------------------- delays
    def delay(self) -> dict:
        """Domino: d_clkz (CLK rise -> Z rise, A0 rising with CLK), d_pre (CLK fall -> Z fall),
        d_in (worst input -> Z rise, the input LATE ns into evaluation) and the input.
        Static: d_in, the worst input edge (rise or fall, others low) and which one."""
        vdd, d = self.corner.vdd, self.dut
        h = _n(vdd / 2)
        meas, waves = [], {}
        if d.clocked:
            cycles = d.n + 1
            waves["CLK"] = clock_wave(vdd, cycles)
            evs = {a: [] for a in d.inputs}
            evs["A0"] += [(clk_rise(0) - RAMP / 2, vdd), (clk_rise(0) + PERIOD / 2 - RAMP / 2, 0.0)]
            for i, a in enumerate(d.inputs):
                tc = clk_rise(i + 1)
                evs[a] += [(tc + LATE - RAMP / 2, vdd), (tc + PERIOD / 2 - RAMP / 2, 0.0)]
            meas += [f".meas tran d_clkz TRIG v(clk) VAL={h} RISE=1 TARG v(z) VAL={h} RISE=1",
                     f".meas tran d_pre TRIG v(clk) VAL={h} FALL=1 TARG v(z) VAL={h} FALL=1"]
            for i, a in enumerate(d.inputs):
                t = _n((clk_rise(i + 1) + LATE - RAMP) * 1e-9)
                meas.append(f".meas tran d_{a.lower()} TRIG v({a.lower()}) VAL={h} TD={t} RISE=1 "
                            f"TARG v(z) VAL={h} TD={t} RISE=1")
            tstop = cycles * PERIOD
        else:
            evs = {a: [] for a in d.inputs}
            for i, a in enumerate(d.inputs):
                tc = clk_rise(i)
                evs[a] += [(tc - RAMP / 2, vdd), (tc + PERIOD / 2 - RAMP / 2, 0.0)]
                t = _n((tc - RAMP) * 1e-9)
                meas.append(f".meas tran r_{a.lower()} TRIG v({a.lower()}) VAL={h} TD={t} RISE=1 "
                            f"TARG v(z) VAL={h} TD={t} RISE=1")
                meas.append(f".meas tran f_{a.lower()} TRIG v({a.lower()}) VAL={h} TD={t} FALL=1 "
                            f"TARG v(z) VAL={h} TD={t} FALL=1")
            tstop = d.n * PERIOD + PERIOD / 2
        for a in d.inputs:
            waves[a] = edges(0.0, evs[a])
        r = self.run("delay", self.deck(f"{d.name} delays", waves, tstop, meas))
        bad = [k for k, v in r.items() if v is None or v <= 0]
        if bad:
            raise BenchError(f"{d.name} {self.corner.name}: no output edge for {bad} "
                             f"(log {self.workdir}/delay/delay.log)")
        out = {}
        if d.clocked:
            out["d_clkz"], out["d_pre"] = r["d_clkz"], r["d_pre"]
            worst = max(d.inputs, key=lambda a: r[f"d_{a.lower()}"])
            out["d_in"], out["worst"] = r[f"d_{worst.lower()}"], f"{worst} rise"
        else:
            k = max((k for k in r), key=lambda k: r[k])
            out["d_in"] = r[k]
            out["worst"] = f"{k[2:].upper()} {'rise' if k[0] == 'r' else 'fall'}"
        return out

    # -------------------------------------------------------------- energy, leakage
    def energy(self, active: bool, cycles: int = 4) -> float:
        """J per clock cycle, averaged over the last two of `cycles` cycles: VDD x the charge
        drawn from VDD, plus VDD x the charge pushed into each input and CLK pin (what a CMOS
        driver would draw from its supply; the charge a pin gives back is not credited).
        active: A0 high during each evaluation (static: the same A0 wave), else all inputs low."""
        vdd, d = self.corner.vdd, self.dut
        waves = {}
        if d.clocked:
            waves["CLK"] = clock_wave(vdd, cycles)
        if active:
            evs = []
            for k in range(cycles):
                evs += [(clk_rise(k) - RAMP / 2, vdd), (clk_rise(k) + PERIOD / 2 - RAMP / 2, 0.0)]
            waves["A0"] = edges(0.0, evs)
        t0, t1 = _n((cycles - 2) * PERIOD * 1e-9), _n(cycles * PERIOD * 1e-9)
        srcs = [p.lower() for p in d.ports[:-3]]
        extra = [f"Bq_{s} q_{s} 0 V = max(0, 0 - i(V{s}))" for s in srcs]
        meas = [f".meas tran q_vdd INTEG i(Vdd) FROM={t0} TO={t1}"]
        meas += [f".meas tran q_{s} INTEG v(q_{s}) FROM={t0} TO={t1}" for s in srcs]
        r = self.run(f"energy_{'a0' if active else 'none'}",
                     self.deck(f"{d.name} energy", waves, cycles * PERIOD, meas, tmax=0.01,
                               extra=extra))
        if any(v is None for v in r.values()):
            raise BenchError(f"{d.name}: energy run failed (log in {self.workdir})")
        q = -r.pop("q_vdd") + sum(r.values())
        return vdd * q / 2

    def leakage(self, hold: float = 40.0) -> float:
        """A from VDD in standby: CLK high (domino, after one precharge), all inputs low,
        averaged over the last quarter of `hold` ns."""
        vdd, d = self.corner.vdd, self.dut
        waves = {}
        if d.clocked:
            waves["CLK"] = edges(0.0, [(clk_rise(0) - RAMP / 2, vdd)])
        tstop = clk_rise(0) + hold
        meas = [f".meas tran ileak AVG i(Vdd) FROM={_n(0.75 * tstop * 1e-9)} "
                f"TO={_n(tstop * 1e-9)}"]
        r = self.run("leak", self.deck(f"{d.name} standby leakage", waves, tstop, meas, tmax=0.1))
        if r["ileak"] is None:
            raise BenchError(f"{d.name}: leakage run failed (log in {self.workdir})")
        return -r["ileak"]


# ------------------------------------------------------------------ preparing a set of DUTs
def prepare(workdir, ns=WIDTHS, forms=FORMS, kit=True, nworkers=None,
            gds=OUR_GDS, lef=OUR_LEF) -> tuple:
    """(duts, load netlist, notes): our domino cells of every width in `ns` and form in `forms`
    (extracted or schematic, see our_dut), and the kit OR of each width when `kit`. Extractions
    run in parallel; kit cells first (the composites share them). notes: one line per cell
    that has no layout (simulated from its CDL written from the topology) or no CDL at all (left out)."""
    from .bench import run_parallel
    workdir = Path(workdir)
    kit_gds, kit_cdl = kit_cell_files()
    kit_cells = {"sg13g2_inv_1"}
    if kit:
        for n in ns:
            kit_cells |= {c for c in KIT_OR[n] if c}
    run_parallel(lambda c: extracted(kit_gds, c, kit_cdl, workdir / "kit_extract" / c),
                 sorted(kit_cells), nworkers)
    load = load_netlist(workdir)
    notes, jobs = [], []
    for n in ns:
        for form in forms:
            cell = domino_cell(n, form)
            if not (CELLS / f"{cell}.cdl").is_file():
                notes.append(f"{cell}: no CDL in cells/, left out")
                continue
            if not has_layout(cell, gds, lef):
                why = ("not in cells/library.list" if cell not in library_cells()
                       else f"not in {gds} (run `make`)")
                notes.append(f"{cell}: no layout ({why}); simulated from its CDL written from the topology (schematic)")
            jobs.append(("our", n, form))
        if kit:
            jobs.append(("kit", n, None))

    def make(job):
        kind, n, form = job
        if kind == "our":
            return our_dut(n, form, workdir, gds=gds, lef=lef)
        return kit_dut(n, workdir)
    return run_parallel(make, jobs, nworkers), load, notes

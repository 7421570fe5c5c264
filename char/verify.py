"""Checks of a written Liberty: comparison with a reference Liberty, and re-simulation of one
table point with a deck written independently of the characterization benches (plain netlist
`.tran`/`.meas`, one input pulse, no `.control` loop)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import libparse
from .bench import RAMP_PER_SLEW, SLEW_HI, SLEW_LO, run_ngspice
from .corners import Corner
from .netlist import port_map, subckt_ports
from .spec import CellSpec

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class Diff:
    cell: str
    arc: str
    table: str
    i: int
    j: int
    ours: float
    ref: float

    @property
    def rel(self) -> float:
        return self.ours / self.ref - 1.0

    def __str__(self):
        return (f"{self.cell} {self.arc} {self.table}[{self.i}][{self.j}]: ours {self.ours:.5g} "
                f"ref {self.ref:.5g} ({100 * self.rel:+.1f} %)")


def compare(ours_lib, ref_lib, cell: str, points, tables=TABLES) -> list:
    """Diff of every combinational arc of `cell` at the (i, j) table points, all tables."""
    ours, ref = libparse.read(ours_lib), libparse.read(ref_lib)
    co, cr = libparse.cell(ours, cell), libparse.cell(ref, cell)
    out = []
    for pin in co.sub("pin"):
        for t in pin.sub("timing"):
            related = t.attrs["related_pin"]
            tt = t.attrs.get("timing_type", "combinational")
            rt = libparse.timing(cr, pin.args[0], related, tt, t.attrs.get("when"))
            for name in tables:
                if not t.sub(name):
                    continue
                i1, i2, vo = libparse.table(t.one(name))
                j1, j2, vr = libparse.table(rt.one(name))
                if (i1, i2) != (j1, j2):
                    raise ValueError(f"{cell} {related}->{pin.args[0]} {name}: index differs from the reference")
                for i, j in points:
                    arc = f"{related}->{pin.args[0]}" + (f" when {t.attrs['when']}" if "when" in t.attrs else "")
                    out.append(Diff(cell, arc, name, i, j, vo[i][j], vr[i][j]))
    return out


def _num(x):
    return f"{x:.6g}"


def resimulate(netlist, spec: CellSpec, corner: Corner, related: str, output: str, table: str,
               slew: float, load: float, workdir) -> float:
    """ns: the value of `table` (cell_rise / cell_fall / rise_transition / fall_transition) of
    combinational arc related->output at (slew, load), from one independent transient, at the
    side vector of the arc's first state (resim_when gives its `when`)."""
    arcs = [a for a in spec.arcs() if a.related == related and a.output == output
            and a.kind == "combinational"]
    if not arcs:
        raise ValueError(f"{spec.cell}: no combinational arc {related}->{output}")
    arc = arcs[0]
    out_dir = "rise" if table in ("cell_rise", "rise_transition") else "fall"
    f = spec.funcs[output]
    pos = f({**arc.side, related: 1}) > f({**arc.side, related: 0})
    in_dir = out_dir if pos else ("fall" if out_dir == "rise" else "rise")
    ports = subckt_ports(netlist, spec.cell)
    pmap = port_map(ports, spec.inputs + list(spec.outputs) + [spec.power, spec.ground])
    back = {v: k for k, v in pmap.items()}
    vdd = corner.vdd
    ramp = slew * RAMP_PER_SLEW
    t1 = 0.1
    t2 = t1 + ramp + 3.0 + 20.0 * load          # the opposite edge, long after
    stop = t2 + ramp + 3.0 + 20.0 * load
    nodes = []
    for p in ports:
        pin = back[p]
        nodes.append({spec.power: "vdd", spec.ground: "0"}.get(pin, pin.lower()))
    lines = [f"* re-simulation {spec.cell} {related}->{output} {table} slew {slew} load {load}",
             f".lib cornerMOSlv.lib {corner.mos}", f".temp {_num(corner.temp)}",
             f".include {Path(netlist).resolve()}", f"Vdd vdd 0 {_num(vdd)}",
             f"Xdut {' '.join(nodes)} {spec.cell}", f"Cload {output.lower()} 0 {_num(load)}p"]
    for pin, level in arc.side.items():
        if spec.kind == "domino" and pin == spec.clock:
            # evaluation: the clock rises first (from the precharged state), the data later
            lines.append(f"V{pin.lower()} {pin.lower()} 0 PWL(0 0 0.02n 0 0.05n {_num(vdd)})")
        else:
            lines.append(f"V{pin.lower()} {pin.lower()} 0 {_num(level * vdd)}")
    if spec.kind == "domino":
        t1 = 0.6
        t2 = t1 + ramp + 3.0 + 20.0 * load
        stop = t2 + ramp + 3.0 + 20.0 * load
    v0, v1 = (0.0, vdd) if in_dir == "rise" else (vdd, 0.0)
    lines.append(f"V{related.lower()} {related.lower()} 0 PWL(0 {_num(v0)} {t1}n {_num(v0)} "
                 f"{_num(t1 + ramp)}n {_num(v1)} {_num(t2)}n {_num(v1)} {_num(t2 + ramp)}n {_num(v0)})")
    h = vdd / 2
    o = output.lower()
    if table.startswith("cell_"):
        lines.append(f".meas tran res trig v({related.lower()}) val={_num(h)} {in_dir}=1 "
                     f"targ v({o}) val={_num(h)} {out_dir}=1")
    else:
        a, b = (SLEW_LO * vdd, SLEW_HI * vdd) if out_dir == "rise" else (SLEW_HI * vdd, SLEW_LO * vdd)
        lines.append(f".meas tran res trig v({o}) val={_num(a)} {out_dir}=1 "
                     f"targ v({o}) val={_num(b)} {out_dir}=1")
    step = max(0.0005, min(0.01, (0.005 + 4 * load + 0.4 * slew) / 25))
    lines += [f".tran {_num(step)}n {_num(stop)}n 0 {_num(step)}n", ".end"]
    # its own run folder: <workdir>/<cell>/<corner>/resim/
    wd = Path(workdir) / spec.cell / corner.name
    log = run_ngspice(wd, "resim", "\n".join(lines) + "\n",
                      what=f"{spec.cell} at corner {corner.name}: re-simulation of {related}->{output} {table}")
    for line in log.splitlines():
        w = line.split()
        if len(w) >= 3 and w[0] == "res" and w[1] == "=":
            return float(w[2]) * 1e9
    raise RuntimeError(f"re-simulation failed, see {wd}/resim/resim.log")


def resim_when(spec: CellSpec, related: str, output: str) -> str | None:
    """The `when` of the arc resimulate() simulates (None: the pin has one vector)."""
    arc = next(a for a in spec.arcs() if a.related == related and a.output == output
               and a.kind == "combinational")
    return arc.when or None


def table_value(lib, cell: str, output: str, related: str, table: str, i: int, j: int,
                timing_type="combinational", when: str | None = None) -> tuple:
    """(value, slew, load) of a Liberty table entry (of the default arc, or of the
    state-dependent one of `when`)."""
    g = libparse.timing(libparse.cell(libparse.read(lib), cell), output, related, timing_type, when)
    i1, i2, rows = libparse.table(g.one(table))
    return rows[i][j], i1[i], i2[j]

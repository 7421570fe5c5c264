"""Reads the source views of a library cell (its .cell topology and its CDL) for cross-checks.

- `parse_cdl`: a cell's CDL read by KLayout's SPICE reader (char.netlist.read_spice): subckt name,
  ports, M devices with model/W/L/m/terminals as written.
- `read_cell`: a reader of `cells/<cell>.cell` (cells/FORMAT.md) that expands every statement into
  the devices it stands for, by the format's rules (one NMOS and one PMOS per literal of a
  static gate, times m; one NMOS per literal of a dynamic pull-down, plus the precharge PMOS and the
  optional footer; one device per nmos/pmos statement).
- `compare`: what differs between a cell's topology and its CDL, as messages that name the cell
  and the pin or device.

Used only to check the two views against each other: nothing here writes a CDL.
"""
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from char.netlist import NetlistError, read_spice

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RAIL = {"nmos": "VSS", "pmos": "VDD"}
DEFAULT_L = 130  # nm


class FormatError(NetlistError):
    """A file that does not follow its format; the message names file and line."""


def to_nm(text: str) -> int:
    """'0.74U', '0.74u', '740.00n', '740n', '7.4e-07' -> 740 (nm)."""
    m = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text.strip())
    if not m:
        raise ValueError(f"not a length: {text!r}")
    value, unit = float(m.group(1)), m.group(2).lower()
    scale = {"": 1e9, "u": 1e3, "um": 1e3, "n": 1.0, "nm": 1.0, "m": 1e6, "p": 1e-3}.get(unit)
    if scale is None:
        raise ValueError(f"unknown unit in {text!r}")
    return round(value * scale)


def um(nm: int) -> str:
    return f"{nm / 1000:.2f}u"


@dataclass(frozen=True)
class Device:
    name: str
    kind: str    # nmos / pmos
    d: str
    g: str
    s: str
    b: str
    w: int       # nm
    l: int       # nm
    m: int = 1

    def describe(self) -> str:
        return f"{self.name} ({self.kind} {self.d} {self.g} {self.s} {self.b} W={um(self.w)} L={um(self.l)})"


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    path: str = ""


def _cdl_card(circuit: str, e) -> str | None:
    """Why an element is not a CDL device of the kit (None: it is)."""
    if e.kind != "M":
        return f"unexpected card {e.name}: a cell's CDL holds M devices only"
    if not e.is_mos:
        return f"{e.name}: model {e.model} is not one of {sorted(MODELS)}"
    if "w" not in e.params:
        return f"{e.name}: no W"
    return None


def parse_cdl(source, name: str = "") -> dict:
    """All subckts of a CDL file (a Path) or text, by name, read by KLayout's SPICE reader
    (char.netlist.read_spice): M devices of the kit's models only, each with its W; names, W, L
    and m as written. A card that is not one is a FormatError naming the file and line."""
    try:
        circuits = read_spice(source, name, check=_cdl_card)
    except NetlistError as e:
        raise FormatError(str(e)) from None
    subckts = {}
    for c in circuits.values():
        sub = Subckt(c.name, c.ports, path=c.path)
        for e in c.elements:
            if e.kind != "M":
                raise FormatError(f"{c.path}: .SUBCKT {c.name}: unexpected card {e.name} (a subcircuit instance)")
            sub.devices.append(Device(e.name, MODELS[e.model], *e.nets, round(e.params["w"] * 1e9),
                                      round(e.params.get("l", DEFAULT_L * 1e-9) * 1e9),
                                      int(e.params.get("m", 1))))
        subckts[c.name] = sub
    return subckts


# ---------------------------------------------------------------------------------------------
# .cell files

@dataclass(frozen=True)
class Expected:
    """A device a statement stands for; d/s are None where the format's rules do not fix them."""
    kind: str
    w: int
    l: int
    g: str
    ds: tuple = None   # (d, s) as an unordered pair, or None
    line: int = 0
    what: str = ""

    def describe(self) -> str:
        where = f" at {'-'.join((self.ds[0], self.g, self.ds[1]))}" if self.ds else ""
        return f"{self.kind} W={um(self.w)} L={um(self.l)} gate {self.g}{where} ({self.what}, line {self.line})"


@dataclass
class Cell:
    name: str
    pins: list
    devices: list      # Expected
    path: str = ""


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([&|()!]))")


def literals(expr: str, where: str) -> list:
    """The net names of an EXPR (&, |, parentheses), in order; checks that it is well formed."""
    pos, toks = 0, []
    expr = expr.strip()
    while pos < len(expr):
        m = _TOKEN.match(expr, pos)
        if not m or m.end() == pos:
            raise FormatError(f"{where}: cannot read expression at {expr[pos:]!r}")
        toks.append(m.group(1) or m.group(2))
        pos = m.end()
    # grammar: e := t ((&||) t)* ; t := NAME | '(' e ')'
    out, i = [], 0

    def term():
        nonlocal i
        if i < len(toks) and toks[i] == "(":
            i += 1
            expr_()
            if i >= len(toks) or toks[i] != ")":
                raise FormatError(f"{where}: missing ')' in {expr!r}")
            i += 1
        elif i < len(toks) and toks[i] not in "&|()!":
            out.append(toks[i])
            i += 1
        else:
            raise FormatError(f"{where}: expected a net name in {expr!r}")

    def expr_():
        nonlocal i
        term()
        while i < len(toks) and toks[i] in ("&", "|"):
            i += 1
            term()

    expr_()
    if i != len(toks):
        raise FormatError(f"{where}: trailing {' '.join(toks[i:])!r} in {expr!r}")
    return out


def _opts(tokens, where, allowed):
    opts = {}
    for t in tokens:
        if "=" not in t:
            raise FormatError(f"{where}: unexpected {t!r}")
        k, v = t.split("=", 1)
        if k not in allowed:
            raise FormatError(f"{where}: unknown option {k!r} (allowed: {', '.join(allowed)})")
        opts[k] = v
    return opts


def _width(opts, key, where):
    if key not in opts:
        raise FormatError(f"{where}: {key}= is missing")
    v = opts[key]
    if not v.endswith("u"):
        raise FormatError(f"{where}: {key}={v}: widths are in um with a 'u' suffix")
    nm = to_nm(v)
    if nm % 5:
        raise FormatError(f"{where}: {key}={v} is off the 5 nm grid")
    return nm


_STMT = re.compile(r"^(gate|dynamic)\s+(\S+)\s*=\s*!\s*(\(.*\)|[A-Za-z_][A-Za-z0-9_]*)\s*(.*)$")


def read_cell(path: Path) -> Cell:
    path = Path(path)
    name, pins, devs = None, None, []
    for no, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        where = f"{path}:{no}"
        tok = line.split()
        kw = tok[0]
        if name is None and kw != "cell":
            raise FormatError(f"{where}: the first statement must be 'cell NAME'")
        if kw == "cell":
            if name is not None or len(tok) != 2:
                raise FormatError(f"{where}: 'cell NAME' once, first")
            name = tok[1]
        elif kw == "pins":
            pins = tok[1:]
        elif kw in ("gate", "dynamic"):
            m = _STMT.match(line)
            if not m:
                raise FormatError(f"{where}: expected '{kw} OUT = !(EXPR) ...'")
            out, expr, rest = m.group(2), m.group(3), m.group(4).split()
            nets = literals(expr, where)
            if kw == "gate":
                o = _opts(rest, where, ("wn", "wp", "m"))
                wn, wp = _width(o, "wn", where), _width(o, "wp", where)
                copies = int(o.get("m", "1"))
                inverter = len(nets) == 1
                for _ in range(copies):
                    for x in nets:
                        devs.append(Expected("nmos", wn, DEFAULT_L, x, (out, "VSS") if inverter else None,
                                             no, f"gate {out} pull-down"))
                        devs.append(Expected("pmos", wp, DEFAULT_L, x, (out, "VDD") if inverter else None,
                                             no, f"gate {out} pull-up"))
            else:
                o = _opts(rest, where, ("clk", "wpre", "wn", "wfoot"))
                if "clk" not in o:
                    raise FormatError(f"{where}: clk= is missing")
                clk, wpre, wn = o["clk"], _width(o, "wpre", where), _width(o, "wn", where)
                devs.append(Expected("pmos", wpre, DEFAULT_L, clk, (out, "VDD"), no, f"precharge of {out}"))
                for x in nets:
                    devs.append(Expected("nmos", wn, DEFAULT_L, x, None, no, f"pull-down of {out}"))
                if "wfoot" in o:
                    devs.append(Expected("nmos", _width(o, "wfoot", where), DEFAULT_L, clk, None, no,
                                         f"footer of {out}"))
        elif kw == "attempt":
            if len(tok) != 2:
                raise FormatError(f"{where}: expected 'attempt FOLD:EXTRA:VARIANT:ACCESS[:NET]'")
            continue  # the generator's first attempt: no device
        elif kw == "metal2":
            if len(tok) != 2 or tok[1] not in ("on", "off"):
                raise FormatError(f"{where}: expected 'metal2 on' or 'metal2 off'")
            continue  # the cell's Metal2 option: no device
        elif kw == "columns":
            if len(tok) < 2:
                raise FormatError(f"{where}: expected 'columns G1 G2 ...'")
            continue  # the kit floorplan's gate sequence: no device
        elif kw in ("nmos", "pmos"):
            if len(tok) < 5:
                raise FormatError(f"{where}: expected '{kw} D G S w=W [l=L]'")
            o = _opts(tok[4:], where, ("w", "l"))
            w = _width(o, "w", where)
            l = _width(o, "l", where) if "l" in o else DEFAULT_L
            devs.append(Expected(kw, w, l, tok[2], (tok[1], tok[3]), no, f"{kw} statement"))
        else:
            raise FormatError(f"{where}: unknown statement {kw!r}")
    if name is None or pins is None:
        raise FormatError(f"{path}: needs 'cell' and 'pins'")
    if name != path.stem:
        raise FormatError(f"{path}: cell name {name} differs from the file name")
    return Cell(name, pins, devs, str(path))


# ---------------------------------------------------------------------------------------------
# cross-check

def _flat(sub: Subckt):
    """CDL devices with m=K counted as K devices."""
    return [d for d in sub.devices for _ in range(d.m)]


def compare(cell: Cell, sub: Subckt) -> list:
    """Messages for every difference between the topology and the CDL (empty: they agree)."""
    c = cell.name
    msgs = []
    if sub.name != c:
        msgs.append(f"{c}: the CDL subckt is named {sub.name}, expected {c}")
    want_ports = cell.pins + ["VDD", "VSS"]
    if sub.ports != want_ports:
        missing = [p for p in want_ports if p not in sub.ports]
        extra = [p for p in sub.ports if p not in want_ports]
        detail = []
        if missing:
            detail.append(f"missing pin(s) {' '.join(missing)}")
        if extra:
            detail.append(f"extra pin(s) {' '.join(extra)}")
        if not missing and not extra:
            moved = [f"{p} at position {sub.ports.index(p) + 1} (expected {i + 1})"
                     for i, p in enumerate(want_ports) if sub.ports[i] != p]
            detail.append("pin order differs: " + ", ".join(moved))
        msgs.append(f"{c}: CDL ports '{' '.join(sub.ports)}' differ from pins + VDD VSS "
                    f"'{' '.join(want_ports)}': {'; '.join(detail)}")
    devs = _flat(sub)
    for d in sub.devices:
        if d.b != RAIL[d.kind]:
            msgs.append(f"{c}: device {d.describe()}: bulk is {d.b}, expected {RAIL[d.kind]}")
    # device count by type
    got_n, want_n = Counter(d.kind for d in devs), Counter(e.kind for e in cell.devices)
    for kind in ("nmos", "pmos"):
        if got_n[kind] != want_n[kind]:
            msgs.append(f"{c}: {got_n[kind]} {kind} in the CDL, the topology expands to {want_n[kind]}")
    # (type, W) and (type, W, L) agreement
    got_w = Counter((d.kind, d.w, d.l) for d in devs)
    want_w = Counter((e.kind, e.w, e.l) for e in cell.devices)
    for key in sorted(set(got_w) | set(want_w)):
        if got_w[key] != want_w[key]:
            kind, w, l = key
            msgs.append(f"{c}: {kind} W={um(w)} L={um(l)}: {got_w[key]} in the CDL, "
                        f"{want_w[key]} in the topology")
    # every expected device, by gate net (and terminals where the statement fixes them)
    pool = list(devs)
    for e in sorted(cell.devices, key=lambda e: e.ds is None):   # fixed terminals first
        match = [d for d in pool if d.kind == e.kind and d.w == e.w and d.l == e.l and d.g == e.g
                 and (e.ds is None or {d.d, d.s} == set(e.ds))]
        if match:
            pool.remove(match[0])
        else:
            msgs.append(f"{c}: missing device {e.describe()}")
    for d in pool:
        msgs.append(f"{c}: extra device {d.describe()} not in the topology")
    return msgs


def check_files(cell_path: Path, cdl_path: Path) -> list:
    cell = read_cell(cell_path)
    subs = parse_cdl(Path(cdl_path))
    if cell.name not in subs:
        return [f"{cell.name}: {cdl_path} has no .SUBCKT {cell.name} (has: {', '.join(subs) or 'none'})"]
    return compare(cell, subs[cell.name])

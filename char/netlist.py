"""Reading SPICE/CDL netlists with KLayout (klayout.db.Netlist and its NetlistSpiceReader) and the
port list of a cell's Verilog model.

read_spice() returns each subcircuit with its ports and elements, names as the file writes them:
KLayout's reader upper-cases every name (SPICE has no case), so each name it gives is spelled back
as the file first writes it (comment lines aside). A delegate keeps what KLayout would fold: the
kit's MOS devices (`M` cards, or `X` instances of sg13_lv_nmos/sg13_lv_pmos as extractors write
them) are made with W, L and M as written (KLayout's default multiplies W by M), no device is
combined, and each element keeps the text after its name as written (a netlist rewritten from it
keeps every value as it was). A file KLayout cannot read, or a .SUBCKT/.ENDS out of pairs (which
KLayout would accept), is a NetlistError naming the file and line.
"""
import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    """A netlist that does not read: the message names the file and line."""


class ModelError(ValueError):
    """A Verilog model without a readable module header."""


@dataclass(frozen=True)
class Element:
    """One element line: `name` as written (MP0, X1, C3), `kind` its letter (M, X, C, R, ...),
    `model` the device or subcircuit name ('' for C/R), `nets` in the card's order (MOS: D G S B),
    `params` the parameters written on the card (lower-case names, SI values), `value` the
    element value (C, R), `text` the card after its name as written (continuations joined)."""
    name: str
    kind: str
    model: str
    nets: tuple
    params: dict = field(default_factory=dict)
    value: float = 0.0
    text: str = ""

    @property
    def is_mos(self) -> bool:
        return self.model.lower() in KIT_DEVICES


@dataclass
class Circuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)
    path: str = ""

    def devices(self) -> list:
        """The kit MOS devices (M cards or X instances of sg13_lv_nmos/pmos)."""
        return [e for e in self.elements if e.is_mos]


def _spelling(text: str, where: str) -> tuple:
    """({upper-case name: the file's first spelling of it} (comment lines skipped), the upper-case
    names of the .SUBCKTs the file defines); checks that .SUBCKT and .ENDS come in pairs, which
    KLayout's reader does not."""
    spell, defined, open_at = {}, set(), None
    for no, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("*"):
            continue
        # unescaped as KLayout reads them (`\$5`, `a\[0\]`)
        words = [re.sub(r"\\(.)", r"\1", w) for w in re.findall(r"[^\s=(),]+", line)]
        for w in words:
            spell.setdefault(w.upper(), w)
        key = words[0].upper() if words else ""
        if key == ".SUBCKT":
            if open_at is not None:
                raise NetlistError(f"{where}:{no}: .SUBCKT inside the .SUBCKT of line {open_at}")
            open_at = no
            defined.add(words[1].upper() if len(words) > 1 else "")
        elif key == ".ENDS":
            if open_at is None:
                raise NetlistError(f"{where}:{no}: .ENDS without .SUBCKT")
            open_at = None
    if open_at is not None:
        raise NetlistError(f"{where}:{open_at}: .SUBCKT without .ENDS")
    return spell, defined


_MODULE = re.compile(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;", re.S)


def verilog_ports(vfile: Path):
    """(module name, ports in order, inputs, outputs) of a one-module Verilog file."""
    text = re.sub(r"//[^\n]*", "", Path(vfile).read_text())
    m = _MODULE.search(text)
    if not m:
        raise ModelError(f"{vfile}: no 'module NAME (ports);'")
    ports = [p.strip() for p in m.group(2).split(",") if p.strip()]
    decl = lambda kw: [n.strip() for d in re.findall(rf"\b{kw}\s+([^;]*);", text) for n in d.split(",")]
    ins, outs = decl("input"), decl("output")
    if sorted(ins + outs) != sorted(ports):
        raise ModelError(f"{vfile}: declared inputs/outputs {ins + outs} differ from the port list {ports}")
    return m.group(1), ports, ins, outs


def _delegate(spell: dict, check):
    import klayout.db as kdb

    class Delegate(kdb.NetlistSpiceReaderDelegate):
        """Kit MOS devices with W, L, M as written; every element recorded as written."""

        def __init__(self):
            self.found = {}         # circuit (upper) -> [Element]
            self.text, self.written = "", {}

        def wants_subcircuit(self, name):
            return name.lower() in KIT_DEVICES

        def parse_element(self, s, element):
            self.text = s.strip()
            self.written = dict(self.parse_element_components(s).parameters)
            return super().parse_element(s, element)

        def element(self, circuit, el, name, model, value, nets, params):
            sp = lambda n: spell.get(n.upper(), n)   # noqa: E731
            e = Element(sp(el + name), el.upper(), sp(model) if model else "", tuple(sp(n.name) for n in nets),
                        {k.lower(): v for k, v in self.written.items()}, value, self.text)
            msg = f"{e.name} outside a .SUBCKT" if circuit.name == ".TOP" else \
                check(sp(circuit.name), e) if check else None
            if msg:
                self.error(msg)
            self.found.setdefault(circuit.name, []).append(e)
            if not e.is_mos:
                if e.kind in ("R", "C", "L", "D", "Q"):
                    return super().element(circuit, el, name, model, value, nets, params)
                # another card (a behavioural source B, a controlled source ...): kept as written
                # in `found`, no device of KLayout's netlist (the caller's `check` may refuse it)
                return True
            if len(nets) != 4:
                self.error(f"{e.name}: a MOS device needs D G S B, got {' '.join(e.nets)}")
            nl = circuit.netlist()
            dc = nl.device_class_by_name(model)
            if dc is None:
                dc = kdb.DeviceClassMOS4Transistor()
                dc.name = model
                dc.add_parameter(kdb.DeviceParameterDefinition("M", "multiplier as written", 1.0))
                nl.add(dc)
            d = circuit.create_device(dc, e.name)
            for t, n in zip(("D", "G", "S", "B"), nets):
                d.connect_terminal(t, n)
            for p, scale in (("W", 1e6), ("L", 1e6), ("M", 1.0)):   # um, as KLayout's MOS classes
                if p in self.written:
                    d.set_parameter(p, self.written[p] * scale)
            return True

    return Delegate()


def read_spice(source, name: str = "", check=None) -> dict:
    """{subcircuit name: Circuit} of a SPICE/CDL netlist: a Path, or its text (then `name` names
    it in messages). check(circuit name, Element) -> message or None is called for each element;
    a message stops the reading as an error at the element's line."""
    import klayout.db as kdb
    if isinstance(source, Path):
        where = name or str(source)
        try:
            text = source.read_text()
        except OSError as e:
            raise NetlistError(f"{where}: {e}") from e
    else:
        text, where = source, name or "<netlist text>"
    spell, defined = _spelling(text, where)
    delegate = _delegate(spell, check)
    nl = kdb.Netlist()
    with tempfile.TemporaryDirectory(prefix="netlist-") as tmp:
        path = source if isinstance(source, Path) else Path(tmp) / "netlist.sp"
        if path is not source:
            path.write_text(text)
        try:
            nl.read(str(path), kdb.NetlistSpiceReader(delegate))
        except RuntimeError as e:
            msg = str(e).replace(str(path), where)
            line = re.search(r" in " + re.escape(where) + r", line (\d+)", msg)
            core = re.split(r"\n| in NetlistSpiceReaderDelegate\.| in " + re.escape(where) + ", line", msg)[0]
            raise NetlistError(f"{where}:{line.group(1)}: {core}" if line else f"{where}: {msg}") from None
    out = {}
    for c in nl.each_circuit():
        if c.name not in defined:       # kit devices, masters the file only instantiates
            continue
        cname = spell.get(c.name.upper(), c.name)
        elements = list(delegate.found.get(c.name, []))
        for s in c.each_subcircuit():      # X instances of subcircuits (not kit devices)
            ref = s.circuit_ref()
            nets = tuple(spell.get(n.name.upper(), n.name) if n else "" for n in
                         (s.net_for_pin(p.id()) for p in ref.each_pin()))
            elements.append(Element(spell.get(("X" + s.name).upper(), "X" + s.name), "X",
                                    spell.get(ref.name.upper(), ref.name), nets))
        out[cname] = Circuit(cname, [spell.get(p.name().upper(), p.name()) for p in c.each_pin()], elements, where)
    return out


def find(circuits: dict, cell: str):
    """The circuit named `cell` without regard to case (SPICE has none), or None."""
    return next((c for n, c in circuits.items() if n.lower() == cell.lower()), None)


def read_circuit(source, cell: str, word: str = ".subckt", name: str = ""):
    """The circuit `cell` of a SPICE netlist (a file, or its text named `name`); NetlistError
    naming the file when it does not read or has no such circuit (`word` spells the card in that
    message)."""
    c = find(read_spice(source if isinstance(source, str) else Path(source), name), cell)
    if c is None:
        raise NetlistError(f"{name or source}: no {word} {cell}")
    return c


def subckt_ports(netlist, cell: str) -> list:
    """Ports of subckt `cell` in the netlist's own order (names as written)."""
    return read_circuit(netlist, cell).ports


def port_map(ports: list, pins: list) -> dict:
    """Case-insensitive pin -> port name as written in the netlist; every pin must be a port."""
    lower = {p.lower(): p for p in ports}
    missing = [p for p in pins if p.lower() not in lower]
    if missing:
        raise ValueError(f"pins {missing} are not ports of the subckt ({' '.join(ports)})")
    extra = [p for p in ports if p.lower() not in {q.lower() for q in pins}]
    if extra:
        raise ValueError(f"subckt ports {extra} are not pins of the cell description")
    return {p: lower[p.lower()] for p in pins}

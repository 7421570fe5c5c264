"""Reading the `.subckt` line of a SPICE netlist (each extractor has its own port order) and the
port list of a cell's Verilog model."""
import re
from pathlib import Path


class ModelError(ValueError):
    """A Verilog model without a readable module header."""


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


def _logical_lines(text: str):
    """SPICE lines with '+' continuations joined, comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt_ports(netlist, cell: str) -> list:
    """Ports of subckt `cell` in the netlist's own order (names as written)."""
    text = Path(netlist).read_text()
    for line in _logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            return [w for w in words[2:] if "=" not in w]
    raise ValueError(f"{netlist}: no .subckt {cell}")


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

"""Reading the `.subckt` line of a SPICE netlist: each extractor has its own port order."""
from pathlib import Path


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

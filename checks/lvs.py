"""Run the kit's run_lvs.py on a GDS against a CDL/SPICE netlist and read its verdict.

run_lvs.py exits 0 whether or not the netlists match, so its exit code is never used. A cell
matches only when all of these hold:
  * the log has the line "Congratulations! Netlists match." and no "Netlists don't match";
  * the .lvsdb cross-reference has the circuit pair of the cell, with both sides present and
    status Match (or MatchWithWarning), and no net, device, pin or subcircuit pair of it that is
    Mismatch / NoMatch / one-sided;
  * the .lvsdb compare log has no error entry (M(E ...): e.g. "Port mismatch", which leaves the
    circuit status at Match) for the cell or for the whole run.

The .lvsdb is read by KLayout (LayoutVsSchematic.read; its xref() gives the circuit, net, device,
pin and subcircuit pairs with their status). KLayout 0.30's Python API gives no compare log entry
of a circuit pair (NetlistCrossReference has no each_log_entry), so compare_log() reads those
alone from the file's Z block: the one piece of the .lvsdb the project reads with its own code.

In a hierarchical run (`--run_mode=deep`, a top netlist instantiating each cell) the log line is
global; read_verdicts() then judges each cell from its own circuit pair and error entries, and a
log that disagrees with an all-clean .lvsdb fails every cell.
"""
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "Netlists don't match"


class LvsError(RuntimeError):
    """run_lvs.py could not be started."""


@dataclass
class Verdict:
    cell: str
    match: bool
    reasons: list = field(default_factory=list)  # why not (or warnings when it matches)
    run_dir: Path = None

    def __bool__(self) -> bool:
        return self.match

    def describe(self) -> str:
        head = f"LVS {self.cell}: {'match' if self.match else 'MISMATCH'}"
        return "\n  ".join([head] + list(self.reasons))


# ------------------------------------------------------------------------------------------------
# .lvsdb compare log. The cross-reference (circuit, net, device, pin and subcircuit pairs and their
# status) is read by KLayout (LayoutVsSchematic.read, xref()). KLayout 0.30's Python API does not
# give the compare log entries of a circuit pair (M(<severity> B('text')) inside X(...) of the Z
# block; NetlistCrossReference has no each_log_entry), and one of them, "Port mismatch", is the
# only trace of a pin label renamed in the layout. This is the one piece read by the project's code: the log
# entries of the top-level Z(...) block and the circuit entry X(layout schematic ...) they sit in.

_TOKEN = re.compile(r"\s*(?:(\()|(\))|'((?:[^'\\]|\\.)*)'|([^\s()']+))")


def compare_log(lvsdb: Path) -> tuple:
    """({circuit name: [(severity, text)]}, [(severity, text)] of no circuit) from the .lvsdb
    compare log; the circuit is named by its schematic name (the layout's when it has none).
    Severity: 'E' error, 'W' warning, 'I' info. A Z block that does not close is an error."""
    text = Path(lvsdb).read_text(errors="replace")
    per, glob = {}, []
    pos = text.rfind("\nZ(")
    if pos < 0:
        return per, glob
    pos += 3
    stack = [["Z"]]     # open lists: [head word, arguments kept]
    while stack:
        m = _TOKEN.match(text, pos)
        if not m:
            raise ValueError(f"{lvsdb}: cannot read the cross-reference at offset {pos}: {text[pos:pos + 40]!r}")
        pos = m.end()
        word, quoted = m.group(4), m.group(3)
        if m.group(1) or (word is not None and text.startswith("(", pos)):
            pos += 0 if m.group(1) else 1
            stack.append([word or ""])
        elif m.group(2):
            done = stack.pop()
            head = done[0]
            if head == "" and stack and stack[-1][0] == "X":
                stack[-1].append(None)                   # '()': the side that is missing
            elif head == "B" and stack and stack[-1][0] == "M":
                stack[-1].append(("B", done[1] if len(done) > 1 else ""))
            elif head == "M":
                sev = next((x for x in done[1:] if isinstance(x, str)), "")
                desc = next((x[1] for x in done[1:] if isinstance(x, tuple)), "")
                circuit = next((f for f in stack if f[0] == "X"), None)
                if circuit is None:
                    glob.append((sev, desc))
                else:
                    names = [n for n in circuit[1:3] if n is not None]
                    per.setdefault(names[-1] if names else "?", []).append((sev, desc))
        elif quoted is not None:
            stack[-1].append(re.sub(r"\\(.)", lambda e: "\n" if e.group(1) == "n" else e.group(1), quoted))
        elif word is not None:
            stack[-1].append(word)
    return per, glob


# ------------------------------------------------------------------------------------------------
# Verdicts.

def _name(obj) -> str:
    if obj is None:
        return "(none)"
    for attr in ("expanded_name", "name"):
        f = getattr(obj, attr, None)
        if f is not None:
            v = f() if callable(f) else f
            if v:
                return str(v)
    return "?"


def _device_text(d) -> str:
    if d is None:
        return "(none)"
    try:
        params = []
        for p in d.device_class().parameter_definitions():
            if p.name in ("W", "L", "AS", "AD", "PS", "PD", "NF", "M"):
                if p.name in ("W", "L"):
                    params.append(f"{p.name}={d.parameter(p.name):.10g}")
        return f"{_name(d)} {d.device_class().name} {' '.join(params)}"
    except Exception:  # keep the verdict even if an attribute is missing in this KLayout
        return _name(d)


def _circuit_reasons(xref, cp, good) -> list:
    """Reasons a circuit pair is not a match (empty if it is)."""
    import klayout.db as kdb
    x = kdb.NetlistCrossReference
    reasons = []
    a, b = cp.first(), cp.second()
    if a is None or b is None:
        reasons.append(f"circuit only in {'schematic' if a is None else 'layout'}")
    if cp.status() not in good:
        reasons.append(f"circuit status {cp.status()}")
    for kind, it, fmt in (("net", xref.each_net_pair, _name), ("device", xref.each_device_pair, _device_text),
                          ("pin", xref.each_pin_pair, _name), ("subcircuit", xref.each_subcircuit_pair, _name)):
        for p in it(cp):
            st = p.status()
            # a device pair "with warning" is a parameter (W/L) difference: not a match
            ok = (x.Match,) if kind == "device" else good
            if st not in ok or p.first() is None or p.second() is None:
                # Skipped (the compare did not decide the pair) is not a match either
                reasons.append(f"{kind} layout {fmt(p.first())} <-> schematic {fmt(p.second())}: {st}")
            elif kind == "pin" and not _same_pin(p.first(), p.second()):
                # Subcircuit pins of a hierarchical run are paired by topology, not by name: a layout
                # pin label on the wrong net shows up only here.
                reasons.append(f"pin name: layout {_name(p.first())} paired with schematic {_name(p.second())}")
    return reasons


def _same_pin(a, b) -> bool:
    """A layout pin (a net name, possibly 'N1,N2' when labels were joined) carries the schematic name."""
    la = {n.strip().upper() for n in _name(a).split(",")}
    return _name(b).strip().upper() in la


def _find_lvsdb(run_dir: Path):
    found = sorted(Path(run_dir).glob("*.lvsdb"))
    return found[0] if found else None


def _log_state(run_dir: Path) -> str:
    """'match', 'mismatch' or 'none' from the run logs."""
    text = "".join(p.read_text(errors="replace") for p in sorted(Path(run_dir).glob("*.log")))
    if MISMATCH_LINE in text:
        return "mismatch"
    if MATCH_LINE in text:
        return "match"
    return "none"


def read_verdicts(run_dir: Path, cells=None) -> dict:
    """{cell: Verdict} for every circuit pair of the .lvsdb (or for `cells`, which must all be
    there). The log line is global to the run; see the module text."""
    import klayout.db as kdb
    run_dir = Path(run_dir)
    lvsdb = _find_lvsdb(run_dir)
    log = _log_state(run_dir)
    if lvsdb is None:
        return {c: Verdict(c, False, [f"no .lvsdb in {run_dir} (see the log there)"], run_dir) for c in (cells or ["?"])}
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None:
        return {c: Verdict(c, False, ["no cross-reference in the .lvsdb (extraction only?)"], run_dir)
                for c in (cells or ["?"])}
    good = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
    per_log, glob_log = compare_log(lvsdb)
    out = {}
    for cp in xref.each_circuit_pair():
        name = _name(cp.second()) if cp.second() is not None else _name(cp.first())
        reasons = _circuit_reasons(xref, cp, good)
        for sev, text in per_log.get(name, []):
            if sev == "E":
                reasons.append(f"error: {text}")
        out[name] = Verdict(name, not reasons, reasons, run_dir)
        for sev, text in per_log.get(name, []):
            if sev == "W":
                out[name].reasons.append(f"warning: {text}")
    all_clean = all(v.match for v in out.values())
    if log != "match":
        why = "log: 'Netlists don't match'" if log == "mismatch" else f"log: no '{MATCH_LINE}' line"
        for v in out.values():
            if all_clean or log == "none":  # the log disagrees with the database: trust neither
                v.match = False
            v.reasons.insert(0, why if not v.match else f"note: {why} (run level; this circuit matched)")
    if cells is not None:
        # The SPICE reader upper-cases subcircuit names: match cell names without case.
        by_upper = {k.upper(): v for k, v in out.items()}
        missing = [c for c in cells if c.upper() not in by_upper]
        sel = {c: by_upper[c.upper()] for c in cells if c.upper() in by_upper}
        for c in missing:
            sel[c] = Verdict(c, False, ["cell not in the LVS cross-reference"], run_dir)
        return sel
    return out


def read_verdict(run_dir: Path, cell: str) -> Verdict:
    """Verdict of one cell compared alone: its log line must say match, and error entries of the
    run that belong to no circuit count against it too."""
    v = read_verdicts(run_dir, [cell])[cell]
    lvsdb = _find_lvsdb(run_dir)
    if lvsdb is not None:
        for sev, text in compare_log(lvsdb)[1]:
            if sev == "E":
                v.reasons.append(f"error: {text}")
                v.match = False
    if _log_state(run_dir) != "match":
        v.match = False
    return v


def run(gds: Path, netlist: Path, topcell: str, run_dir: Path, run_mode: str = "flat",
        python: str = sys.executable, extra=()) -> Path:
    """Runs run_lvs.py (output in run_dir/run_lvs.out); returns run_dir. Never reads its exit code."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in list(run_dir.glob("*.lvsdb")) + list(run_dir.glob("*.log")):
        old.unlink()
    cmd = [python, str(kit.run_lvs_script()), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(netlist).resolve()}", f"--topcell={topcell}", f"--run_dir={run_dir.resolve()}",
           f"--run_mode={run_mode}", *extra]
    try:
        with open(run_dir / "run_lvs.out", "w") as out:
            subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, check=False, cwd=run_dir)
    except OSError as e:
        raise LvsError(f"cannot run {cmd[0]}: {e}") from e
    return run_dir


def run_lvs(gds: Path, netlist: Path, cell: str, run_dir: Path, **kw) -> Verdict:
    """LVS of one cell (flat, the kit's default) and its verdict."""
    return read_verdict(run(gds, netlist, cell, run_dir, **kw), cell)


# ------------------------------------------------------------------------------------------------
# One hierarchical run over many cells placed apart under a top cell.
#
# In deep mode a cell's nets become subcircuit pins only where the parent connects to them. The
# cells are placed apart, so the top gets one label per pin of each instance, on the pin's own
# label spot: "<instance>_<pin>" (nets in `shared`, e.g. VSS joined through the substrate, keep
# their name). The top netlist instantiates each cell with the same net names. Each cell is then
# compared as its own circuit; the pin pairs of a subcircuit are paired by topology, which is why
# _circuit_reasons() also checks that paired pins carry the same name.

PIN_TEXT = (8, 25)  # Metal1 pin labels (kit: text on 8/25)


def label_top(layout, top_cell, shared=("VSS",), text_layer=PIN_TEXT) -> list:
    """Adds the instance pin labels to top_cell; returns [(instance name, cell name, {pin: net})]."""
    import klayout.db as kdb
    li = layout.find_layer(*text_layer)
    out = []
    if li is None:
        return out
    insts = sorted(top_cell.each_inst(), key=lambda i: (i.cell.name))
    for k, inst in enumerate(insts):
        iname = f"I{k}"
        nets = {}
        for s in inst.cell.shapes(li).each():
            if not s.is_text():
                continue
            pin = s.text_string
            net = pin if pin in shared else f"{iname}_{pin}"
            nets[pin] = net
            top_cell.shapes(li).insert(kdb.Text(net, inst.trans * s.text_trans))
        out.append((iname, inst.cell.name, nets))
    return out


def top_subckt(name: str, instances: list, ports: dict) -> str:
    """.SUBCKT `name` instantiating each cell: instances as returned by label_top(), ports
    {cell: [pin, ...]} in the order of each cell's .SUBCKT line. A pin with no label in the layout
    gets its own unconnected net (the compare then reports it)."""
    lines = [f".SUBCKT {name}"]
    for iname, cell, nets in instances:
        lines.append(f"X{iname} " + " ".join(nets.get(p, f"{iname}_{p}") for p in ports[cell]) + f" {cell}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def run_hierarchical(gds: Path, netlist: Path, top: str, cells, run_dir: Path, **kw) -> dict:
    """One --run_mode=deep run; {cell: Verdict} for `cells` and for the top circuit `top` (the
    circuit that uses the cells by position: two ports swapped in a cell's .SUBCKT line leave the
    cell's own pair a match and fail the top). A caller's verdict on the run needs the top's too."""
    cells = list(cells)
    return read_verdicts(run(gds, netlist, top, run_dir, run_mode="deep", **kw), cells + [top])

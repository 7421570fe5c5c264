"""Liberty reading through the `liberty-parser` package (PyPI, pinned in requirements.txt): the
library group of a file as a tree of Group with every value as text (quotes removed), so callers
read tables and arcs without knowing the package. Used to mirror the kit's header (units,
thresholds, table templates), to compare Liberty files and tables, and in the tests. A file the
package cannot read (truncated, garbled, not one library) is a LibertyError (a ValueError)
naming the file and line.

Measured (2 cores): our typ Liberty (1.4 MB) in 1.1 s, the kit's typ Liberty (1.7 MB) in 1.4 s;
every group, attribute and table the same as the project's own reader this replaced, but for one
thing no caller reads: the package takes an unquoted name that starts with a digit and holds an
underscore for a number (the kit's `wire_load_from_area (0, 635, 0_1k)` reads as `1.0k`, since
Python's float() takes "0_1").
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)      # simple: name -> value (string)
    complex: list = field(default_factory=list)    # (name, [args])
    groups: list = field(default_factory=list)

    def sub(self, kind: str, name: str | None = None) -> list:
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.sub(kind, name)
        if len(found) != 1:
            raise KeyError(f"{self.kind}({','.join(self.args)}): {len(found)} x {kind}({name})")
        return found[0]

    def cplx(self, name: str) -> list:
        for n, a in self.complex:
            if n == name:
                return a
        raise KeyError(name)


def _text(v) -> str:
    """A value of the package as the file writes it: a quoted string without its quotes, a number
    in Python's shortest form (the kit's and our files write numbers that way)."""
    from liberty.types import ArithExpression, EscapedString
    if isinstance(v, EscapedString):
        return v.value.replace("\\\n", "")     # a backslash-newline inside quotes continues the line
    if isinstance(v, ArithExpression):
        return v.value
    if isinstance(v, float):
        return repr(v)
    return str(v)


def _group(g) -> Group:
    out = Group(g.group_name, [_text(a) for a in g.args])
    for a in g.attributes:
        if isinstance(a.value, list):
            out.complex.append((a.name, [_text(x) for x in a.value]))
        else:
            out.attrs[a.name] = _text(a.value)
    out.groups = [_group(s) for s in g.groups]
    return out


class LibertyError(ValueError):
    """A Liberty text that cannot be read: the message names the file and the line."""


def parse(text: str, name: str = "<text>") -> Group:
    """The top group of Liberty text; a text the package cannot read raises LibertyError naming
    `name` (the file) and the line: one that ends inside a group or a statement (a truncated
    file) says so."""
    import re
    from liberty.parser import parse_liberty
    try:
        return _group(parse_liberty(text))
    except Exception as e:   # the package raises its own errors, and AssertionError/IndexError
        msg = str(e)
        m = re.search(r"line (\d+)", msg)
        line = int(m.group(1)) if m else None
        at_end = "UnexpectedEndOfFile" in msg or (line is not None and not text.splitlines()[line:] and
                                                   not "".join(text.splitlines()[line - 1:]).strip(" }\t"))
        where = f"{name}:{line}" if line is not None else name
        if at_end:
            raise LibertyError(f"{where}: the text ends inside a group or statement (truncated?)") from None
        raise LibertyError(f"{where}: not a readable Liberty file: {msg}") from None


_READ: dict = {}      # sha-256 of a file's text -> its library group (the package takes ~1 s a file)


def read(path) -> Group:
    """The library group of a Liberty file; a missing, truncated or garbled file raises
    LibertyError naming it. Files of the same text share one tree, read once per process: the
    callers read it and never change it."""
    import hashlib
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: missing")
    text = path.read_text()
    key = hashlib.sha256(text.encode()).hexdigest()
    if key not in _READ:
        lib = parse(text, str(path))
        if lib.kind != "library":
            raise LibertyError(f"{path}: expected one library group, found {lib.kind}")
        if len(_READ) >= 8:
            _READ.pop(next(iter(_READ)))
        _READ[key] = lib
    return _READ[key]


def floats(s: str) -> list:
    return [float(x) for x in s.replace(",", " ").split()]


def table(g: Group) -> tuple:
    """(index_1, index_2, values as rows) of a table group."""
    i1 = floats(g.cplx("index_1")[0]) if any(n == "index_1" for n, _ in g.complex) else []
    i2 = floats(g.cplx("index_2")[0]) if any(n == "index_2" for n, _ in g.complex) else []
    rows = [floats(r) for r in g.cplx("values")]
    return i1, i2, rows


def cell(lib: Group, name: str) -> Group:
    return lib.one("cell", name)


def timing(cell_g: Group, out: str, related: str, timing_type: str = "combinational",
           when: str | None = None) -> Group:
    """The timing group of arc related->out: the default one (no `when`), or the state-dependent
    one whose `when` is `when`."""
    pin = cell_g.one("pin", out)
    for t in pin.sub("timing"):
        if (t.attrs.get("related_pin") == related and t.attrs.get("timing_type", "combinational") == timing_type
                and t.attrs.get("when") == when):
            return t
    raise KeyError(f"{cell_g.args[0]}: no {timing_type} arc {related}->{out}" + (f" when {when}" if when else ""))

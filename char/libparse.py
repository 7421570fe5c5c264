"""A small Liberty reader: groups, simple and complex attributes. Used to mirror the kit's
header (units, thresholds, table templates) and to compare tables in the tests."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

_TOK = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+)',
                  re.S)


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


def _tokens(text: str):
    for m in _TOK.finditer(text):
        if m.group(1) is not None:
            yield m.group(1)[1:-1].replace("\\\n", "")
        elif m.group(2) is not None:
            yield m.group(2)
        elif m.group(3) is not None:
            yield m.group(3)


def parse(text: str) -> Group:
    toks = list(_tokens(text))
    pos = 0

    def group_body(g: Group):
        nonlocal pos
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return
            name = t
            pos += 1
            nxt = toks[pos]
            if nxt == ":":
                pos += 1
                vals = []
                while toks[pos] != ";":
                    vals.append(toks[pos])
                    pos += 1
                pos += 1
                g.attrs[name] = " ".join(vals)
            elif nxt == "(":
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(toks[pos])
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    sub = Group(name, args)
                    group_body(sub)
                    g.groups.append(sub)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g.complex.append((name, args))
            else:
                raise ValueError(f"Liberty parse: unexpected {nxt!r} after {name!r}")

    root = Group("root", [])
    group_body(root)
    return root


def read(path) -> Group:
    """The library group of a Liberty file."""
    root = parse(Path(path).read_text())
    libs = root.sub("library")
    if len(libs) != 1:
        raise ValueError(f"{path}: expected one library group")
    return libs[0]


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

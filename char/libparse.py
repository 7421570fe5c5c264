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


class LibertyError(ValueError):
    """A Liberty text that cannot be read: the message names the file and the line."""


def _tokens(text: str):
    """(token, offset, punctuation?) triples."""
    for m in _TOK.finditer(text):
        if m.group(1) is not None:
            yield m.group(1)[1:-1].replace("\\\n", ""), m.start(), False
        elif m.group(2) is not None:
            yield m.group(2), m.start(), True
        elif m.group(3) is not None:
            yield m.group(3), m.start(), False


def parse(text: str, where: str = "<Liberty text>") -> Group:
    """The root group of a Liberty text. A text that ends inside a group or a statement (a
    truncated file), a `}` that closes nothing, or a statement that is not an attribute or a group
    raises LibertyError naming `where` (the file) and the line."""
    toks = list(_tokens(text))
    pos = 0

    def line(k: int) -> int:
        return text.count("\n", 0, toks[k][1] if k < len(toks) else len(text)) + 1

    def fail(k: int, msg: str):
        raise LibertyError(f"{where}:{line(k)}: {msg}")

    def at(k: int, inside: str) -> tuple:
        """(token, punctuation?) at k; the end of the text here is an error."""
        if k >= len(toks):
            fail(k, f"the text ends inside {inside} (truncated?)")
        return toks[k][0], toks[k][2]

    def group_body(g: Group, top: bool):
        nonlocal pos
        inside = f"group {g.kind} ({', '.join(g.args)})"
        while True:
            if pos >= len(toks):
                if top:
                    return
                fail(pos, f"the text ends inside {inside} (truncated?)")
            t, punct = toks[pos][0], toks[pos][2]
            if punct and t == "}":
                if top:
                    fail(pos, "'}' closes no group")
                pos += 1
                return
            if punct:
                fail(pos, f"unexpected {t!r} in {inside}")
            name = t
            pos += 1
            nxt, punct = at(pos, inside)
            if punct and nxt == ":":
                pos += 1
                vals = []
                while True:
                    v, punct = at(pos, f"attribute {name} of {inside}")
                    if punct and v == ";":
                        break
                    if punct and v in ("{", "}"):
                        fail(pos, f"attribute {name}: unexpected {v!r} before its ';'")
                    vals.append(v)
                    pos += 1
                pos += 1
                g.attrs[name] = " ".join(vals)
            elif punct and nxt == "(":
                pos += 1
                args = []
                while True:
                    v, punct = at(pos, f"{name} ( ... ) of {inside}")
                    if punct and v == ")":
                        break
                    if punct and v in ("{", "}", ";"):
                        fail(pos, f"{name} (: unexpected {v!r} before its ')'")
                    if not (punct and v == ","):
                        args.append(v)
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos][2] and toks[pos][0] == "{":
                    pos += 1
                    sub = Group(name, args)
                    group_body(sub, False)
                    g.groups.append(sub)
                else:
                    if pos < len(toks) and toks[pos][2] and toks[pos][0] == ";":
                        pos += 1
                    g.complex.append((name, args))
            else:
                fail(pos, f"unexpected {nxt!r} after {name!r}")

    root = Group("root", [])
    group_body(root, True)
    return root


def read(path) -> Group:
    """The library group of a Liberty file; a missing, truncated or garbled file raises
    LibertyError naming it."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: missing")
    root = parse(path.read_text(), str(path))
    libs = root.sub("library")
    if len(libs) != 1:
        raise LibertyError(f"{path}: expected one library group, found {len(libs)}")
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

"""Cell description (pins, function, arcs) read from a small TOML file.

Combinational cell::

    cell = "sg13g2_or4_1"
    footprint = "or4"          # optional, default: the cell name
    area = 14.5152             # um^2
    power = "VDD"              # optional, default VDD / VSS
    ground = "VSS"
    inputs = ["A", "B", "C", "D"]
    [outputs]
    X = "(A+B+C+D)"            # Liberty boolean syntax: ! ' & * + | ^ ( ) 0 1

Domino (clocked) cell: ``kind = "domino"`` and ``clock = "CLK"`` (CLK also listed in inputs).
The output function is written with the clock, e.g. ``Z = "CLK&(A+B)"``: the cell
precharges while CLK is low (Z low) and evaluates while CLK is high.

Optional ``[sensitize]`` table: ``"A->X" = {B = 1, C = 0}`` fixes the side inputs of an arc
instead of the first sensitizing vector found.
"""
from __future__ import annotations

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


# ---------------------------------------------------------------- boolean functions
class FunctionError(ValueError):
    pass


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class BoolFunc:
    """A Liberty boolean expression, evaluated on a dict pin -> 0/1."""

    def __init__(self, text: str):
        self.text = text
        self._toks = self._tokenize(text)
        self._pos = 0
        self._tree = self._expr()
        if self._pos != len(self._toks):
            raise FunctionError(f"function {text!r}: unexpected {self._toks[self._pos][1]!r}")
        self.pins = sorted(self._names(self._tree))

    @staticmethod
    def _tokenize(text):
        toks = []
        for m in _TOKEN.finditer(text):
            if m.group(1):
                toks.append(("id", m.group(1)))
            elif m.group(2):
                toks.append(("const", int(m.group(2))))
            elif m.group(3) and not m.group(3).isspace():
                toks.append(("op", m.group(3)))
        return toks

    def _peek(self):
        return self._toks[self._pos] if self._pos < len(self._toks) else (None, None)

    def _take(self):
        t = self._peek()
        self._pos += 1
        return t

    # precedence: ^ (lowest) < + | < & * (and juxtaposition) < ! ' (highest)
    def _expr(self):
        node = self._or()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._or())
        return node

    def _or(self):
        node = self._and()
        while self._peek() in (("op", "+"), ("op", "|")):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._unary()
        while True:
            kind, val = self._peek()
            if (kind, val) in (("op", "&"), ("op", "*")):
                self._take()
                node = ("and", node, self._unary())
            elif kind in ("id", "const") or (kind, val) in (("op", "("), ("op", "!")):
                node = ("and", node, self._unary())   # juxtaposition = AND
            else:
                return node

    def _unary(self):
        kind, val = self._take()
        if (kind, val) == ("op", "!"):
            node = ("not", self._unary())
        elif (kind, val) == ("op", "("):
            node = self._expr()
            if self._take() != ("op", ")"):
                raise FunctionError(f"function {self.text!r}: missing ')'")
        elif kind == "id":
            node = ("pin", val)
        elif kind == "const":
            node = ("const", val)
        else:
            raise FunctionError(f"function {self.text!r}: unexpected {val!r}")
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _names(self, n):
        if n[0] == "pin":
            return {n[1]}
        if n[0] == "const":
            return set()
        return set().union(*(self._names(c) for c in n[1:]))

    def _eval(self, n, v):
        op = n[0]
        if op == "pin":
            return v[n[1]]
        if op == "const":
            return n[1]
        if op == "not":
            return 1 - self._eval(n[1], v)
        a, b = self._eval(n[1], v), self._eval(n[2], v)
        return {"and": a & b, "or": a | b, "xor": a ^ b}[op]

    def __call__(self, values: dict) -> int:
        return self._eval(self._tree, values)


# ---------------------------------------------------------------- cell description
@dataclass
class Arc:
    related: str                 # input pin
    output: str
    kind: str                    # combinational | rising_edge | falling_edge
    sense: str                   # positive_unate | negative_unate | non_unate
    side: dict                   # fixed levels of the other inputs (0/1)
    out_edges: tuple             # output edges measured: ("rise", "fall") or one of them

    @property
    def key(self) -> str:
        return f"{self.related}->{self.output}:{self.kind}"


@dataclass
class CellSpec:
    cell: str
    inputs: list
    outputs: dict                # pin -> function text
    footprint: str = ""
    area: float = 0.0
    power: str = "VDD"
    ground: str = "VSS"
    kind: str = "combinational"  # or "domino"
    clock: str = ""
    sensitize: dict = field(default_factory=dict)

    def __post_init__(self):
        self.footprint = self.footprint or self.cell
        self.funcs = {o: BoolFunc(f) for o, f in self.outputs.items()}
        for o, f in self.funcs.items():
            extra = set(f.pins) - set(self.inputs)
            if extra:
                raise ValueError(f"{self.cell}: function of {o} uses unknown pins {sorted(extra)}")
        if self.kind not in ("combinational", "domino"):
            raise ValueError(f"{self.cell}: kind must be combinational or domino, not {self.kind!r}")
        if self.kind == "domino":
            if self.clock not in self.inputs:
                raise ValueError(f"{self.cell}: domino cell needs clock = one of its inputs")

    @property
    def data_inputs(self) -> list:
        return [p for p in self.inputs if p != self.clock]

    def states(self):
        """Every input state, in binary order of the input list (first input = MSB)."""
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    @staticmethod
    def when(state: dict, pins) -> str:
        return "&".join(p if state[p] else f"!{p}" for p in pins)

    def _side_vectors(self, out, pin, fixed=None):
        f = self.funcs[out]
        others = [p for p in self.inputs if p != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            v = dict(zip(others, bits))
            if fixed and any(v[k] != fixed[k] for k in fixed):
                continue
            lo, hi = f({**v, pin: 0}), f({**v, pin: 1})
            if lo != hi:
                yield v, ("positive_unate" if hi > lo else "negative_unate")

    def sense(self, out, pin) -> str:
        senses = {s for _, s in self._side_vectors(out, pin)}
        if not senses:
            return ""
        return senses.pop() if len(senses) == 1 else "non_unate"

    def arcs(self) -> list:
        """The arcs to characterize, in a fixed order (outputs, then inputs, in spec order)."""
        arcs = []
        for out in self.outputs:
            for pin in self.inputs:
                sense = self.sense(out, pin)
                if not sense:
                    continue
                fixed = self.sensitize.get(f"{pin}->{out}")
                if self.kind == "domino" and pin == self.clock:
                    # evaluate: CLK rise with the data making the function true -> output rise;
                    # precharge: CLK fall -> output fall. Data vector with the fewest 1s (one branch).
                    vecs = [v for v, s in self._side_vectors(out, pin, fixed)]
                    vecs.sort(key=lambda v: (sum(v.values()), [-v[k] for k in sorted(v)]))
                    if sense != "positive_unate" or not vecs:
                        raise ValueError(f"{self.cell}: {out} must rise with {pin} (domino)")
                    side = vecs[0]
                    arcs.append(Arc(pin, out, "rising_edge", "positive_unate", side, ("rise",)))
                    arcs.append(Arc(pin, out, "falling_edge", "positive_unate", side, ("fall",)))
                    continue
                if self.kind == "domino":
                    # data input during evaluation: only an output rise can follow
                    if sense != "positive_unate":
                        raise ValueError(f"{self.cell}: domino output {out} must be monotonic in {pin}")
                    side = next(v for v, s in self._side_vectors(out, pin, {**(fixed or {}), self.clock: 1}))
                    arcs.append(Arc(pin, out, "combinational", "positive_unate", side, ("rise",)))
                    continue
                if sense == "non_unate":
                    # both polarities: the tables take the worse of the two vectors
                    pos = next(v for v, s in self._side_vectors(out, pin, fixed) if s == "positive_unate")
                    neg = next(v for v, s in self._side_vectors(out, pin, fixed) if s == "negative_unate")
                    arcs.append(Arc(pin, out, "combinational", "non_unate", pos, ("rise", "fall")))
                    arcs.append(Arc(pin, out, "combinational", "non_unate", neg, ("rise", "fall")))
                    continue
                side = next(v for v, s in self._side_vectors(out, pin, fixed))
                arcs.append(Arc(pin, out, "combinational", sense, side, ("rise", "fall")))
        return arcs


def load_spec(path) -> CellSpec:
    data = tomllib.loads(Path(path).read_text())
    known = {"cell", "inputs", "outputs", "footprint", "area", "power", "ground", "kind", "clock",
             "sensitize"}
    unknown = set(data) - known
    if unknown:
        raise ValueError(f"{path}: unknown keys {sorted(unknown)}")
    return CellSpec(**data)

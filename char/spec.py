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
LEAK_ALL_MAX = 10

@dataclass
class Arc:
    related: str                 # input pin
    output: str
    kind: str                    # combinational | rising_edge | falling_edge
    sense: str                   # positive_unate | negative_unate | non_unate
    side: dict                   # fixed levels of the other inputs (0/1)
    out_edges: tuple             # output edges measured: ("rise", "fall") or one of them
    when: str = ""               # a state-dependent arc: its side vector in Liberty syntax

    @property
    def key(self) -> str:
        return f"{self.related}->{self.output}:{self.kind}" + (f" when {self.when}" if self.when else "")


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
    footless: bool = False       # domino without a clocked footer: data low while precharging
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

    def leak_states(self) -> list:
        """(when, state) pairs for the leakage groups. Every input state while there are at most
        LEAK_ALL_MAX inputs; a domino cell (clock plus an OR of the data) has four classes, each
        measured at one representative state: CLK low/high x no data input high / A0 high (the
        data inputs are parallel, so one high input stands for any). A footless cell leaves out
        CLK low with a data input high: its precharge then fights the pull-down (a short, not a
        leakage), and the domino contract keeps the data low while CLK is low."""
        if self.kind == "domino":
            data = self.data_inputs
            anyd = "(" + "+".join(data) + ")"
            out = []
            for clk in (0, 1):
                for hi in (0, 1):
                    if self.footless and hi and not clk:
                        continue     # outside the contract: precharge fighting a high input
                    st = {p: 0 for p in self.inputs}
                    st[self.clock] = clk
                    if hi:
                        st[data[0]] = 1
                    cw = self.clock if clk else f"!{self.clock}"
                    out.append((f"{cw}&{anyd}" if hi else f"{cw}&!{anyd}", st))
            return out
        if len(self.inputs) > LEAK_ALL_MAX:
            raise ValueError(f"{self.cell}: {len(self.inputs)} inputs, more than {LEAK_ALL_MAX} "
                             "for one leakage group per state")
        return [(self.when(st, self.inputs), st) for st in self.states()]

    @staticmethod
    def when(state: dict, pins) -> str:
        return "&".join(p if state[p] else f"!{p}" for p in pins)

    @staticmethod
    def arc_when(side: dict) -> str:
        """The `when` of a state-dependent arc, as the kit's Liberty writes it: "(A1 * !A2)"."""
        return "(" + " * ".join(p if v else f"!{p}" for p, v in side.items()) + ")"

    @staticmethod
    def sdf_cond(side: dict) -> str:
        """The `sdf_cond` of a state-dependent arc, as the kit's Liberty writes it:
        "(A1 == 1'b1 && A2 == 1'b0)"."""
        return "(" + " && ".join(f"{p} == 1'b{v}" for p, v in side.items()) + ")"

    def truth(self, out) -> int:
        """Truth table of output `out` as an integer: bit k = value in state k (input bits in
        the order of the input list, first input = MSB), evaluated bit-parallel."""
        cache = self.__dict__.setdefault("_tt", {})
        if out not in cache:
            n = len(self.inputs)
            N = 1 << n
            full = (1 << N) - 1
            masks = {}
            for i, pin in enumerate(self.inputs):
                b = n - 1 - i
                period = 1 << (b + 1)
                block = ((1 << (1 << b)) - 1) << (1 << b)
                masks[pin] = block * (full // ((1 << period) - 1))

            def ev(node):
                op = node[0]
                if op == "pin":
                    return masks[node[1]]
                if op == "const":
                    return full if node[1] else 0
                if op == "not":
                    return full ^ ev(node[1])
                a, c = ev(node[1]), ev(node[2])
                return {"and": a & c, "or": a | c, "xor": a ^ c}[op]
            cache[out] = (ev(self.funcs[out]._tree), masks, full)
        return cache[out]

    def _side_vectors(self, out, pin, fixed=None):
        """(side vector, sense) for every state of the other inputs in which `pin` switches
        the output, in binary order of the other inputs."""
        f, masks, full = self.truth(out)
        n = len(self.inputs)
        b = n - 1 - self.inputs.index(pin)
        m = masks[pin]
        f0 = f & ~m & full
        f1 = (f & m) >> (1 << b)
        pos, neg = f1 & ~f0 & ~m & full, f0 & ~f1 & ~m & full
        if fixed:
            for k, v in fixed.items():
                if k == pin:
                    continue
                keep = masks[k] if v else full ^ masks[k]
                pos &= keep
                neg &= keep
        others = [p for p in self.inputs if p != pin]
        sp, sn = bin(pos)[2:][::-1], bin(neg)[2:][::-1] if neg else ""
        k = -1
        while True:
            a = sp.find("1", k + 1) if pos else -1
            c = sn.find("1", k + 1) if neg else -1
            cand = [x for x in (a, c) if x >= 0]
            if not cand:
                return
            k = min(cand)
            state = {p: (k >> (n - 1 - i)) & 1 for i, p in enumerate(self.inputs)}
            yield {p: state[p] for p in others}, ("positive_unate" if k == a else "negative_unate")

    def sense(self, out, pin) -> str:
        f, masks, full = self.truth(out)
        b = len(self.inputs) - 1 - self.inputs.index(pin)
        m = masks[pin]
        f0 = f & ~m & full
        f1 = (f & m) >> (1 << b)
        pos, neg = bool(f1 & ~f0 & ~m & full), bool(f0 & ~f1 & ~m & full)
        if pos and neg:
            return "non_unate"
        return "positive_unate" if pos else "negative_unate" if neg else ""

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
                    vecs = []
                    for v, s in self._side_vectors(out, pin, fixed):
                        vecs.append(v)
                        if len(vecs) >= 4096:
                            break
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
                vecs = [v for v, s in self._side_vectors(out, pin, fixed)]
                if len(vecs) == 1:
                    arcs.append(Arc(pin, out, "combinational", sense, vecs[0], ("rise", "fall")))
                    continue
                # several sensitizing side vectors: one state-dependent arc per vector, in the
                # kit's order (the other inputs as a binary number, highest first); the engine
                # writes the worst of them at each table point into the default arc
                for v in reversed(vecs):
                    arcs.append(Arc(pin, out, "combinational", sense, v, ("rise", "fall"),
                                    self.arc_when(v)))
        return arcs


def load_spec(path) -> CellSpec:
    data = tomllib.loads(Path(path).read_text())
    known = {"cell", "inputs", "outputs", "footprint", "area", "power", "ground", "kind", "clock",
             "footless", "sensitize"}
    unknown = set(data) - known
    if unknown:
        raise ValueError(f"{path}: unknown keys {sorted(unknown)}")
    return CellSpec(**data)

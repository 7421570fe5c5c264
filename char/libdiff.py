"""Value-by-value comparison of two Liberty files of the same cells (e.g. the committed library
and a regenerated one), grouped by quantity: delay, transition, energy, capacitance, leakage,
constraint.

    python -m char.libdiff OLD.lib NEW.lib [--top 5]

Per quantity: number of values, largest relative difference and where, largest absolute
difference. A relative difference is taken against the larger of |old| and 1 % of the largest
|value| of its table, so a value near zero (an internal energy, a set-up time) does not read
as +500 %."""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass

from . import libparse

KIND = {"cell_rise": "delay", "cell_fall": "delay",
        "rise_transition": "transition", "fall_transition": "transition",
        "rise_power": "energy", "fall_power": "energy",
        "rise_constraint": "constraint", "fall_constraint": "constraint"}
SCALARS = {"capacitance": "capacitance", "rise_capacitance": "capacitance",
           "fall_capacitance": "capacitance", "cell_leakage_power": "leakage", "value": "leakage"}


@dataclass
class Delta:
    kind: str
    where: str
    old: float
    new: float
    scale: float                  # denominator of the relative difference

    @property
    def rel(self) -> float:
        return (self.new - self.old) / self.scale if self.scale else 0.0


def _walk(a: libparse.Group, b: libparse.Group, path: str, out: list):
    for name, kind in SCALARS.items():
        if name in a.attrs and name in b.attrs and (name != "value" or a.kind == "leakage_power"):
            try:
                x, y = float(a.attrs[name]), float(b.attrs[name])
            except ValueError:
                continue
            out.append(Delta(kind, f"{path}.{name}", x, y, abs(x)))
    if a.kind in KIND:
        _, _, ra = libparse.table(a)
        _, _, rb = libparse.table(b)
        if len(ra) != len(rb) or any(len(p) != len(q) for p, q in zip(ra, rb)):
            raise ValueError(f"{path}: table shapes differ")
        top = max(abs(v) for row in ra for v in row)
        for i, (p, q) in enumerate(zip(ra, rb)):
            for j, (x, y) in enumerate(zip(p, q)):
                out.append(Delta(KIND[a.kind], f"{path}[{i}][{j}]", x, y, max(abs(x), 0.01 * top)))
    # sub-groups paired by kind, arguments and the attributes that tell timing groups apart
    def key(g):
        return (g.kind, tuple(g.args), g.attrs.get("related_pin"), g.attrs.get("timing_type"),
                g.attrs.get("when"))
    bb = {}
    for g in b.groups:
        bb.setdefault(key(g), []).append(g)
    for g in a.groups:
        peers = bb.get(key(g))
        if not peers:
            raise ValueError(f"{path}: {g.kind}({','.join(g.args)}) missing in the new file")
        h = peers.pop(0)
        label = g.kind if not g.args else f"{g.kind}({','.join(g.args)})"
        if g.kind == "timing":
            label = f"timing({g.attrs.get('related_pin')},{g.attrs.get('timing_type', 'comb')}" + (
                f",{g.attrs['when']})" if "when" in g.attrs else ")")
        elif g.kind == "leakage_power":
            label = f"leakage({g.attrs.get('when', '')})"
        _walk(g, h, f"{path}/{label}" if path else label, out)


def compare(old_lib, new_lib) -> list:
    """Every numeric value of the old file's cells with its counterpart in the new file."""
    a, b = libparse.read(old_lib), libparse.read(new_lib)
    out = []
    bc = {c.args[0]: c for c in b.sub("cell")}
    for c in a.sub("cell"):
        if c.args[0] not in bc:
            raise ValueError(f"cell {c.args[0]} missing in {new_lib}")
        _walk(c, bc[c.args[0]], c.args[0], out)
    return out


def summary(deltas: list, top: int = 3) -> str:
    lines = []
    for kind in ("delay", "transition", "energy", "capacitance", "leakage", "constraint"):
        ds = [d for d in deltas if d.kind == kind]
        if not ds:
            continue
        changed = sum(1 for d in ds if d.old != d.new)
        worst = sorted(ds, key=lambda d: -abs(d.rel))[:top]
        wabs = max(ds, key=lambda d: abs(d.new - d.old))
        lines.append(f"{kind}: {len(ds)} values, {changed} changed; largest abs {wabs.new - wabs.old:+.4g} "
                     f"({wabs.where}: {wabs.old:.5g} -> {wabs.new:.5g})")
        for d in worst:
            lines.append(f"    {100 * d.rel:+7.2f} %  {d.where}: {d.old:.5g} -> {d.new:.5g}")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m char.libdiff", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("old")
    ap.add_argument("new")
    ap.add_argument("--top", type=int, default=3, help="largest relative differences per quantity")
    a = ap.parse_args(argv)
    print(summary(compare(a.old, a.new), a.top))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""One-rule DRC probes: write them with the csr CLI, run the kit deck once over all of them,
and judge each probe pair from the markers."""
import re
import subprocess
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import drc


@dataclass
class Probe:
    cell: str
    rule: str          # rule-table key
    variant: str       # "at" | "tight"
    value: int
    expect: frozenset  # kit rule names that must flag it (empty: must be clean)
    slot: tuple        # (x0, y0, x1, y1) in nm, top-cell coordinates
    got: set = field(default_factory=set)

    @property
    def ok(self) -> bool:
        return self.got == set(self.expect)

    def describe(self) -> str:
        want = "+".join(sorted(self.expect)) or "clean"
        seen = "+".join(sorted(self.got)) or "clean"
        return f"{self.rule} {self.variant} ({self.value}): expected {want}, DRC gave {seen}"


def read_index(path: Path) -> list:
    probes = []
    for line in Path(path).read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        cell, rule, variant, value, expect, x0, y0, x1, y1 = line.split("\t")
        exp = frozenset() if expect == "-" else frozenset(expect.split("+"))
        probes.append(Probe(cell, rule, variant, int(value), exp, (int(x0), int(y0), int(x1), int(y1))))
    return probes


def write_probes(csr: Path, out_gds: Path, rules="all", sets=(), tech=None) -> list:
    """Runs `csr gds` and returns the probe index it writes beside the GDS."""
    index = Path(out_gds).with_suffix(".tsv")
    cmd = [str(csr), "gds", "--out", str(out_gds), "--index", str(index), "--probes", rules]
    if tech:
        cmd += ["--tech", str(tech)]
    for name, value in sets:
        cmd += ["--set", f"{name}={value}"]
    subprocess.run(cmd, check=True, capture_output=True, text=True)
    return read_index(index)


_POINT = re.compile(r"\(?(-?\d+(?:\.\d+)?),(-?\d+(?:\.\d+)?)")


def attribute(probes: list, markers: list, top: str = "PROBES") -> list:
    """Fills Probe.got from the markers: by the cell a marker is reported in, or, for markers the
    deck reports in the top cell, by the slot that holds the marker's first point.
    Returns the markers that belong to no probe (always a failure)."""
    by_cell = {p.cell: p for p in probes}
    stray = []
    for m in markers:
        if m.cell in by_cell:
            by_cell[m.cell].got.add(m.rule)
            continue
        hit = None
        pt = _POINT.search(m.value)
        if m.cell == top and pt:
            x, y = round(float(pt.group(1)) * 1000), round(float(pt.group(2)) * 1000)
            hit = next((p for p in probes if p.slot[0] <= x <= p.slot[2] and p.slot[1] <= y <= p.slot[3]), None)
        if hit:
            hit.got.add(m.rule)
        else:
            stray.append(m)
    return stray


def failures_by_rule(probes: list) -> dict:
    out = defaultdict(list)
    for p in probes:
        if not p.ok:
            out[p.rule].append(p.describe())
    return dict(out)


def check_probes(csr: Path, work: Path, rules="all", sets=(), threads: int = 0) -> tuple:
    """Writes, runs and judges a probe set. Returns (probes, stray markers)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    gds = work / "probes.gds"
    probes = write_probes(csr, gds, rules, sets)
    markers = drc.run_drc(gds, work / "drc", threads=threads)
    stray = attribute(probes, markers)
    return probes, stray

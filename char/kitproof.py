"""Proof of the engine on kit cells: extract kit cells from the kit GDS (read in place from
$PDK_ROOT), characterize them, write one Liberty, compare with the kit Liberty.

    python -m char.kitproof [--corner typ] [--cells a,b,c] [--out build/char/kitproof_typ.lib]
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from .bench import run_parallel, workers
from .characterize import kit_lib_path
from .corners import corner as get_corner
from .engine import characterize
from .extract import extract, kit_cell_files
from .liberty import write_library
from .spec import load_spec
from .verify import compare

REPO = Path(__file__).resolve().parents[1]
SPECS = REPO / "tests" / "cases" / "char"
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_or4_1"]
# Every (input slew index, load index) point of the 7 x 7 tables is compared.
GRID = [(i, j) for i in range(7) for j in range(7)]
# The tolerances, fixed by the method before any comparison: delays and transitions 10 % (the
# library's own re-simulation tolerance), input capacitance 10 %, internal energy and leakage
# 15 % (energies: the characterization's energy definition differs from the kit's split between
# the edges, so the sum of the rise and fall energy of a point is compared).
TOL_TIMING, TOL_CAP, TOL_ENERGY, TOL_LEAKAGE = 0.10, 0.10, 0.15, 0.15
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def extract_kit_cells(cells, workdir) -> dict:
    gds, cdl = kit_cell_files()
    jobs = [(c, Path(workdir) / c / "extract") for c in cells]
    return dict(zip(cells, run_parallel(lambda j: extract(gds, j[0], cdl, j[1]), jobs)))


def build(workdir, cells=KIT_CELLS, corner_name="typ", out=None, nworkers=None) -> tuple:
    """(liberty path, {cell: CellResult}, {cell: netlist})"""
    corner = get_corner(corner_name)
    workdir = Path(workdir)
    netlists = extract_kit_cells(cells, workdir)
    results = {}
    for c in cells:
        results[c] = characterize(load_spec(SPECS / f"{c}.toml"), netlists[c], corner,
                                  workdir, kit_lib_path(corner), nworkers)
    out = Path(out or workdir / f"kitproof_{corner_name}.lib")
    write_library([results[c] for c in cells], out, kit_lib_path(corner),
                  f"csr_kitproof_{corner.lib_suffix}")
    return out, results, netlists


def _pct(x: float) -> str:
    return f"{100 * x:+.1f} %"


def timing_figures(lib, kit, cell: str) -> list:
    """kitproof-<cell>-<table>: every point of every arc of the table within TOL_TIMING."""
    from checks.unmet import Figure
    diffs = compare(lib, kit, cell, GRID)
    out = []
    for table in TABLES:
        ds = [d for d in diffs if d.table == table]
        if not ds:
            raise ValueError(f"{lib}: {cell} has no {table} table to compare")
        bad = [d for d in ds if abs(d.rel) > TOL_TIMING]
        text = f"{len(bad)} of {len(ds)} points outside"
        if bad:
            text += ": " + ", ".join(f"{d.arc} ({d.i},{d.j}) {_pct(d.rel)}" for d in bad)
        out.append(Figure(f"kitproof-{cell}-{table}", f"the kit proof: {table} of {cell} at every point of "
                          "its 7 x 7 tables (every arc) against the kit's Liberty, typ",
                          f"all within {TOL_TIMING:.0%}", text, not bad))
    return out


def other_figures(lib, kit, cell: str) -> list:
    """kitproof-<cell>-cap (each input pin's capacitance), -energy (rise + fall internal energy
    of each related pin at every point), -leakage (cell_leakage_power)."""
    from checks.unmet import Figure
    from . import libparse
    co, ck = libparse.cell(libparse.read(lib), cell), libparse.cell(libparse.read(kit), cell)
    out = []
    caps = []
    for pin in co.sub("pin"):
        if pin.attrs.get("direction") == "input":
            caps.append((pin.args[0], float(pin.attrs["capacitance"]) /
                         float(ck.one("pin", pin.args[0]).attrs["capacitance"]) - 1))
    if not caps:
        raise ValueError(f"{lib}: {cell} has no input pin capacitance")
    bad = [(p, r) for p, r in caps if abs(r) > TOL_CAP]
    out.append(Figure(f"kitproof-{cell}-cap", f"the kit proof: input capacitance of {cell} against the kit's "
                      "Liberty, typ", f"all within {TOL_CAP:.0%}",
                      f"{len(bad)} of {len(caps)} pins outside" +
                      (": " + ", ".join(f"{p} {_pct(r)}" for p, r in bad) if bad else ""), not bad))
    energy = []
    opin = next(p for p in co.sub("pin") if p.attrs.get("direction") == "output")
    for ip in opin.sub("internal_power"):
        rel = ip.attrs["related_pin"]
        kp = next(g for g in ck.one("pin", opin.args[0]).sub("internal_power") if g.attrs["related_pin"] == rel)
        for i, j in GRID:
            s_o = sum(libparse.table(ip.one(n))[2][i][j] for n in ("rise_power", "fall_power"))
            s_k = sum(libparse.table(kp.one(n))[2][i][j] for n in ("rise_power", "fall_power"))
            energy.append((rel, i, j, s_o / s_k - 1))
    bad = [e for e in energy if abs(e[3]) > TOL_ENERGY]
    worst = max(energy, key=lambda e: abs(e[3]))
    out.append(Figure(f"kitproof-{cell}-energy", f"the kit proof: internal energy (rise + fall) of {cell} at "
                      "every point of every related pin against the kit's Liberty, typ",
                      f"all within {TOL_ENERGY:.0%}",
                      f"{len(bad)} of {len(energy)} points outside" +
                      (f", worst {worst[0]} ({worst[1]},{worst[2]}) {_pct(worst[3])}" if bad else ""), not bad))
    r = float(co.attrs["cell_leakage_power"]) / float(ck.attrs["cell_leakage_power"]) - 1
    out.append(Figure(f"kitproof-{cell}-leakage", f"the kit proof: cell leakage of {cell} against the kit's "
                      "Liberty, typ", f"within {TOL_LEAKAGE:.0%}", _pct(r), abs(r) <= TOL_LEAKAGE))
    return out


def figures(lib, kit, cells=KIT_CELLS) -> list:
    """Every comparison of the kit proof as UNMET.md figures (checks.unmet.Figure)."""
    return [f for c in cells for f in timing_figures(lib, kit, c) + other_figures(lib, kit, c)]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m char.kitproof", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--cells", default=",".join(KIT_CELLS))
    ap.add_argument("--workdir", default=str(REPO / "build" / "char" / "kitproof"))
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    cells = a.cells.split(",")
    lib, results, _ = build(a.workdir, cells, a.corner, a.out)
    print(f"wrote {lib} in {time.monotonic() - t0:.1f} s ({workers()} workers)")
    kit = kit_lib_path(get_corner(a.corner))
    for f in figures(lib, kit, cells):
        print(f"{'met' if f.met else 'NOT MET':8} {f.id}: {f.measured} (target {f.target})")
    for c in cells:
        r = results[c]
        print(f"{c:15} characterization {r.seconds:.1f} s, {r.sims} sims")
    return 0


if __name__ == "__main__":
    sys.exit(main())

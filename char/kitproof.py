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
# table points compared: input slew index 1..4 (0.0966 .. 0.6408 ns) x load index 1..6
# (0.0234 .. 0.3 pF): the grid without the 1 fF column and the extreme slews
POINTS = [(i, j) for i in range(1, 5) for j in range(1, 7)]


def extract_kit_cells(cells, workdir, engine="auto") -> dict:
    gds, cdl = kit_cell_files()
    jobs = [(c, Path(workdir) / c / "extract") for c in cells]
    res = run_parallel(lambda j: extract(gds, j[0], cdl, j[1], engine), jobs)
    return {c: r[0] for c, r in zip(cells, res)}


def build(workdir, cells=KIT_CELLS, corner_name="typ", out=None, nworkers=None) -> tuple:
    """(liberty path, {cell: CellResult}, {cell: netlist})"""
    corner = get_corner(corner_name)
    workdir = Path(workdir)
    netlists = extract_kit_cells(cells, workdir)
    results = {}
    for c in cells:
        results[c] = characterize(load_spec(SPECS / f"{c}.toml"), netlists[c], corner,
                                  workdir / c / corner_name, kit_lib_path(corner), nworkers)
    out = Path(out or workdir / f"kitproof_{corner_name}.lib")
    write_library([results[c] for c in cells], out, kit_lib_path(corner),
                  f"csr_kitproof_{corner.lib_suffix}")
    return out, results, netlists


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
    print(f"agreement with {kit.name}, points slew idx 1-4 x load idx 1-6 (and whole grid):")
    print(f"{'cell':16} {'arc':8} {'table':16} {'max|%|':>7} {'mean%':>7} {'grid max|%|':>12}")
    grid = [(i, j) for i in range(7) for j in range(7)]
    for c in cells:
        diffs = compare(lib, kit, c, POINTS)
        full = compare(lib, kit, c, grid)
        keys = []
        for d in diffs:
            if (d.arc, d.table) not in keys:
                keys.append((d.arc, d.table))
        for arc, table in keys:
            sel = [100 * d.rel for d in diffs if (d.arc, d.table) == (arc, table)]
            fsel = [100 * d.rel for d in full if (d.arc, d.table) == (arc, table)]
            print(f"{c:16} {arc:8} {table:16} {max(abs(x) for x in sel):7.1f} "
                  f"{sum(sel) / len(sel):+7.1f} {max(abs(x) for x in fsel):12.1f}")
        r = results[c]
        print(f"{c:16} characterization {r.seconds:.1f} s, {r.sims} sims")
    return 0


if __name__ == "__main__":
    sys.exit(main())

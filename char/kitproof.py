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
# (input slew index, load index) points asserted within 10 % by tests/test_char_engine.py:
# fast input at mid and heavy load, heavy loads, slow input at light load. Left out: the 1 fF
# column and the slew ~ output-transition diagonal (see the test's docstring).
TEST_POINTS = [(0, 3), (0, 6), (1, 5), (2, 6), (3, 6), (4, 1), (5, 2)]
# reported too: the inner block (slew 0.0966..0.6408 ns x load 0.0234..0.3 pF) and the grid
BLOCK = [(i, j) for i in range(1, 5) for j in range(1, 7)]
GRID = [(i, j) for i in range(7) for j in range(7)]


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
    print(f"agreement with {kit.name} (ours / kit - 1, %): max |%| and mean at the test points,")
    print("max |%| over the inner block (slew idx 1-4 x load idx 1-6) and over the whole grid")
    print(f"{'cell':15} {'arc':6} {'table':16} {'test max':>8} {'mean':>6} {'block':>6} {'grid':>6}")
    for c in cells:
        sets = [compare(lib, kit, c, pts) for pts in (TEST_POINTS, BLOCK, GRID)]
        keys = []
        for d in sets[0]:
            if (d.arc, d.table) not in keys:
                keys.append((d.arc, d.table))
        for arc, table in keys:
            v = [[100 * d.rel for d in ds if (d.arc, d.table) == (arc, table)] for ds in sets]
            print(f"{c:15} {arc:6} {table:16} {max(map(abs, v[0])):8.1f} {sum(v[0]) / len(v[0]):+6.1f} "
                  f"{max(map(abs, v[1])):6.1f} {max(map(abs, v[2])):6.1f}")
        r = results[c]
        print(f"{c:15} characterization {r.seconds:.1f} s, {r.sims} sims")
    return 0


if __name__ == "__main__":
    sys.exit(main())

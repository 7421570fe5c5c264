"""PCell regeneration time of an N=16 parallel NMOS network (depth 1) through the `cellstickrouter`
KLayout library: one placed instance whose width is changed over a grid of widths; each change makes
KLayout produce a new variant (engine run + shape copy). Prints the median per instance, and the
part spent in the engine alone (the same parameters through the C ABI, no KLayout).

usage: python scripts/bench_pcells.py [--n 16] [--depth 1] [--repeat 3]"""
import argparse
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "pcells"))

import klayout.db as kdb  # noqa: E402

from csr_pcells import pcell  # noqa: E402
from csr_pcells.abi import CsrError  # noqa: E402

WIDTHS = [f"{w}n" for w in range(150, 1001, 50)]  # 0.15u .. 1u, 18 points


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--n", type=int, default=16)
    ap.add_argument("--depth", type=int, default=1)
    ap.add_argument("--repeat", type=int, default=3, help="passes over the grid (fresh library each)")
    a = ap.parse_args()

    regen, engine, failed = [], [], {}
    for _ in range(a.repeat):
        pcell.register()  # a fresh library: no cached variants
        ly = kdb.Layout()
        top = ly.create_cell("TOP")
        cell = ly.create_cell("nmos_network", pcell.LIBRARY_NAME, {"n": a.n, "depth": a.depth, "w": "0.74u"})
        inst = top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
        for w in WIDTHS:
            t = time.perf_counter()
            inst.change_pcell_parameter("w", w)
            dt = time.perf_counter() - t
            err = pcell.pcell_error(inst.cell)
            if err:
                failed[w] = err
                continue
            regen.append(dt)
            t = time.perf_counter()
            try:
                pcell.generate("nmos_network", {"n": a.n, "depth": a.depth, "w": w})
            except CsrError as e:
                failed[w] = str(e)
                continue
            engine.append(time.perf_counter() - t)

    med = statistics.median(regen) if regen else float("nan")
    eng = statistics.median(engine) if engine else float("nan")
    print(f"PCell regeneration, nmos_network n={a.n} depth={a.depth}, widths {WIDTHS[0]}..{WIDTHS[-1]} "
          f"({len(WIDTHS)} points x {a.repeat}): median {med * 1e3:.1f} ms per instance "
          f"(min {min(regen) * 1e3:.1f}, max {max(regen) * 1e3:.1f}); engine alone median {eng * 1e3:.1f} ms")
    for w, e in sorted(failed.items()):
        print(f"  failed: w={w}: {e}")


if __name__ == "__main__":
    main()

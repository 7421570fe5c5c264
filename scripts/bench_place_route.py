"""Placement + routing time per cell, and its growth from 4 to 32 parallel inputs (footless domino
OR, as in the library), with diffusion breaks, width in sites and via count. Prints a table."""
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

CSR = Path(sys.argv[1] if len(sys.argv) > 1 else "build/engine/engine/csr")


def domino(n: int) -> str:
    ins = " ".join(f"A{i}" for i in range(n))
    return (f"cell bench_dor{n}\npins CLK {ins} Z\n"
            f"dynamic dyn = !({'|'.join(f'A{i}' for i in range(n))}) clk=CLK wpre=0.5u wn=0.5u\n"
            "pmos dyn Z VDD w=0.3u l=0.13u\ngate Z = !dyn wn=0.5u wp=1u\n")


def main():
    print(f"{'inputs':>6} {'median ms':>10} {'sites':>6} {'breaks N/P':>10} {'vias':>5}")
    with tempfile.TemporaryDirectory() as d:
        base = None
        for n in (4, 8, 16, 32):
            topo = Path(d, f"dor{n}.cell")
            topo.write_text(domino(n))
            times = []
            for _ in range(9):
                t = time.perf_counter()
                subprocess.run([str(CSR), "cells", "--out", f"{d}/x.gds", "--report", f"{d}/r.tsv", str(topo)],
                               check=True, capture_output=True)
                times.append((time.perf_counter() - t) * 1e3)
            row = Path(d, "r.tsv").read_text().splitlines()[1].split("\t")
            ms = statistics.median(times)
            base = base or ms
            print(f"{n:>6} {ms:>10.1f} {row[1]:>6} {row[3] + '/' + row[4]:>10} {row[6]:>5}   x{ms / base:.1f} vs 4 inputs")


main()

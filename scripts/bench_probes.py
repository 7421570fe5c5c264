"""Prints how long the csr CLI takes to write the whole DRC probe set (median of repeated runs)."""
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

csr = Path(sys.argv[1] if len(sys.argv) > 1 else "build/engine/engine/csr")
runs = []
with tempfile.TemporaryDirectory() as d:
    for _ in range(21):
        t = time.perf_counter()
        subprocess.run([str(csr), "gds", "--out", f"{d}/p.gds", "--index", f"{d}/p.tsv"], check=True)
        runs.append(time.perf_counter() - t)
    size = Path(d, "p.gds").stat().st_size
    cells = sum(1 for l in Path(d, "p.tsv").read_text().splitlines() if not l.startswith("#"))
print(f"csr gds (probe set: {cells} probe cells, {size} bytes): median {statistics.median(runs) * 1e3:.2f} ms,"
      f" min {min(runs) * 1e3:.2f} ms over {len(runs)} runs")

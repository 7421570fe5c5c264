"""Many PCell instances into one GDS, in parallel, through the `cellstickrouter` PCell library.

Each worker is a Python process (`python -m csr_pcells.batch --worker`) that registers the PCell
library once and then, for each request line {"name", "kind", "params", "out"} on stdin,
instantiates the PCell in a fresh klayout.db Layout, turns the variant into a plain cell called
`name` (shapes copied from the PCell's cell), writes it to `out` and answers one JSON line
{"name", "error", "seconds"}. The parent keeps `jobs` workers busy (default: the CPUs this process
may run on, so `taskset` is honoured) and waits for each answer without a time limit: the engine
bounds a generation by count (router rip-ups, search attempts) and reports a cell it cannot build
as an error. A worker that dies is an error naming the cell it was building; a new worker takes
the next request. `build()` then reads every generated cell into one layout and places them apart
under a top cell.
"""
import json
import os
import queue
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

PCELLS_DIR = Path(__file__).resolve().parents[1]


@dataclass
class Case:
    name: str     # cell name in the GDS (unique)
    kind: str
    params: dict


@dataclass
class Result:
    case: Case
    error: str = ""
    seconds: float = 0.0
    part: Path = None               # the one-cell GDS the worker wrote
    box: tuple = None               # placement in the top cell, nm (x0, y0, x1, y1)
    extra: dict = field(default_factory=dict)

    @property
    def ok(self) -> bool:
        return not self.error


def cpu_count() -> int:
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


# ------------------------------------------------------------------------------------------------
# Worker side.

def _worker() -> None:
    import klayout.db as kdb

    from . import pcell

    pcell.register()
    out = sys.stdout
    for line in sys.stdin:
        if not line.strip():
            continue
        req = json.loads(line)
        ly = kdb.Layout()
        ly.dbu = 0.001
        t = time.perf_counter()
        err = ""
        try:
            cell = ly.create_cell(req["kind"], pcell.LIBRARY_NAME, req["params"])
            seconds = time.perf_counter() - t
            if cell is None:
                err = f"unknown PCell '{req['kind']}' in library {pcell.LIBRARY_NAME}"
            else:
                err = pcell.pcell_error(cell)
            if not err:
                static = ly.create_cell(req["name"])
                static.copy_shapes(cell)
                ly.delete_cell(cell.cell_index())
                ly.write(req["out"])
        except Exception as e:  # report, never die: the parent waits for one answer per request
            seconds = time.perf_counter() - t
            err = f"{type(e).__name__}: {e}"
        out.write(json.dumps({"name": req["name"], "error": err, "seconds": seconds}) + "\n")
        out.flush()


# ------------------------------------------------------------------------------------------------
# Parent side.

class _Worker:
    def __init__(self, python: str):
        env = dict(os.environ)
        env["PYTHONPATH"] = os.pathsep.join([str(PCELLS_DIR)] + [p for p in env.get("PYTHONPATH", "").split(os.pathsep) if p])
        self.proc = subprocess.Popen([python, "-m", "csr_pcells.batch", "--worker"], stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, env=env)

    def ask(self, req: dict):
        """The answer dict, or None if the worker died (its output ended without an answer)."""
        try:
            self.proc.stdin.write((json.dumps(req) + "\n").encode())
            self.proc.stdin.flush()
        except BrokenPipeError:
            return None
        line = self.proc.stdout.readline()
        if not line.endswith(b"\n"):
            return None
        return json.loads(line)

    def close(self):
        """Ends the worker (killed: it has answered every request) and reaps it."""
        try:
            self.proc.stdin.close()
        except OSError:
            pass
        if self.proc.poll() is None:
            self.proc.kill()
        self.proc.wait()


def generate(cases, parts_dir: Path, jobs: int = 0, python: str = sys.executable) -> dict:
    """{name: Result}: every case instantiated through the PCell library by `jobs` workers."""
    parts_dir = Path(parts_dir)
    parts_dir.mkdir(parents=True, exist_ok=True)
    jobs = jobs or cpu_count()
    todo = queue.Queue()
    for c in cases:
        todo.put(c)
    results = {}
    lock = threading.Lock()

    def run():
        w = _Worker(python)
        try:
            while True:
                try:
                    c = todo.get_nowait()
                except queue.Empty:
                    return
                part = parts_dir / f"{c.name}.gds"
                if part.exists():
                    part.unlink()
                t = time.perf_counter()
                ans = w.ask({"name": c.name, "kind": c.kind, "params": c.params, "out": str(part)})
                if ans is None:
                    w.proc.wait()   # its output has ended: it has exited, or is exiting
                    r = Result(c, f"PCell worker died (exit {w.proc.returncode}) while building cell "
                                  f"{c.name} ({c.kind})", time.perf_counter() - t)
                    w = _Worker(python)
                else:
                    r = Result(c, ans["error"], ans["seconds"], part if not ans["error"] else None)
                with lock:
                    results[c.name] = r
        finally:
            w.close()

    threads = [threading.Thread(target=run) for _ in range(min(jobs, max(1, len(cases))))]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    return results


def place(results: dict, out_gds: Path, top: str = "CSR_TOP", row_width: int = 400_000, gap: int = 6_000):
    """Reads the generated cells into one layout, places them apart (left to right in rows of at
    most row_width nm, `gap` nm between bounding boxes) under `top`, writes out_gds and returns the
    layout. Fills Result.box."""
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.dbu = 0.001
    for r in results.values():
        if r.ok:
            ly.read(str(r.part))
    tc = ly.create_cell(top)
    x = y = 0
    row_h = 0
    for name in sorted(results):
        r = results[name]
        if not r.ok:
            continue
        cell = ly.cell(name)
        b = cell.bbox()
        if x > 0 and x + b.width() > row_width:
            x, y, row_h = 0, y + row_h + gap, 0
        tr = kdb.Trans(x - b.left, y - b.bottom)
        tc.insert(kdb.CellInstArray(cell.cell_index(), tr))
        r.box = (x, y, x + b.width(), y + b.height())
        x += b.width() + gap
        row_h = max(row_h, b.height())
    ly.write(str(out_gds))
    return ly


def build(cases, work: Path, jobs: int = 0, top: str = "CSR_TOP"):
    """generate() + place(): (results, layout, path of the GDS)."""
    work = Path(work)
    results = generate(cases, work / "parts", jobs)
    gds = work / "primitives.gds"
    ly = place(results, gds, top)
    return results, ly, gds


if __name__ == "__main__":
    if sys.argv[1:] == ["--worker"]:
        _worker()
    else:
        sys.exit("usage: python -m csr_pcells.batch --worker   (driven by csr_pcells.batch.generate)")

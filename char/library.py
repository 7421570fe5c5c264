"""The library's views from its layout: extraction of every cell, Liberty per corner, LEF copy.

    python -m char.library extract [--cells a,b]       klayout-pex of every cell -> build/views/extract
    python -m char.library liberty --corner typ [--out F.lib]   (or --corner sf,fs --lib-dir D)
    python -m char.library views                        extraction, typ/slow/fast Liberty, LEF copy

Extraction and the corners share one pool of CPU slots (regenerate): a cell's corners start as
soon as it is extracted, and the corners run side by side.

The cells are those of cells/library.list, in that order. Each cell needs cells/<cell>.cdl, the
Verilog model cells/verilog/<cell>.v (pin order), an entry in char/cells.toml (function), and a
MACRO in the engine's LEF (area). The GDS and LEF come from `make cells` (build/gds/). Each
extracted netlist is rewritten into a canonical form (devices and capacitors sorted) so the
Liberty does not depend on the extractor's output order. A Liberty is written only when every
cell of the corner is done (to a temporary file, then renamed): a failure leaves no partial file.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import Future, ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .bench import cpu_slot, run_parallel, set_slots, workers
from .characterize import kit_lib_path
from .corners import CORNERS, LIBRARY_CORNERS, corner as get_corner
from .engine import characterize
from .extract import extract
from .liberty import write_library
from .spec import CellSpec

REPO = Path(__file__).resolve().parents[1]
CELLS_DIR = REPO / "cells"
GDS = REPO / "build" / "gds" / "csr_cells.gds"
ENGINE_LEF = REPO / "build" / "gds" / "csr_cells.lef"
WORK = REPO / "build" / "views"
LIB_DIR = REPO / "char" / "lib"
LEF_OUT = REPO / "cells" / "lef" / "cellstickrouter.lef"
FUNCTIONS = REPO / "char" / "cells.toml"
LIB_NAME = "cellstickrouter"
SITE_W = 0.48          # um, CoreSite width
ROW_H = 3.78           # um


class LibraryError(RuntimeError):
    pass


@dataclass
class CellFiles:
    name: str
    cdl: Path
    verilog: Path
    spec: CellSpec
    width: float          # um (LEF SIZE)

    @property
    def sites(self) -> int:
        return round(self.width / SITE_W)


def _rel(p: Path) -> str:
    try:
        return str(Path(p).relative_to(REPO))
    except ValueError:
        return str(p)


def library_list(path=CELLS_DIR / "library.list") -> list:
    """The library's cells, as cells/library.list names them (the one reader of that file)."""
    return [l.split()[0] for l in Path(path).read_text().splitlines()
            if l.strip() and not l.lstrip().startswith("#")]


def lef_sizes(lef) -> dict:
    """MACRO name -> (width, height) in um."""
    text = Path(lef).read_text()
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1", text, re.S | re.M):
        s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(2))
        if s:
            out[m.group(1)] = (float(s.group(1)), float(s.group(2)))
    return out


def verilog_pins(vfile) -> tuple:
    """(inputs, outputs) of the model, in declaration order."""
    from .netlist import verilog_ports
    _, _, ins, outs = verilog_ports(vfile)
    return ins, outs


def cell_files(cell: str, sizes: dict, functions: dict) -> CellFiles:
    cdl = CELLS_DIR / f"{cell}.cdl"
    vfile = CELLS_DIR / "verilog" / f"{cell}.v"
    for p, what in ((cdl, "CDL"), (vfile, "Verilog model")):
        if not p.is_file():
            raise LibraryError(f"{cell}: no {what} ({_rel(p)})")
    if cell not in functions:
        raise LibraryError(f"{cell}: no entry in {_rel(FUNCTIONS)}")
    if cell not in sizes:
        raise LibraryError(f"{cell}: no MACRO in the LEF (run `make cells`)")
    ins, outs = verilog_pins(vfile)
    entry = dict(functions[cell])
    kind = entry.pop("kind", "combinational")
    footless = entry.pop("footless", False)
    if sorted(entry) != sorted(outs):
        raise LibraryError(f"{cell}: functions for {sorted(entry)} in {FUNCTIONS.name}, "
                           f"but the Verilog model's outputs are {outs}")
    w, h = sizes[cell]
    clock = "CLK" if kind == "domino" else ""
    try:
        spec = CellSpec(cell=cell, inputs=ins, outputs={o: entry[o] for o in outs},
                        footprint=cell, area=round(w * h, 6), kind=kind, clock=clock,
                        footless=footless)
    except ValueError as e:
        raise LibraryError(f"{cell}: {e}") from None
    return CellFiles(cell, cdl, vfile, spec, w)


def load_cells(cells=None, lef=ENGINE_LEF) -> list:
    cells = cells or library_list()
    if not Path(lef).is_file():
        raise LibraryError(f"{lef} missing: run `make cells`")
    sizes = lef_sizes(lef)
    functions = tomllib.loads(FUNCTIONS.read_text())
    return [cell_files(c, sizes, functions) for c in cells]


# ---------------------------------------------------------------- extraction
_DEV = re.compile(r"^[Xx]")


def _inner_names(ports: list, devs: list, caps: list) -> dict:
    """Canonical names i1, i2, ... of the inner (non-port) nets. The extractor numbers them in
    an order that changes from run to run ($3 and $4 swap), which reorders the sorted netlist
    and moves ngspice's results in the 6th digit. Each net gets a label refined from what it
    touches (colour refinement: device model and size, its terminal, the labels of the device's
    other nets; capacitor values and the other node's label; ports are labelled by name) until
    the labels stop splitting; nets are then numbered in label order. Nets no label tells
    apart are interchangeable (an automorphism), so either numbering gives the same text."""
    import hashlib
    port_set = set(ports)
    nets = sorted({n for d in devs for n in d[0]} | {n for c in caps for n in c[:2]})
    inner = [n for n in nets if n not in port_set]
    label = {n: (f"P:{n}" if n in port_set else "I") for n in nets}
    touch = {n: [] for n in nets}
    for k, (nodes, rest) in enumerate(devs):
        for pos, n in enumerate(nodes):
            touch[n].append(("d", k, pos))
    for k, (a, b, val) in enumerate(caps):
        touch[a].append(("c", k, 0))
        touch[b].append(("c", k, 1))
    classes = 1
    for _ in range(len(inner) + 1):
        new = {}
        for n in nets:
            if n in port_set:
                new[n] = label[n]
                continue
            sig = []
            for kind, k, pos in touch[n]:
                if kind == "d":
                    nodes, rest = devs[k]
                    sig.append(f"d|{rest}|{pos}|" + ",".join(label[m] for m in nodes))
                else:
                    a, b, val = caps[k]
                    sig.append(f"c|{val}|{label[b if pos == 0 else a]}")
            new[n] = "I" + hashlib.sha1("\n".join(sorted(sig)).encode()).hexdigest()[:16]
        label = new
        count = len({label[n] for n in inner})
        if count == classes:
            break
        classes = count
    order = sorted(inner, key=lambda n: label[n])
    return {n: f"i{k + 1}" for k, n in enumerate(order)}


def canonical_netlist(src, cell: str, dst) -> Path:
    """The extracted subckt with canonical inner net names (see _inner_names) and its element
    lines sorted (and renumbered): the same layout gives the same file whatever the extractor
    named and ordered."""
    from .netlist import NetlistError, read_circuit
    try:
        circuit = read_circuit(Path(src), cell)
    except NetlistError as e:
        raise LibraryError(f"{cell}: extracted netlist: {e}") from None
    other = [e for e in circuit.elements if not (e.kind == "X" and e.is_mos) and e.kind != "C"]
    if other:
        raise LibraryError(f"{cell}: extracted netlist has elements other than X/C: {other[0].name} "
                           f"{' '.join(other[0].nets)} {other[0].model}")
    head, ports = f".SUBCKT {circuit.name} {' '.join(circuit.ports)}", circuit.ports
    # nets as KLayout read them; the model and parameters (capacitor values) as written
    devs = [(list(e.nets), " ".join(e.text.split()[4:])) for e in circuit.elements if e.kind == "X"]
    caps = [(e.nets[0], e.nets[1], " ".join(e.text.split()[2:])) for e in circuit.elements if e.kind == "C"]
    name = _inner_names(ports, devs, caps)
    rn = lambda n: name.get(n, n)   # noqa: E731
    devs = sorted(" ".join([rn(n) for n in nodes] + [rest]) for nodes, rest in devs)
    caps = sorted(" ".join(sorted((rn(a), rn(b))) + [val]) for a, b, val in caps)
    out = [f"* {cell}: extracted (klayout-pex 2.5D), canonical inner net names and order", head]
    out += [f"X{k} {d}" for k, d in enumerate(devs)]
    out += [f"C{k} {c}" for k, c in enumerate(caps)]
    out += [".ends", ""]
    tmp = Path(dst).with_suffix(".tmp")
    tmp.write_text("\n".join(out))
    os.replace(tmp, dst)
    return Path(dst)


def netlist_path(cell: str, work=WORK) -> Path:
    return Path(work) / "extract" / f"{cell}.spice"


def extract_one(cf: CellFiles, work=WORK, gds=GDS) -> Path:
    """The canonical extracted netlist of one cell (build/views/extract/<cell>.spice)."""
    raw = extract(gds, cf.name, cf.cdl, Path(work) / "extract" / cf.name)
    return canonical_netlist(raw, cf.name, netlist_path(cf.name, work))


def extract_all(cells: list, work=WORK, gds=GDS) -> dict:
    """cell -> canonical extracted netlist (build/views/extract/<cell>.spice)."""
    if not Path(gds).is_file():
        raise LibraryError(f"{gds} missing: run `make cells`")
    return dict(zip([c.name for c in cells],
                    run_parallel(lambda cf: extract_one(cf, work, gds), cells, workers())))


# ---------------------------------------------------------------- Liberty
def lib_path(corner_name: str, lib_dir=LIB_DIR) -> Path:
    return Path(lib_dir) / f"{LIB_NAME}_{corner_name}.lib"


def differing_line(a, b) -> tuple | None:
    """None when the texts (or bytes) a and b are equal; else (0-based number of the first line
    that differs, that line of a, that line of b), a line past the end of a text given as
    "(the end of the file)"."""
    if a == b:
        return None
    nl = b"\n" if isinstance(a, bytes) else "\n"
    la, lb = a.split(nl), b.split(nl)
    k = next((i for i, (x, y) in enumerate(zip(la, lb)) if x != y), min(len(la), len(lb)))

    def line(ls):
        if k >= len(ls):
            return "(the end of the file)"
        return ls[k].decode(errors="replace") if isinstance(ls[k], bytes) else ls[k]
    return k, line(la), line(lb)


def first_difference(new, committed) -> str:
    """'' when file `new` is byte-equal to the `committed` one; else the first line that differs,
    named by both files and the line number. A missing file raises LibraryError naming it."""
    new, committed = Path(new), Path(committed)
    for p in (committed, new):
        if not p.is_file():
            raise LibraryError(f"{p}: missing")
    d = differing_line(committed.read_bytes(), new.read_bytes())
    if d is None:
        return ""
    k, old, now = d
    return f"{committed}:{k + 1} differs from {new}:{k + 1}: {old!r}, regenerated {now!r}"


def characterize_corner(cells: list, netlists: dict, corner_name: str, work=WORK,
                        nworkers: int | None = None) -> list:
    """CellResults in the order of `cells` (see regenerate; no Liberty is written)."""
    return regenerate(cells, [corner_name], {}, work, netlists=netlists,
                      nworkers=nworkers)["results"][corner_name]


def regenerate(cells: list, corner_names: list, outs: dict, work=WORK, gds=GDS,
               netlists: dict | None = None, nworkers: int | None = None) -> dict:
    """Extraction of every cell (unless `netlists` gives them) and its characterization at every
    corner, all through one pool of `nworkers` CPU slots (default: the CPUs this process may
    use; kpex and ngspice processes take one each). A cell's corners start as soon as its
    netlist is written and the corners run side by side, so no CPU waits for the slowest cell of
    a step; biggest cells first. The Liberty of corner c is written to outs[c] (if given) as
    soon as all its cells are done. The first failure cancels what has not started and is
    raised; a corner written before stays. Returns {"netlists": {cell: path}, "results":
    {corner: [CellResult in the order of `cells`]}, "done": {"extract" / corner: s after start}}."""
    nw = nworkers or workers()
    set_slots(nw)
    t0 = time.monotonic()
    work = Path(work)
    corners = {cn: get_corner(cn) for cn in corner_names}
    kits = {cn: kit_lib_path(c) for cn, c in corners.items()}
    order = sorted(cells, key=lambda c: -len(c.spec.inputs))
    done = {}
    if netlists is None and not Path(gds).is_file():
        raise LibraryError(f"{gds} missing: run `make cells`")

    def extract_task(cf):
        with cpu_slot():
            return extract_one(cf, work, gds)

    with ThreadPoolExecutor(max_workers=nw) as xpool, \
            ThreadPoolExecutor(max_workers=max(2, 2 * nw)) as cpool:
        if netlists is None:
            nfuts = {c.name: xpool.submit(extract_task, c) for c in order}
        else:
            nfuts = {c.name: _done_future(netlists[c.name]) for c in order}

        def char_task(cf, cn):
            return characterize(cf.spec, nfuts[cf.name].result(), corners[cn],
                                work / "char", kits[cn], nw)
        cfuts = {(c.name, cn): cpool.submit(char_task, c, cn) for c in order for cn in corner_names}
        left = {cn: len(cells) for cn in corner_names}
        owner = {f: key[1] for key, f in cfuts.items()}
        extracting = len(nfuts)
        try:
            for f in as_completed(list(nfuts.values()) + list(cfuts.values())):
                f.result()
                if f not in owner:
                    extracting -= 1
                    if not extracting:
                        done["extract"] = time.monotonic() - t0
                    continue
                cn = owner[f]
                left[cn] -= 1
                if not left[cn]:
                    done[cn] = time.monotonic() - t0
                    if cn in outs:
                        write_corner([cfuts[(c.name, cn)].result() for c in cells], cn, outs[cn])
        except BaseException:
            # the first failure stops everything: what has not started is not run
            for f in list(nfuts.values()) + list(cfuts.values()):
                f.cancel()
            raise
    return {"netlists": {c.name: nfuts[c.name].result() for c in cells},
            "results": {cn: [cfuts[(c.name, cn)].result() for c in cells] for cn in corner_names},
            "done": done}


def _done_future(value) -> Future:
    f = Future()
    f.set_result(value)
    return f


def write_corner(results: list, corner_name: str, out) -> Path:
    corner = get_corner(corner_name)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    try:
        write_library(results, tmp, kit_lib_path(corner), f"{LIB_NAME}_{corner.lib_suffix}")
        os.replace(tmp, out)
    finally:
        tmp.unlink(missing_ok=True)
    return out


def copy_lef(src=ENGINE_LEF, dst=LEF_OUT) -> Path:
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    tmp = dst.with_name(dst.name + ".tmp")
    shutil.copyfile(src, tmp)
    os.replace(tmp, dst)
    return dst


def _child_cpu() -> float:
    t = os.times()
    return t.children_user + t.children_system


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m char.library", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=["extract", "liberty", "views"])
    ap.add_argument("--cells", help="comma-separated subset (default cells/library.list)")
    ap.add_argument("--corner", help=f"liberty: corners, comma-separated, of {', '.join(CORNERS)} "
                    f"(default {','.join(LIBRARY_CORNERS)})")
    ap.add_argument("--out", help="liberty: output file (one corner)")
    ap.add_argument("--lib-dir", default=str(LIB_DIR))
    ap.add_argument("--work", default=str(WORK))
    ap.add_argument("-j", "--jobs", type=int, default=0)
    a = ap.parse_args(argv)
    cells = load_cells(a.cells.split(",") if a.cells else None)
    work = Path(a.work)
    nw = a.jobs or workers()
    t0, c0 = time.monotonic(), _child_cpu()
    if a.what == "extract":
        extract_all(cells, work)
        print(f"extracted {len(cells)} cells in {time.monotonic() - t0:.1f} s", flush=True)
        return 0
    netlists = None
    if a.what == "liberty" and all(netlist_path(c.name, work).is_file() for c in cells):
        netlists = {c.name: netlist_path(c.name, work) for c in cells}
    corners = a.corner.split(",") if a.corner else list(LIBRARY_CORNERS)
    bad = [c for c in corners if c not in CORNERS]
    if bad or (a.out and len(corners) != 1):
        raise LibraryError(f"--corner {a.corner}: " + (f"unknown {', '.join(bad)}; one of {', '.join(CORNERS)}"
                                                        if bad else "--out takes one corner"))
    outs = {cn: Path(a.out) if a.out and len(corners) == 1 else lib_path(cn, a.lib_dir) for cn in corners}
    r = regenerate(cells, corners, outs, work, netlists=netlists, nworkers=nw)
    if netlists is None:
        print(f"extracted {len(cells)} cells (done after {r['done']['extract']:.1f} s)")
    for cn in corners:
        res = r["results"][cn]
        print(f"{cn}: {len(res)} cells, {sum(x.sims for x in res)} transients/ops, done after "
              f"{r['done'][cn]:.1f} s, ngspice CPU {sum(x.cpu for x in res):.1f} s -> {outs[cn]}")
    print(f"{time.monotonic() - t0:.1f} s on {nw} CPU(s); CPU of all child processes "
          f"{_child_cpu() - c0:.1f} s", flush=True)
    if a.what == "views":
        print(f"LEF -> {copy_lef()}")
    return 0


def run_cli(fn):
    """Exit code of fn(); a LibraryError or BenchError becomes one `error:` line (exit 2)."""
    from .bench import BenchError
    try:
        return fn()
    except (LibraryError, BenchError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(run_cli(main))

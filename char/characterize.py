"""CLI: characterize one cell at one corner into a Liberty file.

    python -m char.characterize --netlist N --cell C --spec SPEC.toml --corner typ --out F.lib

--netlist is a SPICE netlist holding `.subckt C` (any port order). Alternatively --gds G --cdl D
extracts the cell first (klayout-pex 2.5D) into the work folder.
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

from .bench import kit_root, workers
from .corners import CORNERS, corner as get_corner
from .engine import characterize
from .liberty import write_library
from .spec import load_spec

REPO = Path(__file__).resolve().parents[1]


def kit_lib_path(corner) -> Path:
    p = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / corner.kit_lib
    if not p.is_file():
        raise FileNotFoundError(f"kit Liberty missing: {p}")
    return p


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m char.characterize", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    src = ap.add_mutually_exclusive_group(required=True)
    src.add_argument("--netlist", help="SPICE netlist with .subckt CELL")
    src.add_argument("--gds", help="GDS to extract (needs --cdl)")
    ap.add_argument("--cdl", help="CDL schematic for the extractor's LVS (with --gds)")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--spec", required=True, help="cell description (TOML, see char/spec.py)")
    ap.add_argument("--corner", default="typ", choices=sorted(CORNERS))
    ap.add_argument("--out", required=True, help="Liberty file to write")
    ap.add_argument("--lib-name", help="library name (default cellstickrouter_<corner>)")
    ap.add_argument("--workdir", help="decks and logs, in <workdir>/<cell>/<corner>/<deck>/ "
                                      "(default build/char)")
    ap.add_argument("-j", "--jobs", type=int, default=0, help="parallel ngspice runs (default nproc)")
    a = ap.parse_args(argv)

    t0 = time.monotonic()
    corner = get_corner(a.corner)
    spec = load_spec(a.spec)
    if spec.cell != a.cell:
        ap.error(f"--cell {a.cell} but the spec describes {spec.cell}")
    work = Path(a.workdir) if a.workdir else REPO / "build" / "char"
    netlist = a.netlist
    if a.gds:
        if not a.cdl:
            ap.error("--gds needs --cdl")
        from .extract import extract
        netlist = extract(a.gds, a.cell, a.cdl, work / a.cell / "extract")
        print(f"extracted {a.cell} with klayout-pex: {netlist} ({time.monotonic() - t0:.1f} s)")
    nw = a.jobs or workers()
    res = characterize(spec, netlist, corner, work, kit_lib_path(corner), nw)
    name = a.lib_name or f"cellstickrouter_{corner.lib_suffix}"
    write_library([res], a.out, kit_lib_path(corner), name)
    cpu = os.times()
    print(f"characterized {a.cell} at {corner.name}: {len(res.arcs)} timing groups, {res.sims} "
          f"transients/ops, {res.seconds:.1f} s on {nw} worker(s) "
          f"(total {time.monotonic() - t0:.1f} s wall, child CPU {cpu.children_user + cpu.children_system:.1f} s) "
          f"-> {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

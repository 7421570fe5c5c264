"""Functional simulation of csr_block (flow/rtl/csr_block.v) in Icarus Verilog with our cells'
Verilog models (cells/verilog/, specify delays on) and the kit's: flow/tb/csr_block_tb.v checks
the outputs against a word-level reference, that every footless (stage-2) input is low during
precharge and never falls during evaluation, and that each output toggles.

    python -m flow.sim [--rtl flow/rtl/csr_block.v] [--work build/block/sim]
"""
import argparse
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from checks import kit  # noqa: E402

TB = REPO / "flow" / "tb" / "csr_block_tb.v"
RTL = REPO / "flow" / "rtl" / "csr_block.v"


def simulate(rtl: Path = RTL, work: Path = REPO / "build" / "block" / "sim") -> tuple:
    """(passed, output). Passed only on the testbench's PASS line and no FAIL line."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    kit_v = kit.kit_file("libs.ref", "sg13g2_stdcell", "verilog")
    models = sorted((REPO / "cells" / "verilog").glob("*.v"))
    vvp = work / "csr_block_tb.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(vvp), str(TB), str(rtl),
                           *map(str, models), str(kit_v / "sg13g2_stdcell.v"), str(kit_v / "sg13g2_udp.v")],
                          capture_output=True, text=True)
    if comp.returncode != 0 or not vvp.is_file():
        return False, "iverilog failed:\n" + comp.stdout + comp.stderr
    # bounded by the testbench itself: 400 vectors, then $finish
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    out = run.stdout + run.stderr
    lines = out.splitlines()
    passed = any(l.startswith("PASS ") for l in lines) and not any(l.startswith("FAIL") for l in lines)
    return passed, out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--rtl", type=Path, default=RTL)
    ap.add_argument("--work", type=Path, default=REPO / "build" / "block" / "sim")
    a = ap.parse_args(argv)
    passed, out = simulate(a.rtl, a.work)
    print(out.rstrip())
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

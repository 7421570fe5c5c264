"""Pin access from the OpenROAD flow's Metal2 tracks (checks/pin_access.py): every signal pin needs
Via1 landings on at least two distinct Metal2 tracks at every track phase a cell can see.

Cells built with `csr cells --pin-access` must pass the checker, stay kit-DRC clean in the
abutment array and match their hand CDL; a pin shrunk to a single landing must fail the checker.
The library as `make` builds it (no access bars) is checked too: its cells are known to fall
short and are listed as strict expected failures, so a cell that starts passing is noticed."""
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from conftest import BUILD, CSR, REPO

from checks import abut, drc, lvs, pin_access
from csr_pcells.rules import read_rules

WORK = BUILD / "test" / "pin_access"
RULES = read_rules()
# Library cells the engine gives pin access today within a few seconds each.
ACCESS_CELLS = ["csr_o21ai_1", "csr_nor4_1", "csr_a21oi_1"]
LIB_CELLS = [l.strip() for l in (REPO / "cells" / "library.list").read_text().splitlines()
             if l.strip() and not l.startswith("#")]

pytestmark = pytest.mark.xdist_group("pin_access")


@pytest.fixture(scope="module")
def built():
    WORK.mkdir(parents=True, exist_ok=True)
    gds, lef = WORK / "access.gds", WORK / "access.lef"
    subprocess.run([str(CSR), "cells", "--pin-access", "--out", gds, "--lef", lef,
                    *[REPO / "cells" / f"{c}.cell" for c in ACCESS_CELLS]], check=True, capture_output=True)
    return gds, lef


def test_phases_are_the_seven_of_the_flow():
    r = pin_access.Rules(RULES)
    assert r.phases() == [0, 60, 120, 180, 240, 300, 360]


def test_table_pitch_is_the_flow_s_make_tracks():
    tcl = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "make_tracks.tcl"
    if not tcl.exists():
        pytest.skip(f"{tcl} not installed")
    m = re.search(r"make_tracks Metal2 -x_offset ([0-9.]+) -x_pitch ([0-9.]+)", tcl.read_text())
    assert m and float(m.group(1)) == 0.0
    assert round(float(m.group(2)) * 1000) == RULES["flow.m2_pitch"].value


@pytest.mark.parametrize("cell", ACCESS_CELLS)
def test_every_pin_has_two_landings_per_phase(built, cell):
    table, bad = pin_access.check(built[1], RULES, macros={cell})
    assert table[cell] and bad == []


def _shrink_pin_to_one_landing(lef: Path, out: Path, cell: str, pin: str) -> None:
    """Replaces the pin's rectangles by the Metal1 land of one legal Via1 it had."""
    r = pin_access.Rules(RULES)
    macro = pin_access.read_lef(lef)[cell]
    boxes = macro["pins"][pin][1]
    land = next(l for l in (pin_access.landing_at(x, boxes, macro["m2"], r)
                            for x in range(0, macro["width"] + 1, 60)) if l)
    out_lines, in_pin, in_macro, done = [], False, False, False
    for line in lef.read_text().splitlines():
        w = line.split()
        if w[:2] == ["MACRO", cell]:
            in_macro = True
        if in_macro and w[:2] == ["PIN", pin]:
            in_pin = True
        if in_pin and w and w[0] == "RECT":
            if not done:
                out_lines.append("        RECT " + " ".join(f"{v / 1000:g}" for v in land) + " ;")
                done = True
            continue
        if in_pin and w[:2] == ["END", pin]:
            in_pin = in_macro = False
        out_lines.append(line)
    out.write_text("\n".join(out_lines) + "\n")


def test_pin_shrunk_to_one_landing_fails(built, tmp_path):
    bad_lef = tmp_path / "shrunk.lef"
    _shrink_pin_to_one_landing(built[1], bad_lef, "csr_a21oi_1", "A1")
    table, bad = pin_access.check(bad_lef, RULES, macros={"csr_a21oi_1"})
    counts = table["csr_a21oi_1"]["A1"]
    assert max(counts.values()) == 1 and min(counts.values()) == 0, counts
    assert any(b.startswith("csr_a21oi_1/A1:") for b in bad)
    assert not any(b.startswith("csr_a21oi_1/A2:") for b in bad)


def test_access_cells_drc_clean_and_lvs_match(built):
    gds, _ = built
    arr = WORK / "abut.gds"
    abut.build_array(gds, ACCESS_CELLS, arr)
    with ThreadPoolExecutor(len(ACCESS_CELLS) + 1) as pool:
        markers = pool.submit(drc.run_drc, arr, WORK / "drc", 2)
        verdicts = {c: pool.submit(lvs.run_lvs, gds, REPO / "cells" / f"{c}.cdl", c, WORK / "lvs" / c)
                    for c in ACCESS_CELLS}
        ms = markers.result()
        assert ms == [], drc.count_by_rule(ms)
        for c, v in verdicts.items():
            assert v.result().match, v.result().describe()


@pytest.fixture(scope="module")
def library_lef():
    WORK.mkdir(parents=True, exist_ok=True)
    lef = WORK / "library.lef"
    subprocess.run([str(CSR), "cells", "--out", WORK / "library.gds", "--lef", lef,
                    *[REPO / "cells" / f"{c}.cell" for c in LIB_CELLS]], check=True, capture_output=True)
    return lef


# The default build adds no access bars: every library cell has pins short of landings today.
@pytest.mark.parametrize("cell", [pytest.param(c, marks=pytest.mark.xfail(
    strict=True, reason="default build: no access bars (see csr cells --pin-access)")) for c in LIB_CELLS])
def test_library_cell_pin_access(library_lef, cell):
    table, bad = pin_access.check(library_lef, RULES, macros={cell})
    assert table[cell] and bad == [], bad[:4]

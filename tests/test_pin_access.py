"""Pin access.

The library as `make` builds it: OpenROAD's detailed router (the block flow's) must find an
access point for every signal pin of every cell at every placement the flow can give it (four
orientations x seven Metal2 track phases, checks/drt_access.py); a pin covered by a Metal2
obstruction must be named by it.

The stricter mode `csr cells --pin-access` (checks/pin_access.py: Via1 landings on at least two
distinct Metal2 tracks at every track phase, on-track only) is checked on the cells it builds
today: they pass the checker, stay kit-DRC clean in the abutment array and match the CDL
written from their topology; a pin shrunk to a single landing fails the checker."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from conftest import BUILD, CSR, REPO

from char.library import library_list
from checks import abut, drc, drt_access, lvs, pin_access, unmet, views
from csr_pcells.rules import read_rules

WORK = BUILD / "test" / "pin_access"
RULES = read_rules()
# Library cells the engine gives pin access today within a few seconds each.
ACCESS_CELLS = ["csr_o21ai_1", "csr_nor4_1", "csr_a21oi_1"]
LIB_CELLS = library_list()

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
    tcl = drt_access.platform_file("make_tracks.tcl")   # a clear error naming FLOW_HOME if missing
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


# ------------------------------------------------------------------------------------------------
# The library as `make` builds it. What the block flow's detailed router (OpenROAD DRT) needs
# first is a legal Via1 on every pin, on a track or off it (DRT jogs to a track on Metal2), at a
# point DRT tries: checks/pin_access.check_landings() looks for a pin rectangle whose centre takes
# a legal Via1, from the LEF alone. It is stricter than DRT (one kit pin of 283, SET_B of
# sg13g2_sdfbbp_1, has none, DRT reaches it elsewhere) and named every pin DRT-0073 named in the
# blocks routed while pin access was developed. DRT itself (checks/drt_access.py, 28 placements
# per cell) reaches a cell that passes and names the pin of a planted obstruction; in the routed
# block (tests/test_block.py) it reaches every pin of every cell.

LIB_LEF = BUILD / "gds" / "csr_cells.lef"
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def any_landing_cells() -> set:
    """Library cells whose recorded attempt relaxes the landing to the via's own land (`+any`)."""
    return {c for c in LIB_CELLS
            if re.search(r"^attempt\s+\S*\+any", (REPO / "cells" / f"{c}.cell").read_text(), re.M)}


@pytest.fixture(scope="module")
def landings():
    if not LIB_LEF.exists():
        pytest.fail(f"{LIB_LEF} missing: run `make cells`")
    return pin_access.check_landings(LIB_LEF, RULES, any_landing=any_landing_cells())


def test_most_cells_have_the_minimum_area_landing():
    # the relaxed landing is the exception, recorded per cell (four wide/footed domino cells)
    assert len(any_landing_cells()) <= 4


LANDING_NODE = "tests/test_pin_access.py::test_every_pin_has_a_via1_landing"


def landing_figures(table: dict, bad: list) -> list:
    """One figure per library cell: every signal pin has a legal centre landing (a cell without one
    is a listed UNMET.md row, landing-<cell>, that fails the suite once it passes)."""
    figs = []
    for cell in LIB_CELLS:
        if not table.get(cell):
            raise AssertionError(f"{cell} not in {LIB_LEF}")
        pins = sorted(b.split("/", 1)[1].split(":")[0] for b in bad if b.startswith(cell + "/"))
        figs.append(unmet.Figure(
            f"landing-{cell}", f"signal pins of {cell} with a legal Via1 at the centre of one of their LEF "
            "rectangles (`checks/pin_access.check_landings`, the LEF alone)", "every pin",
            "every pin" if not pins else "none on " + ", ".join(pins), not pins))
    return figs


def test_every_pin_has_a_via1_landing(landings):
    table, bad = landings
    unmet.hold(landing_figures(table, bad), LANDING_NODE)


def test_landing_figure_names_the_cell_and_pin_it_misses(landings):
    # one cell failing while the rest pass: its figure alone is unmet, and names the pin
    table, bad = landings
    ok = [c for c in LIB_CELLS if not any(b.startswith(c + "/") for b in bad)]
    planted = bad + [f"{ok[0]}/X9: no legal Via1 landing"]
    figs = {f.id: f for f in landing_figures(table, planted)}
    assert not figs[f"landing-{ok[0]}"].met and figs[f"landing-{ok[0]}"].measured.endswith("X9")
    assert all(figs[f"landing-{c}"].met for c in ok[1:])
    with pytest.raises(AssertionError, match=f"landing-{ok[0]}"):
        unmet.hold(list(figs.values()), LANDING_NODE)


KIT_SAME_FUNCTIONS = ["sg13g2_nor4_1", "sg13g2_nand4_1", "sg13g2_or4_1", "sg13g2_a21oi_1", "sg13g2_a21oi_2",
                      "sg13g2_a22oi_1", "sg13g2_a221oi_1", "sg13g2_o21ai_1", "sg13g2_inv_1", "sg13g2_nand2_1"]


def test_landing_check_passes_the_kit_cells_of_our_functions():
    table, bad = pin_access.check_landings(KIT_LEF, RULES, set(KIT_SAME_FUNCTIONS))
    assert sorted(table) == sorted(KIT_SAME_FUNCTIONS) and bad == []


def test_placements_show_every_track_phase():
    for width in (1920, 2400, 5280, 14880):   # 4, 5, 11 and 31 sites
        assert drt_access.phases_covered(width) == {0, 60, 120, 180, 240, 300, 360}


def _lef_with_obstruction(lef: Path, out: Path, cell: str, pin: str, grow: float) -> None:
    """One macro of `lef` alone, with a Metal2 obstruction over the Metal1 of `pin` (grown by
    `grow` um): no Via1 can land on the pin any more."""
    text = drt_access.split_lef(lef)[cell]
    rects = views.lef_pins(lef)[cell][pin]
    box = (f"      RECT {min(r.left for r in rects) - grow:.3f} {min(r.bottom for r in rects) - grow:.3f} "
           f"{max(r.right for r in rects) + grow:.3f} {max(r.top for r in rects) + grow:.3f} ;\n")
    if "  OBS\n" in text:
        text = text.replace("  OBS\n", "  OBS\n    LAYER Metal2 ;\n" + box, 1)
    else:
        text = text.replace(f"END {cell}\n", "  OBS\n    LAYER Metal2 ;\n" + box + f"  END\nEND {cell}\n", 1)
    out.write_text(text)


@pytest.fixture(scope="module")
def obstructed():
    WORK.mkdir(parents=True, exist_ok=True)
    bad = WORK / "obstructed.lef"
    _lef_with_obstruction(LIB_LEF, bad, "csr_a21oi_1", "A1", 0.05)
    return bad


def test_planted_obstruction_fails_the_landing_check(obstructed):
    _, bad = pin_access.check_landings(obstructed, RULES)
    assert "csr_a21oi_1/A1: no legal Via1 landing" in bad
    assert "csr_a21oi_1/Y: no legal Via1 landing" not in bad   # far from the obstruction


def test_detailed_router_reaches_a_cell_that_passes_and_names_the_obstructed_pin(obstructed):
    with ThreadPoolExecutor(2) as pool:
        good = pool.submit(drt_access.check, LIB_LEF, WORK / "drt_good", ["csr_a21oi_1"])
        bad = pool.submit(drt_access.check, obstructed, WORK / "drt_bad", ["csr_a21oi_1"])
        good, bad = good.result()["csr_a21oi_1"], bad.result()["csr_a21oi_1"]
    assert good.ok and len(good.aps) == 28 * 4, good.describe()
    assert not bad.ok and "A1" in {p for _, p in bad.no_access}, bad.describe()


def test_phase_access_counts_drt_access_points_per_phase(obstructed, tmp_path):
    """checks/drt_access.phase_access (make route-check's measurement): the kit's sg13g2_a21oi_1 alone
    at the seven phases, each with the CPU of its pin_access call; at phase 0 DRT keeps 23 valid
    access points over its four pins (what its statistics, #stdCellValidViaAp, report with
    `pin_access -verbose 1`). The obstructed pin fails it, named."""
    kit = drt_access.phase_access("sg13g2_a21oi_1", drt_access.platform_file("lef/sg13g2_stdcell.lef"),
                                  tmp_path / "kit")
    assert not kit.failed and sorted(kit.aps) == sorted(kit.cpu) == list(range(7))
    assert sorted(kit.aps[0]) == ["A1", "A2", "B1", "Y"] and sum(kit.aps[0].values()) == 23
    assert all(v > 0 for v in kit.cpu.values()) and min(kit.fewest().values()) >= 1
    bad = drt_access.phase_access("csr_a21oi_1", obstructed, tmp_path / "bad")
    assert bad.failed == "no access point (DRT-0073) for A1", bad.failed


def test_against_pairs_ours_with_the_kit(tmp_path):
    """`python -m checks.drt_access F.lef --against ours=kit` (UNMET.md's pacpu): our cell and the kit
    cell measured in the same run, each from its own LEF, seven phases each, and the CLI prints the
    ratio of their CPU per placement."""
    lef = REPO / "build" / "gds" / "csr_cells.lef"
    [(o, k, po, pk)] = drt_access.compare_phases(lef, [("csr_a21oi_1", "sg13g2_a21oi_1")], tmp_path)
    assert (o, k) == ("csr_a21oi_1", "sg13g2_a21oi_1") and not po.failed and not pk.failed
    assert len(po.cpu) == len(pk.cpu) == 7 and sorted(po.fewest()) == sorted(pk.fewest()) == ["A1", "A2", "B1", "Y"]
    r = subprocess.run([sys.executable, "-m", "checks.drt_access", str(lef), "--work", str(tmp_path / "cli"),
                        "--against", "csr_o21ai_1=sg13g2_o21ai_1"], cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert re.search(r"^csr_o21ai_1: fewest access points .*; sg13g2_o21ai_1: .*= \d+\.\dx$", r.stdout, re.M), r.stdout


def test_pin_metal_takes_only_its_edge_obstructions():
    """A pin's Metal1 listed as OBS near a side edge (the generator's, checks/pin_edge.py) is the
    pin's metal for its landings; an OBS that touches the pin away from the edges is not, nor an
    edge OBS apart from the pin. Edge bands: x < 235 and x > 2400 - 235 nm."""
    pin = (300, 1000, 600, 1300)
    edge_touching = (140, 1000, 300, 1300)     # reaches into the left band, touches the pin
    edge_apart = (140, 2000, 300, 2300)         # in the band, apart from the pin
    inner_touching = (600, 1000, 900, 1300)     # touches the pin, outside both bands
    chained = (2200, 1300, 2300, 1400)          # in the right band, touches nothing of the pin
    macro = {"width": 2400, "pins": {"A": ("SIGNAL", [pin])},
             "m1": [edge_touching, edge_apart, inner_touching, chained], "m2": [], "pin_m2": {}}
    assert pin_access.pin_metal(macro, "A", 235) == [pin, edge_touching]
    # at the margin: an OBS ending exactly at 235 nm is no edge OBS, 5 nm past it is
    at = {**macro, "m1": [(235, 1000, 300, 1300)]}
    past = {**macro, "m1": [(230, 1000, 300, 1300)]}
    assert pin_access.pin_metal(at, "A", 235) == [pin]
    assert pin_access.pin_metal(past, "A", 235) == [pin, (230, 1000, 300, 1300)]

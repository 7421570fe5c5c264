"""Library cells and the placer/router test cells, generated from their topology files: kit DRC
clean in an abutment array with kit cells, LVS against the CDL written from the topology, LEF pins on the GDS pin
shapes, no kit cell copied; and the planted faults that each of these checks must catch."""
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from conftest import BUILD, CASES, CSR, REPO

from char.library import library_list
from checks import abut, damage, drc, kit, lvs, views

WORK = BUILD / "test" / "library"
LIB_CELLS = library_list()
TOPO = sorted((CASES / "topo").glob("*.cell"))
TOPO_CELLS = [p.read_text().split()[1] for p in TOPO]

pytestmark = pytest.mark.xdist_group("library")


def csr(*args):
    return subprocess.run([str(CSR), *map(str, args)], check=True, capture_output=True, text=True)


@pytest.fixture(scope="module")
def built():
    WORK.mkdir(parents=True, exist_ok=True)
    gds, lef = WORK / "cells.gds", WORK / "cells.lef"
    csr("cells", "--out", gds, "--lef", lef, *[REPO / "cells" / f"{c}.cell" for c in LIB_CELLS], *TOPO)
    return gds, lef


def netlist_of(cell):
    return REPO / "cells" / f"{cell}.cdl" if cell in LIB_CELLS else CASES / "topo" / "topo.cdl"


@pytest.fixture(scope="module")
def drc_runs(built):
    gds, _ = built
    arr = WORK / "abut.gds"
    abut.build_array(gds, LIB_CELLS + TOPO_CELLS, arr)
    return (drc.run_drc(arr, WORK / "drc_abut", 2),)


@pytest.mark.parametrize("cell", LIB_CELLS + TOPO_CELLS)
def test_drc_clean_abutting_the_kit(drc_runs, cell):
    markers = [m for m in drc_runs[0] if m.cell == cell]
    assert markers == [], drc.count_by_rule(markers)


def test_abutment_array_has_no_other_marker(drc_runs):
    ours = set(LIB_CELLS + TOPO_CELLS)
    assert [m for m in drc_runs[0] if m.cell not in ours] == []


@pytest.fixture(scope="module")
def lvs_runs(built):
    gds, lef = built
    faulty = {
        # A1 and B1 of the AOI21 swapped in the layout.
        "a21oi_swap": (lambda p: damage.swap_labels(gds, p, "csr_a21oi_1", "A1", "B1"), "csr_a21oi_1"),
        # CLK swapped with an OR input of a domino cell.
        "dor_clk_swap": (lambda p: damage.swap_labels(gds, p, "csr_dor4_fl_1", "CLK", "A0"), "csr_dor4_fl_1"),
        # The keeper's feedback (its gate contact from Z) cut.
        "keeper_cut": (lambda p: damage.remove_poly_contacts(gds, lef, p, "csr_dor8_fl_1", "Z"), "csr_dor8_fl_1"),
    }
    jobs = {c: (gds, c) for c in LIB_CELLS + TOPO_CELLS}
    for name, (make, cell) in faulty.items():
        path = WORK / f"{name}.gds"
        make(path)
        jobs[name] = (path, cell)
    with ThreadPoolExecutor(8) as pool:
        futs = {k: pool.submit(lvs.run_lvs, g, netlist_of(c), c, WORK / "lvs" / k) for k, (g, c) in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.mark.parametrize("cell", LIB_CELLS + TOPO_CELLS)
def test_lvs_matches_the_cdl(lvs_runs, cell):
    v = lvs_runs[cell]
    assert v.match, v.describe()


@pytest.mark.parametrize("fault", ["a21oi_swap", "dor_clk_swap", "keeper_cut"])
def test_planted_layout_fault_fails_lvs(lvs_runs, fault):
    assert not lvs_runs[fault].match


def test_lef_pins_lie_on_gds_pin_shapes(built):
    gds, lef = built
    assert views.lef_pins_off_shape(gds, lef) == []


def test_lef_pin_moved_off_its_shape_is_caught(built, tmp_path):
    gds, lef = built
    text = lef.read_text()
    # Move the first signal pin rectangle of the first macro 1 um up.
    head, sep, rest = text.partition("DIRECTION INPUT")
    port = rest.index("RECT ")
    end = rest.index(";", port)
    x0, y0, x1, y1 = map(float, rest[port + 5:end].split())
    moved = head + sep + rest[:port] + f"RECT {x0} {y0 + 1} {x1} {y1 + 1} " + rest[end:]
    bad_lef = tmp_path / "moved.lef"
    bad_lef.write_text(moved)
    assert views.lef_pins_off_shape(gds, bad_lef) != []


def test_lef_metal2_pin_moved_off_its_shape_is_caught(built, tmp_path):
    """Pin nets' Metal2 is part of the LEF pin: a Metal2 port rectangle moved 1 um up is caught
    on the Metal2 pin layer (10/2)."""
    gds, lef = built
    text = lef.read_text()
    at = text.index("      LAYER Metal2 ;\n        RECT ")   # the first pin with Metal2
    port = text.index("RECT ", at)
    end = text.index(";", port)
    x0, y0, x1, y1 = map(float, text[port + 5:end].split())
    bad_lef = tmp_path / "moved_m2.lef"
    bad_lef.write_text(text[:port] + f"RECT {x0} {y0 + 1} {x1} {y1 + 1} " + text[end:])
    bad = views.lef_pins_off_shape(gds, bad_lef)
    assert len(bad) == 1 and " Metal2 " in bad[0], bad


def test_lef_antenna_areas_are_the_layouts(built):
    """ANTENNAGATEAREA / ANTENNADIFFAREA of every signal pin as KLayout measures the GDS."""
    gds, lef = built
    assert views.antenna_off_layout(gds, lef, WORK / "antenna") == []


def test_antenna_measure_gives_the_kit_lef_numbers():
    """The measure itself: on kit cells it gives the kit LEF's antenna numbers."""
    cells = {"sg13g2_nor4_1", "sg13g2_a21oi_1", "sg13g2_a221oi_1", "sg13g2_o21ai_1", "sg13g2_nand4_1",
             "sg13g2_dfrbp_1"}
    lef = kit.kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")
    assert views.antenna_off_layout(kit.stdcell_gds(), lef, WORK / "antenna_kit", cells) == []


def test_lef_antenna_area_off_the_layout_is_caught(built, tmp_path):
    """Planted: the first ANTENNAGATEAREA of the LEF doubled."""
    gds, lef = built
    text = lef.read_text()
    at = text.index("ANTENNAGATEAREA ") + len("ANTENNAGATEAREA ")
    end = text.index(" ", at)
    bad_lef = tmp_path / "gate.lef"
    bad_lef.write_text(text[:at] + str(2 * float(text[at:end])) + text[end:])
    bad = views.antenna_off_layout(gds, bad_lef, tmp_path)
    assert len(bad) == 1, bad


@pytest.mark.parametrize("cell", LIB_CELLS)
def test_no_kit_cell_copied(built, cell):
    assert views.identical_kit_cells(built[0], cell) == []


def test_copy_check_finds_a_kit_cell(tmp_path):
    """The copy check can fail: a kit cell compared with the kit is found identical."""
    import klayout.db as kdb
    from checks import kit
    src = kdb.Layout()
    src.read(str(kit.stdcell_gds()))
    out = kdb.Layout()
    out.create_cell("x").copy_tree(src.cell("sg13g2_nor4_1"))
    out.write(str(tmp_path / "copy.gds"))
    assert "sg13g2_nor4_1" in views.identical_kit_cells(tmp_path / "copy.gds", "x")


def test_generation_is_deterministic(tmp_path):
    for name in ("a", "b"):
        csr("cells", "--out", tmp_path / f"{name}.gds", "--lef", tmp_path / f"{name}.lef", *TOPO)
    assert (tmp_path / "a.gds").read_bytes() == (tmp_path / "b.gds").read_bytes()
    assert (tmp_path / "a.lef").read_text() == (tmp_path / "b.lef").read_text()


@pytest.mark.parametrize("text, message", [
    ("cell x\npins A Y\ngate Y = !(A & ) wn=1u wp=1u\n", "expression"),
    ("cell x\npins A Y\ngate Y = !A wn=abc wp=1u\n", "parameter 'wn'"),
    ("cell x\npins A Y Q\ngate Y = !A wn=1u wp=1u\n", "pin 'Q' of cell x is not connected"),
])
def test_bad_topology_fails_cleanly(tmp_path, text, message):
    f = tmp_path / "bad.cell"
    f.write_text(text)
    r = subprocess.run([str(CSR), "cells", "--out", tmp_path / "x.gds", f], capture_output=True, text=True)
    assert r.returncode != 0 and message in r.stderr
    assert not (tmp_path / "x.gds").exists()

"""Damaged CDL of library cells, caught by the kit's LVS alone (run_lvs.py, its verdict read from
the log and the .lvsdb by checks/lvs.py), for one static cell (csr_a21oi_1) and one domino cell
(csr_dor4_fl_1).

Widths and lengths: the kit's deck sets no MOS tolerance, so KLayout's default applies: W and L
equal within a relative 1e-6 (TOL). A copy with one device's W changed by 0.99 TOL passes; 1.01
TOL, one 5 nm step larger or smaller, and L one step larger each fail, with the .lvsdb naming that
device's pair. The run joins parallel fingers before the compare, so each change is made on a
device the layout draws in one piece (a change on one finger that its partner undoes would not
be a damage).

Port order: two ports swapped in the cell's .SUBCKT line (A1 and B1 of csr_a21oi_1; CLK and A0
of csr_dor4_fl_1) leave an LVS of the cell alone a match (pins are paired by topology and each
name stays on its net). They are caught where the cell is used by position: a wrapper of two
abutted instances whose instance lines take the port order from the .cell file, the first one's
output wired to the second one's swapped input (checks.damage.chain_wrapper), one deep run; the
top circuit's verdict is read, and it names the nets of the chain.
"""
from concurrent.futures import ThreadPoolExecutor

import pytest
from conftest import BUILD, REPO, build_cells

from checks import damage, lvs
from checks.cdl import read_cell
from checks.drt_access import cpus

pytestmark = pytest.mark.xdist_group("lvs_damage")

WORK = BUILD / "test" / "lvs_damage"
TOL = 1e-6          # KLayout's default relative tolerance of MOS W and L (the kit's deck sets none)
STEP = 0.005        # um: one grid step
# cell: (device for W, device for L, output, the input the chain drives, the two ports swapped)
CELLS = {"csr_a21oi_1": ("MN0", "MP0", "Y", "A1", ("A1", "B1")),
         "csr_dor4_fl_1": ("MN0", "MP1", "Z", "A0", ("CLK", "A0"))}


def cases(cell: str, cdl: str) -> dict:
    """{case: damaged CDL text} of one cell."""
    wdev, ldev = CELLS[cell][:2]
    w = damage.device_value(cdl, cell, wdev, "W")
    l = damage.device_value(cdl, cell, ldev, "L")
    return {"w_inside": damage.set_device(cdl, cell, wdev, "W", w * (1 + 0.99 * TOL)),
            "w_past": damage.set_device(cdl, cell, wdev, "W", w * (1 + 1.01 * TOL)),
            "w_plus_step": damage.set_device(cdl, cell, wdev, "W", w + STEP),
            "w_minus_step": damage.set_device(cdl, cell, wdev, "W", w - STEP),
            "l_plus_step": damage.set_device(cdl, cell, ldev, "L", l + STEP)}


@pytest.fixture(scope="module")
def runs():
    gds, _ = build_cells(WORK, CELLS, lef=False)
    jobs = {}
    for cell, (_, _, out_pin, in_pin, (a, b)) in CELLS.items():
        cdl = (REPO / "cells" / f"{cell}.cdl").read_text()
        for case, text in cases(cell, cdl).items():
            (WORK / f"{cell}-{case}.cdl").write_text(text)
            jobs[(cell, case)] = ("flat", gds, WORK / f"{cell}-{case}.cdl")
        ports = read_cell(REPO / "cells" / f"{cell}.cell").pins + ["VDD", "VSS"]
        wrap_gds = WORK / f"{cell}-wrap.gds"
        wrap = damage.chain_wrapper(gds, wrap_gds, cell, ports, out_pin, in_pin)
        for case, text in (("wrap", cdl), ("wrap_swapped", damage.swap_ports(cdl, cell, a, b))):
            (WORK / f"{cell}-{case}.cdl").write_text(text + wrap)
            jobs[(cell, case)] = ("deep", wrap_gds, WORK / f"{cell}-{case}.cdl")
        # the swapped header checked alone, as the cell's own LVS sees it
        (WORK / f"{cell}-swapped.cdl").write_text(damage.swap_ports(cdl, cell, a, b))
        jobs[(cell, "swapped_alone")] = ("flat", gds, WORK / f"{cell}-swapped.cdl")

    def one(key):
        mode, g, net = jobs[key]
        d = WORK / f"{key[0]}-{key[1]}"
        if mode == "flat":
            return key, lvs.run_lvs(g, net, key[0], d)
        return key, lvs.run_hierarchical(g, net, "WRAP", [key[0]], d)

    with ThreadPoolExecutor(cpus()) as pool:
        return dict(pool.map(one, jobs))


def _device_named(v, cell: str, device: str) -> bool:
    """A device pair of the .lvsdb whose schematic side is `device` (KLayout's SPICE reader drops
    the M of the card name)."""
    return any(r.startswith("device layout") and f"<-> schematic {device[1:]} " in r for r in v.reasons)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_w_within_the_tolerance_matches(runs, cell):
    v = runs[(cell, "w_inside")]
    assert v.match, v.describe()


@pytest.mark.parametrize("case", ["w_past", "w_plus_step", "w_minus_step", "l_plus_step"])
@pytest.mark.parametrize("cell", sorted(CELLS))
def test_w_or_l_past_the_tolerance_fails_naming_the_device(runs, cell, case):
    v = runs[(cell, case)]
    assert not v.match, v.describe()
    device = CELLS[cell][1] if case.startswith("l_") else CELLS[cell][0]
    assert _device_named(v, cell, device), v.describe()


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_the_clean_wrapper_matches_top_and_cell(runs, cell):
    v = runs[(cell, "wrap")]
    assert v["WRAP"].match, v["WRAP"].describe()
    assert v[cell].match, v[cell].describe()


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_swapped_ports_fail_the_top_circuit_on_the_chain(runs, cell):
    a, b = CELLS[cell][4]
    in_pin = CELLS[cell][3]
    other = b if in_pin == a else a
    v = runs[(cell, "wrap_swapped")]
    top = v["WRAP"]
    assert not top.match, top.describe()
    assert f"net layout chain <-> schematic I1_{other}: Mismatch" in top.reasons, top.describe()
    assert f"pin name: layout I0_{a} paired with schematic I0_{b}" in top.reasons, top.describe()


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_swapped_ports_pass_an_lvs_of_the_cell_alone(runs, cell):
    """Why the wrapper is needed: the cell's own compare pairs pins by topology."""
    assert runs[(cell, "swapped_alone")].match, runs[(cell, "swapped_alone")].describe()
    assert runs[(cell, "wrap_swapped")][cell].reasons[0].startswith("note:")


def test_a_damage_edit_of_a_missing_device_or_port_is_an_error():
    cdl = (REPO / "cells" / "csr_a21oi_1.cdl").read_text()
    with pytest.raises(ValueError, match="no device MN9"):
        damage.set_device(cdl, "csr_a21oi_1", "MN9", "W", 1.0)
    with pytest.raises(ValueError, match="no port C1"):
        damage.swap_ports(cdl, "csr_a21oi_1", "A1", "C1")
    with pytest.raises(ValueError, match="no .SUBCKT csr_nonesuch"):
        damage.device_value(cdl, "csr_nonesuch", "MN0", "W")
    with pytest.raises(ValueError, match="no pin label for Q"):
        damage.chain_wrapper(BUILD / "gds" / "csr_cells.gds", BUILD / "test" / "x.gds", "csr_a21oi_1",
                             ["A1", "Q"], "Y", "A1")

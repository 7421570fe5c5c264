"""Library cells wired like the kit's, on GatPoly, Cont and Metal1 alone (issues 16 and 17: the
static cells, and the domino cells with the domino floorplan).

A library cell without the Metal2 option (`metal2 on`, cells/FORMAT.md) is routed on Metal1 with
GatPoly as the router's second layer (joined by Cont), its input pins reserved before routing as
Metal1 pads of 0.33 x 0.50 um: its GDS holds no Metal2 and no Via1, and DRT's `pin_access` finds
at least two valid access points on each signal pin at each of the seven Metal2 track phases a
cell at x = m * 0.48 um sees (checks.drt_access.phase_access).

The no-Metal2 check is shown failing on a cell built with the Metal2 option (a real product
option, not a planted switch), on one Metal2 box or one Via1 cut added to a copy of a clean cell's
GDS, and on a garbled GDS; the access gate is shown at its limit (two points pass, one fails),
on a phase missing from a result and on a failed run.
"""
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor

import klayout.db as kdb
import pytest
from conftest import BUILD, CSR, REPO

from checks import drt_access, figures

WORK = BUILD / "test" / "metal1"
# One worker builds the module's files (its fixtures write fixed paths under WORK).
pytestmark = pytest.mark.xdist_group("metal1")
LIB_CELLS = figures.library_cells()
METAL1_CELLS = figures.metal1_cells()


@pytest.fixture(scope="module")
def built():
    WORK.mkdir(parents=True, exist_ok=True)
    gds, lef = WORK / "cells.gds", WORK / "cells.lef"
    subprocess.run([str(CSR), "cells", "--out", gds, "--lef", lef, *[REPO / "cells" / f"{c}.cell" for c in METAL1_CELLS]],
                   check=True, capture_output=True)
    return gds, lef


def test_metal1_cells_are_the_cells_without_the_option():
    assert METAL1_CELLS, "no library cell is wired on Metal1 alone"
    assert any(c.startswith("csr_dor") for c in METAL1_CELLS), "no domino cell is wired on Metal1 alone"
    for c in METAL1_CELLS:
        assert "metal2" not in figures.cell_statements(c)


@pytest.mark.parametrize("cell", METAL1_CELLS)
def test_no_metal2_or_via1_in_the_gds(built, cell):
    gds, _ = built
    assert figures.metal2_cells(gds, [cell]) == []


def test_a_cell_built_with_the_metal2_option_fails_the_check(tmp_path):
    """csr_a22oi_1 with `metal2 on`: the router wires it on Metal1 and Metal2 (with Via1)."""
    text = (REPO / "cells" / "csr_a22oi_1.cell").read_text()
    body = "".join(l + "\n" for l in text.splitlines() if not l.startswith("attempt"))
    src = tmp_path / "csr_a22oi_1.cell"
    src.write_text(body + "metal2 on\n")
    gds = tmp_path / "m2.gds"
    subprocess.run([str(CSR), "cells", "--out", gds, src], check=True, capture_output=True)
    assert figures.metal2_cells(gds, ["csr_a22oi_1"]) == ["csr_a22oi_1"]


@pytest.mark.parametrize("layer", ["Metal2", "Via1"])
def test_one_shape_on_a_copy_fails_the_check(built, tmp_path, layer):
    """The smallest fault past the limit: one 5 x 5 nm box of Metal2 (or of Via1 alone)."""
    gds, _ = built
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(METAL1_CELLS[0])
    cell.shapes(ly.layer(*figures.METAL[layer])).insert(kdb.Box(1000, 1000, 1005, 1005))
    bad = tmp_path / "bad.gds"
    ly.write(str(bad))
    assert figures.metal2_cells(bad, [METAL1_CELLS[0]]) == [METAL1_CELLS[0]]
    assert figures.metal2_cells(bad, METAL1_CELLS[1:]) == []


def test_a_garbled_gds_is_an_error(tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(Exception):
        figures.metal2_cells(bad, METAL1_CELLS)


def test_a_cell_missing_from_the_gds_is_an_error(built):
    gds, _ = built
    with pytest.raises(KeyError, match="csr_nonesuch"):
        figures.metal2_cells(gds, ["csr_nonesuch"])


@pytest.fixture(scope="module")
def access(built):
    _, lef = built
    with ThreadPoolExecutor(4) as pool:
        futs = {c: pool.submit(drt_access.phase_access, c, lef, WORK / "access" / c) for c in METAL1_CELLS}
        return {c: f.result() for c, f in futs.items()}


@pytest.mark.parametrize("cell", METAL1_CELLS)
def test_two_valid_access_points_per_pin_at_every_phase(access, cell):
    ph = access[cell]
    assert drt_access.access_ok(ph, need=2), f"{cell}: {ph.failed or ph.fewest()}"
    assert set(ph.aps) == set(range(drt_access.PHASES))


def _phases(aps_per_phase, failed=""):
    ph = drt_access.Phases("m")
    for p, aps in aps_per_phase.items():
        ph.aps[p], ph.cpu[p] = aps, 0.1
    ph.failed = failed
    return ph


def test_access_gate_at_its_limit():
    full = {p: {"A": 2, "Y": 3} for p in range(7)}
    assert drt_access.access_ok(_phases(full), need=2)
    one = {**full, 3: {"A": 1, "Y": 3}}
    assert not drt_access.access_ok(_phases(one), need=2)


def test_access_gate_refuses_a_missing_phase_or_a_failed_run():
    full = {p: {"A": 2, "Y": 3} for p in range(7)}
    assert not drt_access.access_ok(_phases({p: v for p, v in full.items() if p != 6}), need=2)
    assert not drt_access.access_ok(_phases(full, failed="no access point (DRT-0073) for A"), need=2)
    assert not drt_access.access_ok(_phases({}), need=2)


@pytest.mark.parametrize("text, message", [
    ("metal2\n", "'metal2' takes one value, on or off"),
    ("metal2 yes\n", "'metal2' takes one value, on or off"),
    ("metal2 on off\n", "'metal2' takes one value, on or off"),
])
def test_bad_metal2_statement_is_named(tmp_path, text, message):
    src = tmp_path / "bad.cell"
    src.write_text("cell csr_bad\npins A Y\ngate Y = !A wn=0.42u wp=0.42u\n" + text)
    p = subprocess.run([str(CSR), "cells", "--out", tmp_path / "bad.gds", src], capture_output=True, text=True)
    assert p.returncode != 0
    assert f"{src}:4: {message}" in p.stderr


@pytest.mark.parametrize("attempt, message", [
    # The kit floorplan needs a cell wired on Metal1 alone.
    ("metal2 on\nattempt 100:0:0:all+kit0\n", "csr_bad: attempt '100:0:0:all+kit0': the kit floorplan (+kit) needs a cell"),
    # Its row-pair rank just past the range, and garbled.
    ("attempt 100:0:0:all+kit16\n", ":4: attempt '100:0:0:all+kit16' must be"),
    ("attempt 100:0:0:all+kitq\n", ":4: attempt '100:0:0:all+kitq' must be"),
])
def test_bad_kit_floorplan_attempt_is_named(tmp_path, attempt, message):
    src = tmp_path / "bad.cell"
    src.write_text("cell csr_bad\npins A Y\ngate Y = !A wn=0.42u wp=0.42u\n" + attempt)
    p = subprocess.run([str(CSR), "cells", "--out", tmp_path / "bad.gds", src], capture_output=True, text=True)
    assert p.returncode != 0
    assert message in p.stderr, p.stderr


def test_kit_floorplan_rank_at_its_limit(tmp_path):
    """csr_a21oi_1 has 4 row pairs with the same gate sequence: its last (rank 3) builds, rank 4 is
    refused by name (CSR_DEBUG_ONCE: the named attempt alone, no search after it)."""
    base = (REPO / "cells" / "csr_a21oi_1.cell").read_text()
    body = "".join(l + "\n" for l in base.splitlines() if not l.startswith("attempt"))
    out = {}
    for rank in (3, 4):
        src = tmp_path / f"r{rank}.cell"
        src.write_text(body + f"attempt 100:0:0:all+kit{rank}\n")
        out[rank] = subprocess.run([str(CSR), "cells", "--out", tmp_path / f"r{rank}.gds", src], capture_output=True,
                                   text=True, env={**os.environ, "CSR_DEBUG_ONCE": "1"})
    assert out[3].returncode == 0, out[3].stderr
    assert out[4].returncode != 0
    assert "no row pair of rank 4 (4 pairs with the same gate sequence)" in out[4].stderr, out[4].stderr


DOMINO_OR2 = """cell csr_bad
pins CLK A0 A1 Z
dynamic dyn = !(A0 | A1)  clk=CLK wpre=0.55u wn=0.55u
pmos  dyn Z VDD  w=0.30u l=0.18u
gate  Z = !dyn  wn=0.42u wp=1.12u
"""


@pytest.mark.parametrize("text, attempt, message", [
    # The domino floorplan needs a dynamic stage, and a cell wired on Metal1 alone.
    ("cell csr_bad\npins A Y\ngate Y = !A wn=0.42u wp=0.42u\n", "attempt 100:0:0:all+dom0\n",
     "csr_bad: attempt '100:0:0:all+dom0': the domino floorplan (+dom) needs a cell with one dynamic stage"),
    (DOMINO_OR2 + "metal2 on\n", "attempt 100:0:0:all+dom0\n",
     "csr_bad: attempt '100:0:0:all+dom0': the domino floorplan (+dom) needs a cell with one dynamic stage"),
    # Its arrangement just past the range (2 arrangements without other devices), past the
    # attempt syntax, and garbled.
    (DOMINO_OR2, "attempt 100:0:0:all+dom2\n", "the domino floorplan has arrangements 0..1"),
    (DOMINO_OR2, "attempt 100:0:0:all+dom256\n", "attempt '100:0:0:all+dom256' must be"),
    (DOMINO_OR2, "attempt 100:0:0:all+domq\n", "attempt '100:0:0:all+domq' must be"),
])
def test_bad_domino_floorplan_attempt_is_named(tmp_path, text, attempt, message):
    src = tmp_path / "bad.cell"
    src.write_text(text + attempt)
    p = subprocess.run([str(CSR), "cells", "--out", tmp_path / "bad.gds", src], capture_output=True, text=True)
    assert p.returncode != 0
    assert message in p.stderr, p.stderr


NAND2 = "cell csr_bad\npins A B Y\ngate Y = !(A & B) wn=0.42u wp=0.42u\n"


@pytest.mark.parametrize("text, message", [
    ("columns\n", ":4: 'columns' needs the gate net of each column"),
    ("columns A VSS\n", ":4: 'columns' names gate nets, not VSS"),
    ("columns A B\ncolumns A B\n", ":5: a second 'columns'"),
    ("columns A Q\n", "'columns' of cell csr_bad: 'Q' is no device's gate"),
    ("columns A B\nmetal2 on\n", "'columns' of cell csr_bad orders the kit floorplan, which needs a cell without"),
    # one gate short of the rows' two devices, one past, and a sequence no row pair takes
    ("columns A\n", "csr_bad: 'columns' names 1 gates, each diffusion row has 2 devices"),
    ("columns A B A\n", "csr_bad: 'columns' names 3 gates, each diffusion row has 2 devices"),
    ("columns A A\n", "csr_bad: 'columns': no NMOS and PMOS row take that gate sequence"),
])
def test_bad_columns_statement_is_named(tmp_path, text, message):
    src = tmp_path / "bad.cell"
    src.write_text(NAND2 + text)
    p = subprocess.run([str(CSR), "cells", "--out", tmp_path / "bad.gds", src], capture_output=True, text=True)
    assert p.returncode != 0
    assert message in p.stderr, p.stderr


def test_domino_floorplan_arrangement_at_its_limit(tmp_path):
    """csr_dor4_fl_1 with the domino floorplan alone (CSR_DEBUG_ONCE: the named attempt, no search
    after it): arrangement 0 builds without Metal2, the last one (1) is taken (the router, not the
    range, refuses it: the keeper left of the PMOS contact of the dynamic node), 2 is refused."""
    base = (REPO / "cells" / "csr_dor4_fl_1.cell").read_text()
    body = "".join(l + "\n" for l in base.splitlines() if not l.startswith("attempt"))
    out = {}
    for r in (0, 1, 2):
        src = tmp_path / f"r{r}" / "csr_dor4_fl_1.cell"
        src.parent.mkdir()
        src.write_text(body + f"attempt 100:0:0:all+dom{r}\n")
        out[r] = subprocess.run([str(CSR), "cells", "--out", src.parent / "c.gds", src], capture_output=True,
                                text=True, env={**os.environ, "CSR_DEBUG_ONCE": "1"})
    assert out[0].returncode == 0, out[0].stderr
    assert figures.metal2_cells(tmp_path / "r0" / "c.gds", ["csr_dor4_fl_1"]) == []
    assert out[1].returncode != 0 and "router: net" in out[1].stderr, out[1].stderr
    assert out[2].returncode != 0
    assert "the domino floorplan has arrangements 0..1" in out[2].stderr, out[2].stderr


@pytest.mark.parametrize("order", ["A B", "B A"])
def test_columns_set_the_gate_sequence(tmp_path, order):
    """Both orders of a NAND2's two gates build; the poly columns follow the order given (the
    gate over its input pin's pad: A's pad left of B's in "A B" and right of it in "B A")."""
    src = tmp_path / "csr_bad.cell"
    src.write_text(NAND2 + f"columns {order}\n")
    lef = tmp_path / "x.lef"
    p = subprocess.run([str(CSR), "cells", "--out", tmp_path / "x.gds", "--lef", lef, src], capture_output=True,
                       text=True)
    assert p.returncode == 0, p.stderr
    from checks.pin_access import read_lef
    pins = read_lef(lef)["csr_bad"]["pins"]
    xa, xb = (min(r[0] for r in pins[n][1]) for n in ("A", "B"))
    assert (xa < xb) == (order == "A B")

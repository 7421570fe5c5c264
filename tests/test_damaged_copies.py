"""Damaged copies (the CI gate): each test damages a copy of generated cells in build/ in one way
and asserts that the check meant to catch that damage fails, for the right reason. The clean
copy passes the same checks in test_library_cells.py."""
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest
from conftest import BUILD, CSR, REPO

from checks import damage, drc, lvs

WORK = BUILD / "test" / "damaged"
CELLS = ["csr_nand4_1", "csr_o21ai_1", "csr_or4_1"]

pytestmark = pytest.mark.xdist_group("damaged")


def m1_space() -> int:
    for line in (REPO / "tech" / "sg13g2" / "rules.tsv").read_text().splitlines():
        if line.startswith("m1.space\t"):
            return int(line.split("\t")[1])
    raise AssertionError("m1.space missing from the rule table")


@pytest.fixture(scope="module")
def built():
    WORK.mkdir(parents=True, exist_ok=True)
    gds, lef = WORK / "cells.gds", WORK / "cells.lef"
    subprocess.run([str(CSR), "cells", "--out", gds, "--lef", lef,
                    *[REPO / "cells" / f"{c}.cell" for c in CELLS]], check=True, capture_output=True)
    return gds, lef


@pytest.fixture(scope="module")
def damaged(built):
    gds, lef = built
    out = {}
    out["spacing"] = WORK / "spacing.gds"
    gap = damage.narrow_metal1_space(gds, out["spacing"], "csr_nand4_1", m1_space())
    assert gap == m1_space() - 5
    out["only_contact"] = WORK / "only_contact.gds"
    assert damage.remove_poly_contacts(gds, lef, out["only_contact"], "csr_nand4_1", "B") == 1
    out["swap"] = WORK / "swap.gds"
    damage.swap_labels(gds, out["swap"], "csr_o21ai_1", "A1", "B1")
    out["inner_cut"] = WORK / "inner_cut.gds"
    assert damage.cut_inner_node(gds, out["inner_cut"], "csr_or4_1") >= 1
    return out


@pytest.fixture(scope="module")
def lvs_runs(damaged):
    jobs = {"only_contact": "csr_nand4_1", "swap": "csr_o21ai_1", "inner_cut": "csr_or4_1"}
    with ThreadPoolExecutor(3) as pool:
        futs = {k: pool.submit(lvs.run_lvs, damaged[k], REPO / "cells" / f"{c}.cdl", c, WORK / "lvs" / k)
                for k, c in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def test_spacing_cut_below_the_rule_fails_drc_as_m1b(damaged):
    markers = drc.run_drc(damaged["spacing"], WORK / "drc_spacing", 1)
    rules = drc.count_by_rule(markers)
    assert rules.get("M1.b", 0) >= 1 and set(rules) == {"M1.b"}, rules


REASONS = {
    # the gate of B floats: the layout's B pin is on no device
    "only_contact": "Port mismatch '$",
    "swap": "Port mismatch 'A1' vs. 'B1'",
    # the NOR output x0 split in two: the devices no longer match
    "inner_cut": "circuit status NoMatch",
}


@pytest.mark.parametrize("fault", sorted(REASONS))
def test_damaged_copy_fails_lvs_for_the_right_reason(lvs_runs, fault):
    v = lvs_runs[fault]
    assert not v.match
    assert REASONS[fault] in v.describe(), v.describe()

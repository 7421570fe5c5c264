import os
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "pcells"))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

BUILD = REPO / "build"
CSR = BUILD / "engine" / "engine" / "csr"
CASES = REPO / "tests" / "cases"


@pytest.fixture(scope="session")
def csr_cli() -> Path:
    if not CSR.exists():
        pytest.fail(f"{CSR} is missing: run `make engine` first")
    return CSR


@pytest.fixture()
def work(tmp_path) -> Path:
    return tmp_path


def build_cells(work: Path, cells, lef: bool = True) -> tuple:
    """(gds, lef or None): library cells (names of cells/<name>.cell) built by the engine into
    `work` (one folder per test module)."""
    import subprocess
    work.mkdir(parents=True, exist_ok=True)
    gds, lef_path = work / "cells.gds", (work / "cells.lef" if lef else None)
    subprocess.run([str(CSR), "cells", "--out", gds, *(["--lef", lef_path] if lef else []),
                    *[REPO / "cells" / f"{c}.cell" for c in cells]], check=True, capture_output=True)
    return gds, lef_path


# ------------------------------------------------------------------------------------------------
# Summary table printed at the end of the run (check, cells, pass/fail, seconds), before pytest's
# own count line. Seconds add up setup, call and teardown of the check's tests (module fixtures
# that run the kit decks are in the setup of the first test); under xdist they overlap in wall time.
import re as _re
from collections import defaultdict as _dd

CHECK_NAMES = {
    "test_rule_table": "rule table",
    "test_probes_drc": "DRC rule probes (kit deck)",
    "test_cli_gds": "CLI GDS writer",
    "test_primitives": "PCell primitives DRC+LVS",
    "test_pcell_cells": "PCell library cells",
    "test_library_cells": "library DRC/LVS/LEF/copy",
    "test_damaged_copies": "damaged copies caught",
    "test_cells_views": "cell views (CDL/Verilog)",
    "test_lvs_check": "LVS verdict reader",
    "test_char_engine": "characterization engine",
    "test_char_bench": "characterization benches",
    "test_libdiff": "Liberty value comparison",
    "test_char_domino": "domino characterization",
    "test_block": "routed block (ORFS, DRC, LVS, STA)",
    "test_route_check": "routability (ORFS, static cells)",
    "test_pin_edge": "pins inside the cell edges (LEF)",
    "test_unmet": "unmet figures held both ways",
    "test_metal1_cells": "cells on Metal1 alone, DRT access",
    "test_readme": "README commands and links",
    "test_lvs_damage": "LVS damage on library cells",
    "test_planted_patches": "planted bugs as patches",
    "test_gates": "the list of gates held",
    "test_gate_cases": "gates on bad inputs",
    "test_timing_tcl": "timing.tcl worst values",
    "test_imports": "modules import alone, no circle",
}
_summary = _dd(lambda: {"passed": 0, "failed": 0, "skipped": 0, "seconds": 0.0, "cells": set()})


def pytest_runtest_logreport(report):
    module = report.nodeid.split("::")[0].rsplit("/", 1)[-1].removesuffix(".py")
    row = _summary[module]
    row["seconds"] += report.duration
    m = _re.search(r"\[(csr_\w+)", report.nodeid)
    if m:
        row["cells"].add(m.group(1))
    if report.when == "call" or (report.when == "setup" and not report.passed):
        row[report.outcome] += 1


@pytest.hookimpl(hookwrapper=True, tryfirst=True)
def pytest_terminal_summary(terminalreporter):
    """After pytest's own summaries, before its closing count line: the check summary, then
    UNMET.md under the heading `unmet figures (N)` (tests/test_unmet.py holds the list against the
    measured figures)."""
    yield
    _check_summary(terminalreporter)
    from checks import unmet
    try:
        lines = unmet.render(unmet.read())
    except unmet.UnmetError as e:
        lines = ["unmet figures (?)", f"  {e}"]
    terminalreporter.section(lines[0])
    for line in lines[1:]:
        terminalreporter.write_line(line)


def _check_summary(tr):
    if not _summary:
        return
    tr.section("check summary")
    tr.write_line(f"{'check':34} {'cells':>5} {'pass':>5} {'fail':>5} {'seconds':>8}")
    for module in sorted(_summary, key=lambda m: list(CHECK_NAMES).index(m) if m in CHECK_NAMES else 99):
        r = _summary[module]
        name = CHECK_NAMES.get(module, module.removeprefix("test_"))
        cells = str(len(r["cells"])) if r["cells"] else "-"
        verdict = f"{r['passed']:>5} {r['failed']:>5}"
        tr.write_line(f"{name:34} {cells:>5} {verdict} {r['seconds']:>8.1f}")


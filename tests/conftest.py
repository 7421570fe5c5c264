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

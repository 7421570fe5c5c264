"""Run the kit's run_drc.py on a GDS and read the markers from its result database (.lyrdb)."""
import subprocess
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import kit


@dataclass(frozen=True)
class Marker:
    rule: str   # kit rule name, e.g. "M1.b"
    cell: str   # cell the marker was reported in
    value: str  # the marker geometry as the database writes it


class DrcError(RuntimeError):
    """run_drc.py did not produce a result database."""


def read_lyrdb(path: Path) -> list:
    """All markers of a KLayout report database."""
    root = ET.parse(path).getroot()
    markers = []
    for item in root.iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        cell = item.findtext("cell") or ""
        value = " ".join(v.text or "" for v in item.iter("value"))
        markers.append(Marker(rule, cell, value))
    return markers


def result_database(run_dir: Path) -> Path:
    """The merged (or main-only) database run_drc.py leaves in run_dir."""
    found = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*_main.lyrdb"))
    if not found:
        raise DrcError(f"no DRC result database in {run_dir} (see the run_drc log there)")
    return found[0]


def run_drc(gds: Path, run_dir: Path, threads: int = 0, python: str = sys.executable, run_mode: str = "") -> list:
    """Runs the kit deck (all tables and the extra rules; density off, as for a cell) and returns
    its markers. Never narrows the deck: no --table, no --disable_extra_rules. run_mode: the kit's
    "deep" (its default; markers in the cell they are found in) or "flat" (same rules on the
    flattened layout, markers in the top cell; much faster on many cells placed apart)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    cmd = [python, str(kit.run_drc_script()), f"--path={gds}", f"--run_dir={run_dir}", "--no_density"]
    if threads:
        cmd.append(f"--density_thr={threads}")
    if run_mode:
        cmd.append(f"--run_mode={run_mode}")
    with open(run_dir / "run_drc.out", "w") as log:
        subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, check=False, cwd=run_dir)
    return read_lyrdb(result_database(run_dir))


def count_by_rule(markers) -> Counter:
    return Counter(m.rule for m in markers)

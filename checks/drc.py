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


def result_databases(run_dir: Path) -> list:
    """The result databases of a complete run: the merged one, or (should the merge not have
    happened) the main deck's and the extra-rules deck's together. A run that lacks the extra
    rules' database did not finish and is an error, never a silent pass."""
    full = sorted(run_dir.glob("*_full.lyrdb"))
    if full:
        return full[:1]
    main = sorted(run_dir.glob("*_main.lyrdb"))
    extra = sorted(run_dir.glob("*_sg13g2_maximal.lyrdb"))
    if main and extra:
        return [main[0], extra[0]]
    raise DrcError(f"incomplete DRC run in {run_dir}: missing the "
                   f"{'main' if not main else 'extra-rules (sg13g2_maximal)'} result database (see run_drc.out there)")


def single_top(gds: Path, work: Path, spacing: int = 5000) -> Path:
    """run_drc.py checks one top cell: a GDS with several is wrapped under a top cell that places
    them side by side, `spacing` nm apart."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) <= 1:
        return gds
    top = layout.create_cell("ALL_TOPS")
    x = 0
    for c in sorted(tops, key=lambda c: c.name):
        b = c.bbox()
        top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(x - b.left, 0)))
        x += b.width() + spacing
    out = Path(work) / (Path(gds).stem + "_wrapped.gds")
    layout.write(str(out))
    return out


def run_drc(gds: Path, run_dir: Path, threads: int = 0, python: str = sys.executable, run_mode: str = "") -> list:
    """Runs the kit deck (all tables and the extra rules; density off, as for a cell) and returns
    its markers. Never narrows the deck: no --table, no --disable_extra_rules. run_mode: the kit's
    "deep" (its default; markers in the cell they are found in) or "flat" (same rules on the
    flattened layout, markers in the top cell; much faster on many cells placed apart)."""
    run_dir = Path(run_dir).resolve()
    gds = Path(gds).resolve()  # the deck runs inside run_dir
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    gds = single_top(gds, run_dir)
    cmd = [python, str(kit.run_drc_script()), f"--path={gds}", f"--run_dir={run_dir}", "--no_density"]
    if threads:
        cmd.append(f"--density_thr={threads}")
    if run_mode:
        cmd.append(f"--run_mode={run_mode}")
    with open(run_dir / "run_drc.out", "w") as log:
        rc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, check=False, cwd=run_dir).returncode
    # run_drc.py exits 0 (clean) or 1 (violations); anything else is a broken run.
    if rc not in (0, 1):
        raise DrcError(f"run_drc.py failed with exit code {rc} on {gds} (see {run_dir}/run_drc.out)")
    return [m for db in result_databases(run_dir) for m in read_lyrdb(db)]


def count_by_rule(markers) -> Counter:
    return Counter(m.rule for m in markers)

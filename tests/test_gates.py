"""docs/gates.md, the list of the suite's gates, held against the suite: each test it names exists
(the file and the function), each row names a passing case, and the gates that lack a kind of case
(`—`) are counted in UNMET.md's `gate-cases`. Planted: a gate added without its cases lowers the
figure, a row naming a test that does not exist fails, a garbled or missing list is an error."""
import re
from pathlib import Path

import pytest
from conftest import REPO

from checks import unmet
from checks.unmet import Figure

GATES = REPO / "docs" / "gates.md"
COLUMNS = ("id", "gate", "input", "verdict and limit", "passes", "fails just past the limit",
           "fails on a bad input")
KINDS = COLUMNS[4:]
END = "(end of the gates)"
MISSING = "—"
NODE = "tests/test_gates.py::test_figure"


def read(path: Path = GATES) -> list:
    """[{column: text}] of the list's rows; an error names the file and line."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    lines = path.read_text().splitlines()
    start = next((i for i, l in enumerate(lines) if l.startswith("| id |")), None)
    if start is None:
        raise ValueError(f"{path}: no table")
    head = tuple(c.strip() for c in lines[start].strip().strip("|").split("|"))
    if head != COLUMNS:
        raise ValueError(f"{path}:{start + 1}: header must be {' | '.join(COLUMNS)}")
    rows = []
    n = start + 2
    while n < len(lines) and lines[n].strip():
        l = lines[n].strip()
        if not (l.startswith("|") and l.endswith("|")):
            raise ValueError(f"{path}:{n + 1}: not a row")
        cells = [c.strip() for c in l.strip("|").split("|")]
        if len(cells) != len(COLUMNS) or not all(cells):
            raise ValueError(f"{path}:{n + 1}: {len(cells)} columns or an empty one")
        rows.append(dict(zip(COLUMNS, cells), line=n + 1))
        n += 1
    if END not in lines[n:]:
        raise ValueError(f"{path}: the table must end with a blank line and {END!r}")
    return rows


def named_tests(cell: str) -> list:
    return re.findall(r"`(tests/[\w/]+\.py)::(\w+)`", cell)


def problems(rows: list) -> list:
    """Rows naming a test that does not exist, or without a passing case, or a kind of case with
    neither a test nor `—`."""
    out = []
    for r in rows:
        for kind in KINDS:
            named = named_tests(r[kind])
            if not named and r[kind] != MISSING:
                out.append(f"{r['id']}: {kind}: neither a test nor {MISSING}")
            for path, func in named:
                f = REPO / path
                if not f.is_file() or not re.search(rf"^def {func}\(", f.read_text(), re.M):
                    out.append(f"{r['id']}: {kind}: no test {path}::{func}")
        if r["passes"] == MISSING:
            out.append(f"{r['id']}: no passing case")
    return out


def figure(rows: list) -> Figure:
    full = [r["id"] for r in rows if all(r[k] != MISSING for k in KINDS)]
    return Figure("gate-cases", "gates of docs/gates.md with a passing case, a case just past the limit and "
                  "a bad-input case", f"{len(rows)} of {len(rows)}", f"{len(full)} of {len(rows)}",
                  len(full) == len(rows))


def test_every_named_test_exists_and_every_gate_passes_somewhere():
    assert problems(read()) == []


def test_figure():
    unmet.hold([figure(read())], NODE)


def _copy(tmp_path, text: str) -> Path:
    p = tmp_path / "gates.md"
    p.write_text(text)
    return p


def test_a_gate_added_without_cases_lowers_the_figure(tmp_path):
    text = GATES.read_text()
    row = "| new | a new gate | x | y | `tests/test_gates.py::test_figure` | — | — |\n"
    rows = read(_copy(tmp_path, text.replace("\n\n" + END, "\n" + row + "\n" + END)))
    before, after = figure(read()), figure(rows)
    assert after.target != before.target and not after.met
    assert after.measured.split()[0] == before.measured.split()[0]


def test_a_row_naming_a_missing_test_fails(tmp_path):
    text = GATES.read_text().replace("test_probe_pair`", "test_probe_pair_nonesuch`", 1)
    assert problems(read(_copy(tmp_path, text))) == \
        ["probes: passes: no test tests/test_probes_drc.py::test_probe_pair_nonesuch"]


@pytest.mark.parametrize("damage, message", [
    (lambda t: t.replace("| id | gate | input |", "| id | gates | input |"), "header must be"),
    (lambda t: t.replace("| rules |", "rules |", 1), "not a row"),
    (lambda t: t.replace(END, ""), "must end"),
])
def test_a_garbled_list_is_an_error(tmp_path, damage, message):
    with pytest.raises(ValueError, match=message):
        read(_copy(tmp_path, damage(GATES.read_text())))
    with pytest.raises(ValueError, match="missing"):
        read(tmp_path / "none.md")

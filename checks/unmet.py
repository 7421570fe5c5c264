"""The one list of unmet figures: UNMET.md at the repository root.

A row is a figure not met yet, or an item of the brief not built yet: id, what, target, measured
now, how measured. A figure the test suite measures is held against the list both ways by
`hold()`: a measured figure that meets its target must have no row (remove it), one that misses
it must have a row (add it) whose "measured now" is what the suite measured. A row whose "how
measured" names a test must be measured by that test.

    python -m checks.unmet            prints the list (`unmet figures (N)`)
    python -m checks.unmet --release  the list of the commit a release tags (HEAD's UNMET.md, read
                                      with git, never another file): exit 1 while it holds a row

The table is the first one of the file: its header, its separator, then one row per line up to a
blank line, which the end line `(end of the list)` follows. A line inside the table that is not a
whole row (a row starts and ends with `|`), a missing end line, or a table line after it is an error
naming the file and the line: a damaged row never ends the list early.
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
UNMET = REPO / "UNMET.md"
COLUMNS = ("id", "what", "target", "measured now", "how measured")
END = "(end of the list)"
_ID = re.compile(r"^[a-z0-9][a-z0-9_.-]*$")
_NODE = re.compile(r"`(tests/[\w/]+\.py::[\w\[\]\-.,]+)`")


class UnmetError(ValueError):
    """UNMET.md is malformed (names the file and the line)."""


@dataclass(frozen=True)
class Row:
    id: str
    what: str
    target: str
    measured: str
    how: str
    line: int = 0

    def node(self) -> str | None:
        """The test node id that measures this row, when its "how measured" names one."""
        m = _NODE.search(self.how)
        return m.group(1) if m else None


@dataclass(frozen=True)
class Figure:
    """A figure the suite measured: `met` says whether `measured` reaches `target`."""
    id: str
    what: str
    target: str
    measured: str
    met: bool


def _cells(line: str) -> list:
    s = line.strip()
    if not (s.startswith("|") and s.endswith("|")):
        return []
    return [c.strip() for c in re.split(r"(?<!\\)\|", s[1:-1])]


def read(path: Path = UNMET, text: str | None = None) -> list:
    """The rows of the list, in file order (from `text` when given, `path` naming it)."""
    path = Path(path)
    if text is None:
        if not path.is_file():
            raise UnmetError(f"{path}: missing (the one list of unmet figures)")
        text = path.read_text()
    lines = text.splitlines()
    start = next((i for i, l in enumerate(lines) if l.strip().startswith("|")), None)
    if start is None:
        raise UnmetError(f"{path}: no table")
    header = tuple(c.lower() for c in _cells(lines[start]))
    if header != COLUMNS:
        raise UnmetError(f"{path}:{start + 1}: table header must be | {' | '.join(COLUMNS)} |, "
                         f"not {lines[start].strip()}")
    if start + 1 >= len(lines) or not all(set(c) <= set(":- ") and c for c in _cells(lines[start + 1])):
        raise UnmetError(f"{path}:{start + 2}: the header's separator line is missing")
    rows, seen = [], {}
    n = start + 2
    while n < len(lines) and lines[n].strip():
        cells = _cells(lines[n])
        if not cells:
            raise UnmetError(f"{path}:{n + 1}: not a row of the list (a row starts and ends with |, "
                             f"the table ends at a blank line): {lines[n].strip()[:60]!r}")
        if len(cells) != len(COLUMNS):
            raise UnmetError(f"{path}:{n + 1}: {len(cells)} columns, expected {len(COLUMNS)}")
        rid = cells[0].strip("`")
        if not _ID.match(rid):
            raise UnmetError(f"{path}:{n + 1}: id {cells[0]!r} (lower case letters, digits, . _ -)")
        if rid in seen:
            raise UnmetError(f"{path}:{n + 1}: id {rid} repeats line {seen[rid]}")
        if not all(cells[1:]):
            raise UnmetError(f"{path}:{n + 1}: {rid}: every column needs a value")
        seen[rid] = n + 1
        rows.append(Row(rid, *cells[1:], line=n + 1))
        n += 1
    after = next((i for i in range(n, len(lines)) if lines[i].strip()), None)
    if after is None or lines[after].strip() != END:
        where = f"line {after + 1}" if after is not None else "the end of the file"
        raise UnmetError(f"{path}:{(after if after is not None else n) + 1}: the table must be followed by a "
                         f"blank line and the line {END!r} (found {where})")
    for i in range(after + 1, len(lines)):
        if lines[i].strip().startswith("|"):
            raise UnmetError(f"{path}:{i + 1}: a table line after {END!r}: rows belong in the list")
    return rows


def committed(repo: Path = REPO) -> list:
    """The rows of UNMET.md as HEAD of `repo` holds it (what a release tags)."""
    p = subprocess.run(["git", "-C", str(repo), "show", "HEAD:UNMET.md"], capture_output=True, text=True)
    if p.returncode != 0:
        raise UnmetError(f"{repo}/UNMET.md at HEAD: cannot be read with git ({p.stderr.strip()})")
    return read(Path(repo) / "UNMET.md", text=p.stdout)


def reconcile(rows: list, figures: list, node: str) -> list:
    """What is wrong between the list and the figures that the test `node` measured: a met figure
    with a row, a missed one without a row or with a stale "measured now", a row naming `node`
    that it did not measure. Empty when they agree."""
    by_id = {r.id: r for r in rows}
    problems = []
    ids = set()
    for f in figures:
        if f.id in ids:
            problems.append(f"{f.id}: measured twice by {node}")
        ids.add(f.id)
        row = by_id.get(f.id)
        if f.met and row:
            problems.append(f"{f.id}: met (measured {f.measured}, target {f.target}): "
                            f"remove its row from UNMET.md (line {row.line})")
        elif not f.met and not row:
            problems.append(f"{f.id}: {f.what}: measured {f.measured}, target {f.target}: not met and "
                            f"no row in UNMET.md: add | {f.id} | {f.what} | {f.target} | {f.measured} | "
                            f"`{node}` |")
        elif not f.met and row.measured != f.measured:
            problems.append(f"{f.id}: UNMET.md line {row.line} says measured {row.measured!r}, "
                            f"{node} measures {f.measured!r}: update the row")
        elif not f.met and row.node() != node:
            problems.append(f"{f.id}: UNMET.md line {row.line} names {row.how!r} as its measure, "
                            f"but {node} measures it: name `{node}`")
    for r in rows:
        if r.node() == node and r.id not in ids:
            problems.append(f"{r.id}: UNMET.md line {r.line} says {node} measures it; it does not")
    return problems


def hold(figures: list, node: str, path: Path = UNMET) -> None:
    """Asserts that the list agrees with the figures `node` measured (for the tests)."""
    problems = reconcile(read(path), figures, node)
    if problems:
        raise AssertionError(f"{Path(path).name} and the measured figures disagree:\n  "
                             + "\n  ".join(problems))


def render(rows: list) -> list:
    """The lines CI prints: a heading `unmet figures (N)`, then one line per row."""
    out = [f"unmet figures ({len(rows)})"]
    for r in rows:
        out.append(f"  {r.id}: {r.what}; target {r.target}; measured now {r.measured}; by {r.how}")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m checks.unmet", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--file", help="print this list instead of UNMET.md (not with --release)")
    ap.add_argument("--release", action="store_true",
                    help="read HEAD's UNMET.md and refuse (exit 1) while it holds a row")
    a = ap.parse_args(argv)
    if a.release and a.file:
        print("error: --release reads the list of the commit it tags (HEAD's UNMET.md), not --file",
              file=sys.stderr)
        return 2
    try:
        rows = committed() if a.release else read(Path(a.file or UNMET))
    except UnmetError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print("\n".join(render(rows)))
    if a.release and rows:
        print(f"release refused: UNMET.md at HEAD holds {len(rows)} row(s); no release while a figure is unmet",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

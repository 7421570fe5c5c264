"""Every figure of the project's pages names the run that made it (issue 28).

The rule, as this module applies it:

Pages. README.md, docs/*.md but docs/gates.md (its limits are the specification), and the reports:
reports/*.md and docs/datasheets/*.md. Each file of PAGES and REPORTS must exist (a missing one is
an error naming it); every other .md file of those folders is read too.

Blocks. A page is cut into blocks: a paragraph (lines up to a blank line), a list item (a line
starting with "- ", "* " or "1. " starts one, the lines after it up to the next item or blank line
belong to it) and a table (consecutive lines starting with "|"). A heading (a line starting with
"#") ends a block and opens a section; fenced code blocks are left out.

Figures. A figure is a number, or a range such as 0.3-1.3, followed by one of UNITS: time (ps, ns,
us, ms, s, min, h, CPU-s, CPU-min), energy (aJ, fJ, pJ), power (pW, nW, uW, mW), current (nA, uA,
mA), capacitance (fF, pF), voltage (mV, V), area (um2, um^2, um²), frequency (MHz, GHz), a
percentage (%), a width in sites, a count of violations, markers, overflows or (valid) access
points; or a ratio written
as a number and x (2.5x). Backquoted spans and HTML comments are not searched for figures. A table
whose header row names one of those units and whose later rows hold a number is a figure block too.

A run named. A figure block of a page names its run when the block itself, the heading of its
section or the first block of its section holds both
  - a command: a backquoted span whose first word is make or .ci/run, or python, python3, pytest,
    taskset or csr with arguments (a path ending in one of them too, build/venv/bin/python), and
  - a commit (a word of 7 to 40 hex digits with a digit and a letter a-f) or a date YYYY-MM-DD.
Every commit a page names must be a commit of the repository.

Stated values. A block that gives only conditions, limits or definitions (the corners' supply, a
bench's stimulus, a tolerance) and no measurement ends with the comment `<!-- stated -->` (at the
end of its last line, or on the line after it, which then belongs to the block). It may
not hold a run time (s, min, h, CPU-s, CPU-min), a ratio (2.5x) or a count of violations, markers
or overflows: those are always measured.

Reports. A report is one run's output: its header, the first block after its title, names the run
for the whole file. A report the suite regenerates and compares with the committed file (COMPARED)
holds in its header a command and "`tests/<file>.py` regenerates it and compares"; that test file
must exist and name the report. Any other report holds in its header a command and a commit or a
date.

This module also regenerates reports/area.md (scripts/area_report.py on build/gds/csr_cells.tsv of
`make cells`) and compares it with the committed file.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from conftest import BUILD, REPO

PAGES = ["README.md"] + [f"docs/{p}.md" for p in (
    "benches", "block", "characterization", "domino-floorplan", "generator", "liberty", "pcells",
    "route-check", "rules", "setup")]
NOT_PAGES = {"docs/gates.md"}
REPORTS = [f"reports/{r}.md" for r in ("area", "block", "compare", "route", "shuttle")]
# Reports the suite regenerates and compares with the committed file: the test that does it.
COMPARED = {"reports/area.md": "tests/test_figure_runs.py", "reports/block.md": "tests/test_block.py",
            "reports/route.md": "tests/test_route_check.py", "docs/datasheets/": "tests/test_char_library.py"}

UNITS = (r"CPU-min|CPU-s|min|ms|ns|ps|us|s|h|aJ|fJ|pJ|pW|nW|uW|mW|nA|uA|mA|fF|pF|mV|V|um²|um\^2|um2|"
         r"MHz|GHz|%|sites?|violations?|markers?|overflows?|(?:valid )?access points?")
NUMBER = r"(?<![\w.])\d+(?:\.\d+)?(?:\s?(?:-|\.\.)\s?\d+(?:\.\d+)?)?"
FIGURE = re.compile(rf"{NUMBER}\s?(?:{UNITS})(?![\w^²])|{NUMBER}x(?!\w)")
MEASURED_ONLY = re.compile(rf"{NUMBER}\s?(?:CPU-min|CPU-s|min|s|h|violations?|markers?|overflows?)(?![\w^²])"
                           rf"|{NUMBER}x(?!\w)")
HEADER_UNIT = re.compile(rf"(?:^|[\s(])(?:{UNITS})(?:$|[\s),])")
COMMAND = re.compile(r"`(?:\S*/)?(?:(?:make|\.ci/run)(?:\s[^`]*)?|(?:python3?|pytest|taskset|csr)\s[^`]+)`")
COMMIT = re.compile(r"\b(?=[0-9a-f]*\d)(?=[0-9a-f]*[a-f])[0-9a-f]{7,40}\b")
DATE = re.compile(r"\b20\d\d-[01]\d-[0-3]\d\b")
STATED = "<!-- stated -->"
COMMENT = re.compile(r"<!--.*?-->")
CODE = re.compile(r"`[^`]*`")


class PageError(Exception):
    pass


def blocks(text: str) -> list:
    """[(section, [(line number, line), ...])]: the blocks of a page; section = (heading line,
    first block of the section)."""
    out, cur, fence, heading, first = [], [], False, (0, ""), None
    sections = []

    def close():
        nonlocal cur
        if cur:
            out.append((heading, cur))
            cur = []

    for n, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("```"):
            close()
            fence = not fence
            continue
        if fence:
            continue
        if line.startswith("#"):
            close()
            heading = (n, line)
            continue
        if not line.strip():
            close()
            continue
        if line.strip() == STATED and cur:
            cur.append((n, line))
            continue
        table = line.startswith("|")
        if cur and (table != cur[-1][1].startswith("|") or re.match(r"\s{0,3}(?:[-*]|\d+\.)\s", line)):
            close()
        cur.append((n, line))
    close()
    # the first block of each section
    for heading, b in out:
        if not sections or sections[-1][0] != heading:
            sections.append((heading, b))
    firsts = dict(sections)
    return [((heading, firsts[heading]), b) for heading, b in out]


def text_of(block) -> str:
    return "\n".join(l for _, l in block)


def figures_in(block) -> list:
    lines = [l for _, l in block]
    plain = CODE.sub(" ", COMMENT.sub(" ", "\n".join(lines)))
    figs = FIGURE.findall(plain)
    if lines[0].startswith("|") and len(lines) > 2 and HEADER_UNIT.search(CODE.sub(" ", lines[0])):
        if any(re.search(r"\d", CODE.sub(" ", l)) for l in lines[2:]):
            figs.append(f"a number under a unit of the header {lines[0]!r}")
    return figs


def names_run(text: str) -> bool:
    return bool(COMMAND.search(text)) and bool(COMMIT.search(text) or DATE.search(text))


def page_problems(rel: str, text: str) -> list:
    """'file:line: ...' for each figure block of a page that does not name its run."""
    bad = []
    for (heading, first), b in blocks(text):
        figs = figures_in(b)
        if not figs:
            continue
        body = text_of(b)
        if STATED in body:
            measured = MEASURED_ONLY.findall(CODE.sub(" ", COMMENT.sub(" ", body)))
            if measured:
                bad.append(f"{rel}:{b[0][0]}: a block marked stated holds measured figures {measured}")
            continue
        if names_run(body) or names_run(heading[1]) or names_run(text_of(first)):
            continue
        bad.append(f"{rel}:{b[0][0]}: figures {figs[:4]} without the run that made them (a backquoted "
                   "command and a commit or a date in the block, its section's heading or first block)")
    return bad


def compared_by(rel: str):
    for k, t in COMPARED.items():
        if rel == k or (k.endswith("/") and rel.startswith(k)):
            return t
    return None


def report_problems(rel: str, text: str, repo: Path = REPO) -> list:
    """A report's header (the first block after its title) names its run."""
    bs = blocks(text)
    if not bs:
        return [f"{rel}: empty report"]
    header = text_of(bs[0][1])
    where = f"{rel}:{bs[0][1][0][0]}"
    if not COMMAND.search(header):
        return [f"{where}: the header names no command (a backquoted make or python -m ...)"]
    test = compared_by(rel)
    if test:
        if f"`{test}` regenerates it" not in header or "compares" not in header:
            return [f"{where}: the header does not say that `{test}` regenerates it and compares it"]
        t = repo / test
        if not t.is_file():
            return [f"{where}: {test} missing"]
        name = "datasheet" if rel.startswith("docs/datasheets/") else Path(rel).name
        if name not in t.read_text():
            return [f"{where}: {test} does not name {name}"]
        return []
    if not (COMMIT.search(header) or DATE.search(header)):
        return [f"{where}: the header names no commit or date of the run"]
    return []


def unknown_commits(texts: dict, repo: Path = REPO) -> list:
    """'file: commit c is not a commit of the repository' for every commit-like word."""
    words = {w: rel for rel, t in texts.items() for w in COMMIT.findall(t)}
    if not words:
        return []
    r = subprocess.run(["git", "-C", str(repo), "cat-file", "--batch-check"], input="".join(
        f"{w}^{{commit}}\n" for w in words), capture_output=True, text=True)
    if r.returncode != 0:
        raise PageError(f"git cat-file failed in {repo}: {r.stderr.strip()}")
    out = []
    for w, line in zip(words, r.stdout.splitlines()):
        if line.endswith("missing") or " commit " not in line:
            out.append(f"{words[w]}: {w} is not a commit of the repository")
    return out


def files(repo: Path = REPO) -> tuple:
    """(pages, reports): relative paths; a listed file that is missing is an error naming it."""
    from char.library import library_list
    sheets = [f"docs/datasheets/{c}.md" for c in library_list()]
    missing = [p for p in PAGES + REPORTS + sheets if not (repo / p).is_file()]
    if missing:
        raise PageError("missing: " + ", ".join(missing))
    pages = sorted(set(PAGES) | {str(p.relative_to(repo)) for p in (repo / "docs").glob("*.md")} - NOT_PAGES)
    reports = sorted(set(REPORTS + sheets) | {str(p.relative_to(repo)) for p in (repo / "reports").glob("*.md")}
                     | {str(p.relative_to(repo)) for p in (repo / "docs" / "datasheets").glob("*.md")})
    return pages, reports


def problems(repo: Path = REPO) -> list:
    pages, reports = files(repo)
    texts = {p: (repo / p).read_text() for p in pages + reports}
    out = [x for p in pages for x in page_problems(p, texts[p])]
    out += [x for p in reports for x in report_problems(p, texts[p], repo)]
    return out + unknown_commits(texts, repo)


def test_every_figure_names_its_run():
    assert problems() == []


# ---- planted ------------------------------------------------------------------------------------

def test_a_figure_paragraph_added_without_a_run_fails():
    text = (REPO / "docs" / "block.md").read_text()
    assert page_problems("docs/block.md", text) == []
    added = text.replace("\n## Corners and their RC\n",
                         "\nThe flow takes 163 s on 2 cores.\n\n## Corners and their RC\n")
    assert added != text
    bad = page_problems("docs/block.md", added)
    assert len(bad) == 1 and "163 s" in bad[0], bad
    # the same line with its run passes
    ok = added.replace("163 s on 2 cores.", "163 s on 2 cores (`make block`, main 6987d3c).")
    assert page_problems("docs/block.md", ok) == []


@pytest.mark.parametrize("figure", ["0.5 ns", "12 %", "3.1x", "4 markers", "17 fJ", "9.9 min"])
def test_each_kind_of_figure_needs_a_run(figure):
    assert page_problems("x.md", f"# x\n\nA paragraph.\n\n## y\n\nIt took {figure} here.\n")
    assert not page_problems("x.md", f"# x\n\n## y\n\nIt took {figure} here (`make x`, 2026-12-17).\n")


def test_a_stated_block_may_not_hold_a_measurement():
    assert page_problems("x.md", "# x\n\nThe corner is 1.20 V and 25 C, ramps 50 ps. <!-- stated -->\n") == []
    bad = page_problems("x.md", "# x\n\nThe corner is 1.20 V; the run took 30 s. <!-- stated -->\n")
    assert len(bad) == 1 and "marked stated" in bad[0]


def test_a_table_of_bare_numbers_under_a_unit_needs_a_run():
    table = "# x\n\n## y\n\nSome words.\n\n| cell | delay (ps) |\n|---|---|\n| a | 12.5 |\n"
    assert page_problems("x.md", table)
    assert not page_problems("x.md", table.replace("Some words.", "From `make compare`, 2026-12-17."))


def test_a_report_without_its_header_fails():
    text = (REPO / "reports" / "compare.md").read_text()
    assert report_problems("reports/compare.md", text) == []
    head = text.split("\n\n")[1]
    bad = report_problems("reports/compare.md", text.replace(head + "\n\n", ""))
    assert len(bad) == 1 and "reports/compare.md" in bad[0], bad
    # a compared report whose header does not name the test that compares it
    block = (REPO / "reports" / "block.md").read_text()
    assert report_problems("reports/block.md", block) == []
    bad = report_problems("reports/block.md", block.replace("`tests/test_block.py` regenerates it", "it is kept"))
    assert len(bad) == 1 and "tests/test_block.py" in bad[0], bad


def test_a_command_is_a_program_with_its_arguments():
    assert names_run("`make`, 2026-12-17") and names_run("`build/venv/bin/python -m char.views`, 2026-12-17")
    assert not names_run("`taskset`, 2026-12-17") and not names_run("`python`, 2026-12-17")
    assert not names_run("`tests/test_block.py`, 2026-12-17") and not names_run("`make views`, main")


def test_a_commit_that_does_not_exist_fails():
    assert unknown_commits({"x.md": "at 404f98e0ab, 2026-12-17"}) == ["x.md: 404f98e0ab is not a commit of the repository"]


def test_a_missing_page_is_an_error_naming_it(tmp_path):
    with pytest.raises(PageError, match=r"missing: README\.md, docs/benches\.md"):
        files(tmp_path)


# ---- reports/area.md, regenerated ---------------------------------------------------------------

def test_area_report_is_what_the_build_regenerates():
    """reports/area.md as scripts/area_report.py writes it from the cells of `make cells`."""
    import importlib.util
    tsv = BUILD / "gds" / "csr_cells.tsv"
    if not tsv.is_file():
        pytest.fail(f"{tsv} missing: run `make cells`")
    spec = importlib.util.spec_from_file_location("area_report", REPO / "scripts" / "area_report.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    assert mod.render(tsv) == (REPO / "reports" / "area.md").read_text(), "reports/area.md: run `make area`"

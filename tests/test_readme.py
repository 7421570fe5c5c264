"""The README is the user's manual: at most 150 lines, its links resolve, every library cell is
linked to its datasheet, and its commands run as written.

Commands: every line of its `sh` blocks runs here except the two set-up commands (`make`, `make
test`), which CI runs; the GUI command of the PCell section runs in KLayout's batch mode (`-zz`,
which runs the autorun macro too) with a script that asks for the library; the `python` block runs
in the project's venv; the `make` block's lines are the ones `flow/csr_lib.mk` sets (its
`CSR_LEF`/`CSR_GDS` defaults written out). The cases that must fail: a README one line over the
limit, a link to a file that does not exist, a cell missing from the cells tables, a config line
that differs from `flow/csr_lib.mk`, and a README without a block the test needs.
"""
import os
import re
import subprocess
import sys

import klayout.db as kdb
import pytest
from conftest import BUILD, REPO

README = REPO / "README.md"
LIMIT = 150
SETUP = {"make", "make test"}
GUI = "KLAYOUT_PATH=$PWD/pcells klayout"

pytestmark = pytest.mark.xdist_group("readme")


def blocks(text: str) -> list:
    """[(language, body)] of the fenced blocks."""
    return [(m.group(1), m.group(2)) for m in re.finditer(r"^```(\w*)\n(.*?)^```", text, re.S | re.M)]


def block(text: str, lang: str) -> list:
    found = [b for l, b in blocks(text) if l == lang]
    if not found:
        raise ValueError(f"README: no ```{lang} block")
    return found


def commands(text: str) -> list:
    """The sh blocks' commands (comments dropped) that the test runs: all but the set-up ones."""
    out = []
    for b in block(text, "sh"):
        for line in b.splitlines():
            cmd = line.split("#", 1)[0].strip()
            if cmd and cmd not in SETUP:
                out.append(cmd)
    return out


def setup_commands(text: str) -> set:
    return {l.split("#", 1)[0].strip() for b in block(text, "sh") for l in b.splitlines()} & SETUP


def links(text: str) -> list:
    """Relative link targets (no scheme, no anchor-only)."""
    return [t.split("#", 1)[0] for t in re.findall(r"\]\(([^)\s]+)\)", text)
            if not re.match(r"[a-z]+:", t) and not t.startswith("#")]


def broken_links(text: str, base=REPO) -> list:
    return [t for t in links(text) if not (base / t).exists()]


def linked_cells(text: str) -> set:
    return set(re.findall(r"\[(csr_\w+)\]\(docs/datasheets/\1\.md\)", text))


def lib_cells() -> list:
    from char.library import library_list
    return library_list()


def config_lines(text: str) -> dict:
    """{variable: value} of the README's make block, $(CSR_REPO) as written."""
    got = {}
    for b in block(text, "make"):
        for line in b.splitlines():
            m = re.match(r"export\s+(\w+)\s*=\s*(.+)$", line.strip())
            if not m:
                raise ValueError(f"README: make block line not understood: {line!r}")
            got[m.group(1)] = m.group(2).strip()
    return got


def csr_lib_lines() -> dict:
    """{variable: value} that flow/csr_lib.mk exports, with CSR_LEF and CSR_GDS written out."""
    text = (REPO / "flow" / "csr_lib.mk").read_text()
    defaults = dict(re.findall(r"^(CSR_LEF|CSR_GDS)\s*\?=\s*(.+)$", text, re.M))
    got = {}
    for var, val in re.findall(r"^export\s+(ADDITIONAL_\w+)\s*=\s*(.+)$", text, re.M):
        for k, v in defaults.items():
            val = val.replace(f"$({k})", v.strip())
        got[var] = val.strip()
    return got


def config_diff(readme: dict, lib: dict) -> list:
    return sorted(k for k in set(readme) | set(lib) if readme.get(k) != lib.get(k))


def check(text: str) -> list:
    """The static part of the verdict: every fault, empty when the README passes."""
    faults = []
    n = len(text.splitlines())
    if n > LIMIT:
        faults.append(f"README has {n} lines, limit {LIMIT}")
    faults += [f"link to a missing file: {t}" for t in broken_links(text)]
    faults += [f"cell not linked to its datasheet: {c}" for c in sorted(set(lib_cells()) - linked_cells(text))]
    if setup_commands(text) != SETUP:
        faults.append("the set-up commands `make` and `make test` are not in an sh block")
    faults += [f"config line differs from flow/csr_lib.mk: {k}" for k in config_diff(config_lines(text), csr_lib_lines())]
    if GUI not in text:
        faults.append(f"the GUI command `{GUI}` is missing")
    return faults


def test_the_committed_readme_passes():
    assert check(README.read_text()) == []


def test_one_line_over_the_limit_fails():
    text = README.read_text()
    pad = "\n" * (LIMIT - len(text.splitlines()))
    assert check(text + pad) == []
    assert check(text + pad + "x\n") == [f"README has {LIMIT + 1} lines, limit {LIMIT}"]


def test_a_link_to_a_missing_file_fails():
    text = README.read_text().replace("(docs/setup.md)", "(docs/nonesuch.md)", 1)
    assert check(text) == ["link to a missing file: docs/nonesuch.md"]


def test_a_cell_missing_from_the_tables_fails():
    text = README.read_text().replace("[csr_dor8_hs_1](docs/datasheets/csr_dor8_hs_1.md)", "csr_dor8_hs_1")
    assert check(text) == ["cell not linked to its datasheet: csr_dor8_hs_1"]


def test_a_config_line_that_differs_from_the_flow_fails():
    text = README.read_text().replace("cellstickrouter_slow.lib\n", "cellstickrouter_typ.lib\n", 1)
    assert check(text) == ["config line differs from flow/csr_lib.mk: ADDITIONAL_SLOW_LIBS"]


@pytest.mark.parametrize("lang", ["sh", "python", "make"])
def test_a_readme_without_a_block_it_needs_is_an_error(lang):
    text = README.read_text()
    text = re.sub(rf"^```{lang}\n.*?^```\n", "", text, flags=re.S | re.M)
    with pytest.raises(ValueError, match=f"no ```{lang} block"):
        check(text) if lang != "python" else block(text, "python")


def test_a_garbled_make_block_is_an_error():
    text = README.read_text().replace("export ADDITIONAL_GDS ", "ADDITIONAL_GDS += ", 1)
    with pytest.raises(ValueError, match="not understood"):
        config_lines(text)


def test_the_commands_run():
    cmds = commands(README.read_text())
    assert cmds, "no command besides the set-up ones"
    for cmd in cmds:
        p = subprocess.run(cmd, shell=True, cwd=REPO, capture_output=True, text=True)
        assert p.returncode == 0, f"{cmd}: exit {p.returncode}\n{p.stdout}{p.stderr}"


def test_the_gui_command_registers_the_library(tmp_path):
    script = tmp_path / "ask.py"
    script.write_text('import pya\nprint("CSRLIB", pya.Library.library_by_name("cellstickrouter") is not None)\n')
    cmd = GUI.replace("$PWD", str(REPO)).split()
    env = dict(os.environ, **dict(kv.split("=", 1) for kv in cmd if "=" in kv))
    argv = [c for c in cmd if "=" not in c] + ["-zz", "-r", str(script)]
    p = subprocess.run(argv, env=env, cwd=REPO, capture_output=True, text=True)
    assert "CSRLIB True" in p.stdout, p.stdout + p.stderr


def test_the_python_snippet_runs_and_draws_the_cell():
    (code,) = block(README.read_text(), "python")
    out = BUILD / "readme" / "a22oi.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    p = subprocess.run([sys.executable, "-c", code], cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    ly = kdb.Layout()
    ly.read(str(out))
    top = ly.cell("TOP")
    assert top is not None and top.dbbox().width() > 0
    assert (REPO / "docs" / "images" / "pcell_static_gate_a22oi.png").stat().st_size > 0


# ------------------------------------------------------------------ the datasheets' links
DATASHEETS = REPO / "docs" / "datasheets"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def datasheet_problems(md) -> list:
    """A datasheet's links that do not resolve from its folder, and linked pictures that are not
    PNG files (the layout pictures come from `make cells` into build/datasheets/)."""
    if not md.is_file():
        return [f"{md}: missing"]
    text = md.read_text()
    bad = [f"{md.name}: link to a missing file: {t}" for t in broken_links(text, md.parent)]
    pics = [t for t in links(text) if t.endswith(".png")]
    if not pics:
        bad.append(f"{md.name}: no layout picture linked")
    for t in pics:
        p = md.parent / t
        if p.exists() and p.read_bytes()[:8] != PNG_SIGNATURE:
            bad.append(f"{md.name}: {t} is not a PNG picture")
    return bad


def test_every_datasheet_links_resolve_and_show_the_layout():
    from char.library import library_list
    bad = [b for c in library_list() for b in datasheet_problems(DATASHEETS / f"{c}.md")]
    assert bad == []


def test_a_datasheet_with_a_missing_or_broken_picture_fails(tmp_path):
    src = DATASHEETS / "csr_or4_1.md"
    text = src.read_text()
    (link,) = [t for t in links(text) if t.endswith(".png")]
    md = tmp_path / "csr_or4_1.md"
    gone = (src.parent / link).resolve().parent / "nonesuch.png"
    md.write_text(text.replace(f"]({link})", f"]({gone})"))
    assert datasheet_problems(md) == [f"csr_or4_1.md: link to a missing file: {gone}"]
    empty = tmp_path / "empty.png"
    empty.write_bytes(b"")
    md.write_text(text.replace(f"]({link})", f"]({empty})"))
    assert datasheet_problems(md) == [f"csr_or4_1.md: {empty} is not a PNG picture"]
    md.write_text(text.replace(f"]({link})", "](csr_or4_1.md)"))
    assert datasheet_problems(md) == ["csr_or4_1.md: no layout picture linked"]
    assert datasheet_problems(tmp_path / "gone.md") == [f"{tmp_path / 'gone.md'}: missing"]

"""Every module of char/, checks/ and flow/ imports on its own (each in a fresh interpreter), and
no import circle joins them (module-level and function-level imports alike, read from the source).
Planted: a circle added to a copy of the import graph is found."""
import ast
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import REPO

PACKAGES = ("char", "checks", "flow")
MODULES = sorted(f"{p}.{f.stem}" for p in PACKAGES for f in (REPO / p).glob("*.py") if f.stem != "__init__")
# Modules that run inside OpenROAD's Python (they import odb/openroad), not in the project's venv.
OPENROAD_SCRIPTS = {"checks.drt_phases", "checks.odb_pins", "flow.odb_insts"}


def imports_of(path: Path, pkg: str) -> set:
    deps = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            base = pkg if node.level else None
            mod = node.module
            if node.level:
                mod = f"{base}.{mod}" if mod else base
            if mod and mod.split(".")[0] in PACKAGES:
                deps.add(mod)
                deps.update(f"{mod}.{a.name}" for a in node.names)
        elif isinstance(node, ast.Import):
            deps.update(a.name for a in node.names if a.name.split(".")[0] in PACKAGES)
    return deps


def graph() -> dict:
    g = {}
    for m in MODULES:
        pkg, name = m.split(".")
        g[m] = imports_of(REPO / pkg / f"{name}.py", pkg)
    return {m: {d for d in deps if d in g and d != m} for m, deps in g.items()}


def cycles(g: dict) -> list:
    found, seen, stack = [], set(), []

    def visit(v):
        seen.add(v)
        stack.append(v)
        for w in sorted(g[v]):
            if w in stack:
                found.append(stack[stack.index(w):] + [w])
            elif w not in seen:
                visit(w)
        stack.pop()

    for v in sorted(g):
        if v not in seen:
            visit(v)
    return found


def test_no_import_circle():
    assert cycles(graph()) == []


def test_a_planted_circle_is_found():
    g = graph()
    g["checks.spice"] = g["checks.spice"] | {"char.library"}
    g["char.library"] = g["char.library"] | {"checks.spice"}
    assert ["char.library", "checks.spice", "char.library"] in cycles(g) or \
        ["checks.spice", "char.library", "checks.spice"] in cycles(g)


@pytest.mark.parametrize("module", [m for m in MODULES if m not in OPENROAD_SCRIPTS])
def test_module_imports_on_its_own(module):
    r = subprocess.run([sys.executable, "-c", f"import {module}"], cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr

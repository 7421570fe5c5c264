"""Bugs planted in the project's code as patches (tests/patches/*.patch), never as switches of the
product: each test copies the sources the patch touches, applies the patch to the copy with
`git apply`, builds the copy in a folder of its own and shows that the check meant to catch the
bug fails on what the copy makes. Each patch's first lines say that it is a deliberate test bug and
what must catch it.

router-halo-one-step-short.patch: the router keeps two nets' wires one grid step closer than the
rule table's Metal1 spacing; the topology test cells routed by that copy get Metal1 spacing
markers (M1.b) from the kit's DRC, where the product's own build of the same cells has none
(tests/test_library_cells.py).
"""
import os
import shutil
import subprocess

import pytest
from conftest import BUILD, REPO

from checks import drc
from checks.drt_access import cpus

pytestmark = pytest.mark.xdist_group("planted_patches")

WORK = BUILD / "test" / "planted_patches"
PATCHES = REPO / "tests" / "patches"
TOPO = sorted((REPO / "tests" / "cases" / "topo").glob("*.cell"))


def patched_copy(patch, dest):
    """The engine's sources (CMakeLists.txt, engine/, tech/) copied to dest with the patch applied."""
    shutil.rmtree(dest, ignore_errors=True)
    dest.mkdir(parents=True)
    shutil.copy(REPO / "CMakeLists.txt", dest)
    for d in ("engine", "tech"):
        shutil.copytree(REPO / d, dest / d)
    r = subprocess.run(["git", "apply", "-p1", str(patch)], cwd=dest, capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"{patch.name} does not apply to the current sources: {r.stderr.strip()}")
    return dest


def build_cli(src):
    """The csr command line tool of the copy, built in src/build (Release, no tests)."""
    b = src / "build"
    subprocess.run(["cmake", "-S", str(src), "-B", str(b), "-DCMAKE_BUILD_TYPE=Release", "-DBUILD_TESTING=OFF"],
                   check=True, capture_output=True)
    subprocess.run(["cmake", "--build", str(b), "--target", "csr_cli", "-j", str(cpus())],
                   check=True, capture_output=True)
    return b / "engine" / "csr"


def test_every_patch_says_it_is_a_deliberate_test_bug():
    patches = sorted(PATCHES.glob("*.patch"))
    assert patches, f"no patch in {PATCHES}"
    for p in patches:
        assert p.read_text().startswith("DELIBERATE TEST BUG"), f"{p.name}: its first line must say so"


def test_a_patch_that_does_not_apply_is_an_error(tmp_path):
    bad = tmp_path / "bad.patch"
    bad.write_text("DELIBERATE TEST BUG (a patch against a line the sources do not hold)\n\n"
                   "--- a/engine/src/router.cpp\n+++ b/engine/src/router.cpp\n@@ -1,1 +1,1 @@\n"
                   "-no such line in the router\n+x\n")
    with pytest.raises(RuntimeError, match="bad.patch does not apply"):
        patched_copy(bad, tmp_path / "copy")


@pytest.fixture(scope="module")
def short_halo():
    src = patched_copy(PATCHES / "router-halo-one-step-short.patch", WORK / "src")
    csr = build_cli(src)
    gds = WORK / "topo.gds"
    r = subprocess.run([str(csr), "cells", "--out", str(gds), *map(str, TOPO)], capture_output=True, text=True,
                       env=dict(os.environ, CSR_TECH=str(src / "tech" / "sg13g2")))
    assert r.returncode == 0, r.stderr
    return drc.run_drc(gds, WORK / "drc", cpus())


def test_router_halo_one_step_short_is_caught_as_metal1_spacing(short_halo):
    rules = drc.count_by_rule(short_halo)
    assert rules.get("M1.b", 0) > 0, rules

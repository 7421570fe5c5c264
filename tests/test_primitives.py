"""Every primitive through the `cellstickrouter` PCell library (klayout.db), over a parameter grid
and a seeded random set: generated without error, DRC-clean in the kit deck (one run over one GDS
holding every instance as its own cell), and LVS-matched against a reference netlist built here
from the parameters alone (one hierarchical kit LVS run, verdict per cell). Bad parameters give an
error naming the parameter and its range, and leave no geometry behind.

Failures of the router (e.g. "net 'D' cannot be routed") show up as failures of
test_pcell_generates (and the DRC/LVS tests of the same cell): they are real outcomes."""
import json
import os
from collections import Counter
import random
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest
from conftest import BUILD, REPO

from checks import damage, drc, lvs
from csr_pcells import batch, pcell
from csr_pcells.rules import read_rules
from csr_pcells.abi import CsrError, Library

pytestmark = pytest.mark.xdist_group("primitives")

WORK = BUILD / "test" / "primitives"
TOP = "CSR_PRIMITIVES"

# ------------------------------------------------------------------------------------------------
# Parameters, cell names and the reference netlists (written from the parameters, not the engine).


def nm(length: str) -> int:
    m = re.fullmatch(r"\s*([0-9]*\.?[0-9]+)\s*([un]?)\s*", length)
    assert m, length
    return round(float(m.group(1)) * (1 if m.group(2) == "n" else 1000))


def cell_name(kind: str, p: dict) -> str:
    short = {"nmos_network": "NET", "precharge": "PRE", "footer": "FOOT", "keeper": "KEEP",
             "inverter": "INV", "nand2": "NAND2"}[kind]
    parts = [short]
    for k, v in p.items():
        parts.append(f"{k.upper()}{v}" if isinstance(v, int) else f"{k.upper()}{nm(v)}")
    return "_".join(parts)


def device(name, d, g, s, b, model, w_nm, l_nm=130):
    return f"M{name} {d} {g} {s} {b} {model} w={w_nm}n l={l_nm}n"


def reference(kind: str, p: dict) -> tuple:
    """(ports, device lines) of the cell as the task defines it; bulk of NMOS = VSS, PMOS = VDD."""
    N, P = "sg13_lv_nmos", "sg13_lv_pmos"
    dev = []
    if kind == "nmos_network":
        n, depth, w = p["n"], p["depth"], nm(p["w"])
        gates = []
        for i in range(n):
            for j in range(depth):
                g = f"A{i}" if depth == 1 else f"A{i}_{j}"
                gates.append(g)
                top = "D" if j == 0 else f"n{i}_{j - 1}"
                bot = "S" if j == depth - 1 else f"n{i}_{j}"
                dev.append(device(f"{i}_{j}", top, g, bot, "VSS", N, w))
        ports = ["D", "S"] + gates
    elif kind == "precharge":
        ports = ["CLK", "DYN"]
        dev.append(device("PRE", "DYN", "CLK", "VDD", "VDD", P, nm(p["w"])))
    elif kind == "footer":
        ports = ["CLK", "FOOT"]
        dev.append(device("FOOT", "FOOT", "CLK", "VSS", "VSS", N, nm(p["w"])))
    elif kind == "keeper":
        ports = ["K", "DYN"]
        dev.append(device("K", "DYN", "K", "VDD", "VDD", P, nm(p["w"]), nm(p["l"])))
    elif kind == "inverter":
        ports = ["A", "Y"]
        dev.append(device("N", "Y", "A", "VSS", "VSS", N, nm(p["wn"])))
        dev.append(device("P", "Y", "A", "VDD", "VDD", P, nm(p["wp"])))
    elif kind == "nand2":
        ports = ["A", "B", "Y"]
        dev.append(device("NA", "Y", "A", "n0", "VSS", N, nm(p["wn"])))
        dev.append(device("NB", "n0", "B", "VSS", "VSS", N, nm(p["wn"])))
        dev.append(device("PA", "Y", "A", "VDD", "VDD", P, nm(p["wp"])))
        dev.append(device("PB", "Y", "B", "VDD", "VDD", P, nm(p["wp"])))
    else:
        raise ValueError(kind)
    return ports + ["VDD", "VSS"], dev


def subckt(name: str, kind: str, p: dict) -> str:
    ports, dev = reference(kind, p)
    return "\n".join([f".SUBCKT {name} " + " ".join(ports)] + dev + [".ENDS"]) + "\n"


# The grid.
NET_WIDTHS = ["0.15u", "0.42u", "0.96u"]       # min, mid, widest unfolded stack (all depths)
NET_WIDE = ["5u"]                               # folded fingers (depth 1 only)
GRID = [("nmos_network", {"n": n, "depth": d, "w": w})
        for n in range(1, 17) for d in range(1, 5) for w in NET_WIDTHS + (NET_WIDE if d == 1 else [])]
GRID += [("precharge", {"w": w}) for w in ["0.15u", "0.5u", "1u", "3u", "10u"]]
GRID += [("footer", {"w": w}) for w in ["0.15u", "0.5u", "1u", "3u", "10u"]]
GRID += [("keeper", {"w": w, "l": l}) for w, l in [("0.15u", "0.13u"), ("0.42u", "0.13u"), ("0.42u", "1u"),
                                                   ("0.3u", "2.5u"), ("1u", "10u"), ("0.15u", "10u"),
                                                   ("2u", "0.5u")]]
GRID += [("inverter", {"wn": a, "wp": b}) for a, b in [("0.15u", "0.15u"), ("0.74u", "1.12u"), ("2u", "4u"),
                                                       ("0.15u", "5u"), ("5u", "0.15u")]]
GRID += [("nand2", {"wn": a, "wp": b}) for a, b in [("0.15u", "0.15u"), ("0.74u", "1.12u"), ("0.96u", "4u"),
                                                    ("0.5u", "0.3u")]]


def _random_cases(seed: int = 20261216, count: int = 60) -> list:
    """`count` valid combinations not already in the grid, drawn with a fixed seed."""
    rng = random.Random(seed)
    taken = {cell_name(k, p) for k, p in GRID}

    def length(lo, hi, step=10):
        return f"{rng.randrange(lo, hi + 1, step)}n"

    out = []
    while len(out) < count:
        kind = rng.choice(["nmos_network"] * 5 + ["precharge", "footer", "keeper", "inverter", "nand2"])
        if kind == "nmos_network":
            depth = rng.randint(1, 4)
            p = {"n": rng.randint(1, 32), "depth": depth, "w": length(150, 2000 if depth == 1 else 960)}
        elif kind in ("precharge", "footer"):
            p = {"w": length(150, 8000)}
        elif kind == "keeper":
            p = {"w": length(150, 4000), "l": length(130, 5000, 5)}
        elif kind == "inverter":
            p = {"wn": length(150, 6000), "wp": length(150, 6000)}
        else:
            p = {"wn": length(150, 960), "wp": length(150, 6000)}
        name = cell_name(kind, p)
        if name not in taken:
            taken.add(name)
            out.append((kind, p))
    return out


RANDOM = _random_cases()
CASES = {cell_name(k, p): (k, p) for k, p in GRID + RANDOM}
assert len(CASES) == len(GRID) + len(RANDOM)

# ------------------------------------------------------------------------------------------------
# One build, one DRC run, one LVS run for the whole module.


def _cost(case) -> float:
    p = case.params
    if case.kind == "nmos_network":
        return p["n"] * p["depth"] * (1 + nm(p["w"]) / 1000)
    return sum(nm(v) for v in p.values()) / 1000


def check(cases: dict, work: Path, top: str = TOP, drawn: dict = None, alter=None) -> tuple:
    """The gate on `cases` ({name: (kind, params)}): every cell generated through the PCell
    library (from `drawn[name]` instead where given: a cell drawn off its parameters) and placed
    apart under `top`, `alter(gds)` applied to that GDS (a damaged copy), one flat kit DRC run (a
    marker the deck reports in the top cell is given to the cell whose slot holds it) and one
    hierarchical kit LVS run against the reference netlists written from `cases`. Returns
    (results, {cell: markers}, stray markers, {cell: LVS verdict}, seconds of the generation,
    seconds of DRC and LVS)."""
    work.mkdir(parents=True, exist_ok=True)
    drawn = drawn or {}
    t0 = time.perf_counter()
    # Biggest first, so that the pool does not end on one long router run.
    jobs = sorted((batch.Case(name, *drawn.get(name, kp)) for name, kp in cases.items()), key=_cost, reverse=True)
    results, layout, gds = batch.build(jobs, work, top=top)
    if alter:
        alter(gds)
        layout = kdb.Layout()
        layout.read(str(gds))
    t_gen = time.perf_counter() - t0
    ok = sorted(n for n, r in results.items() if r.ok)

    # LVS copy: the same cells with the top-level pin labels of a hierarchical run.
    instances = lvs.label_top(layout, layout.cell(top))
    lvs_gds = work / "primitives_lvs.gds"
    layout.write(str(lvs_gds))
    netlist = work / "primitives.cdl"
    ports = {n: reference(*cases[n])[0] for n in ok}
    netlist.write_text("".join(subckt(n, *cases[n]) for n in ok) + lvs.top_subckt(top, instances, ports))

    def do_drc():
        # flat: the same full deck, 6x faster here than deep (the extra-rules deck is one thread);
        # markers come back in the top cell and are given to the cell whose slot holds them.
        return drc.run_drc(gds, work / "drc", threads=batch.cpu_count(), run_mode="flat")

    def do_lvs():
        return lvs.run_hierarchical(lvs_gds, netlist, top, ok, work / "lvs")

    t1 = time.perf_counter()
    with ThreadPoolExecutor(2) as pool:
        f_drc, f_lvs = pool.submit(do_drc), pool.submit(do_lvs)
        markers, verdicts = f_drc.result(), f_lvs.result()
    t_chk = time.perf_counter() - t1

    by_cell = {n: [] for n in cases}
    stray = []
    for m in markers:
        if m.cell in by_cell:
            by_cell[m.cell].append(m)
            continue
        hit = None
        pt = re.search(r"\(?(-?\d+(?:\.\d+)?),(-?\d+(?:\.\d+)?)", m.value)
        if m.cell == top and pt:
            x, y = round(float(pt.group(1)) * 1000), round(float(pt.group(2)) * 1000)
            hit = next((n for n in ok if results[n].box[0] <= x <= results[n].box[2]
                        and results[n].box[1] <= y <= results[n].box[3]), None)
        (by_cell[hit] if hit else stray).append(m)
    return results, by_cell, stray, verdicts, t_gen, t_chk


@pytest.fixture(scope="module")
def run():
    results, by_cell, stray, verdicts, t_gen, t_chk = check(CASES, WORK)
    summary = {
        "cells": len(CASES), "generated": sum(r.ok for r in results.values()), "seconds_generate": round(t_gen, 1),
        "seconds_drc_lvs": round(t_chk, 1),
        "generation_errors": {n: r.error for n, r in sorted(results.items()) if not r.ok},
        "drc": {n: dict(sorted(Counter(m.rule for m in ms).items())) for n, ms in sorted(by_cell.items()) if ms},
        "lvs": {n: v.reasons for n, v in sorted(verdicts.items()) if not v.match},
        "generation_cpu_seconds": {"generated": round(sum(r.seconds for r in results.values() if r.ok), 1),
                                   "failed": round(sum(r.seconds for r in results.values() if not r.ok), 1)},
        "slowest": sorted(((round(r.seconds, 2), n) for n, r in results.items()), reverse=True)[:10],
    }
    (WORK / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return results, by_cell, stray, verdicts


NAMES = sorted(CASES)


@pytest.mark.parametrize("name", NAMES)
def test_pcell_generates(run, name):
    r = run[0][name]
    assert r.ok, f"{CASES[name]}: {r.error}"


@pytest.mark.parametrize("name", NAMES)
def test_drc_clean(run, name):
    r = run[0][name]
    assert r.ok, f"not generated: {r.error}"
    ms = run[1][name]
    assert not ms, f"{CASES[name]}: {len(ms)} DRC marker(s): " + ", ".join(sorted({m.rule for m in ms}))


@pytest.mark.parametrize("name", NAMES)
def test_lvs_match(run, name):
    r = run[0][name]
    assert r.ok, f"not generated: {r.error}"
    v = run[3][name]
    assert v.match, f"{CASES[name]}\n" + v.describe()


def test_lvs_top_circuit_matches(run):
    """The top circuit that instantiates every cell by position: its verdict is read too."""
    v = run[3][TOP]
    assert v.match, v.describe()


def test_no_drc_marker_outside_the_cells(run):
    assert run[2] == []


def test_grid_and_random_set_sizes():
    assert len(RANDOM) >= 50
    nets = {(p["n"], p["depth"]) for k, p in GRID if k == "nmos_network"}
    assert nets == {(n, d) for n in range(1, 17) for d in range(1, 5)}
    assert RANDOM == _random_cases()  # seeded: the same set every run


def test_reference_netlist_of_a_network():
    ports, dev = reference("nmos_network", {"n": 2, "depth": 2, "w": "420n"})
    assert ports == ["D", "S", "A0_0", "A0_1", "A1_0", "A1_1", "VDD", "VSS"]
    assert dev == ["M0_0 D A0_0 n0_0 VSS sg13_lv_nmos w=420n l=130n",
                   "M0_1 n0_0 A0_1 S VSS sg13_lv_nmos w=420n l=130n",
                   "M1_0 D A1_0 n1_0 VSS sg13_lv_nmos w=420n l=130n",
                   "M1_1 n1_0 A1_1 S VSS sg13_lv_nmos w=420n l=130n"]


# ------------------------------------------------------------------------------------------------
# Just past the limit: the gate's own run (check()) on an inverter drawn at its rules and on copies
# one 5 nm grid step past them: a Metal1 gap and a gate length one step under the rule (damaged
# copies of the generated GDS), and the NMOS drawn one step wider and one step narrower than the
# W of the reference netlist. One DRC and one LVS run over the five cells.

STEP = 5
INV = ("inverter", {"wn": "0.74u", "wp": "1.12u"})
PAST = {name: INV for name in ("INV_AT", "INV_M1B", "INV_GATA", "INV_WN_PLUS", "INV_WN_MINUS")}
DRAWN = {"INV_WN_PLUS": ("inverter", {"wn": f"{nm(INV[1]['wn']) + STEP}n", "wp": INV[1]["wp"]}),
         "INV_WN_MINUS": ("inverter", {"wn": f"{nm(INV[1]['wn']) - STEP}n", "wp": INV[1]["wp"]})}
UNDER = {"INV_M1B": "m1.space", "INV_GATA": "gat.length"}


def narrowest(gds, cell: str) -> tuple:
    """(smallest Metal1 gap, shortest gate) of `cell` in nm."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    m1 = kdb.Region(c.shapes(ly.find_layer(*damage.METAL1)))
    m1.merge()
    gap = min(p.distance() for p in m1.space_check(1000, False, kdb.Metrics.Projection).each())
    gates = kdb.Region(c.shapes(ly.find_layer(*damage.GATPOLY))) & kdb.Region(c.shapes(ly.find_layer(*damage.ACTIV)))
    return gap, min(p.bbox().width() for p in gates.each())


@pytest.fixture(scope="module")
def past():
    rules = read_rules()

    def alter(gds):
        for cell, rule in UNDER.items():
            under = {"m1.space": damage.narrow_metal1_space, "gat.length": damage.narrow_gate}[rule]
            assert under(gds, gds, cell, rules[rule].value, STEP) == rules[rule].value - STEP
    results, by_cell, stray, verdicts, _, _ = check(PAST, BUILD / "test" / "primitives_past", "CSR_PAST",
                                                    DRAWN, alter)
    assert all(r.ok for r in results.values()), {n: r.error for n, r in results.items()}
    return by_cell, stray, verdicts, BUILD / "test" / "primitives_past" / "primitives.gds"


def test_at_the_rules_clean_and_matching(past):
    """The cell as generated: its narrowest Metal1 gap and its gate length are the rule values,
    and it is DRC-clean and LVS-matched in the same run as the copies past them."""
    by_cell, stray, verdicts, gds = past
    rules = read_rules()
    assert narrowest(gds, "INV_AT") == (rules["m1.space"].value, rules["gat.length"].value)
    assert by_cell["INV_AT"] == [] and stray == []
    assert verdicts["INV_AT"].match, verdicts["INV_AT"].describe()


@pytest.mark.parametrize("cell", sorted(UNDER))
def test_one_step_under_a_rule_fails_drc(past, cell):
    """One grid step under m1.space / gat.length: flagged by exactly the kit rules of the rule
    table's row."""
    by_cell, _, _, gds = past
    rule = read_rules()[UNDER[cell]]
    assert narrowest(gds, cell)[0 if UNDER[cell] == "m1.space" else 1] == rule.value - STEP
    assert {m.rule for m in by_cell[cell]} == set(rule.rules), by_cell[cell]


@pytest.mark.parametrize("cell", sorted(DRAWN))
def test_w_one_step_off_fails_lvs(past, cell):
    """The NMOS drawn 5 nm wider or narrower than the reference's W: an LVS mismatch naming that
    device with both widths (the reference's MN; KLayout's SPICE reader drops the M of the card
    name)."""
    _, _, verdicts, _ = past
    v = verdicts[cell]
    assert not v.match, v.describe()
    drawn, ref = nm(DRAWN[cell][1]["wn"]) / 1000, nm(INV[1]["wn"]) / 1000
    pair = f"W={drawn:g} <-> schematic N sg13_lv_nmos L=0.13 W={ref:g}"
    assert any(r.startswith("device layout") and pair in r for r in v.reasons), v.describe()
    assert verdicts["CSR_PAST"].match, verdicts["CSR_PAST"].describe()


# ------------------------------------------------------------------------------------------------
# The library itself.

def test_library_is_registered_with_one_pcell_per_kind():
    lib = pcell.library()
    assert kdb.Library.library_by_name("cellstickrouter") is not None
    names = set(lib.layout().pcell_names())
    assert names == {"nmos_network", "precharge", "footer", "keeper", "inverter", "nand2", "domino_or", "static_gate"}


def test_parameter_declarations_carry_types_units_defaults_ranges():
    decl = {d.name: d for d in pcell.NmosNetwork().get_parameters()}
    assert decl["n"].type == kdb.PCellParameterDeclaration.TypeInt and decl["n"].default == 4
    assert (decl["n"].min_value, decl["n"].max_value) == (1, 32)
    assert decl["depth"].default == 1 and (decl["depth"].min_value, decl["depth"].max_value) == (1, 4)
    assert decl["w"].type == kdb.PCellParameterDeclaration.TypeString and decl["w"].unit == "m"
    assert "0.15u..20u" in decl["w"].description
    keeper = {d.name: d for d in pcell.Keeper().get_parameters()}
    assert (keeper["w"].default, keeper["l"].default) == ("0.42u", "0.13u")
    assert "0.13u..10u" in keeper["l"].description


def test_pcell_copies_the_engine_cell_exactly():
    params = {"n": 3, "depth": 2, "w": "0.42u"}
    ly = kdb.Layout()
    cell = pcell.create_cell(ly, "nmos_network", **params)
    got = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in cell.shapes(li).each():
            if s.is_text():
                got.append(("t", info.layer, info.datatype, s.text_string, s.text_pos.x, s.text_pos.y))
            else:
                b = s.bbox()
                got.append(("b", info.layer, info.datatype, b.left, b.bottom, b.right, b.top))
    ref = Library("REF")
    ref.add_primitive(pcell.tech(), "nmos_network", "n=3 depth=2 w=0.42u", "X")
    want = [("b", *s) for s in ref.shapes("X")] + [("t", l, d, t, x, y) for l, d, t, x, y in ref.texts("X")]
    assert sorted(got) == sorted(want)


# ------------------------------------------------------------------------------------------------
# Bad parameters: an error naming the parameter and its range, nothing drawn.

BAD = [
    ("nmos_network", {"n": 0}, "parameter 'n'", "1..32"),
    ("nmos_network", {"n": 33, "depth": 1}, "parameter 'n'", "1..32"),
    ("nmos_network", {"depth": 0}, "parameter 'depth'", "1..4"),
    ("nmos_network", {"depth": 5}, "parameter 'depth'", "1..4"),
    ("nmos_network", {"w": "0.1u"}, "parameter 'w'", "0.15u..20u"),
    ("nmos_network", {"depth": 2, "w": "1u"}, "parameter 'w'", "0.15u..0.96u"),
    ("nmos_network", {"w": "abc"}, "parameter 'w'", "0.15u..20u"),
    ("nmos_network", {"w": "0.423u"}, "parameter 'w'", "5 nm grid"),
    ("precharge", {"w": "145n"}, "parameter 'w'", "0.15u..20u"),
    ("footer", {"w": "21u"}, "parameter 'w'", "0.15u..20u"),
    ("keeper", {"w": "0.42u", "l": "0.1u"}, "parameter 'l'", "0.13u..10u"),
    ("keeper", {"w": "0.42u", "l": "abc"}, "parameter 'l'", "0.13u..10u"),
    ("inverter", {"wn": "0.1u"}, "parameter 'wn'", "0.15u..20u"),
    ("nand2", {"wn": "2u"}, "parameter 'wn'", "0.15u..0.96u"),
    ("nand2", {"wp": "0.42 u"}, "parameter 'wp'", "0.15u..20u"),
]


def _geometry(layout, cell) -> int:
    """Shapes on the drawing layers (the error layer, which carries KLayout's error text, excluded)."""
    return sum(cell.shapes(li).size() for li in layout.layer_indexes() if li != layout.error_layer())


@pytest.mark.parametrize("kind, params, names, rng", BAD)
def test_bad_parameters_leave_an_empty_cell_and_a_clear_error(kind, params, names, rng):
    ly = kdb.Layout()
    pcell.library()
    cell = ly.create_cell(kind, pcell.LIBRARY_NAME, params)
    # KLayout keeps the PCell's cell, empty, with the error text on its error layer.
    assert cell is not None and _geometry(ly, cell) == 0 and cell.child_cells() == 0
    lib_cell = pcell._library_cell(cell)
    assert _geometry(pcell.library().layout(), lib_cell) == 0
    err = pcell.pcell_error(cell)
    assert names in err and rng in err, err
    # The scripting helper raises the same text and leaves nothing in the layout.
    ly2 = kdb.Layout()
    with pytest.raises(CsrError) as e:
        pcell.create_cell(ly2, kind, **params)
    assert names in str(e.value) and rng in str(e.value)
    assert list(ly2.each_cell()) == []


def test_unknown_kind():
    ly = kdb.Layout()
    pcell.library()
    assert ly.create_cell("nor3", pcell.LIBRARY_NAME, {}) is None
    with pytest.raises(CsrError, match=r"unknown primitive 'nor3' \(kinds: nmos_network, precharge, footer, "
                                       r"keeper, inverter, nand2, domino_or, static_gate\)"):
        pcell.create_cell(ly, "nor3")
    assert list(ly.each_cell()) == []
    # the engine says the same through the C ABI, and adds no cell
    lib = Library("U")
    with pytest.raises(CsrError, match=r"unknown primitive 'nor3' \(kinds: nmos_network"):
        lib.add_primitive(pcell.tech(), "nor3", "", "X")
    assert lib.cell_names() == []


def test_unknown_parameter_is_named():
    lib = Library("U")
    with pytest.raises(CsrError, match=r"parameter 'x': not a parameter of keeper \(allowed: l, w\)"):
        lib.add_primitive(pcell.tech(), "keeper", "w=0.42u x=1", "X")
    assert lib.cell_names() == []


def test_a_worker_that_dies_names_its_cell(tmp_path):
    """No time limit on a worker: one that dies mid-request is an error naming the cell it was
    building (a stand-in worker that reads the request and exits 3), and the next request gets a
    new worker."""
    fake = tmp_path / "dies.sh"
    fake.write_text("#!/bin/sh\nread line\nexit 3\n")
    fake.chmod(0o755)
    cases = [batch.Case("KEEP_A", "keeper", {"w": "0.42u", "l": "0.13u"}),
             batch.Case("KEEP_B", "keeper", {"w": "0.5u", "l": "0.13u"})]
    res = batch.generate(cases, tmp_path / "parts", jobs=1, python=str(fake))
    assert res["KEEP_A"].error == "PCell worker died (exit 3) while building cell KEEP_A (keeper)"
    assert res["KEEP_B"].error == "PCell worker died (exit 3) while building cell KEEP_B (keeper)"


ZZ_SCRIPT = r"""
import json, os
import klayout.db as kdb
exec(open(os.environ["CSR_LIBRARY_SCRIPT"]).read(), {"__file__": os.environ["CSR_LIBRARY_SCRIPT"]})
from csr_pcells import pcell
out = {}
ly = kdb.Layout()
for key, kind, params in json.loads(os.environ["CSR_ZZ_CASES"]):
    c = ly.create_cell(kind, "cellstickrouter", params)
    out[key] = {"none": c is None, "shapes": 0 if c is None else sum(c.shapes(l).size() for l in ly.layer_indexes()
                                                                    if l != ly.error_layer()),
                "error": "" if c is None else pcell.pcell_error(c)}
open(os.environ["CSR_ZZ_OUT"], "w").write(json.dumps(out))
"""


def test_klayout_batch_binary_survives_bad_parameters(tmp_path):
    """klayout -zz (the application, its own Python) with the registration script: good and bad
    instances; the process ends normally, bad cells are empty with the error text."""
    klayout = "klayout"
    script = tmp_path / "zz.py"
    script.write_text(ZZ_SCRIPT)
    cases = [["good", "keeper", {"w": "0.42u", "l": "0.13u"}],
             ["bad_n", "nmos_network", {"n": 0}],
             ["bad_l", "keeper", {"w": "0.42u", "l": "0.1u"}],
             ["bad_w", "inverter", {"wn": "abc"}],
             ["unknown", "nor3", {}]]
    env = dict(os.environ, CSR_LIBRARY_SCRIPT=str(REPO / "pcells" / "csr_library.py"),
               CSR_ZZ_CASES=json.dumps(cases), CSR_ZZ_OUT=str(tmp_path / "out.json"))
    r = subprocess.run([klayout, "-zz", "-r", str(script)], capture_output=True, text=True, env=env)
    assert r.returncode == 0, r.stderr
    out = json.loads((tmp_path / "out.json").read_text())
    assert out["good"]["shapes"] > 0 and out["good"]["error"] == ""
    assert out["bad_n"]["shapes"] == 0 and "parameter 'n': 0 is out of range 1..32" in out["bad_n"]["error"]
    assert out["bad_l"]["shapes"] == 0 and "parameter 'l': 0.1u is out of range 0.13u..10u" in out["bad_l"]["error"]
    assert out["bad_w"]["shapes"] == 0 and "parameter 'wn'" in out["bad_w"]["error"]
    assert out["unknown"]["none"]


def test_registration_script_alone(tmp_path):
    r = subprocess.run(["klayout", "-zz", "-r", str(REPO / "pcells" / "csr_library.py")], capture_output=True,
                       text=True)
    assert r.returncode == 0 and "ERROR" not in r.stderr, r.stderr


def test_klayout_path_autorun_macro_registers_the_library(tmp_path):
    """KLAYOUT_PATH=<repo>/pcells: the autorun macro in pcells/macros registers the library."""
    script = tmp_path / "chk.py"
    script.write_text("import klayout.db as kdb\n"
                      "lib = kdb.Library.library_by_name('cellstickrouter')\n"
                      "print('PCELLS', sorted(lib.layout().pcell_names()) if lib else None)\n")
    env = dict(os.environ, KLAYOUT_PATH=str(REPO / "pcells"))
    r = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True, env=env)
    assert r.returncode == 0, r.stderr
    assert "PCELLS ['domino_or', 'footer', 'inverter', 'keeper', 'nand2', 'nmos_network', 'precharge', 'static_gate']" in r.stdout, r.stdout

"""The 26 library cells' source views: cells/<cell>.cell, cells/<cell>.cdl and
cells/verilog/<cell>.v.

- structure: CDL ports = pins + VDD VSS; the CDL's devices agree with the topology expanded by
  the format's expansion rules (count by type, (type, W, L), gate nets, fixed terminals, bulks);
  deliberately wrong CDLs in tests/cases/cdl_bad/ are reported naming the cell and pin/device;
- Verilog: every model compiles with Icarus and behaves as the cell's function (static: truth
  table; domino: precharge/evaluate with latching) against a reference written here;
- function: the CDL simulated in ngspice (kit models, typ) agrees with the Verilog model at
  every sample; a CDL with one inner node cut makes that check fail.
"""
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from conftest import BUILD, CASES, REPO

from checks import cdl, spice

CELLS_DIR = REPO / "cells"
VERILOG_DIR = CELLS_DIR / "verilog"


def _dor(n):
    return ["CLK"] + [f"A{i}" for i in range(n)] + ["Z"]


# The library's interface: cell -> signal pins in port order (VDD VSS follow).
INTERFACE = {
    "csr_nor4_1": ["A", "B", "C", "D", "Y"],
    "csr_nand4_1": ["A", "B", "C", "D", "Y"],
    "csr_or4_1": ["A", "B", "C", "D", "X"],
    "csr_nor8_1": ["A", "B", "C", "D", "E", "F", "G", "H", "Y"],
}
for d in (1, 2):
    INTERFACE[f"csr_a21oi_{d}"] = ["A1", "A2", "B1", "Y"]
    INTERFACE[f"csr_a22oi_{d}"] = ["A1", "A2", "B1", "B2", "Y"]
    INTERFACE[f"csr_a221oi_{d}"] = ["A1", "A2", "B1", "B2", "C1", "Y"]
    INTERFACE[f"csr_o21ai_{d}"] = ["A1", "A2", "B1", "Y"]
    INTERFACE[f"csr_o22ai_{d}"] = ["A1", "A2", "B1", "B2", "Y"]
for n in (4, 8, 16):
    for form in ("fl", "ft", "ck", "hs"):
        INTERFACE[f"csr_dor{n}_{form}_1"] = _dor(n)
CELLS = sorted(INTERFACE)
DOMINO = [c for c in CELLS if c.startswith("csr_dor")]
STATIC = [c for c in CELLS if c not in DOMINO]

# Reference functions of the static cells (v: pin -> 0/1), written independently of the views.
FUNCTION = {
    "csr_nor4_1": lambda v: not (v["A"] or v["B"] or v["C"] or v["D"]),
    "csr_nand4_1": lambda v: not (v["A"] and v["B"] and v["C"] and v["D"]),
    "csr_or4_1": lambda v: v["A"] or v["B"] or v["C"] or v["D"],
    "csr_nor8_1": lambda v: not any(v[p] for p in "ABCDEFGH"),
}
for d in (1, 2):
    FUNCTION[f"csr_a21oi_{d}"] = lambda v: not ((v["A1"] and v["A2"]) or v["B1"])
    FUNCTION[f"csr_a22oi_{d}"] = lambda v: not ((v["A1"] and v["A2"]) or (v["B1"] and v["B2"]))
    FUNCTION[f"csr_a221oi_{d}"] = lambda v: not ((v["A1"] and v["A2"]) or (v["B1"] and v["B2"]) or v["C1"])
    FUNCTION[f"csr_o21ai_{d}"] = lambda v: not ((v["A1"] or v["A2"]) and v["B1"])
    FUNCTION[f"csr_o22ai_{d}"] = lambda v: not ((v["A1"] or v["A2"]) and (v["B1"] or v["B2"]))


def test_library_is_26_cells():
    assert len(CELLS) == 26
    on_disk = sorted(p.stem for p in CELLS_DIR.glob("*.cell"))
    assert on_disk == CELLS


# ---------------------------------------------------------------------------------------------
# structure

@pytest.mark.parametrize("cell", CELLS)
def test_views_have_the_interface(cell):
    topo = cdl.read_cell(CELLS_DIR / f"{cell}.cell")
    assert topo.pins == INTERFACE[cell], f"{cell}.cell pins"
    sub = cdl.parse_cdl(CELLS_DIR / f"{cell}.cdl")
    assert list(sub) == [cell], f"{cell}.cdl must hold exactly .SUBCKT {cell}"
    assert sub[cell].ports == INTERFACE[cell] + ["VDD", "VSS"], f"{cell}.cdl ports"
    module, ports, _, outs = spice.verilog_ports(VERILOG_DIR / f"{cell}.v")
    assert (module, ports) == (cell, INTERFACE[cell]), f"{cell}.v module/ports"
    assert outs == INTERFACE[cell][-1:]


@pytest.mark.parametrize("cell", CELLS)
def test_cdl_agrees_with_topology(cell):
    msgs = cdl.check_files(CELLS_DIR / f"{cell}.cell", CELLS_DIR / f"{cell}.cdl")
    assert msgs == [], "\n".join(msgs)


@pytest.mark.parametrize("cell", CELLS)
def test_only_kit_lv_devices_with_kit_bulks(cell):
    sub = cdl.parse_cdl(CELLS_DIR / f"{cell}.cdl")[cell]
    for d in sub.devices:
        assert d.b == cdl.RAIL[d.kind], d.describe()
        assert d.w >= 300 and d.w % 5 == 0 and d.l >= 130 and d.l % 5 == 0, d.describe()


# Expected messages: each must name the cell and the pin or the device.
BAD_CDL = [
    ("csr_nor4_1.pins_swapped.cdl",
     ["csr_nor4_1: CDL ports 'A C B D Y VDD VSS' differ", "B at position 3 (expected 2)",
      "C at position 2 (expected 3)"]),
    ("csr_a21oi_1.missing_device.cdl",
     ["csr_a21oi_1: 2 pmos in the CDL, the topology expands to 3",
      "csr_a21oi_1: missing device pmos W=1.12u L=0.13u gate B1"]),
    ("csr_dor4_hs_1.keeper_terminals.cdl",
     ["csr_dor4_hs_1: missing device pmos W=0.42u L=0.13u gate clkd at k-clkd-CLK",
      "csr_dor4_hs_1: missing device pmos W=0.30u L=0.26u gate k at dyn-k-VDD",
      "csr_dor4_hs_1: extra device MP5 (pmos dyn Z VDD VDD"]),
    ("csr_dor8_ft_1.wrong_width.cdl",
     ["csr_dor8_ft_1: device MNF (nmos foot CLK VSS VDD W=0.74u L=0.13u): bulk is VDD, expected VSS",
      "csr_dor8_ft_1: nmos W=1.48u L=0.13u: 0 in the CDL, 1 in the topology",
      "csr_dor8_ft_1: missing device nmos W=1.48u L=0.13u gate CLK (footer of dyn"]),
]


@pytest.mark.parametrize("case, expected", BAD_CDL, ids=[c for c, _ in BAD_CDL])
def test_wrong_cdl_is_reported(case, expected):
    cell = case.split(".")[0]
    msgs = cdl.check_files(CELLS_DIR / f"{cell}.cell", CASES / "cdl_bad" / case)
    text = "\n".join(msgs)
    for e in expected:
        assert e in text, f"expected {e!r} in:\n{text}"
    assert all(m.startswith(f"{cell}: ") for m in msgs)


def test_cell_reader_rejects_malformed_statements(work):
    bad = {
        "gate  Y = !((A & B) | C  wn=0.74u wp=1.12u": "missing ')'",
        "gate  Y = !(A & B)  wn=0.74 wp=1.12u": "widths are in um",
        "gate  Y = !(A & B)  wn=0.743u wp=1.12u": "off the 5 nm grid",
        "dynamic dyn = !(A | B) wpre=0.55u wn=0.55u": "clk= is missing",
        "pmos  dyn Z VDD  w=0.30u q=1": "unknown option 'q'",
        "columns": "expected 'columns G1 G2 ...'",
    }
    for stmt, why in bad.items():
        p = work / "csr_x.cell"
        p.write_text(f"cell csr_x\npins A B C Y\n{stmt}\n")
        with pytest.raises(cdl.FormatError) as err:
            cdl.read_cell(p)
        assert why in str(err.value) and "csr_x.cell:3" in str(err.value), str(err.value)


def test_cdl_reader_reads_kit_style_values():
    sub = cdl.parse_cdl(".SUBCKT t A VDD VSS\nMP0 a A VDD VDD sg13_lv_pmos m=2 w=1.12u l=130.00n ng=1\n"
                        "MN0 a A VSS VSS sg13_lv_nmos\n+ W=740.00n L=0.13U\n.ENDS\n")["t"]
    assert [(d.kind, d.w, d.l, d.m) for d in sub.devices] == [("pmos", 1120, 130, 2), ("nmos", 740, 130, 1)]


def test_cdl_reader_keeps_names_w_and_m_as_written(tmp_path):
    """KLayout's SPICE reader upper-cases names and folds m into W: the delegate keeps both as
    written, and reads the kit devices as X instances too (extracted netlists)."""
    from char.netlist import read_spice
    sub = cdl.parse_cdl(".SUBCKT csr_t A Y VDD VSS\nMP0 y_n A VDD VDD sg13_lv_pmos m=2 W=1.12U L=0.13U\n"
                        "MN0 y_n A VSS VSS sg13_lv_nmos W=0.74U L=0.13U\n.ENDS\n")["csr_t"]
    assert sub.ports == ["A", "Y", "VDD", "VSS"]
    assert [d.describe() for d in sub.devices] == ["MP0 (pmos y_n A VDD VDD W=1.12u L=0.13u)",
                                                   "MN0 (nmos y_n A VSS VSS W=0.74u L=0.13u)"]
    assert sub.devices[0].m == 2
    ex = read_spice(".SUBCKT c Y A VDD VSS\nX$1 Y A \\$3 VSS sg13_lv_nmos w=7.4e-07 l=1.3e-07\n"
                    "+ as=1e-13\nC1 A \\$3 0.04561f\n.ENDS\n")["c"]
    x, c = ex.elements
    assert (x.name, x.model, x.nets, x.params["w"], x.is_mos) == ("X$1", "sg13_lv_nmos", ("Y", "A", "$3", "VSS"),
                                                                   7.4e-07, True)
    assert x.text.split()[4:] == ["sg13_lv_nmos", "w=7.4e-07", "l=1.3e-07", "as=1e-13"]
    assert (c.kind, c.nets, c.text.split()[2:]) == ("C", ("A", "$3"), ["0.04561f"])


@pytest.mark.parametrize("text, why, line", [
    (".SUBCKT t A VDD VSS\nMP0 A A VDD sg13_lv_pmos W=1U\n.ENDS\n", "four nodes", 2),
    (".SUBCKT t A VDD VSS\nMP0 A A VDD VDD sg13_hv_pmos W=1U\n.ENDS\n", "model sg13_hv_pmos is not one of", 2),
    (".SUBCKT t A VDD VSS\nMP0 A A VDD VDD sg13_lv_pmos L=0.13U\n.ENDS\n", "MP0: no W", 2),
    (".SUBCKT t A VDD VSS\nR1 A VDD 1k\n.ENDS\n", "unexpected card R1", 2),
    (".SUBCKT t A VDD VSS\n\nMP0 A A VDD VDD sg13_lv_pmos W=1U\n", ".SUBCKT without .ENDS", 1),
    (".SUBCKT t A VDD VSS\n.SUBCKT u A\n.ENDS\n.ENDS\n", ".SUBCKT inside the .SUBCKT", 2),
    ("* x\n.ENDS\n", ".ENDS without .SUBCKT", 2),
    ("MP0 A A VDD VDD sg13_lv_pmos W=1U\n", "MP0 outside a .SUBCKT", 1),
    (".SUBCKT t A VDD VSS\nMP0 A A VDD VDD sg13_lv_pmos W=(1U\n.ENDS\n", "Expected ')'", 2),
])
def test_cdl_that_does_not_read_names_file_and_line(tmp_path, text, why, line):
    bad = tmp_path / "bad.cdl"
    bad.write_text(text)
    with pytest.raises(cdl.FormatError) as err:
        cdl.parse_cdl(bad)
    assert f"{bad}:{line}: " in str(err.value) and why in str(err.value), str(err.value)


# ---------------------------------------------------------------------------------------------
# Verilog models

@pytest.mark.parametrize("cell", CELLS)
def test_verilog_compiles(cell, work):
    r = subprocess.run(["iverilog", "-gspecify", "-Wall", "-o", str(work / "m.vvp"),
                        str(VERILOG_DIR / f"{cell}.v")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "warning" not in r.stderr.lower(), r.stderr
    assert "specify" in (VERILOG_DIR / f"{cell}.v").read_text()


def domino_reference(plan: spice.Plan) -> list:
    """Z at each sample: 0 while CLK is low; while high, 1 once any input has been high since the
    rising CLK edge."""
    state = {p: 0 for p in plan.inputs}
    fired, out = False, []
    events = sorted(plan.events, key=lambda e: e[0])
    i = 0
    for t, _ in plan.samples:
        while i < len(events) and events[i][0] < t:
            _, pin, v = events[i]
            state[pin] = v
            if pin == "CLK":
                fired = False
            if state["CLK"] and any(state[p] for p in plan.inputs if p != "CLK"):
                fired = True
            i += 1
        out.append("1" if state["CLK"] and fired else "0")
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_verilog_behaviour(cell, work):
    vfile = VERILOG_DIR / f"{cell}.v"
    _, _, ins, outs = spice.verilog_ports(vfile)
    if cell in DOMINO:
        plan = spice.domino_plan("CLK", ins, outs[0], pulse=True)
        want = domino_reference(plan)
        assert "1" in want and "0" in want
    else:
        plan = spice.static_plan(ins, outs[0])
        want = []
        for t, label in plan.samples:
            v = {kv.split("=")[0]: int(kv.split("=")[1]) for kv in label.split()}
            want.append("1" if FUNCTION[cell](v) else "0")
        assert len(plan.samples) == 2 ** len(ins)
    got = spice.run_verilog(vfile, plan, work)
    bad = [f"{cell}: at t={t / 1000:.3f} ns, {label}: model {g}, expected {w}"
           for (t, label), g, w in zip(plan.samples, got, want) if g != w]
    assert bad == [], "\n".join(bad)


# ---------------------------------------------------------------------------------------------
# CDL in ngspice against the Verilog model

WORKERS = max(1, min(4, os.cpu_count() or 1))
SIM = BUILD / "test" / "cells_views"


@pytest.fixture(scope="module")
def functional():
    """Every cell's CDL simulated (typ) and compared with its Verilog model, in parallel."""
    def one(cell):
        return cell, spice.functional_check(cell, CELLS_DIR / f"{cell}.cdl", VERILOG_DIR / f"{cell}.v",
                                            SIM / cell)
    # the largest run (nor8_1: 256 vectors) first, so it does not finish last
    order = sorted(CELLS, key=lambda c: c != "csr_nor8_1")
    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(pool.map(one, order))


@pytest.mark.xdist_group("cells_spice")
@pytest.mark.parametrize("cell", CELLS)
def test_cdl_function_matches_verilog(functional, cell):
    r = functional[cell]
    n_in = len(INTERFACE[cell]) - 1
    if cell in DOMINO:
        assert r.samples >= 3 * (n_in + 2)
    else:
        assert r.samples == 2 ** n_in
    assert r.mismatches == [], "\n".join(r.mismatches)


# Planted faults: one inner node of a copy of the CDL cut in two; the functional check must fail
# and name the cell and the vector.
PLANTED = [
    # the NAND4 pull-down chain cut between the C and B transistors: Y never falls
    ("csr_nand4_1", "MN2 n1 C n2", "MN2 n1_cut C n2", "A=1 B=1 C=1 D=1"),
    # one leg of the footed OR8 cut from the foot node: A5 alone never discharges dyn
    ("csr_dor8_ft_1", "MN5 dyn  A5  foot VSS", "MN5 dyn  A5  foot_cut VSS", "(A5 high): evaluation"),
]


@pytest.fixture(scope="module")
def planted():
    def one(case):
        cell, old, new, _ = case
        d = SIM / "planted" / cell
        d.mkdir(parents=True, exist_ok=True)
        text = (CELLS_DIR / f"{cell}.cdl").read_text()
        assert text.count(old) == 1, f"planted fault: {old!r} not found once in {cell}.cdl"
        (d / f"{cell}.cdl").write_text(text.replace(old, new))
        return cell, spice.functional_check(cell, d / f"{cell}.cdl", VERILOG_DIR / f"{cell}.v", d / "run")
    with ThreadPoolExecutor(len(PLANTED)) as pool:
        return dict(pool.map(one, PLANTED))


@pytest.mark.xdist_group("cells_spice")
@pytest.mark.parametrize("cell, old, new, vector", PLANTED, ids=[p[0] for p in PLANTED])
def test_planted_cut_node_fails(planted, cell, old, new, vector):
    r = planted[cell]
    assert r.mismatches, f"{cell} with {new!r} passed the functional check"
    assert all(m.startswith(f"{cell}: at t=") for m in r.mismatches)
    assert any(vector in m for m in r.mismatches), "\n".join(r.mismatches)
    # the cut is invisible to the device-count cross-check: only the simulation finds it
    msgs = cdl.check_files(CELLS_DIR / f"{cell}.cell", SIM / "planted" / cell / f"{cell}.cdl")
    assert msgs == []


# ------------------------------------------------------------------------------------------------
# The LEF's pin directions against the Verilog models (Yosys reads the models, OpenROAD's odb the
# LEF): a pin the engine wrongly calls an output (the hs cells' CLK, a source of the keeper-gate
# pass device, once was) misleads placement, routing and power checks.
def _verilog_directions(work: Path) -> dict:
    out = work / "models.json"
    files = sorted(str(p) for p in VERILOG_DIR.glob("*.v"))
    subprocess.run(["yosys", "-q", "-p", f"read_verilog -lib {' '.join(files)}; write_json {out}"],
                   check=True, capture_output=True)
    import json
    mods = json.loads(out.read_text())["modules"]
    return {m: {p: d["direction"].upper() for p, d in v["ports"].items()} for m, v in mods.items()}


def _lef_direction_errors(lef: Path, work: Path) -> list:
    from checks import figures
    verilog = _verilog_directions(work)
    errors = []
    for cell, macro in figures.lef_pins(lef, work / "odb").items():
        for pin, p in macro["pins"].items():
            if p["use"] == "SIGNAL" and verilog[cell].get(pin) != p["io"]:
                errors.append(f"{cell}/{pin}: LEF {p['io']}, Verilog {verilog[cell].get(pin)}")
    return errors


def test_lef_pin_directions_are_the_models(tmp_path):
    assert _lef_direction_errors(REPO / "cells" / "lef" / "cellstickrouter.lef", tmp_path) == []


def test_lef_pin_direction_fault_caught(tmp_path):
    """Planted: csr_dor8_hs_1's CLK an OUTPUT in the LEF."""
    text = (REPO / "cells" / "lef" / "cellstickrouter.lef").read_text()
    head, sep, rest = text.partition("MACRO csr_dor8_hs_1\n")
    macro, sep2, tail = rest.partition("END csr_dor8_hs_1\n")
    macro = macro.replace("PIN CLK\n    DIRECTION INPUT ;", "PIN CLK\n    DIRECTION OUTPUT ;", 1)
    bad = tmp_path / "bad.lef"
    bad.write_text(head + sep + macro + sep2 + tail)
    assert _lef_direction_errors(bad, tmp_path) == ["csr_dor8_hs_1/CLK: LEF OUTPUT, Verilog INPUT"]


def test_netlist_cards_klayout_has_no_device_for_are_kept_as_written():
    """An extracted or bench netlist may hold cards KLayout's reader has no device for (a
    behavioural source): they are read as written; a cell's CDL refuses them (its card check)."""
    from char.netlist import read_spice
    c = read_spice(".SUBCKT c Y VSS\nBnc Y VSS V=v(Y)+1\nC1 Y VSS 1f\n.ENDS\n")["c"]
    b, cap = c.elements
    assert (b.kind, b.name, cap.kind, cap.nets) == ("B", "Bnc", "C", ("Y", "VSS"))
    assert "v(Y)+1" in b.text

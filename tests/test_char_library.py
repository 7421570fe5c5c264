"""The library's own views (char/library.py, char/views.py): extraction of every cell of
cells/library.list with klayout-pex, the functional check of the extracted netlists against the
Verilog models (typ and slow), the Liberty of the three corners regenerated and compared byte
for byte with the committed char/lib/*.lib, the LEF with cells/lef/cellstickrouter.lef, OpenSTA
reading each Liberty, one arc per cell re-simulated independently within 10 % of its table
value, the Verilog specify delays against the typ tables, and the planted faults: a Liberty with
one delay halved, an extracted netlist with an inner node cut, bad inputs.

The regeneration runs once (xdist group "views") on every CPU this process may use.
"""
import filecmp
import os
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import BUILD, CSR, REPO

from char import libparse, library, views
from char.bench import BenchError, workers
from char.corners import corner
from char.sta import check_liberty
from char.verify import resimulate
from checks import spice

pytestmark = pytest.mark.xdist_group("views")

CELLS = library.library_list()
WORK = BUILD / "test" / "views"
CORNERS = ["typ", "slow", "fast"]
TOL = 0.10
RESIM_POINT = (2, 3)        # slew index_1[2] = 0.174 ns, load index_2[3]


def _cell_files():
    return {c.name: c for c in library.load_cells(CELLS)}


@pytest.fixture(scope="session")
def regen():
    """GDS + LEF rebuilt by the engine, every cell extracted, the three corners characterized
    into WORK/lib; per-corner times in WORK/times.txt."""
    if not CSR.exists():
        pytest.fail(f"{CSR} missing: run `make engine`")
    shutil.rmtree(WORK, ignore_errors=True)
    gds_dir = WORK / "gds"
    gds_dir.mkdir(parents=True)
    subprocess.run([str(CSR), "cells", "--out", str(gds_dir / "csr_cells.gds"), "--lef",
                    str(gds_dir / "csr_cells.lef")] + [str(REPO / "cells" / f"{c}.cell") for c in CELLS],
                   check=True, capture_output=True)
    cells = library.load_cells(CELLS, lef=gds_dir / "csr_cells.lef")
    t0 = time.monotonic()
    c0 = _children_cpu()
    r = library.regenerate(cells, CORNERS, {cn: library.lib_path(cn, WORK / "lib") for cn in CORNERS},
                           WORK, gds=gds_dir / "csr_cells.gds")
    times = [f"{what} done after {t:.1f} s" for what, t in r["done"].items()]
    times += [f"{cn} ngspice CPU {sum(x.cpu for x in r['results'][cn]):.1f} s" for cn in CORNERS]
    cpu = _children_cpu() - c0
    times.append(f"total {time.monotonic() - t0:.1f} s on {workers()} CPU(s), CPU of extraction and ngspice {cpu:.1f} s")
    (WORK / "times.txt").write_text("\n".join(times) + "\n")
    return {"gds": gds_dir / "csr_cells.gds", "lef": gds_dir / "csr_cells.lef", "netlists": r["netlists"],
            "lib": WORK / "lib", "cpu": cpu}


def _children_cpu() -> float:
    """User + system CPU seconds of this process's finished children (kpex, ngspice)."""
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


CHAR_TARGET = 10.0   # minutes on 2 cores (UNMET.md char-time)


def char_time_figure(cpu_s: float) -> "Figure":
    """UNMET.md's char-time: the regeneration's CPU time halved, the wall time on 2 idle cores at
    best; over the target while above it."""
    from checks.unmet import Figure
    minutes = cpu_s / 2 / 60
    return Figure("char-time", "characterization of the whole library (extraction, typ, slow, fast) on 2 cores",
                  f"<= {CHAR_TARGET:g} min", f"over {CHAR_TARGET:g} min", minutes <= CHAR_TARGET)


def test_figure_char_time(regen):
    from checks import unmet
    assert regen["cpu"] > 0, "no CPU time recorded for the regeneration's children"
    unmet.hold([char_time_figure(regen["cpu"])], "tests/test_char_library.py::test_figure_char_time")


def test_char_time_figure_at_its_limit():
    assert char_time_figure(2 * 600.0).met
    assert not char_time_figure(2 * 600.0 + 1).met


# ------------------------------------------------------------------ determinism
@pytest.mark.parametrize("cn", CORNERS)
def test_liberty_is_what_the_build_regenerates(regen, cn):
    new, old = library.lib_path(cn, regen["lib"]), library.lib_path(cn)
    assert old.is_file(), f"{old} is not committed: run `make views`"
    diff = library.first_difference(new, old)
    assert not diff, diff


def test_lef_is_what_the_build_regenerates(regen):
    assert filecmp.cmp(regen["lef"], library.LEF_OUT, shallow=False), \
        f"{library.LEF_OUT} differs from the engine's {regen['lef']}"


def test_liberty_lists_every_cell_once():
    for cn in CORNERS:
        lib = libparse.read(library.lib_path(cn))
        names = [g.args[0] for g in lib.sub("cell")]
        assert names == CELLS, cn
        fps = [g.attrs["cell_footprint"] for g in lib.sub("cell")]
        assert len(set(fps)) == len(fps)


RAW_A22OI = """.SUBCKT c Y A1 A2 B2 B1 VDD VSS
X1 VSS A2 $3 VSS sg13_lv_nmos w=7.4e-07 l=1.3e-07 as=3.293e-13
X2 VSS B2 $4 VSS sg13_lv_nmos w=7.4e-07 l=1.3e-07 as=1.406e-13
X3 Y A1 $3 VSS sg13_lv_nmos w=7.4e-07 l=1.3e-07 as=1.406e-13
X4 Y B1 $4 VSS sg13_lv_nmos w=7.4e-07 l=1.3e-07 as=1.406e-13
X5 VDD A1 $7 VDD sg13_lv_pmos w=1.12e-06 l=1.3e-07
X6 Y B1 $7 VDD sg13_lv_pmos w=1.12e-06 l=1.3e-07
C1 A1 $3 0.04561f
C2 B1 $4 0.0298748f
C3 $4 $7 0.001f
C4 Y $3 0.135701f
.ENDS
"""


def test_canonical_netlist_does_not_depend_on_the_extractors_names(tmp_path):
    """kpex numbers inner nets differently from run to run ($3 and $4 swap): the canonical
    netlist is the same text either way, and different when a connection differs."""
    swapped = RAW_A22OI.replace("$3", "$T").replace("$4", "$3").replace("$T", "$4").replace("$7", "$12")
    shuffled = "\n".join(RAW_A22OI.splitlines()[:1] + RAW_A22OI.splitlines()[1:-2][::-1]
                         + RAW_A22OI.splitlines()[-2:]) + "\n"
    rewired = RAW_A22OI.replace("C3 $4 $7", "C3 $3 $7")
    texts = []
    for k, raw in enumerate((RAW_A22OI, swapped, shuffled, rewired)):
        (tmp_path / f"{k}.sp").write_text(raw)
        texts.append(library.canonical_netlist(tmp_path / f"{k}.sp", "c", tmp_path / f"{k}.out").read_text())
    assert texts[0] == texts[1] == texts[2]
    assert texts[3] != texts[0]
    assert "$" not in texts[0] and " i1 " in texts[0]


# ------------------------------------------------------------------ OpenSTA
@pytest.mark.parametrize("cn", CORNERS)
def test_sta_reads_the_liberty_without_warning(cn):
    out = check_liberty(library.lib_path(cn), CELLS[:1])
    assert f"LIBERTY OK: {len(CELLS)} cells" in out


def test_domino_clock_pins_are_clocks_with_edge_arcs():
    lib = libparse.read(library.lib_path("typ"))
    for cf in _cell_files().values():
        if cf.spec.kind != "domino":
            continue
        c = libparse.cell(lib, cf.name)
        assert c.one("pin", "CLK").attrs["clock"] == "true"
        kinds = {t.attrs["timing_type"] for t in c.one("pin", "Z").sub("timing")
                 if t.attrs["related_pin"] == "CLK"}
        assert kinds == {"rising_edge", "falling_edge"}, cf.name
        for pin in cf.spec.data_inputs:
            (t,) = c.one("pin", pin).sub("timing")
            assert (t.attrs["timing_type"], t.attrs["related_pin"]) == ("setup_rising", "CLK")


# ------------------------------------------------------------------ re-simulation
def _resim_arc(cf):
    """(related, table, timing_type) re-simulated for a cell: its first data input."""
    spec = cf.spec
    if spec.kind == "domino":
        return spec.data_inputs[0], "cell_rise"
    return spec.inputs[0], "cell_fall"


def _resim_value(cf, lib_file):
    """(table ns, slew, load) of the re-simulated arc's point in `lib_file`."""
    related, table = _resim_arc(cf)
    out = next(iter(cf.spec.outputs))
    from char.verify import resim_when, table_value
    # a pin with several side vectors: the table of the vector re-simulated
    return table_value(lib_file, cf.name, out, related, table, *RESIM_POINT,
                       when=resim_when(cf.spec, related, out))


def _resim(regen, cf, lib_file, cn="typ"):
    related, table = _resim_arc(cf)
    out = next(iter(cf.spec.outputs))
    val, slew, load = _resim_value(cf, lib_file)
    got = resimulate(regen["netlists"][cf.name], cf.spec, corner(cn), related, out, table,
                     slew, load, WORK / "resim" / cn / cf.name)
    return got, val


def resim_agrees(got: float, val: float) -> bool:
    """The table value within TOL of the re-simulated one, measured either way (against the
    deck and against the table): 11 % above or below the deck fails, 9 % passes."""
    return max(abs(val / got - 1), abs(got / val - 1)) <= TOL


# typ: every cell; fast: one static and one domino cell
RESIM_FAST = ["csr_or4_1", "csr_dor8_fl_1"]
RESIM_JOBS = [(c, "typ") for c in CELLS] + [(c, "fast") for c in RESIM_FAST]


@pytest.fixture(scope="session")
def resimulated(regen):
    """(cell, corner) -> (re-simulated ns, table ns) of the cell's tested arc (see _resim_arc),
    every job in parallel (one ngspice per CPU); an error is kept in place of its pair."""
    cfs = _cell_files()

    def one(job):
        cell, cn = job
        try:
            return _resim(regen, cfs[cell], library.lib_path(cn), cn)
        except Exception as e:          # reported by the job's own test
            return e
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        return dict(zip(RESIM_JOBS, pool.map(one, RESIM_JOBS)))


@pytest.mark.parametrize("cell, cn", RESIM_JOBS)
def test_one_arc_resimulated_within_10_percent(resimulated, cell, cn):
    r = resimulated[(cell, cn)]
    if isinstance(r, Exception):
        raise r
    got, val = r
    related, table = _resim_arc(_cell_files()[cell])
    assert resim_agrees(got, val), (f"{cell} {related} {table} ({cn}): re-simulated {got:.4g} ns, "
                                    f"table {val:.4g} ns")


def test_resim_tolerance_just_past_each_side():
    assert resim_agrees(1.0, 1.09) and resim_agrees(1.0, 0.91) and resim_agrees(1.09, 1.0)
    assert not resim_agrees(1.0, 1.11) and not resim_agrees(1.0, 0.89)
    assert not resim_agrees(1.11, 1.0) and not resim_agrees(0.89, 1.0)


def _lib_with_value(src: Path, cf, value: float, dst: Path) -> Path:
    """A copy of `src` in which the re-simulated point of `cf`'s tested arc holds `value`."""
    related, table = _resim_arc(cf)
    out = next(iter(cf.spec.outputs))
    g = libparse.timing(libparse.cell(libparse.read(src), cf.name), out, related).one(table)
    _, _, rows = libparse.table(g)
    old = rows[RESIM_POINT[0]]
    text = src.read_text()
    # the row of the tested point, in the arc's table
    cell_at = text.index(f"cell ({cf.name})")
    tim_at = text.index(f'related_pin : "{related}"', cell_at)
    tab_at = text.index(f"{table} (", tim_at)
    row_txt = ", ".join(libparse_format(v) for v in old)
    row_at = text.index(row_txt, tab_at)
    new_row = list(old)
    new_row[RESIM_POINT[1]] = value
    dst.write_text(text[:row_at] + ", ".join(libparse_format(v) for v in new_row) + text[row_at + len(row_txt):])
    return dst


@pytest.mark.parametrize("scale, ok", [(1.11, False), (0.89, False), (1.09, True), (0.92, True)])
def test_fast_liberty_alone_off_by_11_percent_fails(resimulated, tmp_path, scale, ok):
    """One corner of one cell off (the fast Liberty of csr_or4_1 at the deck's value x scale)
    while its typ table is untouched: the fast verdict alone turns."""
    cell = RESIM_FAST[0]
    cf = _cell_files()[cell]
    got, _ = resimulated[(cell, "fast")]
    from char.liberty import format_num
    planted = _lib_with_value(library.lib_path("fast"), cf, float(format_num(got * scale)), tmp_path / "fast.lib")
    val, _, _ = _resim_value(cf, planted)
    assert resim_agrees(got, val) is ok
    assert resim_agrees(*resimulated[(cell, "typ")])


def test_planted_halved_delay_fails_the_resimulation(regen, tmp_path):
    """The same check on a Liberty whose tested delay of one cell is halved must fail."""
    cf = _cell_files()[CELLS[0]]
    src = library.lib_path("typ")
    old, _, _ = _resim_value(cf, src)
    bad = _lib_with_value(src, cf, old / 2, tmp_path / "halved.lib")
    got, val = _resim(regen, cf, bad)
    assert abs(val * 2 / old - 1) < 1e-5
    assert not resim_agrees(got, val)


def libparse_format(v):
    from char.liberty import format_num
    return format_num(v)


# ------------------------------------------------------------------ specify
def test_verilog_specify_agrees_with_typ_tables():
    typ = views.LibView(library.lib_path("typ"))
    faults = [f for cf in _cell_files().values() for f in views.specify_faults(cf, typ)]
    assert not faults, "\n".join(faults)


def test_datasheets_are_current():
    libs = {c: views.LibView(library.lib_path(c)) for c in ("typ", "slow")}
    ung = views._ung()
    faults = [d for cf in _cell_files().values() if (d := views.datasheet_difference(cf, libs, ung))]
    assert not faults, "\n".join(faults)


# ------------------------------------------------------------------ functional check
@pytest.fixture(scope="session")
def functional(regen):
    """The functional check of every extracted netlist at typ, slow and fast, in parallel ngspice
    runs (checks/spice.py functional_check_library)."""
    return spice.functional_check_library(CELLS, regen["netlists"], WORK / "func", CORNERS)


@pytest.mark.parametrize("cn", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_extracted_netlist_follows_the_verilog_model(functional, cell, cn):
    r = functional[(cell, cn)]
    if isinstance(r, Exception):
        raise r
    assert r.mismatches == [], "\n".join(r.mismatches)
    assert r.samples >= 8


@pytest.mark.parametrize("cell", ["csr_a21oi_1", "csr_dor4_fl_1"])
def test_planted_cut_node_fails_the_functional_check(regen, cell, tmp_path):
    cut = tmp_path / f"{cell}_cut.spice"
    net = spice.cut_inner_node(regen["netlists"][cell], cell, cut)
    r = spice.functional_check_extracted(cell, cut, REPO / "cells" / "verilog" / f"{cell}.v",
                                         tmp_path / "func", "typ")
    assert r.mismatches, f"{cell}: cutting {net} went unnoticed"
    assert r.mismatches[0].startswith(f"{cell} (typ): at t=")


def hs_pulse_figure(cells=CELLS) -> "Figure":
    """UNMET.md's func-hs-pulse: domino cells whose functional check has the cycle in which an
    input pulse ends inside the evaluation (checks/spice.py domino_plan)."""
    from checks.unmet import Figure
    dom, held = [], []
    for c in cells:
        plan = spice.plan_for(REPO / "cells" / "verilog" / f"{c}.v")
        if "CLK" not in plan.inputs:
            continue
        dom.append(c)
        if any("pulse inside evaluation" in label for _, label in plan.samples):
            held.append(c)
    missing = [c for c in dom if c not in held]
    return Figure("func-hs-pulse", "domino cells whose functional check after extraction includes an input "
                  "pulse that ends inside the evaluation (Z held)", f"{len(dom)} of {len(dom)}",
                  f"{len(held)} of {len(dom)}" + (f" (without it: {', '.join(missing)})" if missing else ""),
                  not missing)


def test_figure_hs_pulse():
    from checks import unmet
    unmet.hold([hs_pulse_figure()], "tests/test_char_library.py::test_figure_hs_pulse")


def extraction_lvs_figure(extract_dir: Path, cells=CELLS) -> "Figure":
    """UNMET.md's extract-lvs: cells whose extraction LVS (klayout-pex, devices not combined)
    matched their CDL as written from the topology; the others matched a copy split into the
    generator's fingers (<cell>_fingers.cdl) or were decided by the kit LVS (kit_lvs/)."""
    from checks.unmet import Figure
    for c in cells:
        if not (extract_dir / c / f"{c}_kpex.log").is_file():
            raise AssertionError(f"{extract_dir / c}: no klayout-pex log of {c}")
    kit = [c for c in cells if (extract_dir / c / "kit_lvs").exists()]
    fingers = [c for c in cells if c not in kit and (extract_dir / c / f"{c}_fingers.cdl").is_file()]
    direct = len(cells) - len(kit) - len(fingers)
    n = len(cells)
    measured = f"{direct} of {n}"
    if fingers or kit:
        measured += (f" ({len(fingers)} against their CDL split into fingers by the generator's folding rule"
                     + (f": {', '.join(sorted(fingers))}" if fingers else "")
                     + f"; {len(kit)} decided by the kit LVS" + (f": {', '.join(sorted(kit))}" if kit else "") + ")")
    return Figure("extract-lvs", "cells whose extraction LVS (klayout-pex, devices not combined) matches the CDL "
                  "written from the topology itself", f"{n} of {n}", measured, direct == n)


def test_figure_extraction_lvs(regen):
    from checks import unmet
    unmet.hold([extraction_lvs_figure(WORK / "extract")], "tests/test_char_library.py::test_figure_extraction_lvs")


def test_extraction_lvs_figure_counts_each_path(tmp_path):
    cells = ["c_a", "c_b", "c_c"]
    for c in cells:
        (tmp_path / c).mkdir()
        (tmp_path / c / f"{c}_kpex.log").write_text("Netlists match\n")
    assert extraction_lvs_figure(tmp_path, cells).met
    (tmp_path / "c_b" / "c_b_fingers.cdl").write_text("*\n")
    f = extraction_lvs_figure(tmp_path, cells)
    assert not f.met and f.measured.startswith("2 of 3 (1 against") and "c_b" in f.measured
    (tmp_path / "c_c" / "kit_lvs").mkdir()
    f = extraction_lvs_figure(tmp_path, cells)
    assert f.measured.startswith("1 of 3") and "decided by the kit LVS: c_c" in f.measured
    (tmp_path / "c_a" / "c_a_kpex.log").unlink()
    with pytest.raises(AssertionError, match="no klayout-pex log of c_a"):
        extraction_lvs_figure(tmp_path, cells)


def test_hs_pulse_figure_sees_a_domino_cell_without_the_pulse():
    f = hs_pulse_figure(["csr_dor4_fl_1", "csr_or4_1"])
    assert f.met and f.measured == "1 of 1"
    f = hs_pulse_figure(["csr_dor4_fl_1", "csr_dor4_hs_1"])
    assert not f.met and f.measured == "1 of 2 (without it: csr_dor4_hs_1)"


# ------------------------------------------------------------------ bad input
def test_cell_without_cdl_or_model_is_named(tmp_path, monkeypatch):
    sizes = library.lef_sizes(library.ENGINE_LEF) if library.ENGINE_LEF.is_file() else {"csr_x": (1, 3.78)}
    import tomllib
    funcs = tomllib.loads(library.FUNCTIONS.read_text())
    with pytest.raises(library.LibraryError, match="csr_nosuch_1: no CDL"):
        library.cell_files("csr_nosuch_1", sizes, funcs)
    monkeypatch.setattr(library, "CELLS_DIR", tmp_path)
    (tmp_path / "csr_a21oi_1.cdl").write_text((REPO / "cells" / "csr_a21oi_1.cdl").read_text())
    with pytest.raises(library.LibraryError, match="csr_a21oi_1: no Verilog model"):
        library.cell_files("csr_a21oi_1", sizes, funcs)


def test_nonconverging_run_and_untriggered_measurement_are_named(regen, tmp_path):
    """A netlist ngspice cannot load, one it cannot solve (a source with no solution: singular
    matrix, the transient aborts), and one whose output never moves: each stops the corner with
    the cell, corner and arc named, and the Liberty already there is left as it was."""
    cf = _cell_files()["csr_a21oi_1"]
    good = regen["netlists"][cf.name].read_text()
    broken = tmp_path / "broken.spice"      # a device with a model the kit does not have
    broken.write_text(good.replace("sg13_lv_nmos", "sg13_no_such_model", 1))
    singular = tmp_path / "singular.spice"  # V(Y) - V(VSS) = V(Y) + 1: no solution
    singular.write_text(good.replace(".ends", "Bnc Y VSS V=v(Y)+1\n.ends"))
    stuck = tmp_path / "stuck.spice"        # output port cut from the cell: never switches
    lines = good.splitlines()
    body = [l if not l.startswith(("X", "C")) else " ".join(
        "y_inner" if t == "Y" else t for t in l.split()) for l in lines]
    body.insert(2, "Rstuck Y VSS 1k")
    stuck.write_text("\n".join(body) + "\n")
    out = tmp_path / "lib" / "x_typ.lib"
    out.parent.mkdir()
    out.write_text("old\n")
    cases = ((broken, r"csr_a21oi_1 at corner typ: edge probe of A1->Y.*: ngspice failed on "),
             (singular, r"csr_a21oi_1 at corner typ: arc A1->Y \(combinational\) output \w+ at slew "
                        r".* ngspice does not converge \(transient aborted: .*singular matrix"),
             (stuck, r"csr_a21oi_1 at corner typ: arc A1->Y \(combinational\) output rise .*: "
                     r"measurement did not trigger"))
    for bad_netlist, pattern in cases:
        with pytest.raises(BenchError, match=pattern):
            res = library.characterize_corner([cf], {cf.name: bad_netlist}, "typ", tmp_path / bad_netlist.stem)
            library.write_corner(res, "typ", out)
        assert out.read_text() == "old\n"
        assert sorted(p.name for p in out.parent.iterdir()) == ["x_typ.lib"]


def test_a_failing_writer_leaves_no_partial_liberty(tmp_path, monkeypatch):
    """write_corner writes a temporary file and renames it: a writer that stops half-way
    leaves neither a partial Liberty nor its temporary file."""
    out = tmp_path / "x_typ.lib"

    def half(results, path, kit, name):
        Path(path).write_text("library (half) {\n")
        raise RuntimeError("writer stopped")
    monkeypatch.setattr(library, "write_library", half)
    with pytest.raises(RuntimeError, match="writer stopped"):
        library.write_corner([], "typ", out)
    assert list(tmp_path.iterdir()) == []


def test_spec_functions_match_the_verilog_models(tmp_path):
    """char/cells.toml against the Verilog model on every input vector (static cells)."""
    for cf in _cell_files().values():
        if cf.spec.kind == "domino":
            continue
        out = next(iter(cf.spec.outputs))
        plan = spice.static_plan(cf.spec.inputs, out)
        got = spice.run_verilog(cf.verilog, plan, tmp_path / cf.name)
        for (t, label), v in zip(plan.samples, got):
            state = {kv.split("=")[0]: int(kv.split("=")[1]) for kv in label.split()}
            assert v == str(cf.spec.funcs[out](state)), (cf.name, label)


def test_opensta_times_domino_cells_with_clk_as_register_clock(tmp_path):
    """Every domino CLK is a register clock (a CTS sink); a footless and a footed cell between
    kit flip-flops: the data input is checked against the library set-up time."""
    from char.characterize import kit_lib_path
    from char.sta import problems, run_sta
    dom = [c for c in CELLS if c.startswith("csr_dor")]
    design = ["module t (clk, a, q1, q2);", "  input clk, a;", "  output q1, q2;", "  wire a_q, z1, z2;",
              "  sg13g2_dfrbp_1 u_in (.CLK(clk), .D(a), .RESET_B(1'b1), .Q(a_q), .Q_N());"]
    for k, c in enumerate(("csr_dor4_fl_1", "csr_dor4_ft_1"), 1):
        pins = ", ".join([".CLK(clk)", ".A0(a_q)"] + [f".A{i}(1'b0)" for i in (1, 2, 3)])
        design += [f"  {c} u_d{k} ({pins}, .Z(z{k}));",
                   f"  sg13g2_dfrbp_1 u_o{k} (.CLK(clk), .D(z{k}), .RESET_B(1'b1), .Q(q{k}), .Q_N());"]
    design.append("endmodule")
    (tmp_path / "t.v").write_text("\n".join(design) + "\n")
    tcl = [f"read_liberty {kit_lib_path(corner('typ'))}", f"read_liberty {library.lib_path('typ')}",
           "read_verilog t.v", "link_design t", "create_clock -name clk -period 2 [get_ports clk]",
           "set_input_delay 0.3 -clock clk [get_ports a]", "set_output_delay 0 -clock clk [all_outputs]"]
    for c in dom:
        tcl.append(f'puts "REGCLK {c} [get_property [get_lib_pins */{c}/CLK] is_register_clock]"')
    for k in (1, 2):
        tcl += [f'puts "=== SETUP {k}"', f"report_checks -to [get_pins u_d{k}/A0] -digits 4"]
    out = run_sta("\n".join(tcl) + "\n", cwd=tmp_path)
    assert not problems(out), problems(out)
    for c in dom:
        assert f"REGCLK {c} 1" in out
    for k in (1, 2):
        part = out.split(f"=== SETUP {k}")[1]
        assert "library setup time" in part and f"u_d{k}/CLK" in part


# ------------------------------------------------------------------ a Liberty that tells the truth
# (issue 19) state-dependent arcs with the worst in the default arc, the footless set-up, the CLK
# energy and the hs late-input window, each against a deck of checks/indep.py (which imports
# nothing of char/) on the extracted netlists of the regeneration. The deck values are computed
# once per session (one ngspice per CPU, a run folder per cell, pin and corner).
import re  # noqa: E402

from checks import figures, indep  # noqa: E402
from char.engine import ArcTables, worst_arc  # noqa: E402

AOI_OAI = [c for c in CELLS if re.fullmatch(r"csr_[ao]\d+(oi|ai)_\d+", c)]
FOOTLESS = [c for c in CELLS if re.fullmatch(r"csr_dor\d+_(fl|ck|hs)_\d+", c)]
DOMINO = [c for c in CELLS if c.startswith("csr_dor")]
HS = [c for c in CELLS if re.fullmatch(r"csr_dor\d+_hs_\d+", c)]
ARC_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
VEC_POINT = (1, 1)          # 0.0966 ns, 0.0234 pF (the kit's reference point)
INDEP = BUILD / "test" / "indep"


def _inputs(cell_g):
    return [p.args[0] for p in cell_g.sub("pin") if p.attrs.get("direction") == "input"]


def worst_arc_faults(lib_file, cells=None) -> list:
    """Every pin of `cells` (default: the AOI/OAI cells) with several sensitizing side vectors
    has one timing and one internal_power group per vector (`when` and, on timing, `sdf_cond`
    of that vector) and a default group whose every table point is the largest of its `when`
    groups'; a pin with one vector has the default group alone. Returns what does not hold."""
    lib = libparse.read(lib_file)
    faults = []
    for cell in cells or AOI_OAI:
        c = libparse.cell(lib, cell)
        ins = _inputs(c)
        for out in (p for p in c.sub("pin") if p.attrs.get("direction") == "output"):
            for pin in ins:
                nvec = figures.sensitizing_vectors(out.attrs["function"], pin, ins)
                for kind, names in (("timing", ARC_TABLES), ("internal_power", POWER_TABLES)):
                    groups = [g for g in out.sub(kind) if g.attrs.get("related_pin") == pin]
                    whens = [g for g in groups if "when" in g.attrs]
                    default = [g for g in groups if "when" not in g.attrs]
                    where = f"{cell} {pin}->{out.args[0]} {kind}"
                    if len(default) != 1 or len(whens) != (nvec if nvec > 1 else 0):
                        faults.append(f"{where}: {len(whens)} when groups, {len(default)} default "
                                      f"({nvec} sensitizing vectors)")
                        continue
                    for g in whens:
                        terms = g.attrs["when"].strip("()").split(" * ")
                        cond = " && ".join(f"{t.lstrip('!')} == 1'b{0 if t.startswith('!') else 1}" for t in terms)
                        if kind == "timing" and g.attrs.get("sdf_cond") != f"({cond})":
                            faults.append(f"{where} when {g.attrs['when']}: sdf_cond {g.attrs.get('sdf_cond')}")
                    for name in names:
                        if not whens:
                            continue
                        want = [[max(vals) for vals in zip(*rows)] for rows in
                                zip(*(libparse.table(g.one(name))[2] for g in whens))]
                        got = libparse.table(default[0].one(name))[2]
                        for i, (rg, rw) in enumerate(zip(got, want)):
                            for j, (a, b) in enumerate(zip(rg, rw)):
                                if a != b:
                                    faults.append(f"{where} {name}[{i}][{j}]: default {a}, worst when arc {b}")
    return faults


@pytest.mark.parametrize("cn", CORNERS)
def test_default_arc_is_the_worst_of_its_when_arcs(cn):
    assert len(AOI_OAI) == 10
    faults = worst_arc_faults(library.lib_path(cn))
    assert not faults, "\n".join(faults[:20])


def _edit_number(text: str, cell: str, anchor: str, scale: float) -> str:
    """`text` with the first number of the first values row after `anchor` (searched from the
    cell's group) multiplied by `scale`."""
    from char.liberty import format_num
    at = text.index(anchor, text.index(f"cell ({cell})"))
    m = re.compile(r'"([-\d.e]+)').search(text, text.index("values", at))
    return text[:m.start(1)] + format_num(float(m.group(1)) * scale) + text[m.end(1):]


@pytest.mark.parametrize("group", ["timing", "internal_power"])
def test_planted_when_arc_above_the_default_is_seen(tmp_path, group):
    """One `when` arc of csr_a221oi_1 C1 raised above its default arc at one point, and the other
    order, the default arc lowered below its `when` arcs: that cell and pin alone are named."""
    src = library.lib_path("typ").read_text()
    when = f'related_pin : "C1";\n' + ("        sdf_cond : \"(A1 == 1'b1 && A2 == 1'b0 && B1 == 1'b1 && B2 == 1'b0)\";"
                                        if group == "timing" else '        when : "(A1 * !A2 * B1 * !B2)";')
    default = f'related_pin : "C1";\n' + ("        timing_sense" if group == "timing" else "        rise_power")
    for k, text in enumerate((_edit_number(src, "csr_a221oi_1", when, 1.5),
                              _edit_number(src, "csr_a221oi_1", default, 0.5))):
        bad = tmp_path / f"{group}{k}.lib"
        bad.write_text(text)
        faults = worst_arc_faults(bad)
        assert faults and all(f.startswith(f"csr_a221oi_1 C1->Y {group}") for f in faults), faults


def _drop_group(text: str, cell: str, anchor: str, head: str) -> str:
    """`text` without the group `head` (e.g. "timing ()") that holds the first `anchor` after
    the start of `cell`'s group."""
    at = text.index(anchor, text.index(f"cell ({cell})"))
    start = text.rindex(head, 0, at + len(anchor))
    depth, k = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            break
        k += 1
    return text[:start] + text[k + 1:]


def test_planted_missing_when_arc_is_seen(tmp_path):
    """A state-dependent arc group dropped: its cell and pin are named, the rest pass."""
    text = library.lib_path("typ").read_text()
    bad = tmp_path / "dropped.lib"
    bad.write_text(_drop_group(text, "csr_o21ai_2", 'when : "(!A1 * A2)";', "timing ()"))
    faults = worst_arc_faults(bad)
    assert faults and all(f.startswith("csr_o21ai_2 B1->Y timing: 2 when groups") for f in faults), faults


def test_worst_arc_takes_the_largest_value_in_either_order():
    """engine.worst_arc on two arcs each larger at a different point, in both orders."""
    a = ArcTables("B1", "Y", "combinational", "negative_unate", {"cell_rise": [[1.0, 4.0]]},
                  {"rise_power": [[0.5, 0.1]]}, "(A1)")
    b = ArcTables("B1", "Y", "combinational", "negative_unate", {"cell_rise": [[2.0, 3.0]]},
                  {"rise_power": [[0.2, 0.3]]}, "(!A1)")
    for pair in ((a, b), (b, a)):
        w = worst_arc(list(pair))
        assert w.tables == {"cell_rise": [[2.0, 4.0]]} and w.power == {"rise_power": [[0.5, 0.3]]}
        assert w.when == ""
    assert a.tables == {"cell_rise": [[1.0, 4.0]]}     # the inputs are left as they were


# ---- against independent decks
# fJ: the CLK energy a cell draws from VDD per cycle is zero within this floor when its only
# clocked devices are the precharge (and foot) transistors (fl, ft: their gate charge is the CLK
# driver's); the two measurements of such a cell (0.001-0.008 fJ, numerical residue of the
# coupling charges) agree when both are below it
CLOCK_FLOOR = 0.02


def _gate(lib_value: float, deck_value: float, floor: float = 0.0) -> bool:
    if abs(deck_value) < floor and abs(lib_value) < floor:
        return True
    return abs(lib_value / deck_value - 1) <= TOL


def slowest(records: list, e_out: str) -> tuple:
    """(delay, transition) of the slowest side vector for output edge `e_out`: the largest
    delay and the largest transition over the vectors (each table's worst, as the default arc)."""
    mine = [r for r in records if r[2] == e_out]
    return max(r[3] for r in mine), max(r[4] for r in mine)


def test_slowest_takes_the_largest_in_either_order():
    recs = [({"A": 0}, "fall", "rise", 2.0, 1.0), ({"A": 1}, "fall", "rise", 1.0, 3.0),
            ({"A": 0}, "rise", "fall", 9.0, 9.0)]
    assert slowest(recs, "rise") == slowest(recs[::-1], "rise") == (2.0, 3.0)


def _most_vectors_pin(cell: str) -> tuple:
    cf = _cell_files()[cell]
    out, fn = next(iter(cf.spec.outputs.items()))
    pin = max(cf.spec.inputs, key=lambda p: (figures.sensitizing_vectors(fn, p, cf.spec.inputs),
                                             -cf.spec.inputs.index(p)))
    return pin, out, fn


def _lib_values(lib_file, family: str, cells, cn: str) -> dict:
    """The Liberty side of each comparison: key -> value (ns, or fJ for the clock)."""
    lib = libparse.read(lib_file)
    out = {}
    for cell in cells:
        c = libparse.cell(lib, cell)
        if family == "vectors":
            pin, o, _ = _most_vectors_pin(cell)
            g = libparse.timing(c, o, pin)
            for name in ARC_TABLES:
                out[(cell, cn, name)] = libparse.table(g.one(name))[2][VEC_POINT[0]][VEC_POINT[1]]
            continue
        if family == "clock":
            (g,) = c.one("pin", "CLK").sub("internal_power")
            out[(cell, cn)] = sum(libparse.table(g.one(n))[2][0][VEC_POINT[0]] for n in POWER_TABLES) * 1e3
            continue
        (t,) = c.one("pin", "A0").sub("timing")
        if family == "setup":
            out[(cell, cn)] = libparse.table(t.one("fall_constraint"))[2][0][0]
        else:     # the window: the negative of the rise constraint
            out[(cell, cn)] = -libparse.table(t.one("rise_constraint"))[2][0][0]
    return out


def comparison_faults(lib_values: dict, deck: dict, floor: float = 0.0) -> list:
    return [f"{k}: Liberty {lib_values[k]:.5g}, independent deck {deck[k]:.5g} "
            f"({100 * (lib_values[k] / deck[k] - 1):+.1f} %)"
            for k in sorted(deck) if not _gate(lib_values[k], deck[k], floor)]


FLOORS = {"clock": CLOCK_FLOOR}


VEC_CORNERS = ("typ", "slow")


def _deck_job(regen, job):
    family, cell, cn = job
    net = regen["netlists"][cell]
    if family == "vectors":
        pin, o, fn = _most_vectors_pin(cell)
        slew, load = 0.0966e-9, 0.0234e-12
        recs = indep.vectors(cell, pin, fn, o, cn, slew, load, INDEP, net)
        (dr, tr), (df, tf) = slowest(recs, "rise"), slowest(recs, "fall")
        return {(cell, cn, "cell_rise"): dr * 1e9, (cell, cn, "rise_transition"): tr * 1e9,
                (cell, cn, "cell_fall"): df * 1e9, (cell, cn, "fall_transition"): tf * 1e9}
    if family == "setup":
        return {(cell, cn): indep.setup(cell, "A0", cn, work=INDEP, netlist=net) * 1e9}
    if family == "window":
        return {(cell, cn): indep.window(cell, "A0", cn, work=INDEP, netlist=net) * 1e9}
    return {(cell, cn): indep.clock_energy(cell, cn, 0.0966e-9, INDEP, net) * 1e15}


FAMILIES = {"vectors": (AOI_OAI, VEC_CORNERS), "setup": (FOOTLESS, ("typ",)),
            "window": (HS, ("typ",)), "clock": (DOMINO, ("typ",))}


@pytest.fixture(scope="session")
def decks(regen):
    """family -> {key: value} of the independent decks; an error is kept in place of its job."""
    jobs = [(f, c, cn) for f, (cells, cns) in FAMILIES.items() for c in cells for cn in cns]

    def one(job):
        try:
            return _deck_job(regen, job)
        except Exception as e:          # reported by the family's own test
            return e
    out = {f: {} for f in FAMILIES}
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        for job, r in zip(jobs, pool.map(one, jobs)):
            if isinstance(r, Exception):
                raise AssertionError(f"independent deck {job}: {r}") from r
            out[job[0]].update(r)
    return out


def _family_values(lib_of, family):
    cells, cns = FAMILIES[family]
    vals = {}
    for cn in cns:
        vals.update(_lib_values(lib_of(cn), family, cells, cn))
    return vals


@pytest.mark.parametrize("family", sorted(FAMILIES))
def test_liberty_agrees_with_independent_decks(decks, family):
    """vectors: the default arc of each AOI/OAI cell's pin with the most side vectors against the
    slowest vector of the deck (typ, slow); setup: the footless fall set-up of A0 (typ); window:
    the hs late-input window (typ); clock: the CLK energy of a cycle, data low (typ)."""
    faults = comparison_faults(_family_values(library.lib_path, family), decks[family], FLOORS.get(family, 0.0))
    assert not faults, "\n".join(faults)


def _scaled(src, dst, factor, cells=None):
    """A copy of Liberty `src` with every table value of `cells` (default all) times `factor`."""
    from char.liberty import format_num
    text = Path(src).read_text()
    parts = re.split(r"(?m)^(?=  cell \()", text)
    out = []
    for part in parts:
        m = re.match(r"  cell \((\w+)\)", part)
        if m and (cells is None or m.group(1) in cells):
            part = re.sub(r'(?m)^(\s*"[^"]*")', lambda v: re.sub(
                r"-?[\d.]+(?:e[-+]?\d+)?", lambda x: format_num(float(x.group(0)) * factor), v.group(1)), part)
        out.append(part)
    Path(dst).write_text("".join(out))
    return dst


@pytest.mark.parametrize("family", sorted(FAMILIES))
def test_planted_scaled_liberty_fails_the_comparison(tmp_path, family):
    """The Liberty's own values as the 'deck': its tables x1.11 and x0.89 fail for every item,
    x1.09 and x0.91 pass; x1.11 on one cell fails that cell alone."""
    cells, cns = FAMILIES[family]
    deck = _family_values(library.lib_path, family)
    floor = FLOORS.get(family, 0.0)
    judged = [k for k, v in deck.items() if abs(v) >= floor]     # the rest: below the floor
    assert len(judged) >= len(deck) / 2, deck
    for factor, fails in ((1.11, True), (0.89, True), (1.09, False), (0.91, False)):
        lib_of = lambda cn, f=factor: _scaled(library.lib_path(cn), tmp_path / f"{cn}_{f}.lib", f)  # noqa: E731
        faults = comparison_faults(_family_values(lib_of, family), deck, floor)
        assert len(faults) == (len(judged) if fails else 0), (factor, faults[:4])
    one = next(c for c in reversed(cells) if all((c, cn) not in deck or (c, cn) in judged for cn in cns))
    lib_of = lambda cn: _scaled(library.lib_path(cn), tmp_path / f"{cn}_one.lib", 1.11, [one])  # noqa: E731
    faults = comparison_faults(_family_values(lib_of, family), deck, floor)
    assert faults and all(f.startswith(f"('{one}'") for f in faults), faults


def test_clock_energy_floor_has_a_case_past_it_on_each_side():
    """Below the floor both agree; one of the two just above it is judged by the 10 % rule."""
    k = ("csr_x", "typ")
    assert comparison_faults({k: 0.99 * CLOCK_FLOOR}, {k: 0.1 * CLOCK_FLOOR}, CLOCK_FLOOR) == []
    assert comparison_faults({k: 1.01 * CLOCK_FLOOR}, {k: 0.1 * CLOCK_FLOOR}, CLOCK_FLOOR)
    assert comparison_faults({k: 0.1 * CLOCK_FLOOR}, {k: 1.01 * CLOCK_FLOOR}, CLOCK_FLOOR)


def test_footless_setup_20_percent_smaller_lets_z_rise(decks, regen):
    """At 0.8 x the Liberty's fall set-up of A0 (typ, fastest slews) the independent deck sees Z
    above 10 % of VDD after the CLK rise: the set-up is not larger than it needs to be by 20 %;
    at the Liberty's value Z stays below."""
    lib = _family_values(library.lib_path, "setup")

    def peaks(cell):
        v = lib[(cell, "typ")] * 1e-9
        net = regen["netlists"][cell]
        return (indep.z_peak(cell, "A0", v, work=INDEP, netlist=net),
                indep.z_peak(cell, "A0", 0.8 * v, work=INDEP / "x0.8", netlist=net))
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        got = dict(zip(FOOTLESS, pool.map(peaks, FOOTLESS)))
    vdd = corner("typ").vdd
    bad = [f"{c}: Z {a:.3g} V at the Liberty's set-up, {b:.3g} V at 0.8 x" for c, (a, b) in got.items()
           if not (a <= 0.1 * vdd < b)]
    assert not bad, "\n".join(bad)


def test_sta_reports_a_data_rise_after_the_hs_window(tmp_path):
    """csr_dor8_hs_1 with A0 from an input port: OpenSTA meets a data rise 5 ps inside the
    late-input window after the CLK rise and reports one 5 ps after it as a set-up violation."""
    from char.characterize import kit_lib_path
    from char.sta import run_sta
    cell = "csr_dor8_hs_1"
    w = _lib_values(library.lib_path("typ"), "window", [cell], "typ")[(cell, "typ")]
    assert w > 0.005, f"{cell}: window {w} ns"
    pins = ", ".join([".CLK(clk)", ".A0(a)"] + [f".A{i}(1'b0)" for i in range(1, 8)])
    (tmp_path / "t.v").write_text(f"module t (clk, a, z);\n  input clk, a;\n  output z;\n"
                                  f"  {cell} u ({pins}, .Z(z));\nendmodule\n")
    period = 10.0
    tcl = [f"read_liberty {kit_lib_path(corner('typ'))}", f"read_liberty {library.lib_path('typ')}",
           "read_verilog t.v", "link_design t", f"create_clock -name clk -period {period} [get_ports clk]",
           "set_clock_transition 0.0186 [get_clocks clk]", "set_input_transition 0.0186 [get_ports a]"]
    for tag, d in (("EARLY", period + w - 0.005), ("LATE", period + w + 0.005)):
        tcl += [f"set_input_delay {d:.5f} -clock clk [get_ports a]", f'puts "=== {tag}"',
                "report_checks -rise_to [get_pins u/A0] -digits 4"]
    out = run_sta("\n".join(tcl) + "\n", cwd=tmp_path)
    early, late = out.split("=== EARLY")[1].split("=== LATE")
    assert "library setup time" in early and "slack (MET)" in early, early
    assert "slack (VIOLATED)" in late, late


def test_state_dependent_arcs_are_written_as_the_kit_writes_them():
    """The arcs of an a21oi and an a221oi: one per side vector of a pin with several, `when` and
    `sdf_cond` in the kit's form and order; the kit's Liberty lists the same strings (for
    a221oi C1 it lists 5 of the 9 vectors, in the same order)."""
    from char.characterize import kit_lib_path
    from char.spec import CellSpec
    kit = libparse.read(kit_lib_path(corner("typ")))
    for kit_cell, fn, pins in (("sg13g2_a21oi_1", "!((A1 & A2) + B1)", ["A1", "A2", "B1"]),
                               ("sg13g2_a221oi_1", "!((A1 & A2) + (B1 & B2) + C1)", ["A1", "A2", "B1", "B2", "C1"])):
        spec = CellSpec(cell="x", inputs=pins, outputs={"Y": fn})
        arcs = spec.arcs()
        kit_y = libparse.cell(kit, kit_cell).one("pin", "Y")
        for pin in pins:
            ours = [a for a in arcs if a.related == pin]
            n = figures.sensitizing_vectors(fn, pin, pins)
            assert len(ours) == n and all(bool(a.when) == (n > 1) for a in ours), (kit_cell, pin)
            theirs = [(t.attrs["when"], t.attrs["sdf_cond"]) for t in kit_y.sub("timing")
                      if t.attrs["related_pin"] == pin and "when" in t.attrs]
            mine = [(a.when, spec.sdf_cond(a.side)) for a in ours if a.when]
            assert bool(theirs) == (n > 1) and [m for m in mine if m in theirs] == theirs, \
                (kit_cell, pin, mine, theirs)
    a21 = CellSpec(cell="x", inputs=["A1", "A2", "B1"], outputs={"Y": "!((A1 & A2) + B1)"}).arcs()
    assert [(a.related, a.when) for a in a21] == [("A1", ""), ("A2", ""), ("B1", "(A1 * !A2)"),
                                                 ("B1", "(!A1 * A2)"), ("B1", "(!A1 * !A2)")]


@pytest.mark.parametrize("family, cell, anchor, head", [
    ("vectors", "csr_a22oi_2", 'related_pin : "A1";\n        timing_sense', "timing ()"),
    ("setup", "csr_dor8_ck_1", "fall_constraint (", "fall_constraint ("),
    ("window", "csr_dor16_hs_1", "rise_constraint (", "rise_constraint ("),
    ("clock", "csr_dor4_fl_1", 'when : "(!A0', "internal_power ()"),
])
def test_comparison_without_its_liberty_entry_fails(tmp_path, family, cell, anchor, head):
    """The Liberty entry a comparison reads removed from one cell: the comparison stops with an
    error (never a pass or a skip)."""
    bad = tmp_path / "typ.lib"
    bad.write_text(_drop_group(library.lib_path("typ").read_text(), cell, anchor, head))
    with pytest.raises((KeyError, ValueError)):
        _lib_values(bad, family, FAMILIES[family][0], "typ")


def test_independent_deck_on_a_broken_netlist_fails(tmp_path):
    """A netlist without the cell's subcircuit, and one whose devices use a model the kit does not
    have: the deck stops with an error naming the cell."""
    net = tmp_path / "csr_dor4_hs_1.spice"
    net.write_text("* empty\n")
    with pytest.raises(indep.DeckError, match="no .subckt csr_dor4_hs_1"):
        indep.clock_energy("csr_dor4_hs_1", "typ", work=tmp_path, netlist=net)
    net.write_text(".SUBCKT csr_dor4_hs_1 Z A3 A2 A1 A0 CLK VDD VSS\nX1 Z CLK VSS VSS sg13_no_such_model "
                   "w=1u l=0.13u\n.ENDS\n")
    with pytest.raises(indep.DeckError, match="csr_dor4_hs_1 typ: ngspice measured nothing"):
        indep.clock_energy("csr_dor4_hs_1", "typ", work=tmp_path, netlist=net)


# ------------------------------------------------------------------ make char-corners
def test_skewed_corners_move_each_edge_its_own_way(regen, tmp_path):
    """`make char-corners`' skewed corners on csr_nor4_1 (the suite's netlist): a slow NMOS with a
    fast PMOS (sf) makes the fall slower and the rise faster than typ, fs the reverse."""
    from char.verify import table_value
    cf = _cell_files()["csr_nor4_1"]
    outs = {cn: tmp_path / f"{cn}.lib" for cn in ("sf", "fs")}
    library.regenerate([cf], ["sf", "fs"], outs, tmp_path / "work",
                       netlists={cf.name: regen["netlists"][cf.name]})
    libs = {"typ": library.lib_path("typ", regen["lib"]), **outs}
    v = {(cn, t): table_value(p, cf.name, "Y", "A", t, *RESIM_POINT)[0]
         for cn, p in libs.items() for t in ("cell_fall", "cell_rise")}
    assert skew_problems(v) == [], v
    assert 'library (cellstickrouter_sf_1p20V_25C)' in outs["sf"].read_text()


def skew_problems(v: dict) -> list:
    """{(corner, table): ns} of typ, sf and fs: a slow NMOS (sf) makes the fall slower and the rise
    faster than typ, a slow PMOS (fs) the reverse; each order that does not hold, named."""
    out = []
    for table, order in (("cell_fall", ("sf", "typ", "fs")), ("cell_rise", ("fs", "typ", "sf"))):
        for a, b in zip(order, order[1:]):
            if not v[(a, table)] > v[(b, table)]:
                out.append(f"{table}: {a} {v[(a, table)]:.4g} ns not above {b} {v[(b, table)]:.4g} ns")
    return out


def test_skew_check_names_a_corner_on_the_wrong_side():
    good = {("sf", "cell_fall"): 0.30, ("typ", "cell_fall"): 0.25, ("fs", "cell_fall"): 0.21,
            ("sf", "cell_rise"): 0.40, ("typ", "cell_rise"): 0.45, ("fs", "cell_rise"): 0.52}
    assert skew_problems(good) == []
    swapped = {(("fs" if c == "sf" else "sf" if c == "fs" else c), t): x for (c, t), x in good.items()}
    assert len(skew_problems(swapped)) == 4
    equal = {**good, ("sf", "cell_fall"): 0.25}     # sf no slower than typ: just past the order
    assert skew_problems(equal) == ["cell_fall: sf 0.25 ns not above typ 0.25 ns"]
    late = {**good, ("fs", "cell_rise"): 0.45}       # fs rise no slower than typ
    assert skew_problems(late) == ["cell_rise: fs 0.45 ns not above typ 0.45 ns"]


def test_char_corners_target_runs_every_model_corner():
    out = subprocess.run(["make", "-n", "char-corners"], cwd=REPO, capture_output=True, text=True, check=True).stdout
    assert "-m char.library liberty --corner typ,slow,fast,sf,fs --lib-dir build/char-corners" in out
    from char.corners import CORNERS as ALL
    assert {c.mos for c in ALL.values()} == {"mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"}


@pytest.mark.parametrize("arg, message", [("typ,xx", "unknown xx"), ("sf,fs", "--out takes one corner")])
def test_char_corners_refuses_an_unknown_corner_or_an_out_for_several(arg, message, tmp_path):
    from char.library import LibraryError
    argv = ["liberty", "--cells", "csr_nor4_1", "--corner", arg, "--work", str(tmp_path)]
    if "," in arg and "xx" not in arg:
        argv += ["--out", str(tmp_path / "x.lib")]
    with pytest.raises(LibraryError, match=message):
        library.main(argv)

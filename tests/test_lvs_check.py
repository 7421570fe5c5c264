"""checks/lvs.py: the verdict of the kit's run_lvs.py read from the log and the .lvsdb. Planted faults
(a W changed in the reference, pin labels swapped or renamed in the layout, the log line missing)
must each give a mismatch; the clean cells must match; in a hierarchical run a fault in one cell
fails that cell only."""
import shutil
from concurrent.futures import ThreadPoolExecutor

import klayout.db as kdb
import pytest
from conftest import BUILD

from checks import lvs
from csr_pcells import Library, Tech

pytestmark = pytest.mark.xdist_group("lvs_check")

WORK = BUILD / "test" / "lvs_check"

INV = """.SUBCKT INV A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u
.ENDS
"""
NAND2 = """.SUBCKT NAND2 A B Y VDD VSS
MNA Y A n0 VSS sg13_lv_nmos w=0.74u l=0.13u
MNB n0 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPB Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
"""


def relabel(src, dst, mapping, cells=None):
    ly = kdb.Layout()
    ly.read(str(src))
    li = ly.find_layer(8, 25)
    for c in ly.each_cell():
        if cells and c.name not in cells:
            continue
        for s in c.shapes(li).each():
            if s.is_text() and s.text_string in mapping:
                s.text_string = mapping[s.text_string]
    ly.write(str(dst))


def hierarchical(src, dst, netlist_cells, out_netlist, top="TOP"):
    """Both cells of src placed apart under `top`, labelled for a deep run; writes the netlist."""
    ly = kdb.Layout()
    ly.read(str(src))
    cells = [c for c in ly.each_cell() if c.name in ("INV", "NAND2")]
    t = ly.create_cell(top)
    x = 0
    for c in cells:
        t.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(x - c.bbox().left, 0)))
        x += c.bbox().width() + 6000
    inst = lvs.label_top(ly, t)
    ly.write(str(dst))
    ports = {"INV": ["A", "Y", "VDD", "VSS"], "NAND2": ["A", "B", "Y", "VDD", "VSS"]}
    out_netlist.write_text("".join(netlist_cells) + lvs.top_subckt(top, inst, ports))


@pytest.fixture(scope="module")
def runs():
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    tech = Tech()
    lib = Library("L")
    lib.add_primitive(tech, "inverter", "wn=0.5u wp=0.8u", "INV")
    lib.add_primitive(tech, "nand2", "wn=0.74u wp=1.12u", "NAND2")
    gds = WORK / "cells.gds"
    lib.write_gds(gds)
    (WORK / "inv.cdl").write_text(INV)
    (WORK / "nand2.cdl").write_text(NAND2)
    (WORK / "nand2_w.cdl").write_text(NAND2.replace("MNB n0 B VSS VSS sg13_lv_nmos w=0.74u",
                                                     "MNB n0 B VSS VSS sg13_lv_nmos w=0.84u"))
    relabel(gds, WORK / "swap_ab.gds", {"A": "B", "B": "A"})
    relabel(gds, WORK / "inv_renamed.gds", {"A": "B"})
    hierarchical(gds, WORK / "hier.gds", [INV, NAND2], WORK / "hier.cdl")
    hierarchical(gds, WORK / "hier_w.gds", [INV, (WORK / "nand2_w.cdl").read_text()], WORK / "hier_w.cdl")
    # INV's own A/Y labels swapped (the top labels, copied before, stay where they were)
    relabel(WORK / "hier.gds", WORK / "hier_swap.gds", {"A": "Y", "Y": "A"}, cells={"INV"})
    shutil.copy(WORK / "hier.cdl", WORK / "hier_swap.cdl")
    # ... and swapped before the top labels are copied from them (as a generator bug would be)
    relabel(gds, WORK / "inv_swapped.gds", {"A": "Y", "Y": "A"}, cells={"INV"})
    hierarchical(WORK / "inv_swapped.gds", WORK / "hier_swap2.gds", [INV, NAND2], WORK / "hier_swap2.cdl")

    flat = {
        "inv": (gds, "inv.cdl", "INV"),
        "nand2": (gds, "nand2.cdl", "NAND2"),
        "nand2_w": (gds, "nand2_w.cdl", "NAND2"),
        "nand2_swap_ab": (WORK / "swap_ab.gds", "nand2.cdl", "NAND2"),
        "inv_renamed": (WORK / "inv_renamed.gds", "inv.cdl", "INV"),
    }
    # NAND2's .SUBCKT line with A and B swapped, the top's instance line in the cell's own order
    hierarchical(gds, WORK / "hier_hdr.gds", [INV, NAND2.replace(".SUBCKT NAND2 A B Y", ".SUBCKT NAND2 B A Y")],
                 WORK / "hier_hdr.cdl")
    deep = {"hier": "hier", "hier_w": "hier_w", "hier_swap": "hier_swap", "hier_swap2": "hier_swap2",
            "hier_hdr": "hier_hdr"}

    def one_flat(key):
        g, net, cell = flat[key]
        return key, lvs.run_lvs(g, WORK / net, cell, WORK / key)

    def one_deep(key):
        return key, lvs.run_hierarchical(WORK / f"{deep[key]}.gds", WORK / f"{deep[key]}.cdl", "TOP",
                                         ["INV", "NAND2"], WORK / key)

    with ThreadPoolExecutor(4) as pool:
        out = dict(pool.map(one_flat, flat))
        out.update(pool.map(one_deep, deep))
    return out


def test_clean_cells_match(runs):
    assert runs["inv"].match, runs["inv"].describe()
    assert runs["nand2"].match, runs["nand2"].describe()
    assert runs["inv"].reasons == []


def test_changed_width_is_a_mismatch(runs):
    v = runs["nand2_w"]
    assert not v.match
    assert any("log: 'Netlists don't match'" in r for r in v.reasons)
    assert any(r.startswith("device") and "W=0.84" in r for r in v.reasons), v.describe()


def test_swapped_pins_are_a_mismatch(runs):
    assert not runs["nand2_swap_ab"].match, runs["nand2_swap_ab"].describe()


def test_renamed_pin_caught_from_the_lvsdb_error_entries(runs):
    """Only the .lvsdb log entry (and the pin names) show this one: every device and net matches."""
    v = runs["inv_renamed"]
    assert not v.match
    assert "error: Port mismatch 'B' vs. 'A'" in v.reasons, v.describe()
    assert not any(r.startswith(("device", "net", "circuit status")) for r in v.reasons)


def test_missing_log_line_is_a_mismatch(runs, tmp_path):
    """A run whose .lvsdb is clean but whose log lacks the match line (e.g. a crash after writing
    the database) must not pass."""
    d = tmp_path / "copy"
    shutil.copytree(runs["inv"].run_dir, d)
    for log in d.glob("*.log"):
        log.write_text(log.read_text().replace(lvs.MATCH_LINE, "(removed)"))
    v = lvs.read_verdict(d, "INV")
    assert not v.match and any("no 'Congratulations! Netlists match.' line" in r for r in v.reasons)


def test_no_lvsdb_is_a_mismatch(tmp_path):
    v = lvs.read_verdict(tmp_path, "INV")
    assert not v.match and "no .lvsdb" in v.reasons[0]


def test_hierarchical_run_reports_per_cell(runs):
    assert set(runs["hier"]) == {"INV", "NAND2", "TOP"}, "the top circuit's verdict comes with the cells'"
    assert all(v.match for v in runs["hier"].values()), [v.describe() for v in runs["hier"].values()]
    w = runs["hier_w"]
    assert w["INV"].match, w["INV"].describe()
    assert not w["NAND2"].match and any("W=0.84" in r for r in w["NAND2"].reasons), w["NAND2"].describe()


def test_hierarchical_run_catches_swapped_labels_in_a_cell(runs):
    """In a deep run subcircuit pins are paired by topology: the swap is seen through the names."""
    for key in ("hier_swap", "hier_swap2"):
        s = runs[key]
        assert not s["INV"].match
        assert "pin name: layout A paired with schematic Y" in s["INV"].reasons, s["INV"].describe()
        assert s["NAND2"].match, s["NAND2"].describe()


def test_hierarchical_run_fails_on_a_swapped_header_through_the_top(runs):
    """Each cell's own pair matches (pins paired by topology, each name on its net); the top circuit
    that uses NAND2 by position does not, and its verdict comes back with the cells'."""
    s = runs["hier_hdr"]
    assert s["INV"].match and s["NAND2"].match, [v.describe() for v in s.values()]
    assert not s["TOP"].match, s["TOP"].describe()


def test_a_skipped_pair_is_not_a_match():
    """A pair the compare skipped (it did not decide it) counts against the circuit."""
    import klayout.db as kdb
    X = kdb.NetlistCrossReference

    class Obj:
        def __init__(self, name):
            self.name = name

    class Pair:
        def __init__(self, st):
            self._st = st

        def status(self):
            return self._st

        def first(self):
            return Obj("a")

        def second(self):
            return Obj("a")

    class Xref:
        def __init__(self, st):
            self.st = st

        def each_net_pair(self, cp):
            return [Pair(self.st)]

        def each_device_pair(self, cp):
            return []

        each_pin_pair = each_subcircuit_pair = each_device_pair

    good = (X.Match, X.MatchWithWarning)
    assert lvs._circuit_reasons(Xref(X.Match), Pair(X.Match), good) == []
    reasons = lvs._circuit_reasons(Xref(X.Skipped), Pair(X.Match), good)
    assert len(reasons) == 1 and reasons[0].startswith("net layout a <-> schematic a:"), reasons


def test_compare_log_entries_by_circuit(tmp_path):
    """The one hand-read piece of the .lvsdb (KLayout's Python API gives no compare log entry):
    entries go to the circuit they sit in (its schematic name, the layout's when it has none) or to
    the run; a Z block that does not close is an error naming the file."""
    db = tmp_path / "x.lvsdb"
    db.write_text("#%lvsdb-klayout\nJ(\n)\nZ(\n X(INV INV 1\n  L(\n   M(E B('Port mismatch \\'B\\' vs. \\'A\\''))\n"
                  "   M(W B('w'))\n  )\n  Z(\n   N(1 1 1)\n   X(() 2 0)\n  )\n )\n"
                  " X('LAY$1' () 0\n  L(\n   M(E B('only in layout'))\n  )\n )\n"
                  " L(\n  M(E B('global'))\n )\n)\n")
    per, glob = lvs.compare_log(db)
    assert per == {"INV": [("E", "Port mismatch 'B' vs. 'A'"), ("W", "w")], "LAY$1": [("E", "only in layout")]}
    assert glob == [("E", "global")]
    db.write_text(db.read_text()[:-4])
    with pytest.raises(ValueError, match="x.lvsdb"):
        lvs.compare_log(db)


def lvsdb_reader_figure(module=lvs):
    """UNMET.md's reader-lvsdb: the .lvsdb read by KLayout alone, no reader of the project's own left."""
    import klayout.db as kdb
    from checks.unmet import Figure
    own = hasattr(module, "compare_log")
    api = hasattr(kdb.NetlistCrossReference, "each_log_entry")
    return Figure("reader-lvsdb", "the .lvsdb read by KLayout's LayoutVsSchematic alone (no reader of the project's own)",
                  "no reader of the project's own",
                  ("the compare log's entries read by `checks/lvs.py` compare_log (KLayout's "
                   f"NetlistCrossReference {'has' if api else 'has no'} each_log_entry)") if own else "none",
                  not own)


def test_figure_lvsdb_reader():
    from checks import unmet
    unmet.hold([lvsdb_reader_figure()], "tests/test_lvs_check.py::test_figure_lvsdb_reader")


def test_lvsdb_reader_figure_is_met_without_the_hand_reader():
    class NoReader:
        pass
    assert lvsdb_reader_figure(NoReader).met and not lvsdb_reader_figure().met

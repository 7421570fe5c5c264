"""The domino path of char/ on a test-only footed domino OR2 (schematic netlist in
tests/cases/char): CLK->Z rising_edge (evaluate) and falling_edge (precharge) arcs, data->Z
combinational rise arcs, setup_rising constraints of the data inputs, and OpenSTA timing all of
them in a small design with kit flip-flops."""
import re
import shutil

import pytest

from conftest import BUILD, CASES

from char import libparse
from char.characterize import kit_lib_path
from char.corners import corner
from char.engine import characterize
from char.liberty import write_library
from char.spec import load_spec
from char.sta import check_liberty, problems, run_sta

SPECS = CASES / "char"
TYP = corner("typ")

pytestmark = pytest.mark.xdist_group("char_domino")


@pytest.fixture(scope="session")
def domino():
    work = BUILD / "test_char" / "domino"
    shutil.rmtree(work, ignore_errors=True)
    spec = load_spec(SPECS / "csr_test_dom_or2.toml")
    res = characterize(spec, SPECS / "csr_test_dom_or2.spice", TYP, work, kit_lib_path(TYP))
    lib = work / "dom.lib"
    write_library([res], lib, kit_lib_path(TYP), "csr_test_dom")
    return lib, res


# ------------------------------------------------------------------ domino
DOM_DESIGN = """module t (clk, a, b, q);
  input clk, a, b;
  output q;
  wire z, a_q;
  sg13g2_dfrbp_1 u_in (.CLK(clk), .D(a), .RESET_B(1'b1), .Q(a_q), .Q_N());
  csr_test_dom_or2 u_dom (.CLK(clk), .A(a_q), .B(b), .Z(z));
  sg13g2_dfrbp_1 u_out (.CLK(clk), .D(z), .RESET_B(1'b1), .Q(q), .Q_N());
endmodule
"""


def test_domino_liberty_structure(domino):
    lib, res = domino
    check_liberty(lib, ["csr_test_dom_or2"])
    c = libparse.cell(libparse.read(lib), "csr_test_dom_or2")
    clk = c.one("pin", "CLK")
    assert clk.attrs["clock"] == "true"
    z = c.one("pin", "Z")
    kinds = [(t.attrs["related_pin"], t.attrs["timing_type"], sorted(g.kind for g in t.groups))
             for t in z.sub("timing")]
    assert kinds == [("CLK", "rising_edge", ["cell_rise", "rise_transition"]),
                     ("CLK", "falling_edge", ["cell_fall", "fall_transition"]),
                     ("A", "combinational", ["cell_rise", "rise_transition"]),
                     ("B", "combinational", ["cell_rise", "rise_transition"])]
    for pin in ("A", "B"):
        (t,) = c.one("pin", pin).sub("timing")
        assert t.attrs["timing_type"] == "setup_rising" and t.attrs["related_pin"] == "CLK"
        for name in ("rise_constraint", "fall_constraint"):
            i1, i2, rows = libparse.table(t.one(name))
            assert i1 == i2 == [0.0186, 0.51636, 1.263, 2.5074] and len(rows) == 4
        # a slower data edge needs more set-up time (rise: the evaluation is pushed out)
        rise = libparse.table(t.one("rise_constraint"))[2]
        assert rise[3][0] > rise[0][0] + 0.5
    # evaluation delay grows with load, precharge delay too
    ev = libparse.table(libparse.timing(c, "Z", "CLK", "rising_edge").one("cell_rise"))[2]
    assert ev[1][6] > ev[1][1] > 0


def test_domino_is_timed_by_opensta(domino, tmp_path):
    lib, _ = domino
    (tmp_path / "t.v").write_text(DOM_DESIGN)
    kit = kit_lib_path(TYP)
    tcl = f"""read_liberty {kit}
read_liberty {lib}
read_verilog t.v
link_design t
create_clock -name clk -period 2 [get_ports clk]
set_input_delay 0.3 -clock clk [get_ports {{a b}}]
set_output_delay 0 -clock clk [get_ports q]
set_input_transition 0.0966 [all_inputs]
puts "REGCLK [get_property [get_lib_pins */csr_test_dom_or2/CLK] is_register_clock]"
puts "=== EVAL"
report_checks -from [get_pins u_dom/CLK] -rise_through [get_pins u_dom/Z] -format full_clock_expanded -digits 4
puts "=== PRECHARGE"
report_checks -fall_through [get_pins u_dom/Z] -format full_clock_expanded -digits 4
puts "=== SETUP"
report_checks -to [get_pins u_dom/A] -format full_clock_expanded -digits 4
"""
    out = run_sta(tcl, cwd=tmp_path)
    assert not problems(out), problems(out)
    assert "REGCLK 1" in out           # CLK counts as a register clock (a CTS sink)
    ev = out.split("=== EVAL")[1].split("=== PRECHARGE")[0]
    pre = out.split("=== PRECHARGE")[1].split("=== SETUP")[0]
    setup = out.split("=== SETUP")[1]
    assert "clock clk (rise edge)" in ev
    assert re.search(r"\s([0-9.]+)\s+[0-9.]+ \^ u_dom/Z \(csr_test_dom_or2\)", ev)
    assert "clock clk (fall edge)" in pre        # the precharge launches on the falling edge
    m = re.search(r"\s([0-9.]+)\s+[0-9.]+ v u_dom/Z \(csr_test_dom_or2\)", pre)
    assert m and float(m.group(1)) > 0.01
    assert "slack (MET)" in pre
    assert "library setup time" in setup and "u_dom/CLK" in setup

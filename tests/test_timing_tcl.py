"""flow/timing.tcl's worst and least values in both orders: its procs `least` and `worst` (the
block's worst set-up and hold slack, the footed-input margin) run in tclsh on stand-in path ends
given in either order; a swap of min and max would fail."""
import re
import subprocess

import pytest
from conftest import REPO

TCL = REPO / "flow" / "timing.tcl"


def procs(*names) -> str:
    text = TCL.read_text()
    out = []
    for n in names:
        m = re.search(rf"^proc {n} \{{.*?^\}}\n", text, re.S | re.M)
        if not m:
            raise ValueError(f"{TCL}: no proc {n}")
        out.append(m.group(0))
    return "".join(out)


def tcl(script: str) -> list:
    stubs = 'namespace eval sta { proc format_time {t d} { return [format %.${d}f $t] } }\n' \
            'proc pe_a {m} { return 1.5 }\nproc pe_b {m} { return -0.25 }\nproc pe_c {m} { return 0.75 }\n'
    r = subprocess.run(["tclsh"], input=stubs + procs("least", "worst") + script, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return r.stdout.split()


@pytest.mark.parametrize("order", ["pe_a pe_b pe_c", "pe_c pe_b pe_a", "pe_b pe_a pe_c"])
def test_worst_slack_is_the_least_in_any_order(order):
    assert tcl(f"puts [worst {{{order}}}]\n") == ["-0.2500"]


def test_worst_of_no_path_is_none():
    assert tcl("puts [worst {}]\n") == ["none"]


def test_least_in_both_orders():
    assert tcl('puts [least "" 3]\nputs [least 3 -1]\nputs [least -1 3]\nputs [least 2 2]\n') == ["3", "-1", "-1", "2"]


def test_a_missing_proc_is_an_error():
    with pytest.raises(ValueError, match="no proc nonesuch"):
        procs("nonesuch")

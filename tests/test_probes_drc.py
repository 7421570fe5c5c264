"""Every rule-table value has a probe pair run through the kit's run_drc.py: the probe at the value
is clean, one grid step tighter is flagged by exactly the table's kit rules. Planted table changes
of one grid step make the probe check fail."""
import re
from concurrent.futures import ThreadPoolExecutor

import pytest
from conftest import BUILD, CSR

from checks import kit, probes
from csr_pcells.rules import read_rules

RULES = read_rules()
DESIGN_RULES = [n for n, r in RULES.items() if r.kind != "row"]

pytestmark = pytest.mark.xdist_group("probes")


@pytest.fixture(scope="module")
def probe_run():
    ps, stray = probes.check_probes(CSR, BUILD / "test" / "probes")
    return {(p.rule, p.variant, p.cell): p for p in ps}, stray


def test_no_marker_outside_a_probe(probe_run):
    assert probe_run[1] == []


@pytest.mark.parametrize("rule", DESIGN_RULES)
def test_probe_pair(probe_run, rule):
    pair = [p for (r, _, _), p in probe_run[0].items() if r == rule]
    assert len(pair) == 2
    for p in pair:
        assert p.ok, p.describe()


@pytest.mark.parametrize("cell", ["ROW_TEMPLATE", "ROW_ARRAY"])
def test_row_template_clean_alone_and_abutted(probe_run, cell):
    (p,) = [p for (_, _, c), p in probe_run[0].items() if c == cell]
    assert p.ok, p.describe()


# Planted faults: the table value moved by one grid step; the probe check must then fail.
# Looser by a step: the "at" probe is drawn past the rule and gets flagged. Stricter by a step
# (or a max rule looser): the "tight" probe lands on the rule and comes out clean.
PLANTED = [
    ("m1.space", RULES["m1.space"].value - 5, "at"),
    ("gat.endcap", RULES["gat.endcap"].value + 5, "tight"),
    ("cnt.to_gate", RULES["cnt.to_gate"].value - 5, "at"),
    ("lu.ptap_dist", RULES["lu.ptap_dist"].value + 5, "at"),
]


@pytest.fixture(scope="module")
def planted_runs():
    def one(case):
        rule, value, _ = case
        ps, _ = probes.check_probes(CSR, BUILD / "test" / f"planted_{rule}", rules=rule,
                                    sets=[(rule, value)], threads=1)
        return rule, ps
    with ThreadPoolExecutor(len(PLANTED)) as pool:
        return dict(pool.map(one, PLANTED))


@pytest.mark.parametrize("rule, value, failing", PLANTED)
def test_planted_table_change_is_caught(planted_runs, rule, value, failing):
    ps = planted_runs[rule]
    bad = [p for p in ps if not p.ok]
    assert [p.variant for p in bad] == [failing], [p.describe() for p in ps]


def test_missing_pdk_is_a_clear_error(monkeypatch, tmp_path):
    """A PDK_ROOT that holds a kit named `nokit` but no ihp-sg13g2: the error names both."""
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=re.escape(f"PDK_ROOT={tmp_path}: no ihp-sg13g2 kit in it "
                                                     f"({tmp_path}/ihp-sg13g2 is missing; it holds nokit)")):
        kit.run_drc_script()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.run_drc_script()

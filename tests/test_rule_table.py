"""The rule table: one file read alike by the engine and Python, and its values are the kit's."""
import functools
import json
import re

import pytest
from conftest import CASES, REPO

from checks import kit
from csr_pcells import CsrError, Tech
from csr_pcells.rules import RuleTableError, read_rules

RULES = read_rules()


def test_engine_and_python_read_the_same_table():
    tech = Tech()
    assert tech.rule_names() == list(RULES)
    for name, rule in RULES.items():
        assert tech[name] == rule.value, name


@functools.lru_cache(None)
def kit_json():
    path = kit.kit_file("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    return json.loads(path.read_text())["drc_rules"]


def maximal_deck_value(rule: str) -> float:
    """The value a rule of sg13g2_maximal.drc states in its output line ("... = 0.05")."""
    deck = kit.kit_file("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_maximal.drc").read_text()
    m = re.search(r'\.output\("' + re.escape(rule) + r'", "[^"]*= ([0-9.]+)"\)', deck)
    assert m, f"{rule}: not in sg13g2_maximal.drc"
    return float(m.group(1))


@pytest.mark.parametrize("name", [n for n, r in RULES.items() if r.kind != "row"])
def test_design_rule_value_is_the_kits(name):
    """Each design-rule value equals the kit's sg13g2_tech_default.json entry named in its source."""
    rule = RULES[name]
    key = rule.source.split(",")[0].split()[0]
    kit_value = kit_json()[key] if key in kit_json() else maximal_deck_value(rule.rules[0])
    scale = 1e6 if rule.unit == "nm2" else 1e3
    assert rule.value == round(kit_value * scale), f"{name}: table {rule.value}, kit {key}={kit_value}"


def test_lengths_on_the_grid():
    for r in RULES.values():
        if r.unit == "nm":
            assert r.value % 5 == 0, r.name


@pytest.mark.parametrize("case, message", [
    ("bad_value", "rules.tsv:2: field 'value': '0.16u' is not an integer"),
    ("bad_columns", "rules.tsv:2: field 'columns'"),
    ("bad_kind", "rules.tsv:2: field 'kind': 'minimum' is not one of"),
])
def test_malformed_table_named_by_file_line_and_field(case, message):
    with pytest.raises(RuleTableError, match=message):
        read_rules(CASES / "tables" / case)
    with pytest.raises(CsrError, match=message.split(" is not")[0].replace("'", "'")):
        Tech(CASES / "tables" / case)


def test_unknown_rule_is_an_error_naming_it():
    with pytest.raises(CsrError, match="unknown rule 'gat.lenght'") as e:
        Tech()["gat.lenght"]
    assert e.value.kind == "unknown"


def test_off_grid_override_is_refused():
    with pytest.raises(CsrError, match="off the 5 nm grid"):
        Tech().set("m1.space", 182)

"""Signal pins kept inside the cell edges (checks/pin_edge.py, issue 16): a Via1 land on a pin keeps
half a Metal1 space inside the cell, every Metal1 of a cell half a space, so that abutted cells in
any orientation keep a Metal1 space between a land and the neighbour's Metal1.

The library's LEF (`make cells`) passes; copies of it with one rectangle planted in one cell just
past each margin (5 nm, the grid) fail naming that cell alone, and just inside pass; a garbled or
missing LEF and a cell missing from it are errors; the margins follow the rule table.
"""
import dataclasses
import re

import pytest
from conftest import BUILD

from checks import figures, pin_edge
from csr_pcells.rules import read_rules

WORK = BUILD / "test" / "pin-edge"
pytestmark = pytest.mark.xdist_group("pin-edge")
CELL = "csr_a21oi_1"   # 2.40 um wide
WIDTH = 2400


def test_margins_come_from_the_rule_table():
    m = pin_edge.margins()
    r = read_rules()
    assert m.metal == r["m1.space"].value // 2 == 90
    assert m.pin == 90 + r["v1.size"].value // 2 + r["v1.m1_endcap"].value == 235


@pytest.mark.parametrize("enc,endcap", [(10, 50), (50, 10)])
def test_the_larger_via1_enclosure_sets_the_margin(enc, endcap):
    r = read_rules()
    r["v1.m1_enc"] = dataclasses.replace(r["v1.m1_enc"], value=enc)
    r["v1.m1_endcap"] = dataclasses.replace(r["v1.m1_endcap"], value=endcap)
    assert pin_edge.margins(r).pin == 90 + 95 + 50


def test_the_library_keeps_its_pins_inside():
    assert pin_edge.check(figures.LEF, work=WORK / "lib") == []


def _plant(tmp_path, name, where, rect):
    """A copy of the library's LEF with one Metal1 RECT (um) added to CELL: to pin `where`'s port,
    or to its obstructions (where = "OBS")."""
    text = figures.LEF.read_text()
    start = text.index(f"MACRO {CELL}\n")
    end = text.index(f"END {CELL}\n", start)
    body = text[start:end]
    line = "        RECT " + " ".join(f"{v:g}" for v in rect) + " ;\n"
    if where == "OBS":
        new, n = re.subn(r"(  OBS\n    LAYER Metal1 ;\n)", r"\g<1>" + line, body, count=1)
    else:
        new, n = re.subn(rf"(  PIN {where}\n(?:.*\n)*?      LAYER Metal1 ;\n)", r"\g<1>" + line, body, count=1)
    assert n == 1, f"no place for the planted rectangle in {CELL} {where}"
    out = tmp_path / f"{name}.lef"
    out.write_text(text[:start] + new + text[end:])
    return out


# (where, rect in um, gap in nm): each margin on the left and on the right edge, 5 nm past it
PAST = [("A1", (0.230, 1.315, 0.560, 1.815), 230),
        ("A1", (1.840, 1.315, 2.170, 1.815), 230),
        ("OBS", (0.085, 2.7, 0.245, 2.9), 85),
        ("OBS", (2.155, 2.7, 2.315, 2.9), 85)]
INSIDE = [("A1", (0.235, 1.315, 0.565, 1.815)),
          ("A1", (1.835, 1.315, 2.165, 1.815)),
          ("OBS", (0.090, 2.7, 0.250, 2.9)),
          ("OBS", (2.150, 2.7, 2.310, 2.9))]


@pytest.mark.parametrize("where,rect,gap", PAST)
def test_one_rectangle_just_past_a_margin_fails_its_cell_alone(tmp_path, where, rect, gap):
    lef = _plant(tmp_path, "past", where, rect)
    near = pin_edge.check(lef, work=tmp_path / "work")
    assert [(n.cell, n.what, n.gap) for n in near] == [(CELL, where, gap)]
    assert near[0].need == (235 if where != "OBS" else 90)


@pytest.mark.parametrize("where,rect", INSIDE)
def test_one_rectangle_just_inside_a_margin_passes(tmp_path, where, rect):
    lef = _plant(tmp_path, "inside", where, rect)
    assert pin_edge.check(lef, work=tmp_path / "work") == []


def test_a_rail_across_the_cell_is_not_an_edge_shape_but_a_supply_strap_is(tmp_path):
    text = figures.LEF.read_text()
    start = text.index(f"MACRO {CELL}\n")
    end = text.index(f"END {CELL}\n", start)
    body = text[start:end]
    strap = "        RECT 0.05 0.3 0.21 0.8 ;\n"   # a VSS strap 0.05 um from the edge
    new, n = re.subn(r"(  PIN VSS\n(?:.*\n)*?      LAYER Metal1 ;\n)", r"\g<1>" + strap, body, count=1)
    assert n == 1
    lef = tmp_path / "strap.lef"
    lef.write_text(text[:start] + new + text[end:])
    assert [(x.cell, x.what, x.gap) for x in pin_edge.check(lef, work=tmp_path / "work")] == [(CELL, "VSS", 50)]


def test_a_garbled_lef_is_an_error(tmp_path):
    text = figures.LEF.read_text()
    bad = tmp_path / "garbled.lef"
    bad.write_text(text[: len(text) // 3] + "\nRECT RECT ; ;; MACRO\n" + text[len(text) // 3 + 40:])
    with pytest.raises((figures.ToolError, KeyError, ValueError)):
        pin_edge.check(bad, work=tmp_path / "work")


def test_a_missing_lef_or_cell_is_an_error(tmp_path):
    with pytest.raises(FileNotFoundError, match="nonesuch.lef"):
        pin_edge.check(tmp_path / "nonesuch.lef", work=tmp_path / "work")
    with pytest.raises(KeyError, match="csr_nonesuch"):
        pin_edge.check(figures.LEF, ["csr_nonesuch"], work=tmp_path / "work")


def test_a_signal_pin_without_metal1_is_an_error():
    macros = {CELL: {"size": [WIDTH, 3780], "obs": {},
                     "pins": {"A1": {"use": "SIGNAL", "rects": {"Metal2": [[500, 500, 700, 900]]}}}}}
    with pytest.raises(ValueError, match=f"{CELL}/A1"):
        pin_edge.check_macros(macros, [CELL], pin_edge.margins())


def test_cli_names_the_cell_and_exits_1(tmp_path, capsys):
    lef = _plant(tmp_path, "past", *PAST[0][:2])
    assert pin_edge.main(["--lef", str(lef)]) == 1
    assert f"{CELL}/A1" in capsys.readouterr().out

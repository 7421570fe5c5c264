"""The library cells come out of the PCell library too: each cell of cells/library.list, built by
the `domino_or` or `static_gate` PCell with the sizes read from its .cell file, has exactly the
shapes and labels of the cell the CLI generates from that file. Bad family parameters are refused
with the parameter's name and the allowed values."""
import re

import klayout.db as kdb
import pytest
from conftest import BUILD, CSR, REPO

from char.library import library_list
from csr_pcells import pcell
from csr_pcells.abi import CsrError

LIB_CELLS = library_list()
WORK = BUILD / "test" / "pcell_cells"
# One worker builds the module's files (its fixtures write fixed paths under WORK).
pytestmark = pytest.mark.xdist_group("pcell_cells")


def sizes(line: str) -> dict:
    return dict(re.findall(r"(\w+)=(\S+)", line.split("#")[0]))


def statements(cell: str) -> list:
    text = (REPO / "cells" / f"{cell}.cell").read_text()
    return [l.split("#")[0].strip() for l in text.splitlines() if l.split("#")[0].strip()]


def pcell_params(cell: str) -> tuple:
    """(kind, params) that should give `cell`, read from its .cell file (its `attempt` too)."""
    kind, p = _family_params(cell)
    # A .cell file without the statement is wired on Metal1 alone: the parameter names the
    # option either way (not left to the PCell's default).
    p["metal2"] = "off"
    for l in statements(cell):
        if l.split()[0] in ("attempt", "metal2"):
            p[l.split()[0]] = l.split()[1]
    return kind, p


def _family_params(cell: str) -> tuple:
    lines = statements(cell)
    m = re.fullmatch(r"csr_dor(\d+)_(fl|ft|ck|hs)_1", cell)
    if m:
        p = {"n": int(m.group(1)), "form": m.group(2)}
        for l in lines:
            s = sizes(l)
            words = l.split()
            if words[0] == "dynamic":
                p.update(wpre=s["wpre"], wn=s["wn"], **({"wfoot": s["wfoot"]} if "wfoot" in s else {}))
            elif l.startswith("gate Z"):
                p.update(winvn=s["wn"], winvp=s["wp"])
            elif l.startswith("gate clkb"):
                p["wdly"] = s["wn"]
            elif words[0] == "pmos" and words[1:3] in (["dyn", "Z"], ["dyn", "k"]):
                p.update(wkeep=s["w"], lkeep=s.get("l", "0.13u"))
            elif words[0] == "pmos" and words[1:3] == ["dyn", "k1"]:
                p["wk1"] = s["w"]
            elif words[0] == "pmos" and words[1] == "k":
                p["wkp"] = s["w"]
            elif words[0] == "nmos" and words[1] == "k":
                p["wkn"] = s["w"]
        return "domino_or", p
    fn = re.fullmatch(r"csr_(\w+?)_\d+", cell).group(1)
    p = {"function": fn}
    gates = [l for l in lines if l.startswith("gate")]
    out = sizes(gates[-1])
    p.update(wn=out["wn"], wp=out["wp"])
    if len(gates) > 1:
        p.update(wn_in=sizes(gates[0])["wn"], wp_in=sizes(gates[0])["wp"])
    if len(gates) > 2:
        p.update(wn_mid=sizes(gates[2])["wn"], wp_mid=sizes(gates[2])["wp"])
    return "static_gate", p


def content(cell) -> tuple:
    ly = cell.layout()
    boxes, texts = set(), set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in cell.shapes(li).each():
            if s.is_text():
                texts.add((info.layer, info.datatype, s.text_string, s.text_pos.x, s.text_pos.y))
            else:
                r = kdb.Region(s.polygon)
                boxes.add((info.layer, info.datatype, str(r)))
    return boxes, texts


@pytest.fixture(scope="module")
def cli_cells():
    import subprocess
    WORK.mkdir(parents=True, exist_ok=True)
    gds = WORK / "cli.gds"
    subprocess.run([str(CSR), "cells", "--out", gds, *[REPO / "cells" / f"{c}.cell" for c in LIB_CELLS]],
                   check=True, capture_output=True)
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly


@pytest.mark.parametrize("cell", LIB_CELLS)
def test_pcell_gives_the_library_cell(cli_cells, cell):
    kind, params = pcell_params(cell)
    ly = kdb.Layout()
    ly.dbu = 0.001
    got = pcell.create_cell(ly, kind, **params)
    ref = cli_cells.cell(cell)
    assert ref is not None
    g, r = content(got), content(ref)
    assert g[0] == r[0], f"{cell}: {len(g[0] ^ r[0])} shapes differ ({kind} {params})"
    assert g[1] == r[1]


def test_a_changed_size_changes_the_cell(cli_cells):
    """The comparison above can fail: another keeper length is another layout."""
    kind, params = pcell_params("csr_dor8_fl_1")
    params["lkeep"] = "0.26u"
    ly = kdb.Layout()
    got = pcell.create_cell(ly, kind, **params)
    assert content(got)[0] != content(cli_cells.cell("csr_dor8_fl_1"))[0]


def test_the_recorded_attempt_is_the_search_s_first_success(cli_cells):
    """A cell's `attempt` only saves the search: without it the PCell searches and finds the
    same layout (csr_dor4_ft_1 records 100:0:1:all+dom0, the domino floorplan's second attempt)."""
    kind, params = pcell_params("csr_dor4_ft_1")
    assert params.pop("attempt") == "100:0:1:all+dom0"
    ly = kdb.Layout()
    got = pcell.create_cell(ly, kind, **params)
    assert content(got) == content(cli_cells.cell("csr_dor4_ft_1"))


@pytest.mark.parametrize("kind, params, message", [
    ("domino_or", {"attempt": "90:0:0:all"}, "parameter 'attempt':"),
    ("static_gate", {"attempt": "100:0:1:all:Y"}, "parameter 'attempt':"),
    ("domino_or", {"n": 40}, "parameter 'n': 40 is out of range 2..32"),
    ("domino_or", {"form": "xx"}, "parameter 'form': 'xx' is not allowed (allowed: fl, ft, ck, hs)"),
    ("domino_or", {"form": "ft", "wfoot": "0.1u"}, "parameter 'wfoot': 0.1u is out of range 0.15u..20u"),
    ("domino_or", {"form": "ck", "lkeep": "abc"}, "parameter 'lkeep': 'abc' is not a length"),
    ("static_gate", {"function": "xor2"}, "parameter 'function': 'xor2' is not allowed"),
    ("static_gate", {"function": "nor8", "wp_mid": "0.152u"}, "parameter 'wp_mid': '0.152u' is not on the 5 nm grid"),
])
def test_bad_family_parameters_are_named(kind, params, message):
    ly = kdb.Layout()
    with pytest.raises(CsrError) as e:
        pcell.create_cell(ly, kind, **params)
    assert message in str(e.value)
    assert list(ly.each_cell()) == []

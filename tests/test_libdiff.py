"""char/libdiff.py: the value-by-value comparison finds a changed value and names it; char/libparse.py
(the liberty-parser package under the API the callers use): values as written, and a truncated or
garbled file is an error naming it."""
import pytest
from conftest import REPO

from char import libdiff

TYP = REPO / "char" / "lib" / "cellstickrouter_typ.lib"


def test_identical_files_have_no_difference():
    deltas = libdiff.compare(TYP, TYP)
    kinds = {d.kind for d in deltas}
    assert kinds == {"delay", "transition", "energy", "capacitance", "leakage", "constraint"}
    assert all(d.old == d.new for d in deltas)


def test_a_changed_delay_is_the_largest_difference(tmp_path):
    text = TYP.read_text()
    at = text.index("cell_fall (", text.index("cell (csr_nor4_1)"))
    row = text.index("values (", at)
    first = text[row:].split('"')[1].split(",")[0].strip()
    bumped = f"{float(first) * 1.05:.6g}"
    changed = tmp_path / "x.lib"
    changed.write_text(text[:row] + text[row:].replace(first, bumped, 1))
    deltas = libdiff.compare(TYP, changed)
    moved = [d for d in deltas if d.old != d.new]
    assert len(moved) == 1
    (d,) = moved
    assert d.kind == "delay" and d.where.startswith("csr_nor4_1/pin(Y)/timing(")
    assert "cell_fall" in d.where and d.where.endswith("[0][0]")
    assert abs(d.rel - 0.05) < 1e-4
    assert "+5.00 %" in libdiff.summary(deltas)


def test_a_truncated_or_garbled_liberty_is_an_error_naming_the_file(tmp_path):
    """char/libparse.py reads through the liberty-parser package: a file it cannot read stops with
    a LibertyError (a ValueError) that names the file and the line; a text that ends inside a
    group says so."""
    from char import libparse
    text = TYP.read_text()
    cases = {"half.lib": text[:len(text) // 2], "garbled.lib": text[:5000] + " }{ ;;; " + text[5000:],
             "unclosed.lib": text.rstrip()[:-1], "empty.lib": ""}
    for name, body in cases.items():
        (tmp_path / name).write_text(body)
        what = "not a readable Liberty file" if name == "garbled.lib" else "the text ends inside"
        with pytest.raises(libparse.LibertyError, match=rf"{name}:\d+: {what}"):
            libparse.read(tmp_path / name)
    (tmp_path / "cell.lib").write_text("cell (x) {\n  area : 1;\n}\n")
    with pytest.raises(ValueError, match="cell.lib: expected one library group"):
        libparse.read(tmp_path / "cell.lib")
    with pytest.raises(ValueError, match="none.lib"):
        libparse.read(tmp_path / "none.lib")


def test_liberty_values_read_as_written():
    """Quoted values without their quotes (a backslash-newline inside joins the lines), numbers as
    the file writes them, tables as floats."""
    from char import libparse
    lib = libparse.parse('library (l) {\n  time_unit : "1ns";\n  default_max_transition : 2.5074;\n'
                         '  default_fanout_load : 1;\n  capacitive_load_unit (1,pf);\n'
                         '  cell (c) {\n    pin (Y) {\n      timing () {\n        related_pin : "A";\n'
                         '        cell_rise (t) {\n          index_1 ("0.1, 0.2");\n'
                         '          values ("1, 2", \\\n                  "3, 4");\n        }\n      }\n'
                         '      function : "(A&B) \\\n|C";\n    }\n  }\n}\n', "t.lib")
    assert (lib.attrs["time_unit"], lib.attrs["default_max_transition"], lib.attrs["default_fanout_load"]) == \
        ("1ns", "2.5074", "1")
    assert lib.cplx("capacitive_load_unit") == ["1", "pf"]
    pin = libparse.cell(lib, "c").one("pin", "Y")
    assert pin.attrs["function"] == "(A&B) |C"
    assert libparse.table(libparse.timing(libparse.cell(lib, "c"), "Y", "A").one("cell_rise")) == \
        ([0.1, 0.2], [], [[1.0, 2.0], [3.0, 4.0]])

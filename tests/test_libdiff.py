"""char/libdiff.py: the value-by-value comparison finds a changed value and names it."""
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

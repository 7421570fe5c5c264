"""`csr gds`: batched GDS on the kit's layers, read back identically, byte-identical runs, clean errors."""
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest
from conftest import CASES

from csr_pcells import Library, Tech
from csr_pcells.rules import read_rules


def run(cli, *args):
    return subprocess.run([str(cli), *map(str, args)], capture_output=True, text=True)


def byte_difference(a, b) -> str:
    """'' when files a and b are byte-identical; else where they first differ, naming both."""
    x, y = Path(a).read_bytes(), Path(b).read_bytes()
    if x == y:
        return ""
    k = next((i for i, (p, q) in enumerate(zip(x, y)) if p != q), min(len(x), len(y)))
    return f"{a} and {b} differ from byte {k} on ({len(x)} and {len(y)} bytes)"


def read_back_difference(path, lib) -> list:
    """What KLayout reads back from the GDS at `path` that is not the engine's own `lib`: a
    database unit other than 1 nm, a cell missing or added, a shape that is not a box, and each
    cell whose boxes (layer, datatype, corners) differ."""
    layout = kdb.Layout()
    layout.read(str(path))
    out = []
    if layout.dbu != pytest.approx(0.001):
        out.append(f"{path}: database unit {layout.dbu} um")
    names = sorted(c.name for c in layout.each_cell())
    if names != sorted(lib.cell_names()):
        out.append(f"{path}: cells {names}, the engine's {sorted(lib.cell_names())}")
    for name in lib.cell_names():
        cell = layout.cell(name)
        if cell is None:
            continue
        got = []
        for li in layout.layer_indexes():
            info = layout.get_info(li)
            for s in cell.shapes(li).each():
                if s.is_text():
                    continue
                b = s.bbox()
                if not s.polygon.is_box():
                    out.append(f"{path}: {name}: a shape that is not a box on {info.layer}/{info.datatype}: "
                               f"{s.polygon}")
                got.append((info.layer, info.datatype, b.left, b.bottom, b.right, b.top))
        want = lib.shapes(name)
        if sorted(got) != sorted(want):
            extra = sorted(set(got) - set(want))[:2]
            lost = sorted(set(want) - set(got))[:2]
            out.append(f"{path}: {name}: read back {extra}, written {lost}")
    return out


def test_output_is_byte_identical(csr_cli, work):
    for name in ("a", "b"):
        assert run(csr_cli, "gds", "--out", work / f"{name}.gds").returncode == 0
    assert byte_difference(work / "a.gds", work / "b.gds") == ""


def _probe_library():
    lib = Library("RT")
    lib.add_probes(Tech())
    return lib


def test_read_back_in_klayout_gives_the_same_shapes(work):
    lib = _probe_library()
    path = work / "rt.gds"
    lib.write_gds(path)
    assert read_back_difference(path, lib) == []


def _records(data: bytes):
    """(offset, record type, data type, payload) of each GDS record."""
    k = 0
    while k + 4 <= len(data):
        n = int.from_bytes(data[k:k + 2], "big")
        if n < 4:
            break
        yield k, data[k + 2], data[k + 3], data[k + 4:k + n]
        k += n


def _one_byte_off(data: bytes, delta: int) -> tuple:
    """data with the low byte of a coordinate of the first BOUNDARY's XY record (the first whose
    low byte is neither 0 nor 255) moved by `delta`: a 1 nm move of one corner, one byte, no
    carry; (copy, offset, cell of the shape)."""
    cell, in_boundary = None, False
    for k, rtype, _, payload in _records(data):
        if rtype == 0x06:                               # STRNAME: the cell the records belong to
            cell = payload.rstrip(b"\0").decode()
        elif rtype == 0x08:                             # BOUNDARY
            in_boundary = True
        elif rtype == 0x10 and in_boundary:             # its XY
            for at in range(k + 4 + 3, k + 4 + len(payload), 4):
                if 0 < data[at] < 255:
                    return data[:at] + bytes([data[at] + delta]) + data[at + 1:], at, cell
    raise AssertionError("no BOUNDARY XY record")


@pytest.mark.parametrize("delta", [1, -1])
def test_one_byte_changed_fails_the_byte_compare_and_the_read_back(csr_cli, work, delta):
    """Copies of the writer's output with one coordinate byte one up or one down (a corner moved
    by 1 nm): the byte compare of two `csr gds` runs names the offset, the read-back compare of
    the library's GDS names the cell; copies of the unchanged bytes pass both."""
    assert run(csr_cli, "gds", "--out", work / "a.gds").returncode == 0
    lib = _probe_library()
    lib.write_gds(work / "rt.gds")
    changed = {}
    for name in ("a", "rt"):
        data = (work / f"{name}.gds").read_bytes()
        bad, at, cell = _one_byte_off(data, delta)
        assert len(bad) == len(data) and [k for k, (p, q) in enumerate(zip(data, bad)) if p != q] == [at]
        (work / f"{name}_same.gds").write_bytes(data)
        (work / f"{name}_bad.gds").write_bytes(bad)
        changed[name] = (at, cell, len(data))
    at, _, size = changed["a"]
    assert byte_difference(work / "a.gds", work / "a_same.gds") == ""
    assert byte_difference(work / "a.gds", work / "a_bad.gds") == \
        f"{work / 'a.gds'} and {work / 'a_bad.gds'} differ from byte {at} on ({size} and {size} bytes)"
    assert read_back_difference(work / "rt_same.gds", lib) == []
    faults = read_back_difference(work / "rt_bad.gds", lib)
    cell = changed["rt"][1]
    assert faults and all(f.startswith(f"{work / 'rt_bad.gds'}: {cell}: ") for f in faults), faults


def test_prboundary_on_189_4(work):
    tech = Tech()
    lib = Library("T")
    lib.add_row_template(tech, 3, "TPL")
    assert (189, 4, 0, 0, 1440, 3780) in lib.shapes("TPL")


def test_every_probe_rule_is_in_the_set(csr_cli, work):
    assert run(csr_cli, "gds", "--out", work / "p.gds", "--index", work / "p.tsv").returncode == 0
    rules = {l.split("\t")[1] for l in (work / "p.tsv").read_text().splitlines() if not l.startswith("#")}
    assert {n for n, r in read_rules().items() if r.kind != "row"} | {"row"} == rules


@pytest.mark.parametrize("args, message", [
    (["gds", "--out", "{w}/x.gds", "--probes", "m1.width,m1.wdth"], "unknown rule 'm1.wdth'"),
    (["gds", "--out", "{w}/x.gds", "--tech", str(CASES / "tables" / "bad_value")],
     "rules.tsv:2: field 'value': '0.16u' is not an integer"),
    (["gds", "--out", "{w}/x.gds", "--tech", "{w}/nokit"], "nokit/layers.tsv: cannot open the file"),
    (["gds", "--out", "{w}/x.gds", "--set", "m1.space=17x"], "'17x' is not an integer"),
    (["gds", "--out", "{w}/x.gds", "--set", "m1.space=182"], "off the 5 nm grid"),
    (["gds"], "--out FILE.gds is required"),
    (["draw"], "unknown command 'draw'"),
])
def test_bad_input_fails_cleanly_without_a_file(csr_cli, work, args, message):
    r = run(csr_cli, *[a.format(w=work) for a in args])
    assert r.returncode != 0
    assert message in r.stderr
    assert not (work / "x.gds").exists()
    assert not list(work.glob("*.tmp"))


def test_unwritable_output_leaves_nothing(csr_cli, work):
    r = run(csr_cli, "gds", "--out", work / "missing_dir" / "x.gds")
    assert r.returncode != 0 and "cannot write" in r.stderr

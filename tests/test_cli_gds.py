"""`csr gds`: batched GDS on the kit's layers, read back identically, byte-identical runs, clean errors."""
import subprocess

import klayout.db as kdb
import pytest
from conftest import CASES

from csr_pcells import Library, Tech
from csr_pcells.rules import read_rules


def run(cli, *args):
    return subprocess.run([str(cli), *map(str, args)], capture_output=True, text=True)


def test_output_is_byte_identical(csr_cli, work):
    for name in ("a", "b"):
        assert run(csr_cli, "gds", "--out", work / f"{name}.gds").returncode == 0
    assert (work / "a.gds").read_bytes() == (work / "b.gds").read_bytes()


def test_read_back_in_klayout_gives_the_same_shapes(work):
    tech = Tech()
    lib = Library("RT")
    lib.add_probes(tech)
    path = work / "rt.gds"
    lib.write_gds(path)
    layout = kdb.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(0.001)
    assert sorted(c.name for c in layout.each_cell()) == sorted(lib.cell_names())
    for name in lib.cell_names():
        cell = layout.cell(name)
        got = []
        for li in layout.layer_indexes():
            info = layout.get_info(li)
            for s in cell.shapes(li).each():
                if s.is_text():
                    continue
                b = s.bbox()
                assert s.polygon.is_box(), f"{name}: non-box shape"
                got.append((info.layer, info.datatype, b.left, b.bottom, b.right, b.top))
        assert sorted(got) == sorted(lib.shapes(name)), name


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

"""char/bench.py on the kit's schematic inv_1: a pipe-mode Session gives the same numbers as a
batch deck of the same runs and keeps its sources between batches; every run has a folder of
its own, which no second run can take while the first lasts; a Session whose ngspice dies names
the cell and corner; the maximum time step of a table point."""
import os
import signal
from pathlib import Path

import pytest

from char import bench
from char.bench import Bench, BenchError, Run, Session, max_step, parse_records
from char.corners import corner

KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / \
    "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def _inv(tmp_path):
    return Bench(KIT_SPICE, "sg13g2_inv_1", ["A", "Y"], "VDD", "VSS", corner("typ"), tmp_path)


def _runs(slews, prefix):
    """A rise at t=0.02 ns for each slew (ns, 20-80 %), 10 fF on Y."""
    out = []
    for k, slew in enumerate(slews):
        ramp = bench.ramp_of(slew)
        t_stop = 0.02 + ramp + 1.0
        out.append(Run(f"{prefix}{k}", {"A": 0}, [("A", 0.02, 1, ramp)], "A", "rise", 0.02, "Y",
                       "fall", 0.01, t_stop, max_step(t_stop, ramp)))
    return out


def test_session_gives_the_numbers_of_a_batch_deck(tmp_path):
    b = _inv(tmp_path)
    first, second = _runs([0.0186, 0.3294], "p"), _runs([0.0966, 1.263], "p")
    batch = {}
    for k, runs in enumerate((first, second)):
        batch.update({f"{k}{t}": r for t, r in parse_records(
            b.run(f"batch{k}", b.tran_deck("inv batch", runs, ["A"], ["Y"])), "RES").items()})
    with Session(b, "session", "inv session", first[0], ["A"], ["Y"]) as s:
        got = {f"0{t}": r for t, r in parse_records(s.run(first), "RES").items()}
        # the second batch starts from the sources the first one left (alters only what changed)
        got.update({f"1{t}": r for t, r in parse_records(s.run(second), "RES").items()})
    assert sorted(got) == sorted(batch) == ["0p0", "0p1", "1p0", "1p1"]
    for tag in batch:
        assert got[tag] == batch[tag], tag
        assert 5e-12 < got[tag]["dl"] < 1e-9
    sent = b.deck_path("session").read_text()
    assert sent.count("\ntran ") == 4 and ".control" in sent
    assert b.cpu > 0


def test_every_run_has_a_folder_of_its_own(tmp_path):
    b = _inv(tmp_path)
    runs = _runs([0.0186], "p")
    b.run("one", b.tran_deck("inv one", runs, ["A"], ["Y"]))
    with Session(b, "two", "inv two", runs[0], ["A"], ["Y"]) as s:
        s.run(runs)
    for name in ("one", "two"):
        folder = tmp_path / "sg13g2_inv_1" / "typ" / name
        assert b.deck_path(name) == folder / f"{name}.sp"
        assert sorted(p.name for p in folder.iterdir()) == [".spiceinit", f"{name}.log", f"{name}.sp"]
        assert "set num_threads=1" in (folder / ".spiceinit").read_text()


def test_a_run_folder_in_use_is_refused(tmp_path):
    """Two runs given one deck id at once: the second is an error naming the folder, and the
    folder is free again once the first has ended."""
    b = _inv(tmp_path)
    deck = b.tran_deck("inv batch", _runs([0.0186], "p"), ["A"], ["Y"])
    with bench.run_folder(b.workdir / "same"):
        with pytest.raises(BenchError, match=r"run folder .*/sg13g2_inv_1/typ/same is in use"):
            bench.run_ngspice(b.workdir, "same", deck)
    assert parse_records(b.run("same", deck), "RES")["p0"]["dl"] > 0


def test_a_session_whose_ngspice_dies_names_cell_and_corner(tmp_path):
    b = _inv(tmp_path)
    runs = _runs([0.0186], "p")
    with pytest.raises(BenchError, match=r"sg13g2_inv_1 at corner typ: inv session: ngspice stopped"):
        with Session(b, "dies", "inv session", runs[0], ["A"], ["Y"]) as s:
            s.run(runs)
            s.proc.send_signal(signal.SIGKILL)
            s.proc.stdout.read()      # until the pipe closes
            s.run(runs)


def test_maximum_step_resolves_the_ramp_and_the_window():
    # 4.18 ns ramp in a 4.4 ns window: the ramp sets the bound (not 4.4 / 50 = 88 ps)
    assert max_step(4.4, 4.18) == pytest.approx(4.18 / 200 + 0.22 / 50)
    assert max_step(4.4, 4.18) < 0.03
    # a fast edge in a long window: the window sets it
    assert max_step(5.0, 0.031) == pytest.approx(0.031 / 200 + 4.969 / 50)


def test_a_record_line_stays_whole_when_ngspice_writes_stderr_inside_it(tmp_path, monkeypatch):
    """ngspice buffers stdout in a pipe and writes stderr at once: a stderr note (dynamic gmin
    stepping) fell inside a record line of a merged stream and a leakage state went missing
    (`LEAK Note: ...` then `121 l=...`). A stand-in ngspice writes exactly that order."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text("#!/bin/sh\nprintf 'LEAK ' ; sleep 0.2 ; printf 'Note: Starting dynamic gmin stepping\\n' >&2 ; "
                    "sleep 0.2 ; printf '121 l=-1.5E-10\\n'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    log = bench.run_ngspice(tmp_path / "runs", "rec", "* deck\n.end\n")
    assert parse_records(log, "LEAK") == {"121": {"l": -1.5e-10}}
    assert "Note: Starting dynamic gmin stepping" in log

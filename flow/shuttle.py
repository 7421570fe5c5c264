"""make shuttle-check: the routed csr_block filled with the kit's filler.py, then the kit's full
DRC (density and antenna included) and LVS again on the filled GDS, as a shuttle-readiness check.

    python -m flow.shuttle [--cells access|all] [--work build/block] [--report reports/shuttle.md]

The kit's filler.py fills only inside the holes of the EdgeSeal layer (39/0), so a block
without a seal ring gets no fill: a temporary 1 um EdgeSeal frame just outside the die is added
for the fill and removed afterwards. Density rules are global (over the whole GDS): on a small
block they judge the block alone, where on a shuttle the chip-level fill of the empty area
decides them. A DRC failure here is written to the report and printed, not fatal (exit 0); a
missing input or a broken run is an error.
"""
import argparse
import os
import re
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from checks import drc, kit, runs  # noqa: E402
from flow import block  # noqa: E402

EDGESEAL = (39, 0)
FRAME_NM = 1000


def frame(src: Path, dst: Path) -> None:
    """dst = src with a FRAME_NM wide EdgeSeal ring just outside the top cell's box."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.top_cell()
    li = ly.layer(*EDGESEAL)
    if not top.begin_shapes_rec(li).at_end():
        raise block.BlockError(f"{src} already has EdgeSeal ({EDGESEAL[0]}/{EDGESEAL[1]}) shapes")
    box = top.bbox()
    top.shapes(li).insert(kdb.Region(box.enlarged(FRAME_NM, FRAME_NM)) - kdb.Region(box))
    ly.write(str(dst))


def unframe(src: Path, dst: Path) -> None:
    """dst = src without the EdgeSeal shapes of its top cell (only our frame had any)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(src))
    li = ly.find_layer(*EDGESEAL)
    if li is not None:
        ly.top_cell().shapes(li).clear()
    ly.write(str(dst))


def fill(framed: Path, out: Path, log: Path) -> None:
    kit_dir = kit.pdk_root()
    script = kit_dir / "libs.tech" / "klayout" / "tech" / "scripts" / "filler.py"
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit_dir.parent),
               KLAYOUT_PATH=str(kit_dir / "libs.tech" / "klayout"))
    with open(log, "w") as f:
        rc = subprocess.run(["klayout", "-n", "sg13g2", "-zz", "-r", str(script),
                             "-rd", f"output_file={out}", str(framed)],
                            stdout=f, stderr=subprocess.STDOUT, env=env).returncode
    if rc != 0 or not out.is_file():
        raise block.BlockError(f"kit filler.py failed (exit {rc}), see {log}")


def layer_counts(gds: Path) -> Counter:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    out = Counter()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        it = top.begin_shapes_rec(li)
        n = 0
        while not it.at_end():
            n += 1
            it.next()
        out[f"{info.layer}/{info.datatype}"] = n
    return out


def full_drc(gds: Path, run_dir: Path, cores: int) -> dict:
    """The kit's run_drc.py with everything on: main deck, extra rules, density, antenna."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    cmd = [sys.executable, str(kit.run_drc_script()), f"--path={gds.resolve()}",
           f"--run_dir={run_dir.resolve()}", "--antenna", f"--density_thr={cores}"]
    t0 = time.time()
    with open(run_dir / "run_drc.out", "w") as f:
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=run_dir).returncode
    if rc not in (0, 1):
        raise block.BlockError(f"run_drc.py failed with exit code {rc} (see {run_dir}/run_drc.out)")
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise block.BlockError(f"run_drc.py wrote no result database in {run_dir}")
    # the merged database when the run made one, else every deck's own
    full = [d for d in dbs if d.name.endswith("_full.lyrdb")]
    counts = drc.count_by_rule(m for d in (full or dbs) for m in drc.read_lyrdb(d))
    return {"total": sum(counts.values()), "rules": dict(sorted(counts.items())), "exit": rc,
            "databases": [d.name for d in (full or dbs)], "seconds": round(time.time() - t0, 1)}


DENSITY = re.compile(r"(\w+)\s+Density % = ([\d.]+)%\s+\[([^\]]*)\]")


def densities(run_dir: Path) -> dict:
    """{layer: (percent, 'allowed range')} from the density deck's report in its log."""
    out = {}
    for log in sorted(Path(run_dir).glob("*_density.log")):
        for m in DENSITY.finditer(log.read_text(errors="replace")):
            lim = dict(re.findall(r"(Min|Max) = ([\d.]+)%", m.group(3)))
            rng = f"{float(lim.get('Min', 0)):g}-{float(lim['Max']):g} %" if "Max" in lim else \
                f">= {float(lim.get('Min', 0)):g} %"
            out[m.group(1)] = (float(m.group(2)), rng)
    return out


def write_report(path: Path, s: dict) -> str:
    d = s["drc"]
    verdict = "PASS" if d["total"] == 0 else "FAIL"
    rules = ", ".join(f"{r} {n}" for r, n in d["rules"].items()) or "none"
    lines = ["# csr_block: shuttle-readiness check", "",
             f"Made by `{s.get('command', 'python -m flow.shuttle')}` at {s.get('run', runs.stamp())} "
             "(`make shuttle-check` runs `python -m flow.shuttle` with `--cores` and `--report "
             "reports/shuttle.md`; the test suite does not regenerate this file).", "",
             f"`flow/shuttle.py`: the routed block of `make block` (variant `{s['variant']}`) "
             "filled by the kit's `filler.py` (inside a temporary 1 um EdgeSeal frame), then the kit's full `run_drc.py` (density and antenna on) and "
             "`run_lvs.py --run_mode=deep` on the filled GDS. Density rules are global: on a "
             "block this small they judge the block alone; on a shuttle the chip-level fill decides.",
             "", "| | |", "|---|---|",
             f"| full DRC | **{verdict}**: {d['total']} markers ({rules}) |",
             f"| LVS after fill | {'PASS' if s['lvs']['match'] else 'FAIL'} (log Status "
             f"{s['lvs']['status']}) |",
             f"| fill shapes added | {s['fill_shapes']} |",
             "| densities after fill | " + (", ".join(f"{k} {v[0]:.1f} % ({v[1]})" for k, v in
                                                  s["densities"].items()) or "not in the log") + " |",
             f"| time | fill {s['fill_seconds']:.0f} s, DRC {d['seconds']:.0f} s, LVS "
             f"{s['lvs']['seconds']:.0f} s |", ""]
    if verdict == "FAIL":
        lines += ["Not fatal: `make shuttle-check` reports this and exits 0. The block-level gate is "
                  "`make block` (DRC with `--no_density`: 0 markers).", ""]
    text = "\n".join(lines)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cells", default="all", choices=block.VARIANTS)
    ap.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--work", type=Path, default=REPO / "build" / "block")
    ap.add_argument("--report", type=Path, default=None)
    argv = sys.argv[1:] if argv is None else list(argv)
    a = ap.parse_args(argv)
    stamp = runs.stamp()
    run = block.Run(a.cells, a.work, a.cores)
    try:
        if not run.gds.is_file() or not run.cdl.is_file():
            raise block.BlockError(f"{run.gds} or {run.cdl} missing: run `make block` first")
        out = run.out / "shuttle"
        out.mkdir(parents=True, exist_ok=True)
        framed, filled_framed, filled = out / "framed.gds", out / "filled_framed.gds", out / "filled.gds"
        t0 = time.time()
        frame(run.gds, framed)
        fill(framed, filled_framed, out / "filler.log")
        unframe(filled_framed, filled)
        fill_seconds = round(time.time() - t0, 1)
        before, after = layer_counts(run.gds), layer_counts(filled)
        added = sum(after.values()) - sum(before.values())
        s = {"command": runs.command("flow.shuttle", argv), "run": stamp, "variant": a.cells, "fill_seconds": fill_seconds, "fill_shapes": added,
             "drc": full_drc(filled, out / "drc", a.cores),
             "lvs": block.run_lvs(filled, run.cdl, out / "lvs")}
        s["densities"] = densities(out / "drc")
    except block.BlockError as e:
        print(f"shuttle-check: error: {e}", file=sys.stderr)
        return 1
    if a.report:
        write_report(a.report, s)
    d = s["drc"]
    if d["total"] == 0 and s["lvs"]["match"]:
        print(f"shuttle-check ({a.cells}): PASS (full DRC 0 markers, LVS after fill PASS)")
    else:
        print(f"shuttle-check ({a.cells}): FAIL (not fatal): full DRC {d['total']} markers "
              f"{d['rules']}, LVS after fill {'PASS' if s['lvs']['match'] else 'FAIL'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Parasitic extraction of one cell: klayout-pex 2.5D.

klayout-pex lives in its own Python 3.12 venv (build/kpex-venv, made by scripts/setup.sh); when
it is missing, extraction is an error (there is no other extractor). It is given the cell's CDL
as --schematic, so the LVS it runs first is a real comparison; a run whose log does not say the
netlists match is an error. kpex writes its own port order on the .subckt line: callers read it
with char.netlist.subckt_ports.
"""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]


class ExtractError(RuntimeError):
    pass


def kpex_exe() -> Path:
    """The kpex program (build/kpex-venv/bin/kpex, or $CSR_KPEX)."""
    exe = Path(os.environ.get("CSR_KPEX", REPO / "build" / "kpex-venv" / "bin" / "kpex"))
    if not (exe.is_file() and os.access(exe, os.X_OK)):
        raise ExtractError(f"klayout-pex is not installed: {exe} is missing (it lives in "
                           "build/kpex-venv, Python 3.12): run `make setup`")
    return exe


def _kit() -> Path:
    from .bench import kit_root
    return kit_root()


def extract(gds, cell: str, cdl, outdir, fingered: bool = False) -> Path:
    """The klayout-pex 2.5D netlist of `cell` (outdir/<cell>_kpex.spice), LVS-checked against `cdl`."""
    exe = kpex_exe()
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    out = outdir / f"{cell}_kpex.spice"
    # kpex caches its LVS database in the out-dir and then skips the LVS (and its verdict):
    # start clean so every extraction is LVS-checked
    shutil.rmtree(outdir / "kpex", ignore_errors=True)
    out.unlink(missing_ok=True)
    cmd = [str(exe), "extract", "--pdk", "ihp-sg13g2", "--gds", str(Path(gds).resolve()),
           "--cell", cell, "--schematic", str(Path(cdl).resolve()), "--2.5D",
           "--out-dir", str(outdir / "kpex"), "-o", str(out)]
    env = dict(os.environ, PDK_ROOT=str(_kit().parent), PDK="ihp-sg13g2", COLUMNS="200")
    proc = subprocess.run(cmd, cwd=outdir, env=env, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (outdir / f"{cell}_kpex.log").write_text(log)
    if proc.returncode != 0 or not out.is_file():
        raise ExtractError(f"kpex failed on {cell} (exit {proc.returncode}), log {outdir}/{cell}_kpex.log")
    if ("Netlists match" not in log or "don't match" in log) and not fingered:
        # kpex compares with device combination off (it keeps each finger for the extraction):
        # a cell whose wide devices the generator folded needs a schematic with those fingers
        sch = fingered_schematic(cdl, cell, out, outdir / f"{cell}_fingers.cdl")
        if sch is not None:
            return extract(gds, cell, sch, outdir, fingered=True)
    if "Netlists match" not in log or "don't match" in log:
        # kpex runs the kit LVS deck with combine_devices=false (it needs every finger), so a
        # device the generator folds into fingers never matches its one CDL device there. The
        # kit's own LVS (run_lvs.py, parallel devices joined) then decides.
        verdict = kit_lvs(gds, cell, cdl, outdir / "kit_lvs")
        if not verdict:
            raise ExtractError(f"kpex LVS of {cell} against {cdl} does not match "
                               f"(log {outdir}/{cell}_kpex.log), nor does the kit LVS:\n"
                               f"{verdict.describe()}")
        with open(outdir / f"{cell}_kpex.log", "a") as f:
            f.write(f"\nkpex LVS (devices not combined) did not match; kit LVS "
                    f"(parallel devices joined): {verdict.describe()}\n")
    return out


def _fold(w: int, lim: int) -> list:
    """Finger widths (nm) of a device of width w under the finger limit lim: the generator's
    rule (engine/src/placer.cpp fold): ceil(w / lim) fingers, or up to 7 more if that gives
    equal fingers on the 5 nm grid; the remainder goes to the first fingers."""
    n = -(-w // lim)
    if n <= 1:
        return [w]
    for k in range(n, n + 8):
        if (w // 5) % k == 0:
            n = k
            break
    steps = w // 5
    base, extra = divmod(steps, n)
    return [(base + (1 if i < extra else 0)) * 5 for i in range(n)]


def layout_devices(netlist) -> list:
    """(kind, w nm, l nm) of every MOS in an extracted netlist (read by KLayout,
    char.netlist.read_spice)."""
    from .netlist import read_spice
    return [("nmos" if d.model.lower().endswith("nmos") else "pmos",
             round(d.params["w"] * 1e9), round(d.params["l"] * 1e9))
            for c in read_spice(Path(netlist)).values() for d in c.devices()]


def fingered_schematic(cdl, cell: str, layout_netlist, dst) -> Path | None:
    """A copy of the cell's schematic with each device split into the fingers the layout has,
    or None when no finger limit reproduces the layout's devices (then LVS fails as it is)."""
    import sys as _sys
    _sys.path.insert(0, str(REPO))
    from checks.cdl import parse_cdl
    if not Path(layout_netlist).is_file():
        return None
    sub = parse_cdl(Path(cdl)).get(cell)
    if sub is None:
        return None
    lay = layout_devices(layout_netlist)
    lims = {}
    for kind in ("nmos", "pmos"):
        want = sorted((w, l) for k, w, l in lay if k == kind)
        devs = [d for d in sub.devices if d.kind == kind]
        top = max([d.w for d in devs] + [5])
        for lim in range(top, 100, -5):
            got = sorted((f, d.l) for d in devs for f in _fold(d.w, lim))
            if got == want:
                lims[kind] = lim
                break
        else:
            return None
    model = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
    lines = [f"* {cell}: {cdl} with the layout's fingers (finger limits N {lims['nmos']} nm, "
             f"P {lims['pmos']} nm)", f".SUBCKT {cell} {' '.join(sub.ports)}"]
    for d in sub.devices:
        fingers = _fold(d.w, lims[d.kind])
        for i, f in enumerate(fingers):
            name = d.name if len(fingers) == 1 else f"{d.name}_f{i}"
            lines.append(f"{name} {d.d} {d.g} {d.s} {d.b} {model[d.kind]} W={f / 1000:.3f}U "
                         f"L={d.l / 1000:.3f}U")
    lines += [".ENDS", ""]
    Path(dst).write_text("\n".join(lines))
    return Path(dst)


def kit_lvs(gds, cell: str, cdl, run_dir):
    """The kit's LVS (checks.lvs) of one cell: its Verdict."""
    from checks.lvs import run_lvs
    return run_lvs(Path(gds), Path(cdl), cell, Path(run_dir))


def kit_cell_files() -> tuple:
    """(GDS, CDL) of the kit standard-cell library, read in place from $PDK_ROOT."""
    base = _kit() / "libs.ref" / "sg13g2_stdcell"
    gds, cdl = base / "gds" / "sg13g2_stdcell.gds", base / "cdl" / "sg13g2_stdcell.cdl"
    for p in (gds, cdl):
        if not p.is_file():
            raise ExtractError(f"kit file missing: {p}")
    return gds, cdl

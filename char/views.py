"""Views made from the characterized Liberty: the Verilog models' specify delays and the cell
datasheets (docs/datasheets/<cell>.md), plus a KLayout picture of each layout (build/datasheets/,
made by `make cells`, linked from the datasheets).

    python -m char.views [--pictures]      datasheets, specify blocks (and the pictures)
    python -m char.views --only-pictures   the pictures alone

The specify values and the datasheet figures are read at one stated point of the typ tables:
input slew index_1[1] and load index_2[1] of the delay template (0.0966 ns, 0.0234 pF, the
kit's reference point, also where the input capacitance is measured).
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

from . import libparse
from .library import GDS, LIB_DIR, REPO, LibraryError, differing_line, lib_path, load_cells, run_cli

POINT = (1, 1)                  # (slew index, load index) of the delay tables
CONS_POINT = (0, 0)             # (data slew, clock slew) index of the set-up tables
DOCS = REPO / "docs" / "datasheets"
PICTURES = REPO / "build" / "datasheets"
UNG = REPO / "reports" / "compare.md"   # UNG per domino cell and corner (`make compare`)


def _fmt(v: float, digits=4) -> str:
    s = f"{v:.{digits}g}"
    return "0" if s in ("-0", "0") else s


def _write(path: Path, text: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


class LibView:
    """Values of one corner's Liberty."""

    def __init__(self, path):
        self.path = Path(path)
        self.lib = libparse.read(path)

    def cell(self, name):
        return libparse.cell(self.lib, name)

    def table(self, cell, out, related, kind, name, point=POINT):
        g = libparse.timing(self.cell(cell), out, related, kind)
        i1, i2, rows = libparse.table(g.one(name))
        return rows[point[0]][point[1]], i1[point[0]], i2[point[1]]

    def power(self, cell, out, related, name, point=POINT):
        pin = self.cell(cell).one("pin", out)
        for g in pin.sub("internal_power"):
            if g.attrs.get("related_pin") == related and g.sub(name):
                i1, i2, rows = libparse.table(g.one(name))
                return rows[point[0]][point[1]]
        return None

    def setup(self, cell, pin, name):
        for t in self.cell(cell).one("pin", pin).sub("timing"):
            if t.attrs.get("timing_type") == "setup_rising" and t.sub(name):
                i1, i2, rows = libparse.table(t.one(name))
                return rows[CONS_POINT[0]][CONS_POINT[1]], i1[CONS_POINT[0]], i2[CONS_POINT[1]]
        return None

    def clock_power(self, cell, clock, point=POINT):
        """{rise_power, fall_power} (pJ) of the clock pin's own internal_power at slew
        index_1[point[0]]."""
        pin = self.cell(cell).one("pin", clock)
        (g,) = pin.sub("internal_power")
        return {nm: libparse.table(g.one(nm))[2][0][point[0]] for nm in ("rise_power", "fall_power")}

    def leakage(self, cell):
        return float(self.cell(cell).attrs["cell_leakage_power"])

    def pin_cap(self, cell, pin):
        return float(self.cell(cell).one("pin", pin).attrs["capacitance"])


# ---------------------------------------------------------------- Verilog specify
_PATH = re.compile(r"^(\s*)\((\w+)\s*=>\s*(\w+)\)\s*=\s*\([^)]*\);", re.M)
SPECIFY_NOTE = "// specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew {s} ns, load {l} pF"


def specify_values(cf, typ: LibView) -> dict:
    """(input, output) -> (rise ns, fall ns) written in the model's specify block. Domino: CLK
    rise = evaluate (rising_edge cell_rise), fall = precharge (falling_edge cell_fall); a data
    input only raises Z, so both of its values are its cell_rise."""
    spec = cf.spec
    out = {}
    for o in spec.outputs:
        for pin in spec.inputs:
            if spec.kind == "domino" and pin == spec.clock:
                r = typ.table(spec.cell, o, pin, "rising_edge", "cell_rise")[0]
                f = typ.table(spec.cell, o, pin, "falling_edge", "cell_fall")[0]
            elif spec.kind == "domino":
                r = f = typ.table(spec.cell, o, pin, "combinational", "cell_rise")[0]
            else:
                r = typ.table(spec.cell, o, pin, "combinational", "cell_rise")[0]
                f = typ.table(spec.cell, o, pin, "combinational", "cell_fall")[0]
            out[(pin, o)] = (r, f)
    return out


def update_verilog(cf, typ: LibView) -> bool:
    """Rewrites the specify delays of the cell's Verilog model; True when the file changed."""
    text = cf.verilog.read_text()
    vals = specify_values(cf, typ)
    _, s, l = typ.table(cf.name, next(iter(cf.spec.outputs)), cf.spec.inputs[0],
                        "rising_edge" if cf.spec.kind == "domino" else "combinational",
                        "cell_rise")
    seen = set()

    def repl(m):
        key = (m.group(2), m.group(3))
        if key not in vals:
            raise LibraryError(f"{cf.verilog}: specify path {key[0]} => {key[1]} has no Liberty arc")
        seen.add(key)
        r, f = vals[key]
        return f"{m.group(1)}({key[0]} => {key[1]}) = ({r:.3f}, {f:.3f});"
    new = _PATH.sub(repl, text)
    if seen != set(vals):
        raise LibraryError(f"{cf.verilog}: specify paths {sorted(set(vals) - seen)} missing")
    note = SPECIFY_NOTE.format(s=_fmt(s), l=_fmt(l))
    new = re.sub(r"^(\s*)// specify: typ Liberty[^\n]*\n", "", new, flags=re.M)
    new = re.sub(r"^(\s*)specify\n", lambda m: f"{m.group(1)}{note}\n{m.group(1)}specify\n", new,
                 count=1, flags=re.M)
    new = re.sub(r"\n// Placeholder delays\.\n", "\n", new)
    new = new.replace(" Placeholder delays.", "")
    if new != text:
        _write(cf.verilog, new)
        return True
    return False


_SPECIFY_LINE = re.compile(r"\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(\s*(-?\d+\.\d+)\s*,\s*(-?\d+\.\d+)\s*\);")


def read_specify(vfile) -> dict:
    """(input, output) -> (rise ns, fall ns) of the model's specify block. The file must hold one
    `specify` ... `endspecify` block whose every line (blank lines aside) is a path
    `(A => Y) = (rise, fall);`, each path once, and `endmodule` after it: a missing, truncated or
    garbled model raises LibraryError naming the file (and the line)."""
    vfile = Path(vfile)
    if not vfile.is_file():
        raise LibraryError(f"{vfile}: missing")
    lines = vfile.read_text().splitlines()
    starts = [i for i, l in enumerate(lines) if l.strip() == "specify"]
    if len(starts) != 1:
        raise LibraryError(f"{vfile}: {len(starts)} specify blocks (one expected)")
    out = {}
    k = starts[0] + 1
    while True:
        if k >= len(lines):
            raise LibraryError(f"{vfile}:{k}: the file ends inside the specify block (truncated?)")
        text = lines[k].strip()
        if text == "endspecify":
            break
        if text:
            m = _SPECIFY_LINE.fullmatch(text)
            if not m:
                raise LibraryError(f"{vfile}:{k + 1}: not a specify path: {text!r}")
            if (m.group(1), m.group(2)) in out:
                raise LibraryError(f"{vfile}:{k + 1}: path {m.group(1)} => {m.group(2)} given twice")
            out[(m.group(1), m.group(2))] = (float(m.group(3)), float(m.group(4)))
        k += 1
    if "endmodule" not in (l.strip() for l in lines[k + 1:]):
        raise LibraryError(f"{vfile}: no endmodule after the specify block (truncated?)")
    return out


def specify_faults(cf, typ: LibView, vfile=None) -> list:
    """Where the specify block of the cell's Verilog model (or `vfile`) is not the typ tables at
    the stated point: a path missing or without a Liberty arc, a value other than the table
    value printed with 3 decimals (compared exactly: a bound of 0.0005 failed on 0.3155 -> 0.316,
    0.0005000000000000004 apart in binary floating point), no note of the point."""
    vfile = Path(vfile or cf.verilog)
    got = read_specify(vfile)
    want = specify_values(cf, typ)
    faults = [f"{vfile}: no specify path {a} => {y}" for a, y in want if (a, y) not in got]
    faults += [f"{vfile}: specify path {a} => {y} has no Liberty arc" for a, y in got if (a, y) not in want]
    for (a, y), (r, f) in want.items():
        if (a, y) in got and got[(a, y)] != (float(f"{r:.3f}"), float(f"{f:.3f}")):
            faults.append(f"{vfile}: ({a} => {y}) = {got[(a, y)]}, the typ tables give ({r:.3f}, {f:.3f})")
    if "specify: typ Liberty" not in vfile.read_text():
        faults.append(f"{vfile}: no note '// specify: typ Liberty ...'")
    return faults


# ---------------------------------------------------------------- datasheets
def _ung(path=UNG) -> dict:
    """cell -> {corner: (UNG in V, source, run)} from the tables of reports/compare.md (`make
    compare`, char/orbench.py noise bench); run: the command and the commit and date of the run
    that made the report, from its first line ("Made by `CMD` at RUN (..."), or None; {} when the
    report is not there."""
    path = Path(path)
    if not path.is_file():
        return {}
    text = path.read_text()
    m = re.search(r"^Made by (`[^`]+`) at (.+?) \(", text, re.M)
    run = f"{m.group(1)} at {m.group(2)}" if m else None
    out, corner, cols = {}, None, None
    for line in text.splitlines():
        m = re.match(r"^## (\w+) \(mos_", line)
        if m:
            corner, cols = m.group(1), None
            continue
        if corner is None or not line.startswith("|"):
            continue
        cells = [c.strip() for c in line.strip("|").split("|")]
        if cells[0] == "cell":
            cols = cells
            continue
        if cols is None or "UNG V" not in cols or not cells[0].startswith("csr_"):
            continue
        out.setdefault(cells[0], {})[corner] = (cells[cols.index("UNG V")], cells[cols.index("source")], run)
    return out


def datasheet(cf, libs: dict, ung: dict) -> str:
    spec, name = cf.spec, cf.name
    typ, slow = libs["typ"], libs["slow"]
    out0 = next(iter(spec.outputs))
    kind0 = "rising_edge" if spec.kind == "domino" else "combinational"
    _, s, l = typ.table(name, out0, spec.inputs[0], kind0, "cell_rise")
    L = []
    L.append(f"# {name}")
    L.append("")
    L.append("Made by `make views` (`python -m char.views`, char/views.py) from the committed Liberty "
             "char/lib/*.lib, cells/lef and char/cells.toml; do not edit. `tests/test_char_library.py` "
             "regenerates it from the committed Liberty and compares it with this file, and regenerates "
             "that Liberty and compares it byte for byte with char/lib.")
    L.append("")
    if spec.kind == "domino":
        form = {"fl": "footless", "ft": "footed", "hs": "footless, high-speed keeper",
                "ck": "footless, conditional keeper"}.get(name.split("_")[-2], "")
        L.append(f"Domino OR ({form}). CLK low: precharge, {out0} = 0; CLK high: evaluation, "
                 f"{out0} = OR of the data inputs, held high until CLK falls.")
    else:
        L.append("Static CMOS gate.")
    L.append("")
    for o, f in spec.outputs.items():
        L.append(f"Function: `{o} = {f}`")
    L.append("")
    L.append(f"Size: {cf.sites} sites ({_fmt(cf.width)} um x 3.78 um, area {_fmt(spec.area)} um^2).")
    L.append("")
    L.append("![layout](../../build/datasheets/" + name + ".png)")
    L.append("")
    L.append("(layout picture rendered by KLayout into build/datasheets/ by `make views`)")
    L.append("")
    L.append("## Pins")
    L.append("")
    L.append("| pin | direction | capacitance typ (fF) | |")
    L.append("|---|---|---|---|")
    for p in spec.inputs:
        note = "clock" if spec.kind == "domino" and p == spec.clock else ""
        L.append(f"| {p} | input | {_fmt(typ.pin_cap(name, p) * 1000, 3)} | {note} |")
    for o in spec.outputs:
        L.append(f"| {o} | output | | |")
    L.append("| VDD, VSS | supply | | Metal1 rails |")
    L.append("")
    L.append(f"## Timing and energy (input slew {_fmt(s)} ns, load {_fmt(l)} pF)")
    L.append("")
    L.append("typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C; delay 50 %-50 %, energy = "
             "internal energy per output edge (load energy excluded)."
             + ("" if spec.kind == "domino" else " An input with several sensitizing side vectors: "
                "the worst of them (the Liberty's default arc; its `when` arcs give each vector)."))
    L.append("")
    L.append("| arc | edge | delay typ (ps) | delay slow (ps) | energy typ (fJ) | energy slow (fJ) |")
    L.append("|---|---|---|---|---|---|")
    for o in spec.outputs:
        for p in spec.inputs:
            if spec.kind == "domino" and p == spec.clock:
                rows = [("rising_edge", "cell_rise", "rise_power", "evaluate (Z rise)"),
                        ("falling_edge", "cell_fall", "fall_power", "precharge (Z fall)")]
            elif spec.kind == "domino":
                rows = [("combinational", "cell_rise", "rise_power", "Z rise")]
            else:
                rows = [("combinational", "cell_rise", "rise_power", f"{o} rise"),
                        ("combinational", "cell_fall", "fall_power", f"{o} fall")]
            for kind, table, pw, edge in rows:
                dt = typ.table(name, o, p, kind, table)[0]
                ds = slow.table(name, o, p, kind, table)[0]
                et, es = typ.power(name, o, p, pw), slow.power(name, o, p, pw)
                L.append(f"| {p} -> {o} | {edge} | {_fmt(dt * 1000)} | {_fmt(ds * 1000)} | "
                         f"{_fmt(et * 1000) if et is not None else '-'} | "
                         f"{_fmt(es * 1000) if es is not None else '-'} |")
    L.append("")
    if spec.kind == "domino":
        d0 = spec.data_inputs[0]
        L.append("## Set-up to CLK rise")
        L.append("")
        L.append("| constraint | typ (ps) | slow (ps) |")
        L.append("|---|---|---|")
        hs = name.split("_")[-2] == "hs"
        rise_what = ("data rise at most -value after CLK rise (late-input window: a later input "
                     "fights the keeper until CLK falls)" if hs else
                     "data rise before CLK rise (evaluation not pushed out > 10 %)")
        for nm, what in (("rise_constraint", rise_what),
                         ("fall_constraint", "data fall before CLK rise (Z at most 10 % VDD from the CLK rise on)")):
            t = typ.setup(name, d0, nm)
            if t is None:
                L.append(f"| {what} | - | - |")
                continue
            sv = slow.setup(name, d0, nm)[0]
            L.append(f"| {what} | {_fmt(t[0] * 1000)} | {_fmt(sv * 1000)} |")
        L.append("")
        L.append(f"Set-up at data slew {_fmt(t[1] if t else 0.0186)} ns and CLK slew "
                 f"{_fmt(t[2] if t else 0.0186)} ns, every data input (the tables of the slowest, "
                 f"all inputs being parallel transistors of one size). "
                 + ("Footless: data must be low while CLK is low; the fall set-up starts from "
                    "the evaluated state (CLK and the data high), so it includes the precharge "
                    "after the data fall. " if spec.footless else "")
                 + ("Late-input window: a data input rising later than the window after the CLK "
                    "rise meets the keeper already on (the delayed clock has turned it on) and "
                    "fights it until CLK falls; the window ends where the current the cell draws "
                    "from VDD after the data edge has gone 10 % of the way from an early input's "
                    "to a late input's. It is the `rise_constraint` of the set-up group, "
                    "negative: STA reports a later data rise as a set-up violation."
                    if hs else "Footless: a data rise is timed by its data->Z arc." if spec.footless else ""))
        L.append("")
        cr = typ.clock_power(name, spec.clock)
        cs = slow.clock_power(name, spec.clock)
        L.append("## CLK energy")
        L.append("")
        L.append(f"Energy the cell draws from VDD per CLK edge with every data input low (no "
                 f"output moves; the delayed-clock chain of the ck and hs forms included), the CLK "
                 f"pin's `internal_power`, CLK slew {_fmt(s)} ns:")
        L.append("")
        L.append("| CLK edge | typ (fJ) | slow (fJ) |")
        L.append("|---|---|---|")
        for nm, what in (("rise_power", "rise (evaluate)"), ("fall_power", "fall (precharge)")):
            L.append(f"| {what} | {_fmt(cr[nm] * 1000)} | {_fmt(cs[nm] * 1000)} |")
        L.append(f"| one cycle | {_fmt((cr['rise_power'] + cr['fall_power']) * 1000)} | "
                 f"{_fmt((cs['rise_power'] + cs['fall_power']) * 1000)} |")
        L.append("")
        u = ung.get(name, {})
        if u:
            src = sorted({v[1] for v in u.values()})
            made = sorted({v[2] for v in u.values() if v[2]})
            figs = ", ".join(f"{c} {u[c][0]} V" for c in ("typ", "slow") if c in u)
            L.append(f"UNG (unity noise gain: a pulse on every input during evaluation; the "
                     f"amplitude at which Z's disturbance equals it; `make compare`, "
                     f"reports/compare.md, " + (f"made by {made[0]}" if made else "its run not named")
                     + f"): {figs} ({', '.join(src)} netlist).")
        else:
            L.append("UNG (unity noise gain): not in reports/compare.md (run `make compare`).")
        L.append("")
    L.append("## Leakage")
    L.append("")
    L.append(f"Mean over the input states: typ {_fmt(typ.leakage(name))} pW, slow "
             f"{_fmt(slow.leakage(name))} pW (per state: the Liberty `leakage_power` groups).")
    L.append("")
    return "\n".join(L)


def datasheet_difference(cf, libs: dict, ung: dict, docs=DOCS) -> str:
    """'' when docs/<cell>.md is what char.views writes from `libs` and `ung`; else its first line
    that differs, named by file and line. A missing datasheet raises LibraryError naming it."""
    md = Path(docs) / f"{cf.name}.md"
    if not md.is_file():
        raise LibraryError(f"{md}: missing: run `make views`")
    d = differing_line(md.read_text(), datasheet(cf, libs, ung))
    if d is None:
        return ""
    k, old, new = d
    return f"{md}:{k + 1}: {old!r}, char.views writes {new!r}: run `make views`"


def render_layout(gds, cell: str, png: Path, width=600):
    """A picture of the cell's layout with the kit's layer colours (KLayout, no GUI)."""
    import klayout.lay as lay
    from .bench import kit_root
    kit = kit_root()
    lyp = kit / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    view = lay.LayoutView()
    if not lyp.is_file():
        raise LibraryError(f"kit layer properties missing: {lyp}")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    ly = view.cellview(0).layout()
    c = ly.cell(cell)
    if c is None:
        raise LibraryError(f"{gds}: no cell {cell}")
    view.select_cell(c.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    box = c.dbbox()
    height = max(100, int(width * box.height() / max(box.width(), 1e-9)))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m char.views", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib-dir", default=str(LIB_DIR))
    ap.add_argument("--docs", default=str(DOCS))
    ap.add_argument("--pictures", action="store_true", help="render the layouts into build/datasheets")
    ap.add_argument("--no-verilog", action="store_true", help="leave the Verilog specify blocks")
    ap.add_argument("--only-pictures", action="store_true",
                    help="render the layouts into build/datasheets, nothing else (`make cells`)")
    a = ap.parse_args(argv)
    cells = load_cells()
    if a.only_pictures:
        if not GDS.is_file():
            raise LibraryError(f"{GDS} missing: run `make cells`")
        for cf in cells:
            render_layout(GDS, cf.name, PICTURES / f"{cf.name}.png")
        print(f"views: {len(cells)} pictures in {PICTURES}")
        return 0
    libs = {}
    for c in ("typ", "slow"):
        p = lib_path(c, a.lib_dir)
        if not p.is_file():
            raise LibraryError(f"{p} missing: run `make views`")
        libs[c] = LibView(p)
    ung = _ung(UNG)
    no_ung = [cf.name for cf in cells if cf.spec.kind == "domino" and not all(c in ung.get(cf.name, {}) for c in libs)]
    if no_ung:
        raise LibraryError(f"{UNG}: no UNG of {', '.join(no_ung)} at {' and '.join(libs)} (run `make compare`)")
    for cf in cells:
        if not a.no_verilog:
            update_verilog(cf, libs["typ"])
        _write(Path(a.docs) / f"{cf.name}.md", datasheet(cf, libs, ung))
        if a.pictures:
            render_layout(GDS, cf.name, PICTURES / f"{cf.name}.png")
    print(f"views: {len(cells)} datasheets in {a.docs}" + (", pictures in build/datasheets" if a.pictures else ""))
    return 0


if __name__ == "__main__":
    sys.exit(run_cli(main))

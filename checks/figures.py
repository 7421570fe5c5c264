"""The figures of the brief that the test suite measures from the built views, each held against
UNMET.md (checks/unmet.py) by tests/test_unmet.py.

Every family returns a list of checks.unmet.Figure. The inputs are the library's own views: the
engine's GDS and LEF (`make cells`), the committed Liberty (char/lib), cells/library.list and the
kit's LEF. LEF and GDS are read with KLayout; the Liberty with char.libparse (the liberty-parser
package).
"""
from __future__ import annotations

import json
import re
import subprocess
from pathlib import Path

import klayout.db as kdb

from char import libparse
from checks import kit
from checks.unmet import Figure

REPO = Path(__file__).resolve().parents[1]
GDS = REPO / "build" / "gds" / "csr_cells.gds"
LEF = REPO / "build" / "gds" / "csr_cells.lef"
LIB_DIR = REPO / "char" / "lib"
LIST = REPO / "cells" / "library.list"
SITE = 480          # nm, CoreSite
FORMS = ("fl", "ft", "ck", "hs")
WIDTHS = (4, 8, 16)
# Footless OR widths the brief asks for (sites).
OR_FL_SITES = {4: 8, 8: 12, 16: 20}
# The other forms: no wider than their layouts on Metal1 and Metal2 (main c0f5a0a), as the brief asks
# ("no more than the extra devices need", today's site counts stated beside).
OR_FORM_SITES = {"ft": {4: 12, 8: 17, 16: 25}, "ck": {4: 17, 8: 18, 16: 33}, "hs": {4: 16, 8: 21, 16: 30}}
OR_FORM_NAMES = {"ft": "footed", "ck": "conditional-keeper", "hs": "high-speed"}
# A drive-2 cell with no kit cell of its function and drive: at most this times its drive-1 width.
DRIVE2_RATIO = 1.8
# The kit's drawing layers of the metal a cell may carry (layer, datatype).
METAL = {"Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0)}
BOUNDARY = (189, 4)  # prBoundary


def library_cells(path: Path = LIST) -> list:
    from char.library import library_list
    return library_list(path)


def read_lef(path: Path) -> kdb.Layout:
    """A LEF read by KLayout's LEF/DEF reader: one cell per MACRO, layers `<layer>.PIN`,
    `<layer>.OBS` and OUTLINE (the macro's SIZE)."""
    ly = kdb.Layout()
    ly.read(str(path), kdb.LoadLayoutOptions())
    return ly


def _layer(ly: kdb.Layout, name: str):
    return next((i for i in ly.layer_indexes() if ly.get_info(i).name == name), None)


def _region(ly: kdb.Layout, cell: kdb.Cell, name: str) -> kdb.Region:
    li = _layer(ly, name)
    return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))


def _sites(ly: kdb.Layout, name: str) -> int:
    box = _region(ly, ly.cell(name), "OUTLINE").bbox()
    return round(box.width() * ly.dbu * 1000 / SITE)


def area(lef: Path = LEF) -> list:
    """Width in sites of every library cell that has a kit cell of the same function and drive
    (the same name after the prefix) against that kit cell, of a drive-2 cell without one against
    1.8 times its drive-1 cell (rounded down to whole sites), and the footless domino ORs against
    the brief's site counts."""
    ours = read_lef(lef)
    theirs = read_lef(kit.kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef"))
    out = []
    for name in library_cells():
        kit_name = "sg13g2_" + name.removeprefix("csr_")
        if theirs.cell(kit_name) is not None:
            n, k = _sites(ours, name), _sites(theirs, kit_name)
            out.append(Figure(f"area-{name}", f"width of {name} against {kit_name}", f"<= {k} sites",
                              f"{n} sites", n <= k))
        elif name.endswith("_2") and name[:-1] + "1" in library_cells():
            # A drive-2 cell with no kit counterpart: at most 1.8 times its drive-1 width.
            one = name[:-1] + "1"
            n, limit = _sites(ours, name), int(DRIVE2_RATIO * _sites(ours, one) + 1e-9)
            out.append(Figure(f"area-{name}", f"width of {name} against its drive-1 cell {one} (no kit cell)",
                              f"<= {limit} sites", f"{n} sites", n <= limit))
    for n, limit in OR_FL_SITES.items():
        name = f"csr_dor{n}_fl_1"
        s = _sites(ours, name)
        out.append(Figure(f"area-{name}", f"width of the footless domino OR{n}", f"<= {limit} sites",
                          f"{s} sites", s <= limit))
    for form, limits in OR_FORM_SITES.items():
        for n, limit in limits.items():
            name = f"csr_dor{n}_{form}_1"
            s = _sites(ours, name)
            out.append(Figure(f"area-{name}", f"width of the {OR_FORM_NAMES[form]} domino OR{n} wired on GatPoly, Cont "
                              "and Metal1 (domino floorplan), no more than its Metal1/Metal2 layout of main c0f5a0a",
                              f"<= {limit} sites", f"{s} sites", s <= limit))
    return out


def _cell_layout(gds: Path) -> kdb.Layout:
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly


def cell_statements(name: str) -> list:
    """The statement keywords of a library cell's topology file (cells/<name>.cell)."""
    text = (REPO / "cells" / f"{name}.cell").read_text()
    return [l.split("#")[0].split()[0] for l in text.splitlines() if l.split("#")[0].strip()]


def metal1_cells() -> list:
    """Library cells without the Metal2 option (`metal2 on`): wired on GatPoly, Cont and Metal1."""
    out = []
    for name in library_cells():
        text = (REPO / "cells" / f"{name}.cell").read_text()
        if not any(l.split("#")[0].split() == ["metal2", "on"] for l in text.splitlines()):
            out.append(name)
    return out


def metal2_cells(gds: Path, cells) -> list:
    """The cells of `cells` whose GDS (their hierarchy) holds any Metal2 or Via1 shape; a cell the
    GDS does not hold is a KeyError naming it."""
    ly = _cell_layout(gds)
    bad = []
    for name in cells:
        cell = ly.cell(name)
        if cell is None:
            raise KeyError(f"{gds}: no cell {name}")
        if any(not kdb.Region(cell.begin_shapes_rec(ly.layer(*METAL[m]))).is_empty() for m in ("Metal2", "Via1")):
            bad.append(name)
    return bad


def metal2(gds: Path = GDS) -> list:
    """Library cells wired like the kit's, on GatPoly, Cont and Metal1: no Metal2 or Via1."""
    bad = metal2_cells(gds, library_cells())
    n = len(library_cells())
    return [Figure("cells-metal2", "library cells with Metal2 or Via1 in their GDS (Metal2 is the block's)",
                   "0 of %d" % n, f"{len(bad)} of {n}", not bad)]


def lef_coverage(gds: Path = GDS, lef: Path = LEF) -> list:
    """Every GDS Metal1, Via1 and Metal2 shape of a cell inside its LEF (pin or OBS), read with
    KLayout (the kit's LEF lists its cells' Via1 too)."""
    ly, lv = _cell_layout(gds), read_lef(lef)
    left_out = []
    for name in library_cells():
        cell, macro = ly.cell(name), lv.cell(name)
        for m in ("Metal1", "Via1", "Metal2"):
            drawn = kdb.Region(cell.begin_shapes_rec(ly.layer(*METAL[m])))
            # the LEF is read in its own database unit: compare in nm
            drawn = drawn.transformed(kdb.ICplxTrans(ly.dbu / lv.dbu))
            listed = _region(lv, macro, f"{m}.PIN") + _region(lv, macro, f"{m}.OBS")
            if not (drawn - listed).is_empty():
                left_out.append(name)
                break
    n = len(library_cells())
    return [Figure("lef-metal", "cells with GDS Metal1, Via1 or Metal2 that their LEF does not list (pin or OBS)",
                   f"0 of {n}", f"{len(left_out)} of {n}", not left_out)]


class ToolError(RuntimeError):
    """An outside tool (OpenROAD) failed: names the tool, its input and the log."""


def lef_pins(lef: Path, work: Path) -> dict:
    """The pins and obstructions of every MACRO of `lef` as OpenROAD's odb reads them
    (checks/odb_pins.py)."""
    work = Path(work).resolve()  # openroad runs in `work`
    work.mkdir(parents=True, exist_ok=True)
    out = work / "pins.json"
    tech = kit.kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    r = subprocess.run(["openroad", "-no_splash", "-python", "-exit", str(REPO / "checks" / "odb_pins.py"),
                        str(tech), str(Path(lef).resolve()), str(out)], capture_output=True, text=True, cwd=work)
    (work / "odb_pins.log").write_text(r.stdout + r.stderr)
    if r.returncode or not out.is_file():
        raise ToolError(f"openroad could not read {lef}: see {work / 'odb_pins.log'}")
    return json.loads(out.read_text())


def antenna(lef: Path = LEF, work: Path = REPO / "build" / "figures") -> list:
    """The kit's antenna data on every signal pin: ANTENNAGATEAREA on inputs, ANTENNADIFFAREA on
    outputs (read by OpenROAD's odb)."""
    pins = [p for cell in lef_pins(lef, work).values() for p in cell["pins"].values()
            if p["use"] == "SIGNAL" and p["io"] in ("INPUT", "OUTPUT")]
    missing = sum(p["gate" if p["io"] == "INPUT" else "diff"] is None for p in pins)
    return [Figure("lef-antenna", "signal pins without the kit's antenna data (ANTENNAGATEAREA on "
                   "inputs, ANTENNADIFFAREA on outputs)", f"0 of {len(pins)}", f"{missing} of {len(pins)}",
                   missing == 0)]


SUPPLY_EDGE = {"GROUND": "bottom", "POWER": "top"}  # the rail's cell edge per supply pin USE


def lef_pin_shapes(gds: Path = GDS, lef: Path = LEF, work: Path = REPO / "build" / "figures" / "lef-pins") -> list:
    """The pins and obstructions as OpenROAD's odb reads them: each Metal1 rail of the GDS, with
    the Metal1 joined to it, inside the supply pin of its edge (USE GROUND at the bottom, USE POWER
    at the top), as the kit's LEF lists them; no rectangle listed twice on one layer of a pin or
    of the OBS."""
    ly, macros = _cell_layout(gds), lef_pins(lef, work)
    outside, repeated = [], []
    for name in library_cells():
        cell, macro = ly.cell(name), macros[name]
        metal = kdb.Region(cell.begin_shapes_rec(ly.layer(*METAL["Metal1"]))).merged()
        metal = metal.transformed(kdb.ICplxTrans(ly.dbu * 1000))  # nm, as odb_pins gives
        box = kdb.Region(cell.begin_shapes_rec(ly.layer(*BOUNDARY))).bbox().transformed(kdb.ICplxTrans(ly.dbu * 1000))
        edges = {"bottom": kdb.Box(box.left, box.bottom - 1, box.right, box.bottom + 1),
                 "top": kdb.Box(box.left, box.top - 1, box.right, box.top + 1)}
        for use, edge in SUPPLY_EDGE.items():
            pin = kdb.Region([kdb.Box(*r) for p in macro["pins"].values() if p["use"] == use
                              for r in p["rects"].get("Metal1", [])])
            if not (metal.interacting(kdb.Region(edges[edge])) - pin).is_empty():
                outside.append(name)
                break
        layers = [p["rects"] for p in macro["pins"].values()] + [macro["obs"]]
        if any(len({tuple(r) for r in rs}) < len(rs) for by_layer in layers for rs in by_layer.values()):
            repeated.append(name)
    n = len(library_cells())
    return [Figure("lef-rails", "cells whose Metal1 rails (with the Metal1 joined to them) lie outside "
                   "their LEF's supply pins (USE GROUND bottom, USE POWER top)", f"0 of {n}",
                   f"{len(outside)} of {n}", not outside),
            Figure("lef-repeats", "cells whose LEF lists a rectangle twice on one layer of a pin or of "
                   "the OBS", f"0 of {n}", f"{len(repeated)} of {n}", not repeated)]


def sensitizing_vectors(function: str, pin: str, inputs: list) -> int:
    """How many assignments of the other inputs make the output follow `pin`: the function's truth
    table as one integer (bit k = the output for the input assignment k), Liberty's operators as
    bitwise ones (! ~, & * &, | + |, ^ ^; the same precedence order)."""
    size = 1 << len(inputs)
    full = (1 << size) - 1
    var = {}
    for i, name in enumerate(inputs):
        half = 1 << i
        m, width = ((1 << half) - 1) << half, 2 * half
        while width < size:
            m |= m << width
            width *= 2
        var[name] = m
    expr = re.sub(r"[A-Za-z_]\w*", lambda g: f"v[{g.group(0)!r}]", function)
    expr = expr.replace("!", "~").replace("*", "&").replace("+", "|")
    table = eval(expr, {"__builtins__": {}}, {"v": var}) & full
    shift = 1 << inputs.index(pin)
    return ((table ^ (table >> shift)) & ~var[pin] & full).bit_count()


def liberty(lib_dir: Path = LIB_DIR) -> list:
    """What the Liberty states beyond its tables: state-dependent arcs for pins with several
    sensitizing side vectors, internal power on the domino CLK pin, the hs late-input window."""
    multi, with_when, clk, clk_power, hs_pins, hs_window = 0, 0, 0, 0, 0, 0
    for corner in ("typ", "slow", "fast"):
        lib = libparse.read(Path(lib_dir) / f"cellstickrouter_{corner}.lib")
        for cell in lib.sub("cell"):
            pins = {p.args[0]: p for p in cell.sub("pin")}
            inputs = [n for n, p in pins.items() if p.attrs.get("direction") == "input"]
            for out_pin in (p for p in pins.values() if p.attrs.get("direction") == "output"):
                fn = out_pin.attrs["function"]
                for pin in inputs:
                    if pin == "CLK" or sensitizing_vectors(fn, pin, inputs) < 2:
                        continue
                    multi += 1
                    # one timing and one internal_power group per vector, and the default ones
                    n = sensitizing_vectors(fn, pin, inputs)
                    with_when += all(
                        sum("when" in g.attrs for g in mine) == n and sum("when" not in g.attrs for g in mine) == 1
                        for mine in ([g for g in out_pin.sub(kind) if g.attrs.get("related_pin") == pin]
                                     for kind in ("timing", "internal_power")))
            if "CLK" in pins:
                clk += 1
                clk_power += any(g.sub("rise_power") and g.sub("fall_power")
                                 for g in pins["CLK"].sub("internal_power"))
            if re.fullmatch(r"csr_dor\d+_hs_\d+", cell.args[0]):
                for pin in (p for p in inputs if p != "CLK"):
                    hs_pins += 1
                    # the window is the rise_constraint of the set-up group (-W, see char/domino.py)
                    hs_window += any(t.attrs.get("related_pin") == "CLK"
                                     and t.attrs.get("timing_type") == "setup_rising"
                                     and t.sub("rise_constraint")
                                     for t in pins[pin].sub("timing"))
    return [
        Figure("lib-side-vectors", "Liberty: pins with several sensitizing side vectors have one arc per "
               "vector (`when`) and the worst in the default arc (3 corners)",
               f"{multi} of {multi}", f"{with_when} of {multi}", with_when == multi),
        Figure("lib-clk-power", "Liberty: internal power on the domino CLK pin (3 corners)",
               f"{clk} of {clk}", f"{clk_power} of {clk}", clk_power == clk),
        Figure("lib-hs-window", "Liberty: the hs late-input window as a constraint from CLK on every "
               "hs data pin (3 corners)", f"{hs_pins} of {hs_pins}", f"{hs_window} of {hs_pins}",
               hs_window == hs_pins),
    ]


def built(makefile: Path = REPO / "Makefile") -> list:
    """Items of the brief that are cells or make targets: built or not."""
    cells = set(library_cells())
    targets = set(re.findall(r"^([\w-]+):", Path(makefile).read_text(), re.M))
    out = []
    for form, what in (("hscd", "high-speed clock-delay (HSCD) domino"), ("sp", "split domino")):
        names = [f"csr_dor{n}_{form}_1" for n in WIDTHS]
        have = [c for c in names if c in cells]
        out.append(Figure(f"build-{form}", f"{what} ORs at 4, 8 and 16 inputs ({', '.join(names)})",
                          "3 of 3 built", f"{len(have)} of 3 built", len(have) == 3))
    names = [f"csr_dor32_{f}_1" for f in FORMS]
    have = [c for c in names if c in cells]
    out.append(Figure("build-or32", "32-input domino ORs with their sizing (fl, ft, ck, hs)",
                      "4 of 4 built", f"{len(have)} of 4 built", len(have) == 4))
    for target, what in (("char-corners", "a make target that characterizes every corner of the kit's "
                          "models (mos_tt/ss/ff/sf/fs at their voltages and temperatures)"),
                         ("route-check", "make route-check: every cell routed by OpenROAD among kit cells")):
        out.append(Figure(f"build-{target}", what, "built", "built" if target in targets else "not built",
                          target in targets))
    return out


COMPARE = REPO / "reports" / "compare.md"
SPEED = {8: ("kit_or8", 2.6, "2 x sg13g2_nor4_1 into sg13g2_nand2_1"),
         16: ("kit_or16", 2.8, "4 x sg13g2_nor4_1 into sg13g2_nand4_1")}


def compare_typ(report: Path = COMPARE) -> dict:
    """{cell: worst input-to-Z ps} of the typ table of reports/compare.md (`make compare`)."""
    text = Path(report).read_text()
    m = re.search(r"^## typ .*?\n\n(\|.*?)(?:\n\n|\Z)", text, re.S | re.M)
    if not m:
        raise ValueError(f"{report}: no typ table")
    lines = m.group(1).splitlines()
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    if "worst input-to-Z ps" not in head:
        raise ValueError(f"{report}: typ table without a 'worst input-to-Z ps' column")
    col = head.index("worst input-to-Z ps")
    out = {}
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        v = re.match(r"([\d.]+) ", cells[col] + " ") if len(cells) == len(head) else None
        if not v:
            raise ValueError(f"{report}: typ row not understood: {line!r}")
        out[cells[0]] = float(v.group(1))
    return out


def speed(report: Path = COMPARE) -> list:
    """UNMET.md's or8-speed and or16-speed: the footless domino OR's worst input-to-Z against the
    kit OR of its width, typ, as reports/compare.md gives them (a ratio, kit / ours)."""
    worst = compare_typ(report)
    out = []
    for n, (kit_name, target, kit_text) in SPEED.items():
        ours = f"csr_dor{n}_fl_1"
        missing = [c for c in (ours, kit_name) if c not in worst]
        if missing:
            raise ValueError(f"{report}: no typ row for {', '.join(missing)}")
        ratio = worst[kit_name] / worst[ours]
        out.append(Figure(f"or{n}-speed", f"domino OR{n} worst input-to-Z against the kit OR{n} ({kit_text}), typ, "
                          "same extraction and bench", f">= {target}x faster",
                          f"{ratio:.2f}x ({ours} {worst[ours]:.1f} ps, kit {worst[kit_name]:.1f} ps)",
                          ratio >= target))
    return out


SHUTTLE = REPO / "reports" / "shuttle.md"


def shuttle(report: Path = SHUTTLE) -> list:
    """UNMET.md's shuttle-drc: the filled block's full kit DRC (density on), as `make shuttle-check`
    wrote it into reports/shuttle.md. The check stays non-fatal (a shuttle's chip-level fill
    decides the density rules); its failure stands in the list with the rules that fail."""
    text = Path(report).read_text()
    m = re.search(r"^\| full DRC \| (.+?) \|$", text, re.M)
    if not m:
        raise ValueError(f"{report}: no 'full DRC' row")
    verdict = m.group(1).replace("**", "")
    if not re.match(r"(PASS|FAIL: \d+ markers? \(.+\))$", verdict):
        raise ValueError(f"{report}: full DRC row not understood: {verdict!r}")
    return [Figure("shuttle-drc", "the routed block filled (the kit's filler.py) through the kit's full DRC with "
                   "density (`make shuttle-check`, reports/shuttle.md)", "PASS", verdict, verdict == "PASS")]


GEN_TARGET = 3.0


def gen_time(csr: Path = REPO / "build" / "engine" / "engine" / "csr", work: Path = REPO / "build" / "figures") -> list:
    """UNMET.md's gen-time: the whole library from its topology files to GDS and LEF on one core
    (the first CPU this process may use), wall time of one run of the engine."""
    import os
    import time
    if not Path(csr).is_file():
        raise FileNotFoundError(f"{csr}: the engine is not built (make engine)")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    cpu = min(os.sched_getaffinity(0))
    cmd = ["taskset", "-c", str(cpu), str(csr), "cells", "--out", str(work / "gen-time.gds"),
           "--lef", str(work / "gen-time.lef")] + [str(REPO / "cells" / f"{c}.cell") for c in library_cells()]
    t0 = time.monotonic()
    subprocess.run(cmd, check=True, capture_output=True)
    took = time.monotonic() - t0
    n = len(library_cells())
    return [Figure("gen-time", f"the whole library ({n} cells) from its topology files to GDS and LEF on one core",
                   f"<= {GEN_TARGET:g} s", f"over {GEN_TARGET:g} s", took <= GEN_TARGET)]


FAMILIES = {"area": area, "metal2": metal2, "lef": lef_coverage, "antenna": antenna,
            "lef-pins": lef_pin_shapes, "liberty": liberty, "built": built, "speed": speed,
            "gen-time": gen_time, "shuttle": shuttle}

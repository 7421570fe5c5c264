"""Pins kept inside the cell edges: a Via1 land on a pin never comes within a Metal1 space of the
neighbour cell's Metal1, whatever the orientation (N, FS, FN, S) and the neighbour.

Read from the LEF as OpenROAD's odb reads it (checks/odb_pins.py), the margins from the project's
rule table (tech/sg13g2/rules.tsv, the same file the engine reads):

- every Metal1 rectangle of a cell (signal pins, supply pins but their rails, obstructions) keeps
  half a Metal1 space (M1.b / 2) from the left and right edges, so that two abutted cells keep a
  whole space between their Metal1; the kit's cells keep 0.105 um at the least;
- every Metal1 rectangle of a signal pin keeps `pin_keep` from those edges: half a Metal1 space plus
  half a Via1 cut (V1.a / 2) plus the Via1's Metal1 end cap (V1.c1, the larger enclosure). The
  flow's router (DRT, no via-in-pin on this platform) may centre a Via1 on any point of a pin, its
  Metal1 land (0.29 x 0.21, 0.21 x 0.29 or 0.29 x 0.29 um: the platform's Via1 definitions) then
  reaching half the land past the pin; DRT checks that land against the cell's own shapes, not
  against a neighbour it cannot see when it chooses its access points.

Mirroring a cell (FN, S) swaps its left and right edges and flipping it (FS) keeps them, so a
cell that keeps both margins on both side edges keeps them in every orientation. The top and
bottom edges run inside the supply rails, which both rows share: a land near them meets the cell's
own rail, which DRT checks. `python -m checks.pin_edge [--lef F.lef] [cells...]` prints what is too
close and exits 1 then.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "pcells"))

from checks import figures  # noqa: E402
from csr_pcells.rules import read_rules  # noqa: E402

RAIL_USES = ("POWER", "GROUND")


@dataclass(frozen=True)
class Margins:
    metal: int    # nm from a side edge: any Metal1 of the cell (M1.b / 2)
    pin: int      # nm from a side edge: a signal pin's Metal1 (M1.b / 2 + V1.a / 2 + V1.c1)


def margins(rules: dict = None) -> Margins:
    r = read_rules() if rules is None else rules
    half = r["m1.space"].value // 2
    land = r["v1.size"].value // 2 + max(r["v1.m1_enc"].value, r["v1.m1_endcap"].value)
    return Margins(half, half + land)


@dataclass(frozen=True)
class Near:
    cell: str
    what: str       # pin name, or "OBS"
    rect: tuple     # nm
    gap: int        # nm to the nearer side edge
    need: int       # nm

    def __str__(self) -> str:
        r = " ".join(f"{v / 1000:g}" for v in self.rect)
        return f"{self.cell}/{self.what}: Metal1 {r} is {self.gap / 1000:g} um from a side edge, " \
               f"needs {self.need / 1000:g} um"


def check_macros(macros: dict, cells: list, m: Margins) -> list:
    """[Near] over the named cells of `macros` (figures.lef_pins' form, with "size"); a cell that
    is missing, has no size, or a signal pin without Metal1 is an error naming it."""
    out = []
    for name in cells:
        if name not in macros:
            raise KeyError(f"{name}: no MACRO of that name in the LEF")
        macro = macros[name]
        width = (macro.get("size") or [0, 0])[0]
        if width <= 0:
            raise ValueError(f"{name}: the LEF gives the macro no SIZE")
        shapes = []
        for pin, p in sorted(macro["pins"].items()):
            rects = p["rects"].get("Metal1", [])
            if p["use"] == "SIGNAL":
                if not rects:
                    raise ValueError(f"{name}/{pin}: a signal pin without Metal1 in the LEF")
                shapes += [(pin, r, m.pin) for r in rects]
            elif p["use"] in RAIL_USES:
                # the rail runs the whole width (the neighbour's rail of the same net); the supply's
                # other Metal1 keeps the half space like any other
                shapes += [(pin, r, m.metal) for r in rects if not (r[0] <= 0 and r[2] >= width)]
        shapes += [("OBS", r, m.metal) for r in macro["obs"].get("Metal1", [])]
        for what, r, need in shapes:
            gap = min(r[0], width - r[2])
            if gap < need:
                out.append(Near(name, what, tuple(r), gap, need))
    return out


def check(lef: Path, cells: list = None, work: Path = REPO / "build" / "pin-edge", rules: dict = None) -> list:
    """[Near] for the cells of `lef` (cells/library.list when None)."""
    if not Path(lef).is_file():
        raise FileNotFoundError(f"{lef}: no such LEF (`make cells` writes build/gds/csr_cells.lef)")
    macros = figures.lef_pins(Path(lef), Path(work))
    return check_macros(macros, cells if cells is not None else figures.library_cells(), margins(rules))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--lef", type=Path, default=figures.LEF)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    m = margins()
    try:
        near = check(a.lef, a.cells or None)
    except (KeyError, ValueError, FileNotFoundError, figures.ToolError) as e:
        print(f"pin-edge: error: {e}", file=sys.stderr)
        return 2
    for n in near:
        print(n)
    print(f"pin-edge: {len(near)} Metal1 rectangle(s) too close to a side edge (pins {m.pin / 1000:g} um, "
          f"any Metal1 {m.metal / 1000:g} um)")
    return 1 if near else 0


if __name__ == "__main__":
    sys.exit(main())

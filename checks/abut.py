"""Abutment arrays: our cells between kit cells, in rows that share rails (odd rows mirrored),
written as one GDS for a single DRC run."""
from pathlib import Path

import klayout.db as kdb

from . import kit

ROW_HEIGHT = 3780
KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1")


def _copy_cell(target: kdb.Layout, source: kdb.Layout, name: str) -> kdb.Cell:
    src = source.cell(name)
    if src is None:
        raise KeyError(f"cell {name} not in the source layout")
    dst = target.create_cell(name)
    dst.copy_tree(src)
    return dst


def _width(cell: kdb.Cell, layout: kdb.Layout) -> int:
    """Width of a cell's prBoundary (189/4)."""
    li = layout.find_layer(189, 4)
    box = cell.bbox_per_layer(li) if li is not None else cell.bbox()
    return box.width()


def build_array(our_gds: Path, cells: list, out_gds: Path, top: str = "ABUT") -> list:
    """Each of `cells` in a row flanked by kit cells: [kit, ours, kit, ours, ...]; every row of
    the array is mirrored in turn, so each cell meets the kit across both rails and both sides.
    Returns the rows as lists of cell names."""
    ours = kdb.Layout()
    ours.read(str(our_gds))
    kit_layout = kdb.Layout()
    kit_layout.read(str(kit.stdcell_gds()))
    out = kdb.Layout()
    out.dbu = 0.001
    made = {}

    def get(name):
        if name not in made:
            made[name] = _copy_cell(out, kit_layout if name.startswith("sg13g2_") else ours, name)
        return made[name]

    topc = out.create_cell(top)
    rows = []
    for r, name in enumerate(cells * 2):  # each cell once in a plain row and once mirrored
        left, right = KIT_NEIGHBOURS[r % 3], KIT_NEIGHBOURS[(r + 1) % 3]
        row = [left, name, right, name, KIT_NEIGHBOURS[(r + 2) % 3]]
        x = 0
        mirrored = r % 2 == 1
        y = (r + 1) * ROW_HEIGHT if mirrored else r * ROW_HEIGHT
        for n in row:
            c = get(n)
            trans = kdb.Trans(kdb.Trans.M0, x, y) if mirrored else kdb.Trans(x, y)
            topc.insert(kdb.CellInstArray(c.cell_index(), trans))
            x += _width(c, out)
        rows.append(row)
    out.write(str(out_gds))
    return rows

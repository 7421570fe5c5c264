"""Checks on the generated views of a cell library: LEF pins against the GDS pin shapes, and a
layout-copy check against the kit (XOR of Activ, GatPoly and Metal1)."""
import re
from pathlib import Path

import klayout.db as kdb

from . import kit

PIN_LAYER = (8, 2)
XOR_LAYERS = ((1, 0), (5, 0), (8, 0))  # Activ, GatPoly, Metal1


PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2)}  # LEF port layer -> GDS pin layer


def lef_pins(lef: Path, layer: str = "Metal1") -> dict:
    """{macro: {pin: [DBox in um]}}: the port rectangles of one layer in a LEF file."""
    out, macro, pin, cur = {}, None, None, None
    for line in Path(lef).read_text().splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "MACRO":
            macro = w[1]
            out[macro] = {}
        elif w[0] == "PIN" and macro:
            pin, cur = w[1], None
            out[macro][pin] = []
        elif w[0] == "LAYER":
            cur = w[1]
        elif w[0] == "END" and len(w) > 1 and w[1] == pin:
            pin = None
        elif w[0] == "RECT" and pin and macro and cur == layer:
            x0, y0, x1, y1 = map(float, w[1:5])
            out[macro][pin].append(kdb.DBox(x0, y0, x1, y1))
    return out


def lef_pins_off_shape(gds: Path, lef: Path) -> list:
    """Every LEF pin rectangle must lie on the cell's pin shapes of its layer in the GDS (Metal1
    8/2, Metal2 10/2). Returns 'cell/pin: rect' strings for those that do not."""
    layout = kdb.Layout()
    layout.read(str(gds))
    bad = []
    for layer, gds_layer in PIN_LAYERS.items():
        li = layout.find_layer(*gds_layer)
        for macro, pins in lef_pins(lef, layer).items():
            cell = layout.cell(macro)
            if cell is None:
                if layer == "Metal1":
                    bad.append(f"{macro}: in the LEF but not in the GDS")
                continue
            shapes = kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
            for pin, rects in pins.items():
                for r in rects:
                    box = kdb.Region(kdb.Box(r.to_itype(layout.dbu)))
                    if not (box - shapes).is_empty():
                        bad.append(f"{macro}/{pin}: {layer} {r}")
    return bad


def _layers_region(layout, cell, layer):
    li = layout.find_layer(*layer)
    if li is None:
        return kdb.Region()
    r = kdb.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r


def _origin(layout, cell) -> kdb.Point:
    li = layout.find_layer(189, 4)
    box = cell.bbox_per_layer(li) if li is not None else cell.bbox()
    return box.p1


def identical_kit_cells(gds: Path, cell_name: str) -> list:
    """Kit cells whose Activ, GatPoly and Metal1 equal those of `cell_name` (aligned on the lower
    left of the prBoundary, in the four orientations of a row cell)."""
    ours = kdb.Layout()
    ours.read(str(gds))
    kitl = kdb.Layout()
    kitl.read(str(kit.stdcell_gds()))
    mine = ours.cell(cell_name)
    o = _origin(ours, mine)
    mine_r = [_layers_region(ours, mine, l).moved(-o.x, -o.y) for l in XOR_LAYERS]
    same = []
    for kc in kitl.each_cell():
        if not kc.name.startswith("sg13g2_"):
            continue
        ko = _origin(kitl, kc)
        kb = kc.bbox_per_layer(kitl.find_layer(189, 4)) if kitl.find_layer(189, 4) is not None else kc.bbox()
        w, h = kb.width(), kb.height()
        for t in (kdb.Trans(), kdb.Trans(kdb.Trans.M0, 0, h), kdb.Trans(kdb.Trans.M90, w, 0), kdb.Trans(kdb.Trans.R180, w, h)):
            ok = True
            for l, m in zip(XOR_LAYERS, mine_r):
                k = _layers_region(kitl, kc, l).moved(-ko.x, -ko.y).transformed(t)
                if not (k ^ m).is_empty():
                    ok = False
                    break
            if ok:
                same.append(kc.name)
                break
    return same

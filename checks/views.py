"""Checks on the generated views of a cell library: LEF pins against the GDS pin shapes, the LEF's
antenna areas against the layout, and a layout-copy check against the kit (XOR of Activ, GatPoly
and Metal1)."""
import re
from pathlib import Path

import klayout.db as kdb

from . import figures, kit

PIN_LAYER = (8, 2)
XOR_LAYERS = ((1, 0), (5, 0), (8, 0))  # Activ, GatPoly, Metal1


PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2)}  # LEF port layer -> GDS pin layer


PIN_PROP = 1  # the property KLayout's LEF reader puts each port shape's pin name in


def lef_pins(lef: Path, layer: str = "Metal1") -> dict:
    """{macro: {pin: [DBox in um]}}: the port rectangles of one layer, read by KLayout's LEF
    reader (each port shape carries its pin's name). A missing, unreadable or truncated LEF (no END
    LIBRARY at its end), or one that holds no MACRO, is an error naming the file."""
    lef = Path(lef)
    if not lef.is_file():
        raise FileNotFoundError(f"{lef}: no such LEF")
    if lef.read_text(errors="replace").split()[-2:] != ["END", "LIBRARY"]:
        raise ValueError(f"{lef}: truncated (it does not end with END LIBRARY)")
    opt = kdb.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.produce_pin_props = True
    cfg.pin_property_name = PIN_PROP
    opt.lefdef_config = cfg
    ly = kdb.Layout()
    ly.read(str(lef), opt)
    macros = [c for c in ly.each_cell() if c.name != "LIB"]
    if not macros:
        raise ValueError(f"{lef}: no MACRO")
    li = next((i for i in ly.layer_indexes() if ly.get_info(i).name == f"{layer}.PIN"), None)
    out = {}
    for c in macros:
        pins = out.setdefault(c.name, {})
        if li is None:
            continue
        for s in c.shapes(li).each():
            name = s.property(PIN_PROP)
            if name is None:
                raise ValueError(f"{lef}: {c.name}: a {layer} port shape without its pin name")
            pins.setdefault(str(name), []).append(s.dbbox())
    return out


def lef_pins_off_shape(gds: Path, lef: Path) -> list:
    """Every LEF pin rectangle must lie on the cell's pin shapes of its layer in the GDS (Metal1
    8/2, Metal2 10/2), and every top cell of the GDS be a MACRO of the LEF. Returns 'cell/pin:
    rect' (or 'cell: ...') strings for those that do not."""
    layout = kdb.Layout()
    layout.read(str(gds))
    macros = lef_pins(lef)
    bad = [f"{c.name}: in the GDS but not in the LEF" for c in layout.top_cells() if c.name not in macros]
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


# GDS layers of the antenna measure (layer, datatype).
ANT_LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
              "Metal2": (10, 0)}
LABELS = (8, 25)  # Metal1.text


def layout_antenna(ly: kdb.Layout, cell: str) -> dict:
    """{net: (gate area, diffusion area)} in um2 of the labelled nets of one cell of a layout,
    KLayout's connectivity from source/drain Activ and GatPoly through Cont, Metal1 and Via1 to
    Metal2: the GatPoly over Activ of the net's poly, the Activ outside GatPoly of the net (the
    kit's LEF numbers on the kit's GDS)."""
    top = ly.cell(cell)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    lay = {n: l2n.make_layer(ly.layer(*ld), n) for n, ld in ANT_LAYERS.items()}
    sd = lay["Activ"] - lay["GatPoly"]
    l2n.register(sd, "sd")
    chain = [sd, lay["Cont"], lay["Metal1"], lay["Via1"], lay["Metal2"]]
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a, b)
    l2n.connect(lay["GatPoly"], lay["Cont"])
    for layer in chain + [lay["GatPoly"]]:
        l2n.connect(layer)
    l2n.connect(lay["Metal1"], l2n.make_text_layer(ly.layer(*LABELS), "labels"))
    l2n.extract_netlist()
    flat = {n: kdb.Region(top.begin_shapes_rec(ly.layer(*ANT_LAYERS[n]))) for n in ("Activ", "GatPoly")}
    gates = flat["Activ"] & flat["GatPoly"]
    um2 = ly.dbu ** 2
    out = {}
    for net in l2n.netlist().circuit_by_name(cell).each_net():
        if net.name:
            poly = l2n.shapes_of_net(net, lay["GatPoly"], True)
            out[net.name] = ((gates & poly).area() * um2, l2n.shapes_of_net(net, sd, True).area() * um2)
    return out


def antenna_off_layout(gds: Path, lef: Path, work: Path, cells=None) -> list:
    """Every signal pin's ANTENNAGATEAREA and ANTENNADIFFAREA (odb, 0 where absent) equal to the
    layout's (layout_antenna), for the LEF's macros (all, or those named). Returns 'cell/pin: LEF
    (gate, diff), layout (gate, diff)' strings for those that differ."""
    ly = kdb.Layout()
    ly.read(str(gds))
    bad = []
    for cell, macro in figures.lef_pins(lef, work).items():
        if cells is not None and cell not in cells:
            continue
        layout = layout_antenna(ly, cell)
        for name, p in macro["pins"].items():
            if p["use"] != "SIGNAL":
                continue
            ours = (p["gate"] or 0.0, p["diff"] or 0.0)
            theirs = layout.get(name, (0.0, 0.0))
            if any(abs(a - b) > 1e-6 for a, b in zip(ours, theirs)):
                bad.append(f"{cell}/{name}: LEF {ours}, layout {tuple(round(v, 6) for v in theirs)}")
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
    if mine is None:
        raise KeyError(f"{gds}: no cell {cell_name}")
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

"""Damaged copies of generated cells: each function reads a GDS, damages one cell in one
well-defined way and writes the copy. The CI suite runs the sign-off checks on these copies and
asserts that each one fails for the right reason (a check that cannot fail proves nothing)."""
from pathlib import Path

import klayout.db as kdb

from .views import lef_pins

METAL1, CONT, GATPOLY, ACTIV, TEXT = (8, 0), (6, 0), (5, 0), (1, 0), (8, 25)
ROW_HEIGHT = 3780


def _open(gds: Path, cell: str):
    layout = kdb.Layout()
    layout.read(str(gds))
    c = layout.cell(cell)
    if c is None:
        raise ValueError(f"cell '{cell}' is not in {gds}")
    return layout, c


def _layer(layout, spec):
    return layout.layer(*spec)


def narrow_metal1_space(gds: Path, out: Path, cell: str, space: int, step: int = 5) -> int:
    """Widens one Metal1 shape of `cell` towards its neighbour so that their gap becomes
    `space - step` (one grid step under the rule). Picks the closest pair of facing edges whose
    gap is at least the rule. Returns the new gap in nm."""
    layout, c = _open(gds, cell)
    li = _layer(layout, METAL1)
    m1 = kdb.Region(c.shapes(li))
    m1.merge()
    pairs = [p for p in m1.space_check(space + 400, False, kdb.Metrics.Projection).each()
             if p.distance() >= space and p.first.dx() * p.second.dx() + p.first.dy() * p.second.dy() < 0
             and (p.first.dx() == 0 or p.first.dy() == 0)]
    if not pairs:
        raise ValueError(f"{cell}: no Metal1 gap to narrow")
    p = min(pairs, key=lambda q: (q.distance(), q.first.p1.x, q.first.p1.y))
    grow = p.distance() - (space - step)
    e = p.first
    if e.dx() == 0:  # vertical edge: grow in x towards the other edge
        sign = 1 if p.second.p1.x > e.p1.x else -1
        x1 = e.p1.x + sign * grow
        box = kdb.Box(min(e.p1.x, x1), min(e.p1.y, e.p2.y), max(e.p1.x, x1), max(e.p1.y, e.p2.y))
    else:
        sign = 1 if p.second.p1.y > e.p1.y else -1
        y1 = e.p1.y + sign * grow
        box = kdb.Box(min(e.p1.x, e.p2.x), min(e.p1.y, y1), max(e.p1.x, e.p2.x), max(e.p1.y, y1))
    c.shapes(li).insert(box)
    layout.write(str(out))
    return space - step


def narrow_gate(gds: Path, out: Path, cell: str, length: int, step: int = 5) -> int:
    """The first gate of `cell` (GatPoly over Activ, leftmost, then lowest) narrowed from its right
    edge to `length - step` (one grid step under the rule): the GatPoly finger is cut along the
    gate's whole straight run, from the finger's end (or a wider part below) to the next wider
    part above (a contact pad), so that no notch is left at the Activ edge. Returns the new
    length in nm."""
    layout, c = _open(gds, cell)
    poly_li = _layer(layout, GATPOLY)
    poly = kdb.Region(c.shapes(poly_li))
    poly.merge()
    gates = poly & kdb.Region(c.shapes(_layer(layout, ACTIV)))
    if gates.is_empty():
        raise ValueError(f"{cell}: no gate (GatPoly over Activ)")
    g = min((p.bbox() for p in gates.each()), key=lambda b: (b.left, b.bottom))
    cut = g.width() - (length - step)
    if cut <= 0:
        raise ValueError(f"{cell}: gate at x {g.left}..{g.right} is {g.width()} nm, not above {length - step}")
    big = 10 ** 9
    finger = poly.interacting(kdb.Region(g))
    run = (finger & kdb.Region(kdb.Box(g.left, -big, g.right, big))).interacting(kdb.Region(g)).bbox()
    wider = (finger & kdb.Region(kdb.Box(g.right, -big, g.right + 1, big))) + \
        (finger & kdb.Region(kdb.Box(g.left - 1, -big, g.left, big)))
    y0 = max((p.bbox().top for p in wider.each() if p.bbox().top <= g.bottom), default=run.bottom)
    y1 = min((p.bbox().bottom for p in wider.each() if p.bbox().bottom >= g.top), default=run.top)
    c.shapes(poly_li).clear()
    c.shapes(poly_li).insert(poly - kdb.Region(kdb.Box(g.right - cut, y0, g.right, y1)))
    layout.write(str(out))
    return length - step


def remove_poly_contacts(gds: Path, lef: Path, out: Path, cell: str, pin: str) -> int:
    """The poly contacts (Cont over GatPoly) under the LEF shapes of `pin` removed: the gates that
    pin drives lose their connection. Returns how many were removed."""
    layout, c = _open(gds, cell)
    cont, poly = _layer(layout, CONT), _layer(layout, GATPOLY)
    polys = kdb.Region(c.shapes(poly))
    region = kdb.Region()
    for r in lef_pins(lef)[cell][pin]:
        region.insert(kdb.Box(r.to_itype(layout.dbu)))
    removed = 0
    for s in list(c.shapes(cont).each()):
        b = kdb.Region(s.bbox())
        if (b & polys).is_empty() or not (b - region).is_empty():
            continue  # not a poly contact, or not under the pin
        c.shapes(cont).erase(s)
        removed += 1
    layout.write(str(out))
    return removed


def swap_labels(gds: Path, out: Path, cell: str, a: str, b: str) -> None:
    """The Metal1 labels of pins a and b of `cell` swapped."""
    layout, c = _open(gds, cell)
    for s in c.shapes(_layer(layout, TEXT)).each():
        if s.is_text() and s.text_string in (a, b):
            t = s.text
            t.string = b if s.text_string == a else a
            s.text = t
    layout.write(str(out))


def cut_inner_node(gds: Path, out: Path, cell: str) -> int:
    """An inner node (a Metal1 net with no pin label that contacts both diffusion rows) cut in
    two: its diffusion contacts in the PMOS half of the row are removed, so its NMOS and PMOS
    drains are no longer joined. Returns how many contacts were removed."""
    layout, c = _open(gds, cell)
    m1 = kdb.Region(c.shapes(_layer(layout, METAL1)))
    m1.merge()
    conts = kdb.Region(c.shapes(_layer(layout, CONT)))
    diff_conts = conts.interacting(kdb.Region(c.shapes(_layer(layout, ACTIV)))) - \
        conts.interacting(kdb.Region(c.shapes(_layer(layout, GATPOLY))))
    labels = [s.text for s in c.shapes(_layer(layout, TEXT)).each() if s.is_text()]
    rails = kdb.Region([kdb.Box(-10**6, -300, 10**6, 300), kdb.Box(-10**6, ROW_HEIGHT - 300, 10**6, ROW_HEIGHT + 300)])
    mid = ROW_HEIGHT // 2
    for poly in sorted(m1.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        net = kdb.Region(poly)
        if not net.interacting(rails).is_empty() or any(poly.inside(t.position()) for t in labels):
            continue
        under = diff_conts.interacting(net)
        upper = [b for b in under.each() if b.bbox().center().y > mid]
        lower = [b for b in under.each() if b.bbox().center().y < mid]
        if upper and lower:
            li = _layer(layout, CONT)
            doomed = {(b.bbox().left, b.bbox().bottom) for b in upper}
            for s in list(c.shapes(li).each()):
                if (s.bbox().left, s.bbox().bottom) in doomed:
                    c.shapes(li).erase(s)
            layout.write(str(out))
            return len(doomed)
    raise ValueError(f"{cell}: no unlabelled Metal1 node joins both diffusion rows")


# ------------------------------------------------------------------------------------------------
# Damaged CDL: one device's W or L changed, two ports swapped in the .SUBCKT line. The CDL is read
# by KLayout (device_value); the damaged copy is the text edited line by line (the edit must leave
# every other byte as it was).

def _subckt_lines(text: str, cell: str):
    lines = text.splitlines(keepends=True)
    start = next((i for i, l in enumerate(lines) if l.split()[:2] and l.split()[0].upper() == ".SUBCKT"
                  and l.split()[1] == cell), None)
    if start is None:
        raise ValueError(f"no .SUBCKT {cell} in the CDL")
    end = next((i for i in range(start, len(lines)) if lines[i].strip().upper().startswith(".ENDS")), None)
    if end is None:
        raise ValueError(f".SUBCKT {cell}: no .ENDS")
    return lines, start, end


def device_value(text: str, cell: str, device: str, param: str) -> float:
    """W or L (um) of `device` in `cell`'s CDL text, read by KLayout (char.netlist.read_spice)."""
    from char.netlist import read_circuit
    sub = read_circuit(text, cell, ".SUBCKT", f"the CDL of {cell}")
    dev = next((d for d in sub.devices() if d.name == device), None)
    if dev is None:
        raise ValueError(f"{cell}: no device {device}")
    if param.lower() not in dev.params:
        raise ValueError(f"{cell}/{device}: no {param}=")
    return round(dev.params[param.lower()] * 1e6, 12)


def set_device(text: str, cell: str, device: str, param: str, um: float) -> str:
    """The CDL with `param` (W or L) of one device of `cell` set to `um` (written with 12
    significant digits, so a change of a part per million shows)."""
    lines, start, end = _subckt_lines(text, cell)
    for i in range(start + 1, end):
        w = lines[i].split()
        if w and w[0] == device:
            new = []
            hit = False
            for tok in w:
                k, _, v = tok.partition("=")
                if k.upper() == param.upper() and v:
                    tok, hit = f"{k}={um:.12g}U", True
                new.append(tok)
            if not hit:
                raise ValueError(f"{cell}/{device}: no {param}=")
            lines[i] = " ".join(new) + "\n"
            return "".join(lines)
    raise ValueError(f"{cell}: no device {device}")


def swap_ports(text: str, cell: str, a: str, b: str) -> str:
    """The CDL with ports a and b of `cell` swapped in its .SUBCKT line (the body unchanged)."""
    lines, start, _ = _subckt_lines(text, cell)
    w = lines[start].split()
    if a not in w[2:] or b not in w[2:]:
        raise ValueError(f".SUBCKT {cell}: no port {a if a not in w[2:] else b}")
    i, j = w.index(a), w.index(b)
    w[i], w[j] = w[j], w[i]
    lines[start] = " ".join(w) + "\n"
    return "".join(lines)


# ------------------------------------------------------------------------------------------------
# A wrapper in which a cell is used by position: two instances abutted in one row (their rails
# join), the first one's output wired to one input of the second on Metal3 (Via1, Metal2, Via2 at
# each pin's label spot), every other pin labelled in the top. Its netlist instantiates the cell
# with the port order of the .cell file (`pins` and VDD VSS), never the order of the CDL under test.

VIA1, METAL2, VIA2, METAL3, PR_BOUNDARY = (19, 0), (10, 0), (29, 0), (30, 0), (189, 4)


def chain_wrapper(gds: Path, out: Path, cell: str, ports: list, out_pin: str, in_pin: str,
                  top: str = "WRAP") -> str:
    """Writes the wrapper GDS to `out`; returns its .SUBCKT text (ports: the .cell order, VDD and
    VSS last). Net names: 'chain' for I0.out_pin = I1.in_pin, 'I<k>_<pin>' for the others."""
    layout, c = _open(gds, cell)
    boundary = kdb.Region(c.shapes(_layer(layout, PR_BOUNDARY)))
    if boundary.is_empty():
        raise ValueError(f"{cell}: no prBoundary (189/4) to abut by")
    width = boundary.bbox().width()
    t = layout.create_cell(top)
    t.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(0, 0)))
    t.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(width, 0)))
    spots = {}
    for s in c.shapes(_layer(layout, TEXT)).each():
        if s.is_text():
            spots[s.text_string] = s.text.trans.disp
    missing = [p for p in ports if p not in spots]
    if missing:
        raise ValueError(f"{cell}: no pin label for {', '.join(missing)}")
    m2 = kdb.Region(c.shapes(_layer(layout, METAL2)))
    ends = [spots[out_pin], spots[in_pin] + kdb.Vector(width, 0)]
    for k, p in enumerate(ends):
        for spec, half in ((VIA1, 95), (METAL2, 150), (VIA2, 95), (METAL3, 150)):
            box = kdb.Box(p.x - half, p.y - half, p.x + half, p.y + half)
            if spec == METAL2 and not (m2 & kdb.Region(box.moved(-width * k, 0))).is_empty():
                raise ValueError(f"{cell}: the cell's own Metal2 lies under the wrapper's landing on "
                                 f"{(out_pin, in_pin)[k]}")
            t.shapes(_layer(layout, spec)).insert(box)
    a, b = ends
    li3 = _layer(layout, METAL3)
    t.shapes(li3).insert(kdb.Box(min(a.x, b.x) - 150, a.y - 100, max(a.x, b.x) + 150, a.y + 100))
    t.shapes(li3).insert(kdb.Box(b.x - 100, min(a.y, b.y) - 150, b.x + 100, max(a.y, b.y) + 150))
    nets = {}
    lt = _layer(layout, TEXT)
    for k in (0, 1):
        for pin in ports:
            if pin in ("VDD", "VSS"):
                net = pin
            elif (k, pin) in ((0, out_pin), (1, in_pin)):
                net = "chain"
            else:
                net = f"I{k}_{pin}"
            nets[(k, pin)] = net
            t.shapes(lt).insert(kdb.Text(net, kdb.Trans(spots[pin] + kdb.Vector(width * k, 0))))
    layout.write(str(out))
    lines = [f".SUBCKT {top}"]
    for k in (0, 1):
        lines.append(f"XI{k} " + " ".join(nets[(k, p)] for p in ports) + f" {cell}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"

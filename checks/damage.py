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

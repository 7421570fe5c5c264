"""Run inside OpenROAD's Python (`openroad -python -exit checks/odb_pins.py TECH.lef F.lef OUT.json`):
the pins and obstructions of every MACRO of a LEF (read after the technology LEF) as OpenROAD's
odb reads them, one JSON object written to OUT.json:
{macro: {"size": [width, height],
         "pins": {pin: {"io": INPUT|OUTPUT|INOUT, "use": SIGNAL|POWER|..., "gate": area|null,
                        "diff": area|null, "rects": {layer: [[x0, y0, x1, y1], ...]}}},
         "obs": {layer: [[x0, y0, x1, y1], ...]}}}
(ANTENNAGATEAREA / ANTENNADIFFAREA in um2, the largest value when the LEF gives several;
size and rectangles in nm, in the LEF's order, repeats kept)."""
import json
import sys

import odb


def _rects(boxes, nm: float) -> dict:
    out = {}
    for b in boxes:
        out.setdefault(b.getTechLayer().getName(), []).append(
            [round(v * nm) for v in (b.xMin(), b.yMin(), b.xMax(), b.yMax())])
    return out


def pins(tech: str, lef: str) -> dict:
    db = odb.dbDatabase.create()
    odb.read_lef(db, tech)
    lib = odb.read_lef(db, lef)
    nm = 1000 / db.getTech().getDbUnitsPerMicron()
    out = {}
    if lib:
        for m in lib.getMasters():
            cell = out.setdefault(m.getName(), {"size": [round(m.getWidth() * nm), round(m.getHeight() * nm)],
                                                "pins": {}, "obs": _rects(m.getObstructions(), nm)})
            for t in m.getMTerms():
                model = t.getDefaultAntennaModel()
                gate = [a for a, _ in model.getGateArea()] if model else []
                diff = [a for a, _ in t.getDiffArea()]
                cell["pins"][t.getName()] = {"io": t.getIoType(), "use": t.getSigType(),
                                             "gate": max(gate) if gate else None,
                                             "diff": max(diff) if diff else None,
                                             "rects": _rects([b for p in t.getMPins() for b in p.getGeometry()], nm)}
    return out


if __name__ == "__main__":
    with open(sys.argv[3], "w") as f:
        json.dump(pins(sys.argv[1], sys.argv[2]), f, sort_keys=True)

"""Run inside OpenROAD's Python (`openroad -python -exit checks/odb_pins.py TECH.lef F.lef OUT.json`):
the pins of every MACRO of a LEF (read after the technology LEF) as OpenROAD's odb reads them, one JSON object written to OUT.json:
{macro: {pin: {"io": INPUT|OUTPUT|INOUT, "use": SIGNAL|POWER|..., "gate": area|null, "diff": area|null}}}
(ANTENNAGATEAREA / ANTENNADIFFAREA in um2; the largest value when the LEF gives several)."""
import json
import sys

import odb


def pins(tech: str, lef: str) -> dict:
    db = odb.dbDatabase.create()
    odb.read_lef(db, tech)
    lib = odb.read_lef(db, lef)
    out = {}
    if lib:
        for m in lib.getMasters():
            cell = out.setdefault(m.getName(), {})
            for t in m.getMTerms():
                model = t.getDefaultAntennaModel()
                gate = [a for a, _ in model.getGateArea()] if model else []
                diff = [a for a, _ in t.getDiffArea()]
                cell[t.getName()] = {"io": t.getIoType(), "use": t.getSigType(),
                                     "gate": max(gate) if gate else None,
                                     "diff": max(diff) if diff else None}
    return out


if __name__ == "__main__":
    with open(sys.argv[3], "w") as f:
        json.dump(pins(sys.argv[1], sys.argv[2]), f, sort_keys=True)

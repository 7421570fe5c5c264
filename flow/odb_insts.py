"""Run inside OpenROAD's Python: `openroad -python -no_splash -exit flow/odb_insts.py DB.odb PREFIX OUT.json`.
The instances of a flow database whose names start with PREFIX, one JSON object written to OUT.json:
{"dbu": units per um, "insts": {name: {"master", "orient" (N FS FN S ...), "status", "box": [x0, y0, x1, y1]}}}
(box in database units)."""
import json
import sys

from openroad import Design, Tech

ORIENT = {"R0": "N", "MX": "FS", "MY": "FN", "R180": "S", "R90": "W", "MXR90": "FW", "R270": "E", "MYR90": "FE"}


def insts(odb_path: str, prefix: str) -> dict:
    tech = Tech()  # kept alive while the design is read
    design = Design(tech)
    design.readDb(odb_path)
    block = design.getBlock()
    out = {}
    for inst in block.getInsts():
        if inst.getName().startswith(prefix):
            b = inst.getBBox()
            out[inst.getName()] = {"master": inst.getMaster().getName(), "orient": ORIENT[inst.getOrient()],
                                   "status": inst.getPlacementStatus(),
                                   "box": [b.xMin(), b.yMin(), b.xMax(), b.yMax()]}
    return {"dbu": block.getDbUnitsPerMicron(), "insts": out}


if __name__ == "__main__":
    with open(sys.argv[3], "w") as f:
        json.dump(insts(sys.argv[1], sys.argv[2]), f, indent=1, sort_keys=True)

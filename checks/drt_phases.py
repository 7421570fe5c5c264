"""Run inside OpenROAD's Python (checks/drt_access.phase_access writes the inputs):

    openroad -python -no_splash -exit checks/drt_phases.py IN.json OUT.json

IN.json: {"lefs": [tech, kit cells, (ours)], "def": a DEF with the macro alone in an N row,
"tracks": the platform's make_tracks.tcl, "phases": [p...]}. The instance is moved to x = p * 0.48 um
(its left edge p * 0.06 um past a Metal2 track, 0.42 um pitch) for each phase p in turn, every signal
pin on a net of its own, and DRT's `pin_access` runs on one thread, Metal2-Metal5 (the flow's
routing layers) each time. OUT.json: {"phases": {p: {"cpu": s, "aps": {pin: n}}}, "failed": msg}:
the CPU seconds of the call (this process's user + system time) and the valid access points DRT
kept per pin (every one it stored, not only the preferred one)."""
import json
import resource
import sys
from collections import Counter

import odb
from openroad import Design, Tech

SITE = 480


def cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime


def main(inp: str, out: str) -> None:
    spec = json.loads(open(inp).read())
    tech = Tech()
    for lef in spec["lefs"]:
        tech.readLef(lef)
    design = Design(tech)
    design.readDef(spec["def"])
    block = design.getBlock()
    inst = list(block.getInsts())[0]
    pins = [it for it in inst.getITerms() if it.getMTerm().getSigType() == "SIGNAL"]
    for n, it in enumerate(pins):
        it.connect(odb.dbNet_create(block, f"n{n}"))
    design.evalTclString("set_thread_count 1")
    design.evalTclString(f"source {spec['tracks']}")
    design.evalTclString("set_routing_layers -signal Metal2-Metal5")
    result = {"phases": {}, "failed": ""}
    for p in spec["phases"]:
        inst.setLocation(p * SITE, 0)
        t0 = cpu()
        try:
            design.evalTclString("pin_access -verbose 0")
        except Exception as e:  # DRT-0073 and the like: the message names the pin
            result["failed"] = f"phase {p}: {e}"
            break
        used = cpu() - t0
        aps = Counter({it.getMTerm().getName(): 0 for it in pins})
        aps.update(ap.getMPin().getMTerm().getName() for ap in block.getAccessPoints())
        result["phases"][str(p)] = {"cpu": round(used, 3), "aps": dict(sorted(aps.items()))}
    with open(out, "w") as f:
        json.dump(result, f, indent=1, sort_keys=True)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

"""Pin access from the OpenROAD flow's Metal2 tracks, read from a LEF.

ORFS (platforms/ihp-sg13g2/make_tracks.tcl) puts vertical Metal2 tracks at x = k * 0.42 (offset 0)
and OpenROAD starts every row at a multiple of the 0.48 site, so a cell at x = m * 0.48 sees its
Metal2 tracks at local x = phase + k * 0.42 with phase = (-m * 0.48) mod 0.42, one of
0, 0.06, ..., 0.36 (seven phases; a mirrored cell sees the same set).

A landing on a track x is a Via1 at (x, y) for some y on the 5 nm grid whose Metal1 land (0.29 x
0.21 or 0.21 x 0.29: V1.c 0.01 on two sides, V1.c1 0.05 on the others, the kit's Via1_XX/Via1_YX)
lies inside the union of the pin's rectangles, and whose Metal2 land (0.20 x 0.29, Via1_XY) keeps
the Metal2 space from every Metal2 shape of the cell (LEF OBS). A pin passes when every phase
offers landings on at least `need` distinct tracks.
"""
import math
from pathlib import Path

GRID = 5


def _nm(v: str) -> int:
    return int(round(float(v) * 1000))


def read_lef(lef: Path) -> dict:
    """{macro: {"width": nm, "pins": {pin: (use, [Metal1 (x0, y0, x1, y1)])}, "pin_m2": {pin: [Metal2
    boxes]}, "m1": [OBS Metal1], "m2": [OBS Metal2]}} in nm."""
    out, macro, pin, layer, in_obs = {}, None, None, None, False
    for line in Path(lef).read_text().splitlines():
        w = line.replace(";", " ").split()
        if not w:
            continue
        if w[0] == "MACRO":
            macro = out.setdefault(w[1], {"width": 0, "pins": {}, "m2": [], "m1": [], "pin_m2": {}})
        elif macro is None:
            continue
        elif w[0] == "SIZE":
            macro["width"] = _nm(w[1])
        elif w[0] == "PIN":
            pin = w[1]
            macro["pins"][pin] = ["SIGNAL", []]
        elif w[0] == "USE" and pin:
            macro["pins"][pin][0] = w[1]
        elif w[0] == "OBS":
            in_obs, pin = True, None
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] == "RECT":
            box = tuple(_nm(v) for v in w[1:5])
            if pin and layer == "Metal1":
                macro["pins"][pin][1].append(box)
            elif pin and layer == "Metal2":
                macro["pin_m2"].setdefault(pin, []).append(box)
            elif in_obs and layer == "Metal2":
                macro["m2"].append(box)
            elif in_obs and layer == "Metal1":
                macro["m1"].append(box)
        elif w[0] == "END" and len(w) > 1:
            if w[1] == pin:
                pin = None
            elif w[1] in out:
                macro, in_obs = None, False
    return out


class Rules:
    def __init__(self, rules: dict):
        v = {k: r.value for k, r in rules.items()}
        half = v["v1.size"] // 2
        self.m1_lands = [(half + v["v1.m1_endcap"], half + v["v1.m1_enc"]),   # 0.29 x 0.21
                         (half + v["v1.m1_enc"], half + v["v1.m1_endcap"])]   # 0.21 x 0.29
        self.m2_land = (half + v["m2.v1_enc"], half + v["m2.v1_endcap"])      # 0.20 x 0.29
        self.m2_space = v["m2.space"]
        self.pitch = v["flow.m2_pitch"]
        self.site = v["row.site"]
        from checks.pin_edge import margins
        self.edge_keep = margins(rules).pin   # the LEF's pin starts this far inside the side edges

    def phases(self) -> list:
        """Local x of the first Metal2 track for every cell position m * site (sorted)."""
        return sorted({(-m * self.site) % self.pitch for m in range(self.pitch)})


def _intervals_covered(boxes, x0, x1):
    """y intervals where the strip x0..x1 is entirely inside the union of boxes."""
    xs = sorted({x0, x1} | {b[0] for b in boxes if x0 < b[0] < x1} | {b[2] for b in boxes if x0 < b[2] < x1})
    result = None
    for a, b in zip(xs, xs[1:]):
        ivs = sorted((bx[1], bx[3]) for bx in boxes if bx[0] <= a and bx[2] >= b)
        merged = []
        for lo, hi in ivs:
            if merged and lo <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], hi)
            else:
                merged.append([lo, hi])
        result = merged if result is None else _intersect(result, merged)
        if not result:
            return []
    return result or []


def _intersect(a, b):
    out, i, j = [], 0, 0
    while i < len(a) and j < len(b):
        lo, hi = max(a[i][0], b[j][0]), min(a[i][1], b[j][1])
        if lo < hi:
            out.append([lo, hi])
        if a[i][1] < b[j][1]:
            i += 1
        else:
            j += 1
    return out


def landing_at(x: int, pin_boxes, m2_boxes, r: Rules):
    """The Metal1 land (x0, y0, x1, y1) of a legal Via1 centred on x, or None (see the module text)."""
    mx, my = r.m2_land
    # Via centres (y) that bring the Metal2 land too close to a Metal2 shape: open intervals.
    forbidden = []
    for b in m2_boxes:
        dx = max(b[0] - (x + mx), (x - mx) - b[2], 0)
        if dx >= r.m2_space:
            continue
        dy = math.sqrt(r.m2_space ** 2 - dx ** 2) if dx > 0 else r.m2_space
        forbidden.append((b[1] - dy - my, b[3] + dy + my))
    for hx, hy in r.m1_lands:
        for lo, hi in _intervals_covered(pin_boxes, x - hx, x + hx):
            ylo, yhi = lo + hy, hi - hy  # centres whose land stays inside
            y = math.ceil(ylo / GRID) * GRID
            while y <= yhi:
                blocker = next((f for f in forbidden if f[0] < y < f[1]), None)
                if blocker is None:
                    return (x - hx, y - hy, x + hx, y + hy)
                y = math.ceil(blocker[1] / GRID) * GRID  # the interval is open: its end is allowed
    return None


def landing_ok(x: int, pin_boxes, m2_boxes, r: Rules) -> bool:
    return landing_at(x, pin_boxes, m2_boxes, r) is not None


def pin_metal(macro: dict, pin: str, keep: int) -> list:
    """The pin's Metal1 rectangles and the OBS Metal1 rectangles reaching within `keep` of a side
    edge joined to them (touching or overlapping, through each other): the generator lists a pin's
    Metal1 near the side edges as OBS (checks/pin_edge.py), one piece of metal with the pin in the
    layout, on which a Via1 land may lie."""
    own = list(macro["pins"][pin][1])
    rest = [b for b in macro["m1"] if b[0] < keep or b[2] > macro["width"] - keep]
    grown = True
    while grown:
        grown = False
        for b in list(rest):
            if any(b[0] <= o[2] and o[0] <= b[2] and b[1] <= o[3] and o[1] <= b[3] for o in own):
                own.append(b)
                rest.remove(b)
                grown = True
    return own


def pin_landings(macro: dict, pin: str, r: Rules) -> dict:
    """{phase: number of distinct tracks with a legal landing} for one pin: the Via1 centred on the
    track inside the side edges' margin (where the LEF's pin is), its land on the pin's metal."""
    boxes = pin_metal(macro, pin, r.edge_keep)
    ok = {}
    out = {}
    for ph in r.phases():
        n = 0
        x = ph
        while x <= macro["width"]:
            if x not in ok:
                ok[x] = r.edge_keep <= x <= macro["width"] - r.edge_keep and landing_ok(x, boxes, macro["m2"], r)
            n += ok[x]
            x += r.pitch
        out[ph] = n
    return out


def signal_pins(lef: Path, macros, table: dict):
    """(macro name, macro, pin) for every signal pin of the LEF's macros (all, or those named);
    `table` gets an empty row per macro. A LEF without a MACRO, or without one of those named, is an
    error naming the file."""
    macros_in = read_lef(lef)
    if not macros_in:
        raise ValueError(f"{lef}: no MACRO")
    missing = sorted(set(macros or ()) - set(macros_in))
    if missing:
        raise KeyError(f"{lef}: no MACRO {', '.join(missing)}")
    for name, macro in macros_in.items():
        if macros is not None and name not in macros:
            continue
        table[name] = {}
        for pin, (use, _) in macro["pins"].items():
            if use == "SIGNAL":
                yield name, macro, pin


def check(lef: Path, rules: dict, need: int = 2, macros=None) -> dict:
    """{macro: {pin: {phase: count}}} for every signal pin, and the list of failures
    ('macro/pin: phase 0.06 um has 1 landing(s)')."""
    r = Rules(rules)
    table, bad = {}, []
    for name, macro, pin in signal_pins(lef, macros, table):
        counts = pin_landings(macro, pin, r)
        table[name][pin] = counts
        for ph, n in counts.items():
            if n < need:
                bad.append(f"{name}/{pin}: phase {ph / 1000:g} um has {n} landing(s)")
    return table, bad


# ------------------------------------------------------------------------------------------------
# Landings for the detailed router: OpenROAD's DRT lands a Via1 on or off the tracks (it jogs to
# a track on Metal2) at points it derives from the pin's rectangles, among them their centres.
# What a pin needs first is a rectangle whose centre takes a legal Via1.

def centre_landing(macro: dict, pin: str, rules: dict, any_landing: bool = False):
    """The first (x, y) in nm, a centre of one of the pin's Metal1 rectangles, where a Via1 lands
    legally, or None: the cut (0.19) inside the pin's Metal1; the Metal1 land (0.21 x 0.29,
    either way) a Metal1 space from every other Metal1 of the cell (other pins, supplies, OBS);
    a Metal2 land of the minimum area (0.20 x 0.72, either way: DRT's access via carries one) a
    Metal2 wide-line space (0.24: the cell's Metal2 merges into wide lines, and DRT's access wire
    runs beside them for more than 1 um) from every Metal2 of the cell that is not the pin's.
    Spacing is checked as a rectangle around the land (corners included)."""
    import klayout.db as kdb
    v = {k: r.value for k, r in rules.items()}

    def region(boxes):
        r = kdb.Region()
        for b in boxes:
            r.insert(kdb.Box(*b))
        return r.merged()

    from checks.pin_edge import margins
    mine = pin_metal(macro, pin, margins(rules).pin)
    own = region(mine)
    other_m1 = region([b for b in macro["m1"] if b not in mine] +
                      [b for p, (_, bs) in macro["pins"].items() if p != pin for b in bs])
    other_m2 = region(macro["m2"] + [b for p, bs in macro["pin_m2"].items() if p != pin for b in bs])
    half = v["v1.size"] // 2
    m1_lands = [(half + v["v1.m1_enc"], half + v["v1.m1_endcap"]), (half + v["v1.m1_endcap"], half + v["v1.m1_enc"])]
    # DRT lands with a Metal2 land of the minimum area (the kit's Via1_XY_s / Via1_XX_s, 0.20 x 0.72);
    # a cell built with `+any` landings (cells/FORMAT.md) is held to the via's own land (0.20 x 0.29)
    long = half + v["m2.v1_endcap"] if any_landing else v["m2.area"] // v["m2.width"] // 2 // GRID * GRID
    m2_space = v["m2.space"] if any_landing else v["m2.space_wide"]
    m2_lands = [(half + v["m2.v1_enc"], long), (long, half + v["m2.v1_enc"])]

    def clear(others, x, y, hx, hy, space):
        probe = kdb.Region(kdb.Box(x - hx - space + 1, y - hy - space + 1, x + hx + space - 1, y + hy + space - 1))
        return (probe & others).is_empty()

    for b in macro["pins"][pin][1]:
        x, y = (b[0] + b[2]) // 2 // GRID * GRID, (b[1] + b[3]) // 2 // GRID * GRID
        if not (kdb.Region(kdb.Box(x - half, y - half, x + half, y + half)) - own).is_empty():
            continue
        if any(clear(other_m1, x, y, hx, hy, v["m1.space"]) for hx, hy in m1_lands) and \
                any(clear(other_m2, x, y, hx, hy, m2_space) for hx, hy in m2_lands):
            return (x, y)
    return None


def check_landings(lef: Path, rules: dict, macros=None, any_landing=()) -> tuple:
    """({macro: {pin: (x, y) of a legal landing in nm or None}}, failures); the macros named in
    `any_landing` need only the via's own Metal2 land clear."""
    table, bad = {}, []
    for name, macro, pin in signal_pins(lef, macros, table):
        table[name][pin] = centre_landing(macro, pin, rules, name in any_landing)
        if table[name][pin] is None:
            bad.append(f"{name}/{pin}: no legal Via1 landing")
    return table, bad


if __name__ == "__main__":
    import sys
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "pcells"))
    from csr_pcells.rules import read_rules
    table, bad = check(Path(sys.argv[1]), read_rules())
    for m, pins in table.items():
        print(m, " ".join(f"{p}:{min(c.values())}" for p, c in pins.items()))
    print("\n".join(bad) if bad else "all pins have >= 2 landings at every phase")

"""Pin access as the block flow's detailed router (OpenROAD DRT) sees it.

Each macro of a LEF is placed 28 times in a DEF of CoreSite rows: four orientations (N, FS, FN,
S) times seven x positions m * 0.48 um, m = 0..6, which are the seven phases of the flow's
0.42 um Metal2 tracks against the site. OpenROAD reads the ORFS ihp-sg13g2 technology LEF, our
LEF and that DEF, makes the platform's tracks (make_tracks.tcl) and runs `pin_access` on
Metal2..Metal5, the flow's routing layers. A pin passes when DRT finds an access point for it at
every one of the 28 placements; DRT-0073 ("No access point") names the pins it cannot reach.

phase_access() is the cheaper measurement make route-check reports: the macro alone in an N row,
moved through the seven phases in one OpenROAD process (checks/drt_phases.py), DRT's valid access
points per pin at each phase and the CPU of each `pin_access` call.

    python -m checks.drt_access F.lef [--cells c1,c2] [--work DIR]
    python -m checks.drt_access F.lef --against csr_a21oi_1=sg13g2_a21oi_1,... [--work DIR]
    python -m checks.drt_access F.lef --phases [--cells c1,c2] [--work DIR]
"""
import json
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

SITE, HEIGHT = 480, 3780                    # nm: CoreSite
ORIENTS = ("N", "FS", "FN", "S")            # row orientation alternates N / FS
PHASES = 7                                  # 0.48 um sites against 0.42 um tracks
TCL = Path(__file__).with_suffix(".tcl")
PHASES_PY = Path(__file__).with_name("drt_phases.py")


def flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def platform_file(name: str) -> Path:
    p = flow_home() / "platforms" / "ihp-sg13g2" / name
    if not p.exists():
        raise FileNotFoundError(f"{p} not found: OpenROAD-flow-scripts (FLOW_HOME) is needed for the pin access check")
    return p


@dataclass
class Access:
    macro: str
    no_access: list = field(default_factory=list)   # (instance, pin) named by DRT-0073
    aps: dict = field(default_factory=dict)          # (instance, pin) -> number of preferred access points
    failed: str = ""                                 # pin_access stopped (its message)
    log: Path = None

    @property
    def ok(self) -> bool:
        return not self.failed and not self.no_access and bool(self.aps) and all(self.aps.values())

    def describe(self) -> str:
        if self.ok:
            return f"{self.macro}: every pin reached at {len(self.aps)} instance pins"
        pins = sorted({p for _, p in self.no_access} | {p for (_, p), n in self.aps.items() if n == 0})
        return f"{self.macro}: no access point for pin(s) {', '.join(pins) or '?'} ({self.failed or 'no AP'}; log {self.log})"


def split_lef(lef: Path) -> dict:
    """{macro: LEF text holding that macro alone}."""
    text = Path(lef).read_text()
    head = text.split("\nMACRO ")[0] + "\n"
    return {m.group(2): head + m.group(1) + "END LIBRARY\n"
            for m in re.finditer(r"(MACRO (\S+)\n.*?\nEND \2\n)", text, re.S)}


def macro_width(lef_text: str) -> int:
    m = re.search(r"SIZE ([0-9.]+) BY", lef_text)
    return round(float(m.group(1)) * 1000)


def placements_def(macro: str, width: int) -> str:
    """A DEF with the macro at the 28 placements, two empty sites between neighbours."""
    comps, rows, total = [], [], 0
    for r, orient in enumerate(ORIENTS):
        for ph, m in enumerate(site_positions(width)):
            comps.append(f"- u_{orient}_{ph} {macro} + PLACED ( {m * SITE} {r * HEIGHT} ) {orient} ;")
        rows.append(r)
        total = max(total, m + width // SITE + 2)
    out = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN drt_access ;",
           "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {total * SITE} {len(ORIENTS) * HEIGHT} ) ;"]
    for r in rows:
        out.append(f"ROW row{r} CoreSite 0 {r * HEIGHT} {'N' if r % 2 == 0 else 'FS'} DO {total} BY 1 STEP {SITE} 0 ;")
    out += [f"COMPONENTS {len(comps)} ;", *comps, "END COMPONENTS", "END DESIGN", ""]
    return "\n".join(out)


def site_positions(width: int) -> list:
    """Seven site indices m, m = k (mod 7) for k = 0..6, at least two empty sites apart."""
    out, cursor = [], 0
    for k in range(PHASES):
        m = cursor + (k - cursor) % PHASES
        out.append(m)
        cursor = m + width // SITE + 2
    return out


def phases_covered(width: int, pitch: int = 420) -> set:
    """Track phases (nm) the placements of placements_def() show the macro at."""
    return {(-m * SITE) % pitch for m in site_positions(width)}


def parse(macro: str, out: str) -> Access:
    acc = Access(macro)
    for line in out.splitlines():
        m = re.search(r"DRT-0073\] No access point for (\S+)/(\S+) ", line)
        if m:
            acc.no_access.append((m.group(1), m.group(2)))
        elif line.startswith("PAFAIL"):
            acc.failed = line[7:].strip()
        elif line.startswith("AP "):
            w = line.split()
            acc.aps[(w[1], w[2])] = int(w[3])
    return acc


def check_macro(macro: str, lef_text: str, work: Path) -> Access:
    """DRT's pin access on the macro's 28 placements. The work is fixed by count (28 instances,
    one `pin_access` pass, one thread), so OpenROAD runs to its end: no time limit; a run that
    stops without the report is a failure naming the macro and the exit code."""
    work.mkdir(parents=True, exist_ok=True)
    lef, dfile, log = work / f"{macro}.lef", work / f"{macro}.def", work / f"{macro}.log"
    lef.write_text(lef_text)
    dfile.write_text(placements_def(macro, macro_width(lef_text)))
    env = dict(os.environ, CSR_TECH_LEF=str(platform_file("lef/sg13g2_tech.lef")),
               CSR_SC_LEF=str(platform_file("lef/sg13g2_stdcell.lef")), CSR_CELL_LEF=str(lef),
               CSR_DEF=str(dfile), CSR_TRACKS=str(platform_file("make_tracks.tcl")))
    p = subprocess.run(["openroad", "-exit", "-no_init", str(TCL)], env=env, capture_output=True, text=True)
    out = p.stdout + p.stderr
    if p.returncode != 0 and "PAFAIL" not in out:
        out += f"\nPAFAIL openroad exited {p.returncode} on {macro}"
    log.write_text(out)
    acc = parse(macro, out)
    acc.log = log
    return acc


@dataclass
class Phases:
    """DRT's pin access of one macro alone in an N row at track phases p (x = p * 0.48 um)."""
    macro: str
    aps: dict = field(default_factory=dict)   # phase -> {pin: valid access points}
    cpu: dict = field(default_factory=dict)   # phase -> CPU seconds of the pin_access call
    failed: str = ""
    log: Path = None

    def fewest(self) -> dict:
        """{pin: fewest access points over the phases}."""
        pins = sorted({p for a in self.aps.values() for p in a})
        return {p: min(a.get(p, 0) for a in self.aps.values()) for p in pins}

    def cpu_per_placement(self) -> float:
        return sum(self.cpu.values()) / len(self.cpu) if self.cpu else float("nan")


def single_def(macro: str, width: int) -> str:
    """A DEF with the macro once at x = 0 in an N row that has room for it at every phase."""
    sites = PHASES + width // SITE + 2
    return "\n".join(["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN drt_phases ;",
                      "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {sites * SITE} {HEIGHT} ) ;",
                      f"ROW row0 CoreSite 0 0 N DO {sites} BY 1 STEP {SITE} 0 ;", "COMPONENTS 1 ;",
                      f"- u0 {macro} + PLACED ( 0 0 ) N ;", "END COMPONENTS", "END DESIGN", ""])


def phase_access(macro: str, lef: Path, work: Path, phases=range(PHASES)) -> Phases:
    """pin_access on the macro of `lef` (ours, or the kit's own LEF for a kit cell) at each phase,
    one process, one thread. Fixed by count (one call per phase), no time limit."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    kit_lef = platform_file("lef/sg13g2_stdcell.lef")
    text = split_lef(kit_lef if Path(lef) == kit_lef else lef)[macro]
    lefs = [str(platform_file("lef/sg13g2_tech.lef")), str(kit_lef)]
    if Path(lef) != kit_lef:
        (work / f"{macro}.lef").write_text(text)
        lefs.append(str(work / f"{macro}.lef"))
    (work / f"{macro}.def").write_text(single_def(macro, macro_width(text)))
    spec, out, log = work / f"{macro}.json", work / f"{macro}.out.json", work / f"{macro}.log"
    spec.write_text(json.dumps({"lefs": lefs, "def": str(work / f"{macro}.def"),
                                "tracks": str(platform_file("make_tracks.tcl")), "phases": list(phases)}))
    out.unlink(missing_ok=True)
    p = subprocess.run(["openroad", "-python", "-no_splash", "-exit", str(PHASES_PY), str(spec), str(out)],
                       capture_output=True, text=True)
    log.write_text(p.stdout + p.stderr)
    res = Phases(macro, log=log)
    if not out.is_file():
        res.failed = f"openroad exited {p.returncode} without a result (log {log})"
        return res
    data = json.loads(out.read_text())
    res.failed = data["failed"]
    for ph, d in data["phases"].items():
        res.aps[int(ph)], res.cpu[int(ph)] = d["aps"], d["cpu"]
    named = sorted({m.group(1) for m in re.finditer(r"DRT-0073\] No access point for u0/(\S+) ", log.read_text())})
    zero = sorted({p for a in res.aps.values() for p, n in a.items() if n == 0})
    if named:
        res.failed = f"no access point (DRT-0073) for {', '.join(named)}"
    elif not res.failed and (zero or len(res.aps) != len(list(phases))):
        res.failed = f"no access point for {', '.join(zero) or '?'} at some phase"
    return res


def access_ok(ph: Phases, need: int = 2) -> bool:
    """The issue's pin-access gate: a run without failure that measured every one of the seven
    phases, with at least `need` valid access points on each signal pin at each."""
    if ph.failed or set(ph.aps) != set(range(PHASES)):
        return False
    return all(n >= need for aps in ph.aps.values() for n in aps.values()) and all(ph.aps.values())


def cpus() -> int:
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def check(lef: Path, work: Path, macros=None, jobs: int = 0) -> dict:
    """{macro: Access} for the macros of the LEF (all, or those named), in parallel."""
    texts = split_lef(lef)
    if macros is not None:
        missing = sorted(set(macros) - set(texts))
        if missing:
            raise KeyError(f"{lef}: no macro {', '.join(missing)}")
        texts = {m: texts[m] for m in macros}
    # Longest first: the wide domino cells take the longest.
    order = sorted(texts, key=lambda m: -len(texts[m]))
    with ThreadPoolExecutor(jobs or cpus()) as pool:
        futs = {m: pool.submit(check_macro, m, texts[m], Path(work)) for m in order}
        return {m: futs[m].result() for m in sorted(texts)}


def compare_phases(lef: Path, pairs: list, work: Path) -> list:
    """[(ours, kit, Phases of ours, Phases of kit)]: each of our macros beside the kit cell named
    with it (`ours=kit`), measured in the same run, the kit cell from the kit's own LEF."""
    kit = platform_file("lef/sg13g2_stdcell.lef")
    return [(o, k, phase_access(o, lef, Path(work) / o), phase_access(k, kit, Path(work) / k)) for o, k in pairs]


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lef", type=Path)
    ap.add_argument("--cells", default="")
    ap.add_argument("--against", default="",
                    help="ours=kit,...: phase_access of each pair instead, fewest access points per pin "
                         "over the 7 phases and the pin-access CPU per placement as a ratio to the kit cell")
    ap.add_argument("--phases", action="store_true",
                    help="phase_access of each macro of --cells instead: fewest valid access points per pin over "
                         "the 7 phases, and whether every signal pin has at least 2 at every phase")
    ap.add_argument("--work", type=Path, default=Path("build/drt_access"))
    a = ap.parse_args()
    if a.phases:
        names = [c for c in a.cells.split(",") if c] or sorted(split_lef(a.lef))
        oks = []
        for m in names:
            ph = phase_access(m, a.lef, a.work / m)
            oks.append(access_ok(ph, 2))
            print(f"{'ok  ' if oks[-1] else 'FAIL'} {m}: fewest access points {ph.fewest()} {ph.failed}")
        print(f"{sum(oks)} of {len(oks)} macros with >= 2 valid access points on each signal pin at each phase")
        raise SystemExit(0 if all(oks) else 1)
    if a.against:
        pairs = [tuple(p.split("=", 1)) for p in a.against.split(",") if p]
        ok = True
        for o, k, po, pk in compare_phases(a.lef, pairs, a.work):
            ok = ok and not po.failed and not pk.failed
            print(f"{o}: fewest access points {po.fewest()} {po.failed}; {k}: {pk.fewest()} {pk.failed}; "
                  f"CPU per placement {po.cpu_per_placement():.2f} s vs {pk.cpu_per_placement():.2f} s = "
                  f"{po.cpu_per_placement() / pk.cpu_per_placement():.1f}x")
        raise SystemExit(0 if ok else 1)
    res = check(a.lef, a.work, [c for c in a.cells.split(",") if c] or None)
    for acc in res.values():
        print(("ok   " if acc.ok else "FAIL ") + acc.describe())
    raise SystemExit(0 if all(a.ok for a in res.values()) else 1)

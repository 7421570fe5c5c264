"""ngspice benches: deck writing, parallel runs, result parsing.

One deck holds one cell instance driven by one PWL source per input pin, a load capacitor on
the measured output and VDD/VSS sources. A `.control` block runs a sequence of transients
(`alter` of the load and of every PWL, then `tran`, `meas`, `echo`), so one ngspice start-up
serves many table points and each transient gets its own length and time step. Each transient
starts from the DC operating point of its initial input levels, so the measured edge always
follows a settled state.

Conventions (the kit's): input slew = 20-80 % time of a linear ramp (full ramp = slew / 0.6),
delay = 50 % input to 50 % output, output transition = 20-80 % (rise) / 80-20 % (fall).
"""
from __future__ import annotations

import math
import os
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import ExitStack, contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from .corners import Corner
from .netlist import port_map, subckt_ports

SLEW_LO, SLEW_HI = 0.2, 0.8          # kit: slew_lower/upper_threshold_pct = 20 / 80
RAMP_PER_SLEW = 1.0 / (SLEW_HI - SLEW_LO)
T_LEAD = 0.02                         # ns before the first edge
T_HOLD = 1e6                          # ns, last PWL point: far beyond any window, not tied to it


class BenchError(RuntimeError):
    pass


def kit_root() -> Path:
    """$PDK_ROOT/ihp-sg13g2 (checks.kit.pdk_root, the one place that finds the kit; its error
    names PDK_ROOT and what the folder holds)."""
    from checks.kit import pdk_root
    return pdk_root()


def workers() -> int:
    """Process pool size: the CPUs this process may run on (nproc, honours taskset)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:   # pragma: no cover
        return os.cpu_count() or 1


# every ngspice process of this Python process takes a slot: several cells characterized at once
# (char/library.py) still run at most `workers()` simulators together
_SLOTS = threading.BoundedSemaphore(max(1, len(os.sched_getaffinity(0))))


def set_slots(n: int):
    """At most n ngspice processes at a time (call before starting any run)."""
    global _SLOTS
    _SLOTS = threading.BoundedSemaphore(max(1, n))


def cpu_slot():
    """The slot semaphore, for other CPU-bound child processes run beside ngspice (extraction):
    `with cpu_slot(): ...`."""
    return _SLOTS


def _num(x: float) -> str:
    return f"{x:.6g}"


# ---------------------------------------------------------------- run folders
def spiceinit_text() -> str:
    """The kit's .spiceinit (model paths, OSDI), plus one OpenMP thread: a cell is far too small
    to gain from threads, and the pool already runs one ngspice per CPU."""
    spiceinit = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"kit file missing: {spiceinit}")
    return spiceinit.read_text() + "\nset num_threads=1\n"


_BUSY: set = set()                    # run folders of the ngspice runs going on now
_BUSY_LOCK = threading.Lock()


@contextmanager
def run_folder(folder):
    """Every ngspice run has a folder of its own, named by its deck (deterministic): its deck,
    log and .spiceinit, nothing shared with another run. The folder is held while the run
    lasts; a second run asking for it meanwhile (two runs given one deck id) is an error, never
    an overwrite."""
    folder = Path(folder).resolve()
    with _BUSY_LOCK:
        if folder in _BUSY:
            raise BenchError(f"run folder {folder} is in use by another ngspice run "
                             "(two runs with one deck id)")
        _BUSY.add(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit_text())
        yield folder
    finally:
        with _BUSY_LOCK:
            _BUSY.discard(folder)


# ---------------------------------------------------------------- transient runs
@dataclass
class Run:
    """One transient: initial input levels, timed input edges, one measured arc edge."""
    tag: str
    levels0: dict                 # pin -> 0/1 at t = 0 (DC operating point)
    events: list                  # (pin, t_start_ns, new_level, full_ramp_ns), time order per pin
    trig: str                     # the arc's input pin
    trig_dir: str                 # rise / fall (its edge at t_edge)
    t_edge: float                 # ns, start of the arc's input edge
    out: str                      # measured output pin
    out_dir: str | None           # rise / fall, or None: no output edge (energy, cap only)
    load: float                   # pF on `out`
    t_stop: float                 # ns
    tmax: float                   # ns, largest time step
    extra: dict = field(default_factory=dict)

    @property
    def in_ramp(self) -> float:
        """ns, full ramp of the arc's input edge."""
        for p, t, _, ramp in self.events:
            if p == self.trig and abs(t - self.t_edge) < 1e-12:
                return ramp
        raise ValueError(f"{self.tag}: no input edge at t_edge")

    def pwl(self, pin: str, vdd: float) -> str:
        level = self.levels0.get(pin, 0)
        pts = [(0.0, level * vdd)]
        for p, t, new, ramp in self.events:
            if p != pin:
                continue
            pts.append((t, level * vdd))
            pts.append((t + ramp, new * vdd))
            level = new
        # the waveform does not depend on the window, so a source that keeps its waveform from
        # one transient to the next is not altered again (each `alter` costs ~1 ms)
        pts.append((T_HOLD, level * vdd))
        return " ".join(f"{_num(t * 1e-9)} {_num(v)}" for t, v in pts)


def settle_time(ramp: float, load: float, k: float = 12.0, c0: float = 0.6) -> float:
    """ns after the input edge starts until the output is surely settled (retried longer if
    not); k = ns per pF of load, c0 = ns at no load (engine.probe_edges measures a cell's own)."""
    return ramp + c0 + k * load


# Time-step control. ngspice's truncation-error (LTE) control compares each charge change with
# reltol x max(|q|, chgtol); its default chgtol = 1e-14 C is 10 fC, more than most nodes of a
# cell ever hold (1 fF x 1.2 V = 1.2 fC), so by default the error control never acts and every
# step is the maximum step: a fine maximum over a whole window (1000 points for a 30 ps edge in
# a 0.7 ns window) and under-resolved fast edges elsewhere (an output edge 2 steps long). With
# chgtol = 1e-17 C and trtol = 1 the steps follow the waveforms: fine on the edges, coarse on
# the settled tails. The maximum step is a bound for the measurements, which interpolate
# linearly between points: a slow input gives a smooth output edge that the error control
# crosses in long steps, yet short against the ramp (a 260 ps edge in a 4.2 ns ramp; 50 steps
# per window put 3 steps on it and its 50 % point came 2 ps early), so the ramp gets
# RAMP_STEPS, the rest of the window WINDOW_STEPS.
STEP_OPTIONS = "chgtol=1e-17 trtol=1"
WINDOW_STEPS = 50
RAMP_STEPS = 200


def max_step(t_stop: float, ramp: float = 0.0) -> float:
    """ns, largest time step of a transient t_stop ns long whose measured input edge takes
    `ramp` ns."""
    return ramp / RAMP_STEPS + max(t_stop - ramp, 0.0) / WINDOW_STEPS


class Bench:
    """Decks for one cell netlist at one corner. Each run has its own folder
    <root>/<cell>/<corner>/<deck id>/ (see run_folder)."""

    def __init__(self, netlist, cell: str, pins: list, power: str, ground: str, corner: Corner,
                 root):
        self.netlist = Path(netlist).resolve()
        self.cell = cell
        self.corner = corner
        self.power, self.ground = power, ground
        self.ports = subckt_ports(self.netlist, cell)
        self.pmap = port_map(self.ports, list(pins) + [power, ground])
        self.pins = list(pins)
        self.workdir = Path(root) / cell / corner.name
        spiceinit_text()              # the kit is there before any run starts
        self.cpu = 0.0                # s, CPU time of this bench's ngspice processes
        self._cpu_lock = threading.Lock()

    def add_cpu(self, seconds: float):
        with self._cpu_lock:
            self.cpu += seconds

    def deck_path(self, name: str) -> Path:
        """The deck of run `name` (its log: the same path with .log)."""
        return self.workdir / name / f"{name}.sp"

    # node names: n_<pin>; supplies vdd / vss (sources Vdd / Vss)
    def _instance(self, suffix="", vdd="vdd", vss="vss") -> str:
        back = {v: k for k, v in self.pmap.items()}
        nodes = []
        for port in self.ports:
            pin = back[port]
            if pin == self.power:
                nodes.append(vdd)
            elif pin == self.ground:
                nodes.append(vss)
            else:
                nodes.append(f"n_{pin.lower()}{suffix}")
        return f"Xdut{suffix} {' '.join(nodes)} {self.cell}"

    def _header(self, title: str) -> list:
        c = self.corner
        return [f"* {title}", f".lib cornerMOSlv.lib {c.mos}", f".temp {_num(c.temp)}",
                f".include {self.netlist}", f".option reltol=1e-3 {STEP_OPTIONS}"]

    def tran_deck(self, title: str, runs: list, inputs: list, outputs: list, measure=None) -> str:
        """Deck running `runs` in sequence; measure(run) -> (meas lines, result names), by
        default arc_measures (delay, transition, supply charges, input charge)."""
        state = {}
        lines = self.tran_netlist(title, runs[0], inputs, outputs, state)
        lines += [".control"] + self.tran_control(runs, inputs, outputs, measure, state)
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def tran_netlist(self, title: str, first: Run, inputs: list, outputs: list, state: dict) -> list:
        """The circuit of a transient deck, its sources and loads set for run `first`; `state`
        records them (see tran_control)."""
        vdd = self.corner.vdd
        lines = self._header(title)
        lines += [f"Vdd vdd 0 {_num(vdd)}", "Vss vss 0 0", self._instance()]
        for pin in inputs:
            state[pin] = first.pwl(pin, vdd)
            lines.append(f"V_{pin.lower()} n_{pin.lower()} 0 PWL({state[pin]})")
        for out in outputs:
            state[out] = _num(self._load(first, out) * 1e-12)
            lines.append(f"Cl_{out.lower()} n_{out.lower()} 0 {state[out]}")
        return lines

    def tran_control(self, runs: list, inputs: list, outputs: list, measure, state: dict) -> list:
        """Control lines of `runs`: per run the alters, tran, meas and an `echo RES <tag> ...`
        line. An `alter` costs ~1 ms: only the sources and loads that differ from `state` (what
        the circuit holds now) are altered, and `state` is updated."""
        measure = measure or self.arc_measures
        vdd = self.corner.vdd
        lines = []
        for r in runs:
            for out in outputs:
                val = _num(self._load(r, out) * 1e-12)
                if state.get(out) != val:
                    lines.append(f"alter Cl_{out.lower()} = {val}")
                    state[out] = val
            for pin in inputs:
                pwl = r.pwl(pin, vdd)
                if state.get(pin) != pwl:
                    lines.append(f"alter @V_{pin.lower()}[pwl] = [ {pwl} ]")
                    state[pin] = pwl
            lines.append(f"tran {_num(r.tmax * 1e-9)} {_num(r.t_stop * 1e-9)} 0 {_num(r.tmax * 1e-9)}")
            meas, names = measure(r)
            # `ran` exists only when the transient reached its end (see ran())
            meas = meas + [f"meas tran ran find v(vdd) at={_num((r.t_stop - r.tmax) * 1e-9)}"]
            names = names + ["ran"]
            lines += meas
            lines.append(f"echo RES {r.tag} " + " ".join(f"{n}=$&{n}" for n in names))
            lines.append("destroy all")
        return lines

    @staticmethod
    def _load(r: Run, out: str) -> float:
        """pF on output `out` during run r: the run's load on its measured output, none elsewhere."""
        return r.load if out == r.out else 0.0

    def arc_measures(self, r: Run) -> tuple:
        vdd = self.corner.vdd
        h, lo, hi = 0.5 * vdd, SLEW_LO * vdd, SLEW_HI * vdd
        lines, names = [], []
        td = _num(r.t_edge * 1e-9)
        stop = _num(r.t_stop * 1e-9)
        src, out = f"n_{r.trig.lower()}", f"n_{r.out.lower()}"
        if r.out_dir:
            lines.append(f"meas tran dl trig v({src}) val={_num(h)} td={td} {r.trig_dir}=1 "
                         f"targ v({out}) val={_num(h)} td={td} {r.out_dir}=1")
            a, b = (lo, hi) if r.out_dir == "rise" else (hi, lo)
            lines.append(f"meas tran tr trig v({out}) val={_num(a)} td={td} {r.out_dir}=1 "
                         f"targ v({out}) val={_num(b)} td={td} {r.out_dir}=1")
            names += ["dl", "tr"]
        lines.append(f"meas tran qdd integ i(Vdd) from={td} to={stop}")
        lines.append(f"meas tran qss integ i(Vss) from={td} to={stop}")
        t20 = _num((r.t_edge + SLEW_LO * r.in_ramp) * 1e-9)
        t80 = _num((r.t_edge + SLEW_HI * r.in_ramp) * 1e-9)
        lines.append(f"meas tran qinr integ i(V_{r.trig.lower()}) from={t20} to={t80}")
        lines.append(f"meas tran vend find v({out}) at={_num((r.t_stop - r.tmax) * 1e-9)}")
        names += ["qdd", "qss", "qinr", "vend"]
        return lines, names

    def leak_deck(self, title: str, states: list, clock: str = "") -> str:
        """Leakage per input state. Static cells: one instance, one DC operating point per
        state (the sources that change are altered in between; a deck of one instance per state
        spends ~3 ms per device instance on subcircuit expansion alone). With a clock pin: one
        instance per state, each with its own VDD source; the clock first goes low (precharge)
        and then to its state, and the current is read at the end of a long transient."""
        if not clock:
            return self._leak_op_deck(title, states)
        vdd = self.corner.vdd
        lines = self._header(title)
        lines.append("Vss vss 0 0")
        for k, st in enumerate(states):
            lines.append(f"Vdd{k} vdd{k} 0 {_num(vdd)}")
            lines.append(self._instance(suffix=f"_{k}", vdd=f"vdd{k}"))
            for pin in self.pins:
                node = f"n_{pin.lower()}_{k}"
                if pin == clock:
                    lines.append(f"V_{pin.lower()}_{k} {node} 0 PWL(0 0 1e-10 0 2e-10 {_num(st[pin] * vdd)})")
                elif pin in st:
                    lines.append(f"V_{pin.lower()}_{k} {node} 0 {_num(st[pin] * vdd)}")
        lines.append(".control")
        # Gear integration (no trapezoidal ringing on the currents), averaged at the end
        lines.append("option method=gear")
        lines.append("tran 10p 100n 0 2n")
        for k in range(len(states)):
            lines.append(f"meas tran l{k} avg i(Vdd{k}) from=80n to=100n")
        for k in range(len(states)):
            lines.append(f"echo LEAK {k} l=$&l{k}")
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def _leak_op_deck(self, title: str, states: list) -> str:
        vdd = self.corner.vdd
        inputs = [p for p in self.pins if p in states[0]]
        lines = self._header(title)
        lines += [f"Vdd vdd 0 {_num(vdd)}", "Vss vss 0 0", self._instance()]
        for pin in inputs:
            lines.append(f"V_{pin.lower()} n_{pin.lower()} 0 {_num(states[0][pin] * vdd)}")
        lines.append(".control")
        prev = dict(states[0])
        for k, st in enumerate(states):
            for pin in inputs:
                if st[pin] != prev[pin]:
                    lines.append(f"alter V_{pin.lower()} = {_num(st[pin] * vdd)}")
            prev = st
            lines += ["op", "let l = i(Vdd)", f"echo LEAK {k} l=$&l", "destroy all"]
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    # ------------------------------------------------------------ running
    def run(self, name: str, deck: str) -> str:
        title = deck.splitlines()[0].lstrip("* ").removeprefix(f"{self.cell}: ")
        with _SLOTS:
            log = run_ngspice(self.workdir, name, deck,
                              what=f"{self.cell} at corner {self.corner.name}: {title}",
                              cpu=self.add_cpu)
        for bad in ("timestep too small", "no convergence", "singular matrix"):
            if bad in log.lower() and "RES " not in log and "LEAK " not in log:
                raise BenchError(f"{self.cell} at corner {self.corner.name}: ngspice does not "
                                 f"converge on {title} ({bad}; deck {self.deck_path(name)})")
        return log


class Session:
    """One ngspice kept open in pipe mode (`ngspice -p`) for transient batches that depend on
    each other (the set-up bisection: each step's offsets come from the last step's results),
    so the kit's model library is parsed once (~0.2 s per start-up) and the sources keep their
    state between batches. Holds one ngspice slot and its run folder while open. <name>.sp
    collects the circuit and every control line sent (an equivalent batch deck), <name>.log what
    ngspice printed."""

    def __init__(self, bench: Bench, name: str, title: str, first: Run, inputs: list,
                 outputs: list, measure=None):
        self.bench, self.inputs, self.outputs, self.measure = bench, inputs, outputs, measure
        self.what = f"{bench.cell} at corner {bench.corner.name}: {title}"
        self.state = {}
        self.deck = bench.deck_path(name)
        self.logfile = self.deck.with_suffix(".log")
        self.netlist = bench.tran_netlist(title, first, inputs, outputs, self.state)
        self.sent = []
        self.log = []
        self.batches = 0
        self.proc = None

    def __enter__(self):
        with ExitStack() as held:
            held.enter_context(_SLOTS)
            held.enter_context(run_folder(self.deck.parent))
            self.deck.write_text("\n".join(self.netlist + [".end"]) + "\n")
            self.proc = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.deck.parent,
                                         env=_env(), stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                         stderr=subprocess.STDOUT, text=True, bufsize=1)
            self.held = held.pop_all()
        return self

    def run(self, runs: list) -> str:
        """Simulates `runs`; returns what ngspice printed for them (RES lines as in a deck's log)."""
        self.batches += 1
        end = f"@@END {self.batches}"
        lines = self.bench.tran_control(runs, self.inputs, self.outputs, self.measure, self.state)
        self.sent += lines
        out = []
        try:
            self.proc.stdin.write("\n".join(lines + [f"echo {end}"]) + "\n")
            self.proc.stdin.flush()
            for line in self.proc.stdout:
                if line.rstrip("\n") == end:
                    break
                out.append(line)
            else:
                raise BrokenPipeError
        except BrokenPipeError:
            self._write(out)
            self.bench.add_cpu(_reap(self.proc))
            raise BenchError(f"{self.what}: ngspice stopped (exit {self.proc.returncode}), deck "
                             f"{self.deck}, log {self.logfile}:\n{''.join(self.log)[-2000:]}") from None
        self._write(out)
        return "".join(out)

    def _write(self, out):
        self.log += out
        self.deck.write_text("\n".join(self.netlist + [".control"] + self.sent
                                       + ["quit", ".endc", ".end"]) + "\n")
        self.logfile.write_text("".join(self.log))

    def __exit__(self, *exc):
        try:
            if self.proc.returncode is None:          # not reaped yet (see run)
                try:
                    self.proc.stdin.write("quit\n")
                    self.proc.stdin.close()
                except BrokenPipeError:
                    pass
                self.bench.add_cpu(_reap(self.proc))
        finally:
            self.held.close()
        return False


def _reap(proc) -> float:
    """Waits for a child; its CPU seconds (user + system)."""
    _, status, ru = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    return ru.ru_utime + ru.ru_stime


def _env() -> dict:
    """ngspice's environment: the kit's models (.spiceinit reads PDK_ROOT/PDK), one thread."""
    return dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit_root().parent), OMP_NUM_THREADS="1")


def run_ngspice(workdir, name: str, deck: str, what: str = "", cpu=None) -> str:
    """Writes <workdir>/<name>/<name>.sp, runs ngspice -b on it in that run folder of its own
    (see run_folder) and returns the log, also written to <name>.log there; a failed run is an
    error (``what`` names the cell, corner and arc in the message). cpu(seconds) receives the
    CPU time of the ngspice process. No time limit: ngspice ends by itself, its work bounded by
    its own counts (iterations per time point, the minimum time step)."""
    with run_folder(Path(workdir) / name) as folder:
        path = folder / f"{name}.sp"
        path.write_text(deck)
        # stdout and stderr apart: ngspice buffers its stdout in a pipe and writes stderr at once,
        # so one merged stream can split a record line at a buffer boundary ("LEAK Note: Starting
        # dynamic gmin stepping" ... "121 l=..."). The log is stdout, then stderr.
        proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=_env(), text=True,
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.PIPE)
        err = []
        reader = threading.Thread(target=lambda: err.append(proc.stderr.read()))
        reader.start()
        with proc.stdout:
            log = proc.stdout.read()
        reader.join()
        proc.stderr.close()
        log += err[0] if err else ""
        seconds = _reap(proc)
        if cpu is not None:
            cpu(seconds)
        path.with_suffix(".log").write_text(log)
    if proc.returncode != 0:
        head = f"{what}: " if what else ""
        raise BenchError(f"{head}ngspice failed on {path} (exit {proc.returncode}):\n{log[-2000:]}")
    return log


def parse_records(log: str, key: str) -> dict:
    """`KEY tag a=1 b=2` lines -> {tag: {a: 1.0, b: 2.0}}; a value that is not a number -> None."""
    out = {}
    for line in log.splitlines():
        w = line.split()
        if len(w) < 2 or w[0] != key:
            continue
        rec = {}
        for item in w[2:]:
            k, _, v = item.partition("=")
            try:
                rec[k] = float(v)
            except ValueError:
                rec[k] = None
        out[w[1]] = rec
    return out


def ran(rec) -> bool:
    """The record's transient reached its end: ngspice did not abort it (no convergence)."""
    return bool(rec) and is_num(rec.get("ran"))


_TROUBLE = ("timestep too small", "singular matrix", "no convergence", "simulation(s) aborted",
            "gmin stepping failed", "source stepping failed")


def trouble(log: str) -> str:
    """The first convergence complaint of an ngspice log ('' if none), for error messages."""
    for line in log.splitlines():
        low = line.lower()
        if any(t in low for t in _TROUBLE):
            return line.strip()
    return ""


def failure(rec, log: str = "") -> str:
    """Why a measured record has no usable value: the transient did not converge, or one of
    its measurements did not trigger."""
    if not ran(rec):
        note = trouble(log)
        return "ngspice does not converge (transient aborted" + (f": {note}" if note else "") + ")"
    return "measurement did not trigger"


def run_parallel(fn, jobs: list, nworkers: int | None = None) -> list:
    """fn(job) for every job, in a thread pool (each job runs its own ngspice process)."""
    n = nworkers or workers()
    if n <= 1 or len(jobs) <= 1:
        return [fn(j) for j in jobs]
    with ThreadPoolExecutor(max_workers=n) as pool:
        return list(pool.map(fn, jobs))


def ramp_of(slew: float) -> float:
    return slew * RAMP_PER_SLEW


def is_num(x) -> bool:
    return x is not None and math.isfinite(x)

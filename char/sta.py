"""OpenSTA checks of a Liberty file: it must load with no error and no warning."""
from __future__ import annotations

import shutil
import subprocess
import tempfile
from pathlib import Path


class StaError(RuntimeError):
    pass


def sta_exe() -> str:
    exe = shutil.which("sta")
    if exe is None:
        raise StaError("OpenSTA `sta` not found on PATH")
    return exe


def run_sta(tcl: str, cwd=None) -> str:
    """Run a Tcl script in `sta`; returns its output (stdout + stderr). The scripts here are
    straight lists of commands (no loop), so `sta -exit` ends by itself: no time limit."""
    with tempfile.TemporaryDirectory(prefix="csr_sta_") as tmp:
        script = Path(tmp) / "run.tcl"
        script.write_text(tcl)
        proc = subprocess.run([sta_exe(), "-no_init", "-no_splash", "-exit", str(script)],
                              cwd=cwd or tmp, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    out = proc.stdout + proc.stderr
    if proc.returncode != 0:
        raise StaError(f"sta exited {proc.returncode}:\n{out}")
    return out


def problems(output: str) -> list:
    """Lines that make a check fail: any starting with Warning or Error."""
    return [l for l in output.splitlines() if l.lstrip().startswith(("Warning", "Error"))]


def check_liberty(lib, cells: list | None = None) -> str:
    """Load `lib` in OpenSTA; raise StaError on a read error or any warning. Returns the report
    (report_lib_cell of each cell in `cells`)."""
    lib = Path(lib).resolve()
    tcl = [f'if {{[catch {{read_liberty "{lib}"}} msg]}} {{ puts "Error: $msg"; exit 1 }}',
           'puts "LIBERTY OK: [llength [get_lib_cells */*]] cells"']
    for c in cells or []:
        tcl.append(f"report_lib_cell [get_lib_cells */{c}]")
    out = run_sta("\n".join(tcl) + "\n")
    bad = problems(out)
    if bad or "LIBERTY OK" not in out:
        raise StaError(f"OpenSTA does not accept {lib}:\n" + "\n".join(bad or [out]))
    return out

"""The name of a run, for the reports that state figures (tests/test_figure_runs.py): the command
that made them and the commit and date it ran at.

    stamp()                  -> "404f983, 2026-12-17" (or "404f983-dirty, ..." with uncommitted changes)
    command("char.compare", ["--keeper"]) -> "python -m char.compare --keeper"

The commit is `git describe --always --dirty --abbrev=7` of the repository; the date is today's
(UTC). Outside a git checkout the commit reads "no commit (not a git checkout)", which
tests/test_figure_runs.py does not take as a run's name.
"""
from __future__ import annotations

import datetime
import shlex
import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]


def commit(repo: Path = REPO) -> str:
    try:
        r = subprocess.run(["git", "-C", str(repo), "describe", "--always", "--dirty", "--abbrev=7"],
                           capture_output=True, text=True)
    except OSError:
        return "no commit (not a git checkout)"
    return r.stdout.strip() if r.returncode == 0 and r.stdout.strip() else "no commit (not a git checkout)"


def today() -> str:
    return datetime.datetime.now(datetime.timezone.utc).date().isoformat()


def stamp(repo: Path = REPO) -> str:
    """'<commit>, <YYYY-MM-DD>' of the work tree now."""
    return f"{commit(repo)}, {today()}"


def command(module: str, argv) -> str:
    """The `python -m` command line of a module run with argv."""
    return " ".join(["python", "-m", module] + [shlex.quote(str(a)) for a in argv])

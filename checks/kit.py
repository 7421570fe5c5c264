"""Where the IHP SG13G2 kit lives, with clear errors when it does not."""
import os
from pathlib import Path

PDK_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    """The kit (or one of its files) is missing."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2 (e.g. /opt/pdk)")
    kit = Path(root) / PDK_NAME
    if not kit.is_dir():
        held = sorted(p.name for p in Path(root).iterdir() if p.is_dir()) if Path(root).is_dir() else []
        raise KitError(f"PDK_ROOT={root}: no {PDK_NAME} kit in it ({kit} is missing; "
                       f"it holds {', '.join(held) or 'no kit'})")
    return kit


def kit_file(*parts: str) -> Path:
    """A file of the kit, e.g. kit_file('libs.tech', 'klayout', 'tech', 'drc', 'run_drc.py')."""
    path = pdk_root().joinpath(*parts)
    if not path.exists():
        raise KitError(f"kit file missing: {path}")
    return path


def run_drc_script() -> Path:
    return kit_file("libs.tech", "klayout", "tech", "drc", "run_drc.py")


def run_lvs_script() -> Path:
    return kit_file("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")


def stdcell_gds() -> Path:
    return kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")

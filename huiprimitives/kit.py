import os
import sys
from pathlib import Path

from .errors import ParameterError

KIT = "ihp-sg13g2"
KITS = (KIT,)

GRID_NM = 5


def check_kit(kit):
    if kit not in KITS:
        raise ParameterError("kit", kit, f"one of {', '.join(KITS)}")
    return kit


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / KIT
    if not path.is_dir():
        raise RuntimeError(f"kit {KIT} not found under PDK_ROOT={root}")
    return path


def spiceinit_text():
    return (pdk_root() / "libs.tech/ngspice/.spiceinit").read_text()


_loaded = False


def load_pcells():
    global _loaded
    if _loaded:
        return
    python = pdk_root() / "libs.tech/klayout/python"
    for folder in (python, python / "pycell4klayout-api/source/python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    import klayout.db  # noqa: F401
    import sg13g2_pycell_lib  # noqa: F401

    _loaded = True

import os
import sys
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"

# the Makefile's default, so that wucml and make read the same kit
DEFAULT_ROOT = "/opt/pdk"

_LIBRARY = None


class KitError(RuntimeError):
    pass


def pdk_root():
    """PDK_ROOT, or DEFAULT_ROOT when it is unset or empty."""
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_ROOT)


def kit_folder():
    """The kit's folder under pdk_root(); fails when it is not there."""
    path = pdk_root() / KIT
    if path.is_dir():
        return path
    if os.environ.get("PDK_ROOT"):
        raise KitError(f"PDK_ROOT ({pdk_root()}) has no {KIT}")
    raise KitError(f"PDK_ROOT is not set and its default {DEFAULT_ROOT} has no {KIT}")


def kit_library():
    """The kit's PCell library SG13_dev, loaded once."""
    global _LIBRARY
    if _LIBRARY is not None:
        return _LIBRARY
    python = kit_folder() / "libs.tech" / "klayout" / "python"
    if not python.is_dir():
        raise KitError(f"the kit has no KLayout library ({python})")
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    found = db.Library.library_by_name("SG13_dev")
    if found is None:
        raise KitError("the kit's PCell library SG13_dev did not load")
    _LIBRARY = found
    return found


def new_layout():
    kit_library()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout

# ---------------------------------------------------------------------------
# machine.py: kit and tools that the flow needs
# ---------------------------------------------------------------------------
import os
import shutil
from pathlib import Path

from draftsizer import DesignError

TOOLS = ("ngspice", "magic", "netgen", "klayout", "signoff")
KIT = "sky130A"


def kit_root():
    """The kit's folder under PDK_ROOT, or a DesignError naming what is missing."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise DesignError(f"PDK_ROOT is not set; it must name the folder that holds {KIT}")
    folder = Path(root) / KIT
    if not (folder / "libs.tech" / "combined" / "sky130.lib.spice").is_file():
        raise DesignError(f"PDK_ROOT={root} holds no {KIT} kit "
                          f"(no {KIT}/libs.tech/combined/sky130.lib.spice)")
    return folder


def check(tools=TOOLS):
    kit_root()
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise DesignError(f"missing on PATH: {', '.join(missing)}")

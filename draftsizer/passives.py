# ---------------------------------------------------------------------------
# passives.py: resistor and MiM units of the design at every corner
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

from draftsizer import DesignError, number
from draftsizer.corners import header
from draftsizer.spice import run_text

PRINTED = re.compile(r"^(r_ohm|c_f|rs_ohm)\s*=\s*(\S+)\s*$", re.M)


@dataclass(frozen=True)
class Units:
    r_unit: float                  # one res_xhigh_po segment, Ohm
    c_unit: float                  # one MiM unit, F
    r_string: float = float("nan")    # one segment of the buffer's strings, Ohm


def deck(design, corner, silicon=False):
    size = f"{design.cap.unit_um:g}"
    return "\n".join([
        f"* passive units of {design.path} at {corner}", *header(corner, silicon=silicon),
        f"xr a 0 0 {design.kit.xpoly(design.res.width_um)} l={design.res.length_um:g}",
        "va a 0 dc 0.1",
        f"xs b 0 0 {design.kit.xpoly(design.strings.width_um)} l={design.strings.length_um:g}",
        "vb b 0 dc 0.1",
        f"xc c 0 {design.kit.mim} w={size} l={size}",
        "vc c 0 dc 0.9 ac 1",
        ".control", "set num_threads=1", "op", "let r_ohm = -0.1 / i(va)",
        "echo r_ohm = $&r_ohm", "let rs_ohm = -0.1 / i(vb)", "echo rs_ohm = $&rs_ohm", "ac lin 1 1meg 1meg",
        "let c_f = -imag(i(vc)) / (2 * pi * 1e6)", "echo c_f = $&c_f",
        "shell echo done > units.done", ".endc", ".end"]) + "\n"


def measure(design, corner, folder, silicon=False):
    run_text(deck(design, corner, silicon), "units.sp", folder, "units.done")
    path = Path(folder) / "ngspice.log"
    found = dict(PRINTED.findall(path.read_text()))
    if set(found) != {"r_ohm", "c_f", "rs_ohm"}:
        raise DesignError(f"{path}: r_ohm, rs_ohm or c_f not printed")
    units = Units(*(number(found[name], name, path) for name in ("r_ohm", "c_f", "rs_ohm")))
    if not (units.r_unit > 0 and units.c_unit > 0 and units.r_string > 0):
        raise DesignError(f"{folder}/ngspice.log: unit values {units} are not positive")
    return units

# ---------------------------------------------------------------------------
# corners.py: corner table and the kit's model header
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from draftsizer import DesignError
from draftsizer.kit import get_kit
from draftsizer.machine import KIT, kit_root


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    temp: float
    vdd: float


# the three sign-off corners, then ss_cold for the headroom check
CORNERS = {
    "tt":      Corner("tt",      "tt", "nom",  "nom",  27,  1.80),
    "ss_hot":  Corner("ss_hot",  "ss", "high", "high", 85,  1.62),
    "ff_cold": Corner("ff_cold", "ff", "low",  "low",  -40, 1.98),
    "ss_cold": Corner("ss_cold", "ss", "high", "high", -40, 1.62),
}
SIGNOFF_CORNERS = ("tt", "ss_hot", "ff_cold")
HEADROOM_CORNER = "ss_cold"

# the other crossings of the supply, temperature and passive ranges
CROSSINGS = {
    "ff_hot_low":    Corner("ff_hot_low",    "ff", "low",  "low",  85,  1.62),
    "ff_hot":        Corner("ff_hot",        "ff", "low",  "low",  85,  1.98),
    "sf_cold":       Corner("sf_cold",       "sf", "nom",  "nom",  -40, 1.80),
    "sf_hot":        Corner("sf_hot",        "sf", "nom",  "nom",  85,  1.80),
    "fs_cold":       Corner("fs_cold",       "fs", "nom",  "nom",  -40, 1.80),
    "fs_hot":        Corner("fs_hot",        "fs", "nom",  "nom",  85,  1.80),
    "ss_hot_low_rc": Corner("ss_hot_low_rc", "ss", "low",  "low",  85,  1.62),
    "ff_cold_high_rc": Corner("ff_cold_high_rc", "ff", "high", "high", -40, 1.98),
}
LEAKAGE_CORNER = "ff_hot"

# the typical process at both ends of the temperature range, for the reference's drift
DRIFT = {
    "tt_cold": Corner("tt_cold", "tt", "nom", "nom", -40, 1.80),
    "tt_hot":  Corner("tt_hot",  "tt", "nom", "nom", 85,  1.80),
}


def corner(name):
    if name in CORNERS:
        return CORNERS[name]
    if name in CROSSINGS:
        return CROSSINGS[name]
    if name in DRIFT:
        return DRIFT[name]
    raise DesignError(f"unknown corner {name} (corners: {', '.join([*CORNERS, *CROSSINGS, *DRIFT])})")


RESISTOR_CASES = ("simulated", "silicon")


def silicon_lines(name):
    """res_xhigh_po at its silicon value: the corner's body sheet with the model's
    temperature coefficients applied, which ngspice drops on the expression body.

    ngspice fixes a parameter that holds a GAUSS term when it reads it, and a
    later plain .param does not replace it, so the line keeps the kit's form.
    """
    point = corner(name)
    sheet = get_kit(KIT).xpoly_silicon_sheet(point.res, point.temp)
    return [f".param sw_sky130_fd_pr__res_xhigh_po_rs = {{{sheet:.6f}}} "
            f"+ process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)"]


def header(name, seed=None, silicon=False):
    """Model lines of a corner, composed as the kit's combined library does.

    With a seed, device mismatch is switched on and drawn from that seed. With
    silicon, every res_xhigh_po takes its silicon value at the corner's
    temperature.
    """
    point = corner(name)
    combined = kit_root() / "libs.tech" / "combined"
    rescap = {"nom": "typical"}.get(point.res, point.res)
    capname = {"nom": "typical"}.get(point.cap, point.cap)
    lines = [f".param MC_MM_SWITCH={0 if seed is None else 1}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for part in (f"parameters_fet_{point.process}", f"parameters_res_{point.res}",
                 f"parameters_cap_{point.cap}", "models_global", "models_fet", "models_bjt",
                 "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {combined}/continuous/{part}.spice")
    lines += [f".include {combined}/corners/{point.process}.spice",
              f".include {combined}/corners/{point.process}/specialized_cells.spice",
              f".include {combined}/rescap/res_{rescap}__cap_{capname}.spice",
              f".include {combined}/rescap/res_{rescap}__cap_{capname}__lin.spice",
              f".temp {point.temp:g}"]
    if silicon:
        lines += silicon_lines(name)
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines

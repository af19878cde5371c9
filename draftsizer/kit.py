# ---------------------------------------------------------------------------
# kit.py: process kits and their device data
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from draftsizer import DesignError


@dataclass(frozen=True)
class Kit:
    name: str
    mim: str
    mim_min_um: float
    mim_area_ff_um2: float
    mim_edge_um: float
    xpoly_prefix: str
    xpoly_widths: tuple
    xpoly_min_length_um: float
    xpoly_sheet_ohm: float
    xpoly_head_ohm_um: float
    xpoly_length_trim_um: float
    xpoly_width_trim_um: float
    xpoly_sheet_by_corner: dict    # body sheet of each resistor corner, Ohm
    xpoly_tc1: float               # body coefficients, tc1 + tc1_per_ohm x sheet
    xpoly_tc1_per_ohm: float
    xpoly_tc2: float
    xpoly_tnom: float
    grid_um: float                 # manufacturing grid

    def xpoly(self, width_um):
        if width_um not in self.xpoly_widths:
            raise DesignError(
                f"{self.name} has no res_xhigh_po of width {width_um} um "
                f"(widths: {', '.join(str(w) for w in self.xpoly_widths)})")
        return f"{self.xpoly_prefix}_{str(width_um).replace('.', 'p')}"

    def mim_ff(self, width_um, length_um):
        return (self.mim_area_ff_um2 * (width_um + self.mim_edge_um)
                * (length_um + self.mim_edge_um))

    def xpoly_ohm(self, width_um, length_um):
        # typical model equations of the kit's res_xhigh_po, width at or above 0.69 um
        weff = width_um - self.xpoly_width_trim_um
        head = self.xpoly_head_ohm_um / (weff + 1.41)
        body = self.xpoly_sheet_ohm * (length_um - self.xpoly_length_trim_um) / weff
        return 2 * head + body

    def xpoly_length(self, width_um, ohm):
        """Length of one res_xhigh_po whose typical value is ohm, the inverse of xpoly_ohm."""
        weff = width_um - self.xpoly_width_trim_um
        head = self.xpoly_head_ohm_um / (weff + 1.41)
        return (ohm - 2 * head) * weff / self.xpoly_sheet_ohm + self.xpoly_length_trim_um

    def xpoly_segments(self, width_um, ohm, longest_um):
        """The fewest equal units of at most longest_um that give ohm in series:
        their count and length, on the manufacturing grid."""
        if not ohm > 0 or not longest_um >= self.xpoly_min_length_um:
            raise DesignError(f"no res_xhigh_po units give {ohm} Ohm within {longest_um} um")
        for count in range(1, 1001):
            length = round(round(self.xpoly_length(width_um, ohm / count) / self.grid_um)
                           * self.grid_um, 3)
            if length <= longest_um:
                break
        else:
            raise DesignError(f"{ohm:.0f} Ohm needs over 1000 res_xhigh_po units of {longest_um} um")
        if length < self.xpoly_min_length_um:
            raise DesignError(f"{ohm:.0f} Ohm is shorter than one res_xhigh_po of "
                              f"{self.xpoly_min_length_um} um")
        return count, length

    def xpoly_silicon_sheet(self, res_corner, temp):
        """Body sheet at a temperature, with the coefficients that ngspice drops."""
        sheet = self.xpoly_sheet_by_corner[res_corner]
        step = temp - self.xpoly_tnom
        tc1 = self.xpoly_tc1 + self.xpoly_tc1_per_ohm * sheet
        return sheet * (1 + tc1 * step + self.xpoly_tc2 * step * step)


# ---------------------------------------------------------------------------
# Kit table
# ---------------------------------------------------------------------------
KITS = {
    "sky130A": Kit(
        name                 = "sky130A",
        mim                  = "sky130_fd_pr__cap_mim_m3_1",
        mim_min_um           = 1.0,
        mim_area_ff_um2      = 2.0,
        mim_edge_um          = 0.15,
        xpoly_prefix         = "sky130_fd_pr__res_xhigh_po",
        xpoly_widths         = (0.69, 1.41, 2.85, 5.73),
        xpoly_min_length_um  = 0.5,
        xpoly_sheet_ohm      = 2000.0,
        xpoly_head_ohm_um    = 188.2,
        xpoly_length_trim_um = 0.0592,
        xpoly_width_trim_um  = 0.056,
        xpoly_sheet_by_corner = {"nom": 2000.0, "high": 2300.0, "low": 1700.0},
        xpoly_tc1            = -1.47e-3,
        xpoly_tc1_per_ohm    = -5e-7,
        xpoly_tc2            = 2.7e-6,
        xpoly_tnom           = 25.0,
        grid_um              = 0.005,
    ),
}


def get_kit(name):
    try:
        return KITS[name]
    except KeyError:
        raise DesignError(f"unknown kit '{name}' (known: {', '.join(sorted(KITS))})") from None

# ---------------------------------------------------------------------------
# ota.py: sizing of the degenerated OTA from the device tables
# ---------------------------------------------------------------------------
import itertools
import math
from dataclasses import asdict, dataclass

import numpy

from draftsizer import DesignError, theory
from draftsizer.corners import CORNERS, HEADROOM_CORNER, SIGNOFF_CORNERS
from draftsizer.gmid import WIDTH_UM, table

PAIR, MIRROR, TAIL = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8"
GM_RS_LOW, GM_RS_HIGH = 1.0, 1.5
FREQUENCY_LOW, FREQUENCY_HIGH = 0.7e6, 1.3e6
SATURATED = 0.95           # share of the saturated line that counts as saturated
FOURIER_POINTS = 64        # samples a period of the describing function
SOLVE_STEPS = 60           # bisection steps of the pair's large-signal current
BENCH_PEAKS = (0.09, 0.13) # the OTA bench's large-signal inputs, V

# search grid, tried in this order so that the first best is kept
PAIR_LENGTHS = (0.5, 1.0, 2.0)
PAIR_FINGERS = (2, 4, 6, 8, 12, 16)
TAIL_RATIOS = (2, 3, 4)    # tail current over the reference current
DEGENERATION_UNITS = (1, 2, 3, 4, 5, 6, 7, 8)
MIRROR_LENGTH, MIRROR_FINGERS = 2.0, 2
TAIL_LENGTH, REF_FINGERS = 2.0, 2


@dataclass(frozen=True)
class OtaSize:
    pair_l: float
    pair_fingers: int
    mirror_l: float
    mirror_fingers: int
    tail_l: float
    ref_fingers: int
    tail_fingers: int
    degeneration_units: int        # res_xhigh_po units a side
    ref_ua: float                  # reference current into the bias diode

    @property
    def tail_ua(self):
        return self.ref_ua * self.tail_fingers / self.ref_fingers

    @property
    def supply_ua(self):
        return 2 * self.tail_ua + self.ref_ua


@dataclass
class CornerFigures:
    corner: str
    vdd: float
    vcm: float
    r_unit: float
    c_stage: float
    gm: float
    gmbs: float
    gm_rs: float
    gm_small: float
    gm_large: float                # at the regulated amplitude
    g_out: float
    vgs_pair: float
    vsg_mirror: float
    margins: dict
    bench_large: dict              # large-signal Gm at the bench's peaks
    frequency: float = math.nan    # with an ideal buffer

    @property
    def least_margin(self):
        return min(self.margins.values())


# ---------------------------------------------------------------------------
# device pieces
# ---------------------------------------------------------------------------
def saturation_voltage(device_table, length, density):
    """Smallest VDS on the grid at which the current reaches SATURATED of its saturated line."""
    key = (str(device_table.path), length, round(density, 15))
    if key not in _SATURATION:
        # the saturated line through 0.6 V and 0.9 V carries the channel-length
        # modulation, so a long-channel slope is not taken for triode
        vgs = device_table.vgs_for(length, density, 0.6)
        currents = device_table.current_along_vds(length, vgs)
        at_low, at_high = numpy.interp([0.6, 0.9], device_table.vds, currents)
        line = at_low + (at_high - at_low) * (device_table.vds - 0.6) / 0.3
        reached = numpy.nonzero(currents >= SATURATED * line)[0]
        if not len(reached):
            raise DesignError(f"{device_table.path}: no VDS on the grid saturates "
                              f"L = {length:g} um")
        _SATURATION[key] = float(device_table.vds[reached[0]])
    return _SATURATION[key]


_SATURATION = {}


def pair_currents(inputs, tail, resistance, vgs_of):
    """Output current 2 i of the split-tail pair at each differential input.

    Each side carries tail +/- i, and vd = VGS(tail + i) - VGS(tail - i) + 2 R i,
    solved by bisection on all inputs at once.
    """
    inputs = numpy.asarray(inputs, float)
    low = numpy.full_like(inputs, -tail * (1 - 1e-6))
    high = numpy.full_like(inputs, tail * (1 - 1e-6))
    for _ in range(SOLVE_STEPS):
        middle = 0.5 * (low + high)
        above = vgs_of(tail + middle) - vgs_of(tail - middle) + 2 * resistance * middle > inputs
        high = numpy.where(above, middle, high)
        low = numpy.where(above, low, middle)
    return low + high


def describing_gm(amplitude, tail, resistance, vgs_of):
    """Fundamental of the output current over a sine of the given peak, per volt."""
    angles = 2 * math.pi * (numpy.arange(FOURIER_POINTS) + 0.5) / FOURIER_POINTS
    currents = pair_currents(amplitude * numpy.sin(angles), tail, resistance, vgs_of)
    return 2 * float(numpy.mean(currents * numpy.sin(angles))) / amplitude


def vgs_curve(device_table, length, fingers, vds, vsb):
    """VGS as a function of the drain current of a device of that many fingers."""
    voltages, currents = device_table.current_curve(length, vds, vsb)
    logs = numpy.log(numpy.maximum(currents * fingers, 1e-30))
    keep = numpy.concatenate(([True], numpy.diff(logs) > 0))
    logs, voltages = logs[keep], voltages[keep]
    return lambda current: numpy.interp(numpy.log(numpy.maximum(current, 1e-30)), logs, voltages)


def pair_bias(pair, length, density, vcm):
    """VGS and VSB of a pair device whose gate sits at vcm, its source above the substrate."""
    vsb = 0.3
    for _ in range(3):
        vgs = pair.vgs_for(length, density, 0.5, min(max(vsb, 0.0), 0.4))
        vsb = vcm - vgs
    return vgs, min(max(vsb, 0.0), 0.4)


# ---------------------------------------------------------------------------
# one size at one corner
# ---------------------------------------------------------------------------
def evaluate(size, corner, units, tables, target):
    point = CORNERS[corner]
    vcm = target.vcm_fraction * point.vdd
    peak = target.amplitude_peak
    pair, mirror, tail_table = (tables[device, corner] for device in (PAIR, MIRROR, TAIL))

    tail = size.tail_ua * 1e-6
    pair_width = size.pair_fingers * WIDTH_UM
    density = tail / pair_width

    vgs, vsb = pair_bias(pair, size.pair_l, density, vcm)
    device = pair.at(size.pair_l, vgs, vgs, pair_width, vsb)
    gm, gmbs = device["gm"], device["gmbs"]
    resistance = size.degeneration_units * units.r_unit
    gm_rs = gm * resistance
    gm_small = gm / (1 + (gm + gmbs) * resistance)

    # mirror and output conductance
    mirror_width = size.mirror_fingers * WIDTH_UM
    vsg = mirror.vgs_for(size.mirror_l, tail / mirror_width, 0.5)
    g_mirror = mirror.at(size.mirror_l, vsg, point.vdd - vcm, mirror_width)["gds"]
    diode = mirror.at(size.mirror_l, vsg, vsg, mirror_width)
    f_mirror = diode["gm"] / (2 * math.pi * 2 * diode["cgg"])
    g_out = g_mirror + device["gds"] / (1 + (gm + gmbs) * resistance)

    # large-signal transconductance at the regulated amplitude
    vgs_of = vgs_curve(pair, size.pair_l, size.pair_fingers, vgs, vsb)
    effective = resistance * (1 + gmbs / gm)
    gm_large = describing_gm(target.input_peak, tail, effective, vgs_of)
    bench = {peak: describing_gm(peak, tail, effective, vgs_of) for peak in BENCH_PEAKS}

    # headroom with the phase at its peak
    tail_width = size.tail_fingers * WIDTH_UM
    margins = {
        "tail": (vcm - peak) - vgs - saturation_voltage(tail_table, size.tail_l, tail / tail_width),
        "pair": (point.vdd - vsg) - (vcm + peak - vgs) - saturation_voltage(pair, size.pair_l, density),
        "mirror": point.vdd - (vcm + peak) - saturation_voltage(mirror, size.mirror_l,
                                                                tail / mirror_width),
    }
    figures = CornerFigures(corner, point.vdd, vcm, units.r_unit, units.c_unit * target.cap_units,
                            gm, gmbs, gm_rs, gm_small, gm_large, g_out, vgs, vsg, margins, bench)
    figures.c_in = device["cgg"] / (1 + (gm + gmbs) * resistance)
    figures.f_mirror = f_mirror
    return figures


def predict_frequency(figures, target, stage_of=None):
    """Frequency with an ideal buffer, or with the stage that stage_of builds."""
    if stage_of is None:
        stage = theory.Stage(gm=figures.gm_large, c=figures.c_stage, c_z=target.z_parasitic,
                             g_z=figures.g_out, r1=target.r1_units * figures.r_unit,
                             r2=target.r2_units * figures.r_unit, f_mirror=figures.f_mirror)
    else:
        stage = stage_of(figures)
    return theory.predict(stage, target.phases).frequency


def worst_margin(figures):
    """The corner and part with the least headroom."""
    if not figures:
        raise DesignError("no corners to check for headroom")
    worst = min(figures, key=lambda item: item.least_margin)
    part = min(worst.margins, key=worst.margins.get)
    return worst.corner, part, worst.margins[part]


# ---------------------------------------------------------------------------
# search
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Target:
    phases: int
    frequency: float
    amplitude_peak: float          # V, of a phase
    vcm_fraction: float
    cap_units: int
    r1_units: int
    r2_units: int
    z_parasitic: float             # F beside C at z
    ref_ua: float

    @property
    def input_peak(self):
        """Peak across the OTA inputs: sin(pi/n) of the phase's."""
        return self.amplitude_peak * math.sin(math.pi / self.phases)


def candidates(target):
    for pair_l, fingers, ratio, units in itertools.product(
            PAIR_LENGTHS, PAIR_FINGERS, TAIL_RATIOS, DEGENERATION_UNITS):
        yield OtaSize(pair_l=pair_l, pair_fingers=fingers, mirror_l=MIRROR_LENGTH,
                      mirror_fingers=MIRROR_FINGERS * ratio, tail_l=TAIL_LENGTH,
                      ref_fingers=REF_FINGERS, tail_fingers=REF_FINGERS * ratio,
                      degeneration_units=units, ref_ua=target.ref_ua)


def size(target, units, tables, stage_of=None):
    """The size whose corner frequencies lie closest to the target, or the reason none fits.

    Each kind of refusal keeps the candidate that came nearest to passing, so
    the message says how far the best attempt fell short.
    """
    best, best_score, refusals = None, math.inf, {}

    def refuse(kind, distance, message):
        if kind not in refusals or distance < refusals[kind][0]:
            refusals[kind] = (distance, message)

    corners = SIGNOFF_CORNERS + (HEADROOM_CORNER,)
    for candidate in candidates(target):
        figures = [evaluate(candidate, corner, units[corner], tables, target) for corner in corners]
        typical = figures[0]
        if not GM_RS_LOW <= typical.gm_rs <= GM_RS_HIGH:
            refuse("gm Rs", max(GM_RS_LOW - typical.gm_rs, typical.gm_rs - GM_RS_HIGH),
                   f"{typical.gm_rs:.3f} at tt, outside {GM_RS_LOW:g} to {GM_RS_HIGH:g}")
            continue
        corner, part, margin = worst_margin(figures)
        if margin < 0:
            refuse("headroom", -margin, f"{part} short by {-margin * 1000:.0f} mV at {corner}")
            continue
        for item in figures:
            item.frequency = predict_frequency(item, target, stage_of)
        signoff = figures[:len(SIGNOFF_CORNERS)]
        outside = [item for item in signoff
                   if not FREQUENCY_LOW <= item.frequency <= FREQUENCY_HIGH]
        if outside:
            distance = max(max(math.log(FREQUENCY_LOW / item.frequency),
                               math.log(item.frequency / FREQUENCY_HIGH)) for item in outside)
            refuse("frequency", distance, ", ".join(f"{item.frequency / 1e6:.3f} MHz at "
                                                    f"{item.corner}" for item in outside))
            continue
        score = max(abs(math.log(item.frequency / target.frequency)) for item in signoff)
        if score < best_score - 1e-12:
            best, best_score = (candidate, figures), score
    if best is None:
        reasons = "; ".join(f"{kind} {message}" for kind, (_, message) in refusals.items())
        raise DesignError(f"no OTA size fits (nearest: {reasons})")
    return best


def load_tables(folder):
    return {(device, corner): table(folder, device, corner)
            for device in (PAIR, MIRROR, TAIL) for corner in CORNERS}


def _rounded(value):
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    if isinstance(value, float):
        return float(f"{value:.6g}")
    return value


def as_dict(chosen, figures):
    return _rounded(dict(size=asdict(chosen) | dict(tail_ua=chosen.tail_ua, supply_ua=chosen.supply_ua),
                corners={item.corner: dict(gm_small_us=item.gm_small * 1e6,
                                           gm_large_us=item.gm_large * 1e6,
                                           **{f"gmls{round(peak * 1000)}_us": value * 1e6
                                              for peak, value in item.bench_large.items()},
                                           rout_mohm=1e-6 / item.g_out, gm_rs=item.gm_rs,
                                           vgs_pair=item.vgs_pair, vsg_mirror=item.vsg_mirror,
                                           margins_mv={key: 1000 * value
                                                       for key, value in item.margins.items()},
                                           cin_ff=item.c_in * 1e15,
                                           f_mirror_mhz=item.f_mirror / 1e6,
                                           frequency_mhz=item.frequency / 1e6)
                         for item in figures}))

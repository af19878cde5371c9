# ---------------------------------------------------------------------------
# ota.py: sizing of the degenerated OTA from the device tables
# ---------------------------------------------------------------------------
import copy
import itertools
import math
from dataclasses import asdict, dataclass

import numpy

from draftsizer import DesignError, outside, theory
from draftsizer.corners import CORNERS, HEADROOM_CORNER, SIGNOFF_CORNERS, header
from draftsizer.gmid import WIDTH_UM, table
from draftsizer.spice import ac_points, printed, run_text, wired

PAIR, MIRROR, TAIL = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8"
GM_RS_LOW, GM_RS_HIGH = 1.0, 1.5
FREQUENCY_LOW, FREQUENCY_HIGH = 0.7e6, 1.3e6
BALANCE = 0.01             # margins to both frequency limits equal within
MARGIN_AIM = 0.03          # least equal margin, else a listed shortfall
HEADROOM_AIM = 0.050       # V of VDS above the saturation voltage, at every peak
HEADROOM_FLOOR = 0.0       # the least kept where no vcm reaches the aim
SATURATED = 0.95           # share of the saturated line that counts as saturated
LINE_FROM, LINE_TO = 0.6, 0.9   # V of VDS, the saturated line
KNEE_TOP = 0.45            # V, highest saturation voltage that the line can judge
FOURIER_POINTS = 64        # samples a period of the describing function
SOLVE_STEPS = 60           # bisection steps of the pair's large-signal current
BIAS_STEPS = 20            # fixed-point steps of the pair's source voltage
BIAS_TOLERANCE = 1e-5      # V
BENCH_PEAKS = (0.09, 0.13) # the OTA bench's large-signal inputs, V

# search grid, tried in this order so that the first best is kept
PAIR_LENGTHS = (0.5, 1.0, 2.0)
PAIR_FINGERS = (2, 4, 6, 8, 12, 16)
TAIL_FINGERS = (8, 10, 12, 14, 16)    # 2 to 4 times the reference current, by halves
DEGENERATION_UNITS = (1, 2, 3, 4, 5, 6, 7, 8)
MIRROR_LENGTHS = (2.0, 1.0)
MIRROR_FINGERS = 2         # fingers for each uA, rounded up to even
TAIL_LENGTH, REF_FINGERS = 2.0, 4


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
    headroom: dict                 # by peak ("regulated", "startup") and test, V
    bench_large: dict              # large-signal Gm at the bench's peaks
    frequency: float = math.nan    # with an ideal buffer

    @property
    def margins(self):
        """The binding margins: the saturation test at the start-up peak."""
        return self.headroom["startup"]

    @property
    def least_margin(self):
        return min(self.margins.values(), key=judged)


# ---------------------------------------------------------------------------
# device pieces
# ---------------------------------------------------------------------------
def saturation_voltage(device_table, length, density):
    """VDS at which the current reaches SATURATED of its saturated line.

    Linear between the two grid points that bracket that share.
    """
    key = (str(device_table.path), length, round(density, 15))
    if key not in _SATURATION:
        # the saturated line through LINE_FROM and LINE_TO carries the channel-length
        # modulation, so a long-channel slope is not taken for triode
        vgs = device_table.vgs_for(length, density, LINE_FROM)
        currents = device_table.current_along_vds(length, vgs)
        at_low, at_high = numpy.interp([LINE_FROM, LINE_TO], device_table.vds, currents)
        line = at_low + (at_high - at_low) * (device_table.vds - LINE_FROM) / (LINE_TO - LINE_FROM)
        share = currents / line
        upper = int(numpy.argmax(share >= SATURATED))
        where = f"{device_table.path}: L = {length:g} um at {density:.4g} A/um"
        if upper == 0:
            raise DesignError(f"{where} saturates below the table's lowest VDS of "
                              f"{device_table.vds[0]:g} V")
        lower = upper - 1
        fraction = (SATURATED - share[lower]) / (share[upper] - share[lower])
        knee = float(device_table.vds[lower]
                     + fraction * (device_table.vds[upper] - device_table.vds[lower]))
        if outside(knee, high=KNEE_TOP):
            raise DesignError(f"{where} saturates only at {knee:.3f} V, above the "
                              f"{KNEE_TOP:g} V that a line from {LINE_FROM:g} V can judge")
        _SATURATION[key] = knee
    return _SATURATION[key]


_SATURATION = {}


def model_saturation(device_table, length, density, vsb=0.0):
    """The model's own VDSAT at a current density, read at VDS = LINE_FROM."""
    vgs = device_table.vgs_for(length, density, LINE_FROM, vsb)
    return device_table.at(length, vgs, LINE_FROM, vsb=vsb)["vdsat"]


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


def input_capacitance(device, resistance, g_drain):
    """Gate capacitance of one device of a split-tail pair, the other gate held.

    The driven source follows the gate through the string of 2 resistance, so
    Cgs sees only the share of the input left across it, Cgd carries the
    Miller gain to a drain of conductance g_drain, and Cgb sees the whole input.
    """
    gm, gmbs = device["gm"], device["gmbs"]
    degeneration = 1 + (gm + gmbs) * resistance
    across = (1 + gmbs * (1 / (gm + gmbs) + 2 * resistance)) / (2 * degeneration)
    drain_gain = gm / (2 * degeneration * g_drain)
    cgb = device["cgg"] - device["cgs"] - device["cgd"]
    return device["cgs"] * across + cgb + device["cgd"] * (1 + drain_gain)


class NoRoom(DesignError):
    """The pair's source would sit below the substrate, so no tail fits under it."""

    def __init__(self, source, gate, corner):
        super().__init__(f"pair source at {source * 1000:.0f} mV with its gate at {gate:.3f} V "
                         f"at {corner}, below vss")
        self.source, self.corner = source, corner

    def shortfall(self, tail_table, length, density, least):
        """How far the tail falls short at least, for ranking the refusal."""
        return least - (self.source - saturation_voltage(tail_table, length, density))


def pair_bias(pair, length, density, vcm, corner=""):
    """VGS and VSB of a pair device whose gate sits at vcm, its source above the substrate.

    The body term moves VGS by a fifth of a change in VSB, so the fixed point
    settles within a few steps; a VSB outside the table is refused, not clamped.
    """
    key = (str(pair.path), length, round(density, 15), round(vcm, 9))
    if key in _BIAS:
        vgs, vsb = _BIAS[key]
        if vsb < 0:
            raise NoRoom(vsb, vcm, corner)
        return vgs, vsb
    vsb = 0.0
    for _ in range(BIAS_STEPS):
        vgs = pair.vgs_for(length, density, 0.5, vsb)
        if outside(vgs):
            raise DesignError(f"{pair.path}: VGS {vgs} at {density:.4g} A/um and VSB {vsb:.4f} V")
        if vcm - vgs < 0:
            _BIAS[key] = (vgs, vcm - vgs)
            raise NoRoom(vcm - vgs, vcm, corner)
        settled = abs((vcm - vgs) - vsb) < BIAS_TOLERANCE
        vsb = vcm - vgs
        if settled:
            _BIAS[key] = (vgs, vsb)
            return vgs, vsb
    raise DesignError(f"{pair.path}: the pair's source does not settle within {BIAS_STEPS} "
                      f"steps at vcm = {vcm:.3f} V (last VSB {vsb:.4f} V)")


_BIAS = {}


def source_voltage(pair, length, density, gate, corner=""):
    """The pair's source with its gate at gate; below the substrate, as it stands at VSB = 0."""
    try:
        return gate - pair_bias(pair, length, density, gate, corner)[0]
    except NoRoom as error:
        return error.source


# ---------------------------------------------------------------------------
# one size at one corner
# ---------------------------------------------------------------------------
def evaluate(size, corner, units, tables, target, large=True):
    """Figures of one size at one corner; with large=False the large-signal Gm is left
    for large_signal, since a size that fails its headroom needs none."""
    point = CORNERS[corner]
    vcm = target.vcm_fraction * point.vdd
    pair, mirror, tail_table = (tables[device, corner] for device in (PAIR, MIRROR, TAIL))

    tail = size.tail_ua * 1e-6
    pair_width = size.pair_fingers * WIDTH_UM
    density = tail / pair_width

    vgs, vsb = pair_bias(pair, size.pair_l, density, vcm, corner)
    device = pair.at(size.pair_l, vgs, vgs, pair_width, vsb)
    gm, gmbs = device["gm"], device["gmbs"]
    resistance = size.degeneration_units * units.r_unit
    gm_rs = gm * resistance
    gm_small = gm / (1 + (gm + gmbs) * resistance)

    # mirror and output conductance
    mirror_width = size.mirror_fingers * WIDTH_UM
    vsg = mirror.vgs_for(size.mirror_l, tail / mirror_width, 0.5)
    output = mirror.at(size.mirror_l, vsg, point.vdd - vcm, mirror_width)
    diode = mirror.at(size.mirror_l, vsg, vsg, mirror_width)
    c_mirror = diode["cgg"] + output["cgg"] + device["cgd"] + dict(target.inner_wiring).get("d1", 0.0)
    f_mirror = diode["gm"] / (2 * math.pi * c_mirror)
    g_out = output["gds"] + device["gds"] / (1 + (gm + gmbs) * resistance)

    # headroom with both inputs at the phase's trough and at its peak
    tail_density = tail / (size.tail_fingers * WIDTH_UM)
    mirror_density = tail / mirror_width
    saturated = {"tail": saturation_voltage(tail_table, size.tail_l, tail_density),
                 "pair": saturation_voltage(pair, size.pair_l, density),
                 "mirror": saturation_voltage(mirror, size.mirror_l, mirror_density)}
    headroom = {}
    for name, peak in (("regulated", target.amplitude_peak), ("startup", target.startup_peak)):
        highest = source_voltage(pair, size.pair_l, density, vcm + peak, corner)
        room = {"tail": source_voltage(pair, size.pair_l, density, vcm - peak, corner),
                "pair": (point.vdd - vsg) - highest, "mirror": point.vdd - (vcm + peak)}
        headroom[name] = {part: room[part] - saturated[part] for part in room}
        headroom[f"{name}_vdsat"] = {
            "tail": room["tail"] - model_saturation(tail_table, size.tail_l, tail_density),
            "pair": room["pair"] - model_saturation(pair, size.pair_l, density, highest),
            "mirror": room["mirror"] - model_saturation(mirror, size.mirror_l, mirror_density)}

    figures = CornerFigures(corner, point.vdd, vcm, units.r_unit, units.c_unit * target.cap_units,
                            gm, gmbs, gm_rs, gm_small, math.nan, g_out, vgs, vsg, headroom, {})
    figures.c_in = input_capacitance(device, resistance, diode["gm"])
    figures.f_mirror = f_mirror
    figures.large_inputs = (tail, resistance * (1 + gmbs / gm),
                            vgs_curve(pair, size.pair_l, size.pair_fingers, vgs, vsb))
    figures.large_key = (size, corner, str(pair.path), vcm, units.r_unit)
    if large:
        large_signal(figures, target)
    return figures


def screened(size, corner, units, tables, target):
    """evaluate with large=False, kept for the next round of the same search.

    Each call gets its own copy, since the rounds that follow change the figures.
    """
    key = (size, corner, units, tuple(sorted(str(item.path) for item in tables.values())), target)
    if key not in _SCREENED:
        _SCREENED[key] = evaluate(size, corner, units, tables, target, large=False)
    return copy.copy(_SCREENED[key])


_SCREENED = {}
_LARGE = {}


def large_signal(figures, target):
    """The large-signal Gm at the regulated amplitude and at the bench's peaks.

    The searches ask again for the same size at the same point, so each is kept.
    """
    key = (figures.large_key, target.input_peak)
    if key not in _LARGE:
        tail, effective, vgs_of = figures.large_inputs
        _LARGE[key] = (describing_gm(target.input_peak, tail, effective, vgs_of),
                       {peak: describing_gm(peak, tail, effective, vgs_of) for peak in BENCH_PEAKS})
    figures.gm_large, figures.bench_large = _LARGE[key][0], dict(_LARGE[key][1])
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


# ---------------------------------------------------------------------------
# windows of the sizing, each a reason or None
# ---------------------------------------------------------------------------
def judge_gm_rs(gm_rs):
    if not GM_RS_LOW <= gm_rs <= GM_RS_HIGH:
        return f"{gm_rs:.3f} at tt, outside {GM_RS_LOW:g} to {GM_RS_HIGH:g}"
    return None


def judge_frequency(frequency, corner):
    if not FREQUENCY_LOW <= frequency <= FREQUENCY_HIGH:
        return (f"{frequency / 1e6:.4f} MHz at {corner}, outside {FREQUENCY_LOW / 1e6:g} to "
                f"{FREQUENCY_HIGH / 1e6:g} MHz")
    return None


def judge_headroom(corner, part, margin, least=HEADROOM_AIM):
    if outside(margin, low=least):
        return f"{part} {margin * 1000:.1f} mV at {corner}, short of {least * 1000:g} mV"
    return None


def worst_margin(figures):
    """The corner and part with the least headroom."""
    if not figures:
        raise DesignError("no corners to check for headroom")
    worst = min(figures, key=lambda item: judged(item.least_margin))
    part = min(worst.margins, key=lambda name: judged(worst.margins[name]))
    return worst.corner, part, worst.margins[part]


def judged(value):
    """A figure's rank for the least-pickers, where one that is no number ranks least."""
    return -math.inf if outside(value) else value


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
    startup_peak: float = math.nan # V, the largest start-up peak of a phase
    least_headroom: float = HEADROOM_AIM
    inner_wiring: tuple = ()       # (net, F) of the drawn cell's wiring, d1 the mirror's
    z_per_unit: float = 0.0        # F of z wiring that each further MiM unit adds

    @property
    def input_peak(self):
        """Peak across the OTA inputs: sin(pi/n) of the phase's."""
        return self.amplitude_peak * math.sin(math.pi / self.phases)


def candidates(target):
    # every device is drawn as pairs of fingers, so the mirror takes an even count
    for mirror_l, pair_l, fingers, tail, units in itertools.product(
            MIRROR_LENGTHS, PAIR_LENGTHS, PAIR_FINGERS, TAIL_FINGERS, DEGENERATION_UNITS):
        mirror = 2 * math.ceil(MIRROR_FINGERS * tail / REF_FINGERS / 2)
        yield OtaSize(pair_l=pair_l, pair_fingers=fingers, mirror_l=mirror_l,
                      mirror_fingers=mirror, tail_l=TAIL_LENGTH, ref_fingers=REF_FINGERS,
                      tail_fingers=tail, degeneration_units=units, ref_ua=target.ref_ua)


def recorded_size(size):
    """The fields of a size that the wiring file records."""
    return (size.pair_l, size.pair_fingers, size.mirror_l, size.mirror_fingers,
            size.tail_fingers, size.degeneration_units)


def margins(frequencies):
    """Margins of the lowest and the highest frequency to the row's limits, as fractions."""
    if not frequencies:
        raise DesignError("no frequencies to judge")
    if any(outside(value) for value in frequencies):
        raise DesignError(f"frequencies {', '.join(f'{value:g}' for value in frequencies)} Hz are "
                          f"not all finite numbers")
    return min(frequencies) / FREQUENCY_LOW - 1, 1 - max(frequencies) / FREQUENCY_HIGH


def judge_balance(low, high):
    """None where both margins are equal within BALANCE and reach MARGIN_AIM, else the reason."""
    if outside(low) or outside(high):
        return f"margins {low} and {high} are not both finite numbers"
    if outside(abs(low - high), high=BALANCE):
        return (f"margins {100 * low:.2f} % to {FREQUENCY_LOW / 1e6:g} MHz and {100 * high:.2f} % "
                f"to {FREQUENCY_HIGH / 1e6:g} MHz differ by more than {100 * BALANCE:g} %")
    if outside(min(low, high), low=MARGIN_AIM):
        return (f"equal margin {100 * min(low, high):.2f} %, short of the {100 * MARGIN_AIM:g} % "
                f"aim")
    return None


def size(target, units, tables, stage_of=None, counts=None, scale=None, prefer=None):
    """The OTA and the MiM count a stage that centre the frequency, or the reason none fits.

    Among the sizes and counts whose margins to both frequency limits are
    equal within BALANCE the cheapest is kept, or prefer, a size's recorded
    fields and its count, where it is among them; where none is balanced, the
    one with the largest least margin is kept. The frequency is predicted in full at the
    target's count and carried to the others through C + Cz, the array's own
    wiring growing with its units, and scale holds
    a corner's ratio of the full prediction with the cells' runs to this one,
    from an earlier round. Each kind of refusal keeps the candidate that came
    nearest to passing, so the message says how far the best attempt fell short.
    """
    counts = tuple(counts or (target.cap_units,))
    scale = scale or {}
    best, best_key, refusals = None, None, {}

    def refuse(kind, distance, message):
        distance = math.inf if outside(distance) else distance
        if kind not in refusals or distance < refusals[kind][0]:
            refusals[kind] = (distance, message)

    corners = SIGNOFF_CORNERS + (HEADROOM_CORNER,)
    for order, candidate in enumerate(candidates(target)):
        try:
            figures = [screened(candidate, corner, units[corner], tables, target)
                       for corner in corners]
        except NoRoom as error:
            refuse("headroom", error.shortfall(tables[TAIL, error.corner], candidate.tail_l,
                                               candidate.tail_ua * 1e-6
                                               / (candidate.tail_fingers * WIDTH_UM),
                                               target.least_headroom), str(error))
            continue
        typical = figures[0]
        reason = judge_gm_rs(typical.gm_rs)
        if reason:
            refuse("gm Rs", max(GM_RS_LOW - typical.gm_rs, typical.gm_rs - GM_RS_HIGH), reason)
            continue
        corner, part, margin = worst_margin(figures)
        reason = judge_headroom(corner, part, margin, target.least_headroom)
        if reason:
            refuse("headroom", target.least_headroom - margin, reason)
            continue
        for item in figures:
            large_signal(item, target)
        full = {item.corner: (predict_frequency(item, target, stage_of), item.c_stage
                              + stage_c_z(item, target, stage_of)) for item in figures}
        for count in counts:
            estimates = {}
            for item in figures:
                frequency, total = full[item.corner]
                added = (units[item.corner].c_unit + target.z_per_unit) * (count - target.cap_units)
                estimates[item.corner] = (frequency * total / (total + added)
                                          * scale.get(item.corner, 1.0))
            signoff = [estimates[name] for name in SIGNOFF_CORNERS]
            missed = [judge_frequency(estimates[name], name) for name in SIGNOFF_CORNERS
                      if judge_frequency(estimates[name], name)]
            if missed:
                distance = max(max(math.log(FREQUENCY_LOW / value), math.log(value / FREQUENCY_HIGH))
                               for value in signoff)
                refuse("frequency", distance, f"{'; '.join(missed)} with {count} MiM units")
                continue
            low, high = margins(signoff)
            if abs(low - high) <= BALANCE:
                key = (0, (recorded_size(candidate), count) != prefer, candidate.supply_ua,
                       count, order)
            else:
                key = (1, -min(low, high), order, count)
            if best_key is None or key < best_key:
                best_key, best = key, (candidate, figures, count, estimates)
    if best is None:
        reasons = "; ".join(f"{kind} {message}" for kind, (_, message) in refusals.items())
        raise DesignError(f"no OTA size fits (nearest: {reasons})")
    candidate, figures, count, estimates = best
    kept = []
    for item in figures:
        item = copy.copy(item)
        item.c_stage = units[item.corner].c_unit * count
        item.frequency = item.estimate = estimates[item.corner]
        kept.append(item)
    return candidate, kept, count


def stage_c_z(figures, target, stage_of=None):
    """The capacitance at z beside C in the stage that predicts the frequency."""
    return target.z_parasitic if stage_of is None else stage_of(figures).c_z


def load_tables(folder):
    return {(device, corner): table(folder, device, corner)
            for device in (PAIR, MIRROR, TAIL) for corner in CORNERS}


def _rounded(value):
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    if isinstance(value, float):
        return float(f"{value:.6g}")
    return value


def drawn(devices, lengths):
    """What the schematic and layout steps need beyond the counts: devices, lengths, finger."""
    return dict(finger_um=WIDTH_UM, devices=devices, lengths_um=lengths)


def as_dict(chosen, figures):
    return _rounded(dict(size=asdict(chosen) | dict(tail_ua=chosen.tail_ua, supply_ua=chosen.supply_ua),
                drawn=drawn({"pair": PAIR, "mirror": MIRROR, "tail": TAIL},
                            {"pair": chosen.pair_l, "mirror": chosen.mirror_l,
                             "tail": chosen.tail_l}),
                corners={item.corner: dict(gm_small_us=item.gm_small * 1e6,
                                           gm_large_us=item.gm_large * 1e6,
                                           **{f"gmls{round(peak * 1000)}_us": value * 1e6
                                              for peak, value in item.bench_large.items()},
                                           rout_mohm=1e-6 / item.g_out, gm_rs=item.gm_rs,
                                           vgs_pair=item.vgs_pair, vsg_mirror=item.vsg_mirror,
                                           headroom_mv=millivolts(item.headroom),
                                           cin_ff=item.c_in * 1e15,
                                           f_mirror_mhz=item.f_mirror / 1e6,
                                           frequency_mhz=item.frequency / 1e6,
                                           **model_of(item))
                         for item in figures}))


def millivolts(headroom):
    return {peak: {part: 1000 * value for part, value in parts.items()}
            for peak, parts in headroom.items()}


def model_of(item):
    """The model's own figures where the run has replaced them."""
    model = getattr(item, "model", None)
    if not model:
        return {}
    return dict(model=dict(gm_small_us=model["gm"] * 1e6, f_mirror_mhz=model["f_mirror"] / 1e6,
                           cin_ff=model["c_in"] * 1e15))


# ---------------------------------------------------------------------------
# small-signal run of the sized OTA
# ---------------------------------------------------------------------------
RUN_POINTS = (10.0, 1e6)   # Hz: the DC transconductance, and the lag near the ring


def characterise_deck(design, record, corner, vcm_fraction, ref_ua, silicon=False, inner=()):
    from draftsizer.netlist import mso3_ota
    point = CORNERS[corner]
    lines = [f"* small-signal run of the sized mso3_ota at {corner}",
             *header(corner, silicon=silicon),
             wired(mso3_ota(design, record), dict(inner)), f"vdd vdd 0 {point.vdd:g}",
             f"vcm cm 0 {vcm_fraction * point.vdd:g}", "vinp inp cm dc 0 ac 1", "vinn inn cm dc 0",
             "vout out cm dc 0", f"iref vdd ibias {ref_ua:g}u",
             "xota inp inn out ibias vdd 0 mso3_ota", ".control", "set num_threads=1"]
    lines += ac_points(RUN_POINTS, "i(vout)", "vinp", "g")
    lines += ["shell echo done > ota.done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_run(values):
    """Transconductance, the mirror pole that gives the run's lag, and the input capacitance.

    The stage takes half the output current through a one-pole mirror, whose
    lag is atan(u / 2) - atan(u) at u = f / pole; solved for u from the lag at
    the second point, the pole carries every lag of the OTA near the ring's
    frequency, the pair's sources included.
    """
    needed = [f"{name}{index}" for index in range(len(RUN_POINTS)) for name in ("gr", "gi", "ci")]
    missing = [name for name in needed if name not in values]
    if missing:
        raise DesignError(f"OTA run printed no {', '.join(missing)}")
    slow = complex(values["gr0"], values["gi0"])
    fast = complex(values["gr1"], values["gi1"])
    gm = abs(slow)
    if not 1e-7 < gm < 1e-2:
        raise DesignError(f"OTA run gives a transconductance of {gm:.4g} S")
    lag = math.atan2((fast / slow).imag, (fast / slow).real)
    if not lag < 0:
        raise DesignError(f"OTA run gives no lag at {RUN_POINTS[1]:g} Hz")
    slope = math.tan(lag)
    if outside(2 * slope * slope, high=0.25):
        raise DesignError(f"OTA run lags {-math.degrees(lag):.1f} degrees at {RUN_POINTS[1]:g} Hz, "
                          "more than a one-pole mirror can give")
    u = (-0.5 + math.sqrt(0.25 - 2 * slope * slope)) / slope
    return dict(gm=gm, f_mirror=RUN_POINTS[1] / u, c_in=values["ci1"], lag=-math.degrees(lag))


def characterise(design, record, corner, vcm_fraction, ref_ua, folder, silicon=False, inner=()):
    run_text(characterise_deck(design, record, corner, vcm_fraction, ref_ua, silicon, inner),
             "ota.sp", folder, "ota.done")
    return fit_run(printed(folder))


def take_run(item, measured):
    """Replace the model's Gm, mirror pole and input capacitance of a corner by its run.

    The large-signal Gm keeps the model's compression over the run's small-signal Gm.
    """
    item.model = dict(gm=item.gm_small, f_mirror=item.f_mirror, c_in=item.c_in)
    item.gm_large *= measured["gm"] / item.gm_small
    item.gm_small, item.f_mirror, item.c_in = measured["gm"], measured["f_mirror"], measured["c_in"]
    return item

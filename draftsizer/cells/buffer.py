# ---------------------------------------------------------------------------
# buffer.py: sizing of the differential difference buffer
# ---------------------------------------------------------------------------
import itertools
import math
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy

from draftsizer import DesignError, outside, theory
from draftsizer.corners import CORNERS, HEADROOM_CORNER, SIGNOFF_CORNERS, header
from draftsizer.gmid import WIDTH_UM
from draftsizer.cells.ota import (HEADROOM_AIM, PAIR, MIRROR, TAIL, describing_gm, drawn, input_capacitance,
                            judge_headroom, millivolts, model_saturation, NoRoom, pair_bias,
                            saturation_voltage, source_voltage, vgs_curve, _rounded)
from draftsizer.spice import ac_points, printed, run_text, wired

THRESHOLD_LOW, THRESHOLD_HIGH = 0.80, 1.15
FAULT_MARGIN = 0.10        # threshold above the swapped-count ratio
THRESHOLD_AIM = 0.01       # aimed above the higher of the two low edges
SPREAD_LIMIT = 0.8         # gain spread, one sigma, percent
# The model's aim sits under the limit, because the model leaves out the pairs
# and the mirror (about 0.2 % together) and a 20-sample run reads within about
# 16 % of the true spread.
SPREAD_AIM = 0.65
CURRENT_LIMIT = 45.0       # uA a buffer
LOAD_F = 0.1e-12           # the amux3 input on each phase
X_GATE_F = 10e-15          # beside the output stage's gate at x
MISMATCH_PAIRS = 40        # device pairs of the kit's own mismatch run
XPOLY_MISMATCH = 4.64e-2   # sw_mm of res_xhigh_po, over sqrt(w l)
TAIL_VTH_MISMATCH = 3.356e-3   # sw_mm_vth0 of nfet_01v8, V um

# search grid, cheapest first
PAIR_LENGTHS = (0.5, 1.0)
PAIR_FINGERS = (4, 8, 12)
TAIL_RATIOS = (3, 4, 5)    # tail current a side over the 1 uA reference
DEGENERATION_UNITS = (3, 4, 6)
TAIL_FINGERS_A_UA = (2, 4, 6, 8)   # tail fingers for each uA
OUTPUT_RATIOS = (1, 2)     # output stage current over 2 x tail
CC_SIDES_UM = (8.0, 10.0, 12.0)
MIRROR_LENGTH, TAIL_LENGTH = 1.0, 4.0
MIRROR_FINGERS_A_UA = 1    # mirror fingers for each uA of its side


@dataclass(frozen=True)
class BufferSize:
    pair_l: float
    pair_fingers: int
    tail_ratio: int
    tail_fingers: int          # a side
    degeneration_units: int    # a side
    mirror_fingers: int
    output_fingers: int
    sink_fingers: int
    ref_fingers: int
    cc_side_um: float
    ref_ua: float

    @property
    def tail_ua(self):
        return self.tail_ratio * self.ref_ua

    @property
    def output_ua(self):
        return 2 * self.tail_ua * self.output_fingers / self.mirror_fingers

    @property
    def supply_ua(self):
        return 4 * self.tail_ua + self.output_ua + self.ref_ua


@dataclass
class BufferCorner:
    corner: str
    gm_pair: float
    gm_small: float            # each degenerated pair
    gain: float                # closed-loop DC gain of the buffer
    a1: float                  # s term of the closed-loop denominator
    a2: float                  # s^2 term
    c_v: float
    c_z: float                 # pair input at z
    headroom: dict             # by peak ("regulated", "startup") and test, V
    spread: float = math.nan   # percent at the regulated amplitude
    offset: float = math.nan   # one sigma, V
    threshold: float = math.nan
    frequency: float = math.nan

    @property
    def margins(self):
        """The binding margins: the saturation test at the start-up peak."""
        return self.headroom["startup"]

    @property
    def bandwidth(self):
        """-3 dB frequency of the closed-loop buffer, Hz."""
        return bandwidth(self.a1, self.a2)

    def response(self, frequency):
        s = 2j * math.pi * frequency
        return self.gain / (1 + s * self.a1 + s * s * self.a2)

    @property
    def f_buffer(self):
        return 1 / (2 * math.pi * self.a1)


def bandwidth(a1, a2):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        s = 2j * math.pi * middle
        if abs(1 + s * a1 + s * s * a2) < math.sqrt(2):
            low = middle
        else:
            high = middle
    return low


# ---------------------------------------------------------------------------
# kit mismatch, from one ngspice run of many device pairs
# ---------------------------------------------------------------------------
def mismatch_deck(model, length, fingers, vgs, seed, pairs=MISMATCH_PAIRS, sign=1):
    lines = [f"* current mismatch of {model} L {length:g} um, {fingers} fingers",
             *header("tt", seed), f"vg g 0 {sign * vgs:.6f}"]
    for pair in range(pairs):
        for side in "ab":
            lines.append(f"vd{pair}{side} d{pair}{side} 0 {sign * 0.5:g}")
            for finger in range(fingers):
                lines.append(f"xm{pair}{side}{finger} d{pair}{side} g 0 0 {model} "
                             f"W={WIDTH_UM:g} L={length:g} nf=1")
    lines += [".control", "set num_threads=1", "op"]
    for pair in range(pairs):
        lines.append(f"echo pair{pair} = $&i(vd{pair}a) $&i(vd{pair}b)")
    lines += ["shell echo done > mismatch.done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tail_spread(tables, size):
    """One sigma of a tail's current, from the kit's threshold mismatch and gm/Id.

    The kit's nfet_01v8 draws only a threshold shift, scaled by its finger
    width and length as the subcircuit's delvto line gives, so this holds to
    first order. A run of 40 device pairs read a third low here.
    """
    table = tables[TAIL, "tt"]
    width = size.tail_fingers * WIDTH_UM
    device = table.at(TAIL_LENGTH, table.vgs_for(TAIL_LENGTH, size.tail_ua * 1e-6 / width, 0.5), 0.5,
                      width)
    shape = ((0.008 * 8 / TAIL_LENGTH + 0.992) * (0.035 * 7 / WIDTH_UM + 0.965)
             * (0.001 * 56 / (WIDTH_UM * TAIL_LENGTH) + 0.999))
    threshold = TAIL_VTH_MISMATCH * shape / math.sqrt(TAIL_LENGTH * width)
    return device["gm"] / device["id"] * threshold


def current_spread(model, length, fingers, vgs, folder, seed=11, sign=1):
    """One sigma of one device's current about the mean of two equal devices."""
    run_text(mismatch_deck(model, length, fingers, vgs, seed, sign=sign), "mismatch.sp", folder,
             "mismatch.done")
    return spread_of(read_pairs(Path(folder) / "ngspice.log"))


def read_pairs(path, count=MISMATCH_PAIRS):
    """The two currents of every device pair printed by the mismatch run."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignError(f"{path}: no mismatch log") from None
    pairs = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("pair"):
            continue
        match = re.match(r"^pair(\d+) = (\S+) (\S+)\s*$", line)
        try:
            if not match or int(match.group(1)) != len(pairs):
                raise ValueError
            currents = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise DesignError(f"{path}:{number}: not a pair of currents in '{line.strip()}'") from None
        if not all(math.isfinite(value) and value != 0 for value in currents):
            raise DesignError(f"{path}:{number}: current zero or not finite")
        pairs.append(currents)
    if len(pairs) != count:
        raise DesignError(f"{path}: {len(pairs)} device pairs printed, expected {count}")
    return pairs


def spread_of(pairs):
    """One device's sigma about the pair mean, from the pairs' relative differences."""
    ratios = [2 * (a - b) / (a + b) for a, b in pairs]
    return float(numpy.std(ratios, ddof=1)) / math.sqrt(2)


# ---------------------------------------------------------------------------
# one size at one corner
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class BufferTarget:
    phases: int
    amplitude_peak: float
    vcm_fraction: float
    r1_units: int
    r2_units: int
    cap_units: int
    ref_ua: float
    ota_out_f: float           # the OTA's own capacitance at z
    unit_sigma: float          # one resistor unit's mismatch, one sigma
    kit: object = None         # for the MiM's capacitance
    next_gate_f: dict = field(default_factory=dict)    # the next OTA's input, by corner
    startup_peak: float = math.nan                     # V, the largest start-up peak
    least_headroom: float = HEADROOM_AIM
    wiring_v_f: float = 0.0                            # the drawn cells' wiring at v and w
    wiring_w_f: float = 0.0
    inner_wiring: tuple = ()                           # (net, F) inside the drawn buffer

    @property
    def swapped_ratio(self):
        return self.r2_units / self.r1_units


def evaluate(size, corner, r_unit, tables, target, r_string=None):
    """Figures of one size at one corner; r_unit loads w as R1 + R2, r_string degenerates."""
    r_string = r_unit if r_string is None else r_string
    point = CORNERS[corner]
    vcm = target.vcm_fraction * point.vdd
    pair, mirror, tail_table = (tables[device, corner] for device in (PAIR, MIRROR, TAIL))
    tail = size.tail_ua * 1e-6
    pair_width = size.pair_fingers * WIDTH_UM

    vgs, vsb = pair_bias(pair, size.pair_l, tail / pair_width, vcm, corner)
    device = pair.at(size.pair_l, vgs, max(vgs, 0.05), pair_width, vsb)
    gm, gmbs = device["gm"], device["gmbs"]
    resistance = size.degeneration_units * r_string
    degenerate = 1 + (gm + gmbs) * resistance
    gm_small = gm / degenerate

    # first stage: both pairs' drains and the mirror at x
    mirror_width = size.mirror_fingers * WIDTH_UM
    vsg = mirror.vgs_for(MIRROR_LENGTH, 2 * tail / mirror_width, 0.5)
    diode = mirror.at(MIRROR_LENGTH, vsg, vsg, mirror_width)
    g_x = diode["gds"] + 2 * device["gds"] / degenerate
    output_width = size.output_fingers * WIDTH_UM
    out = mirror.at(MIRROR_LENGTH, vsg, point.vdd - vcm, output_width)
    sink_width = size.sink_fingers * WIDTH_UM
    sink_vgs = tail_table.vgs_for(TAIL_LENGTH, tail / (size.tail_fingers * WIDTH_UM), 0.6)
    sink = tail_table.at(TAIL_LENGTH, sink_vgs, vcm, sink_width)
    load = 1 / ((target.r1_units + target.r2_units) * r_unit)
    g_w = out["gds"] + sink["gds"] + load

    # two-stage response closed in unity feedback
    cc = target.kit.mim_ff(size.cc_side_um, size.cc_side_um) * 1e-15
    c_x = out["cgg"] + X_GATE_F + dict(target.inner_wiring).get("xa", 0.0)
    c_w = LOAD_F + target.next_gate_f[corner] + target.wiring_w_f
    gain_one, gain_two = gm_small / g_x, out["gm"] / g_w
    open_loop = gain_one * gain_two
    p1 = 1 / ((c_x + cc * (1 + gain_two)) / g_x)
    p2 = out["gm"] * cc / (c_x * c_w + cc * (c_x + c_w))
    gain = open_loop / (1 + open_loop)
    a1 = (1 / p1 + 1 / p2) / (1 + open_loop)
    a2 = 1 / (p1 * p2 * (1 + open_loop))

    # headroom with the inputs at the phase's trough and at its peak
    density = tail / pair_width
    tail_density = tail / (size.tail_fingers * WIDTH_UM)
    output_density = size.output_ua * 1e-6 / output_width
    saturated = {"tail": saturation_voltage(tail_table, TAIL_LENGTH, tail_density),
                 "pair": saturation_voltage(pair, size.pair_l, density),
                 "output": saturation_voltage(mirror, MIRROR_LENGTH, output_density),
                 "sink": saturation_voltage(tail_table, TAIL_LENGTH, tail_density)}
    headroom = {}
    for name, peak in (("regulated", target.amplitude_peak), ("startup", target.startup_peak)):
        highest = source_voltage(pair, size.pair_l, density, vcm + peak, corner)
        room = {"tail": source_voltage(pair, size.pair_l, density, vcm - peak, corner),
                "pair": (point.vdd - vsg) - highest,
                "output": point.vdd - (vcm + peak), "sink": vcm - peak}
        headroom[name] = {part: room[part] - saturated[part] for part in room}
        headroom[f"{name}_vdsat"] = {
            "tail": room["tail"] - model_saturation(tail_table, TAIL_LENGTH, tail_density),
            "pair": room["pair"] - model_saturation(pair, size.pair_l, density, highest),
            "output": room["output"] - model_saturation(mirror, MIRROR_LENGTH, output_density),
            "sink": room["sink"] - model_saturation(tail_table, TAIL_LENGTH, tail_density)}
    c_gate = input_capacitance(device, resistance, diode["gm"])
    figures = BufferCorner(corner, gm, gm_small, gain, a1, a2, c_gate + target.wiring_v_f, c_gate,
                           headroom)
    figures.vgs_pair, figures.vsb = vgs, vsb
    figures.resistance = resistance
    figures.gm_ratio = gm / (gm + gmbs)
    figures.gm_out = out["gm"]
    figures.r_unit = r_string
    return figures


def gain_spread(size, figures, tables, target, tail_sigma):
    """One sigma of the buffer gain at the regulated amplitude, percent.

    The gain is the ratio of the two pairs' large-signal transconductance at the
    same differential input, so a tail mismatch and a string mismatch enter
    through their effect on that ratio, found by a small step of each.
    """
    pair = tables[PAIR, "tt"]
    tail = size.tail_ua * 1e-6
    curve = vgs_curve(pair, size.pair_l, size.pair_fingers, figures.vgs_pair, figures.vsb)
    peak = target.amplitude_peak
    effective = figures.resistance / figures.gm_ratio
    nominal = describing_gm(peak, tail, effective, curve)
    step = 0.01
    by_tail = (describing_gm(peak, tail * (1 + step), effective, curve) / nominal - 1) / step
    by_string = (describing_gm(peak, tail, effective * (1 + step), curve) / nominal - 1) / step
    # each pair's tail current is the mean of its two tails, its string has 2 N units
    pair_tail = tail_sigma / math.sqrt(2)
    string = target.unit_sigma / math.sqrt(2 * size.degeneration_units)
    ratio = math.sqrt(2) * math.hypot(by_tail * pair_tail, by_string * string)
    return 100 * ratio


def stage_of(buffer, gm_large, g_out, c_stage, r_unit, target, z_wiring, f_mirror=math.inf):
    """The theory module's stage with the OTA and this buffer."""
    return theory.Stage(gm=gm_large, c=c_stage, f_mirror=f_mirror, c_z=z_wiring + target.ota_out_f + buffer.c_z,
                        g_z=g_out,
                        r1=target.r1_units * r_unit, r2=target.r2_units * r_unit,
                        c_v=buffer.c_v, beta_v=buffer.gain, beta_z=buffer.gain,
                        f_buffer=buffer.f_buffer, buffer_a2=buffer.a2)


def candidates(target):
    for (pair_l, fingers, ratio, units, per_ua, output, side) in itertools.product(
            PAIR_LENGTHS, PAIR_FINGERS, TAIL_RATIOS, DEGENERATION_UNITS, TAIL_FINGERS_A_UA,
            OUTPUT_RATIOS, CC_SIDES_UM):
        mirror = MIRROR_FINGERS_A_UA * 2 * ratio
        yield BufferSize(pair_l=pair_l, pair_fingers=fingers, tail_ratio=ratio,
                         tail_fingers=per_ua * ratio, degeneration_units=units,
                         mirror_fingers=mirror, output_fingers=mirror * output,
                         sink_fingers=per_ua * 2 * ratio * output, ref_fingers=per_ua,
                         cc_side_um=side, ref_ua=target.ref_ua)


def worst(figures, key, pick=min):
    """The corner whose figure is least (or greatest with pick=max)."""
    if not figures:
        raise DesignError("no corners to judge")
    return pick(figures, key=key)


def judge_threshold(threshold, swapped):
    """None where the threshold sits in its window, else the reason."""
    if outside(threshold, low=THRESHOLD_LOW):
        return f"{threshold:.3f} lies below {THRESHOLD_LOW:g}"
    if threshold > THRESHOLD_HIGH:
        return f"{threshold:.3f} lies above {THRESHOLD_HIGH:g}"
    if outside(threshold, low=swapped + FAULT_MARGIN):
        return f"{threshold:.3f} lies within {FAULT_MARGIN:g} of the swapped ratio {swapped:.3f}"
    return None


def judge_spread(spread):
    if outside(spread, high=SPREAD_AIM):
        return f"{spread:.3f} % at tt, more than the {SPREAD_AIM:g} % aim (limit {SPREAD_LIMIT:g} %)"
    return None


def judge_current(supply_ua):
    if outside(supply_ua, high=CURRENT_LIMIT):
        return f"{supply_ua:.1f} uA a buffer, more than {CURRENT_LIMIT:g} uA"
    return None


def recorded_size(size):
    """The fields of a size that the wiring file records."""
    return (size.pair_l, size.pair_fingers, size.tail_fingers, size.degeneration_units,
            size.output_fingers, size.cc_side_um)


def size(target, units, tables, ota_corners, mismatch, z_wiring, prefer=None):
    """The cheapest size that meets every window, or the reason none does.

    The threshold is aimed THRESHOLD_AIM above its low edge, because the
    chosen buffer's own wiring moves it once drawn; the cheapest size that
    meets only the edge is kept where none reaches the aim. prefer, a size's
    recorded fields, is tried first and kept at the edge, so that a size that
    the drawn cells were extracted from stays while it meets every window.
    """
    refusals = {}

    def refuse(kind, distance, message):
        if kind not in refusals or distance < refusals[kind][0]:
            refusals[kind] = (distance, message)

    corners = SIGNOFF_CORNERS + (HEADROOM_CORNER,)
    ordered = sorted(candidates(target), key=lambda item: (recorded_size(item) != prefer,
                                                          item.supply_ua, item.tail_fingers,
                                                          item.degeneration_units,
                                                          item.cc_side_um, item.pair_fingers))
    aim = max(THRESHOLD_LOW, target.swapped_ratio + FAULT_MARGIN) + THRESHOLD_AIM
    at_edge = []
    for candidate in ordered:
        reason = judge_current(candidate.supply_ua)
        if reason:
            refuse("current", candidate.supply_ua - CURRENT_LIMIT, reason)
            continue
        try:
            figures = [evaluate(candidate, corner, units[corner].r_unit, tables, target,
                                units[corner].r_string)
                       for corner in corners]
        except NoRoom as error:
            refuse("headroom", error.shortfall(tables[TAIL, error.corner], TAIL_LENGTH,
                                               candidate.tail_ua * 1e-6
                                               / (candidate.tail_fingers * WIDTH_UM),
                                               target.least_headroom), str(error))
            continue
        least = worst(figures, lambda item: min(item.margins.values()))
        part = min(least.margins, key=least.margins.get)
        reason = judge_headroom(least.corner, part, least.margins[part], target.least_headroom)
        if reason:
            refuse("headroom", target.least_headroom - least.margins[part], reason)
            continue
        bad = None
        for item in figures[:len(SIGNOFF_CORNERS)]:
            ota = ota_corners[item.corner]
            stage = stage_of(item, ota.gm_large, ota.g_out, units[item.corner].c_unit * target.cap_units,
                             units[item.corner].r_unit, target, z_wiring, ota.f_mirror)
            prediction = theory.predict(stage, target.phases)
            item.threshold, item.frequency = prediction.threshold, prediction.frequency
            why = judge_threshold(item.threshold, target.swapped_ratio)
            if why:
                bad = (abs(item.threshold - min(max(item.threshold, THRESHOLD_LOW),
                                                THRESHOLD_HIGH)), f"{why} at {item.corner}")
                break
        if bad:
            refuse("threshold", *bad)
            continue
        lowest = min(item.threshold for item in figures[:len(SIGNOFF_CORNERS)])
        if lowest < aim and recorded_size(candidate) != prefer:
            at_edge.append((candidate, figures))
            continue
        reason = finish(candidate, figures, tables, target, mismatch)
        if reason:
            refuse("spread", *reason)
            continue
        return candidate, figures
    for candidate, figures in at_edge:
        reason = finish(candidate, figures, tables, target, mismatch)
        if reason:
            refuse("spread", *reason)
            continue
        return candidate, figures
    reasons = "; ".join(f"{kind} {message}" for kind, (_, message) in refusals.items())
    raise DesignError(f"no buffer size fits (nearest: {reasons})")


def finish(candidate, figures, tables, target, mismatch):
    """Gain spread and offset of a size that meets its other windows; the refusal or None."""
    typical = figures[0]
    # the offset's pair and mirror runs, side by side
    tail = candidate.tail_ua * 1e-6
    mismatch.prefetch([(PAIR, candidate.pair_l, candidate.pair_fingers, tail),
                       (MIRROR, MIRROR_LENGTH, candidate.mirror_fingers, 2 * tail)])
    tail_sigma = tail_spread(tables, candidate)
    spread = gain_spread(candidate, typical, tables, target, tail_sigma)
    typical.spread = spread
    reason = judge_spread(spread)
    if reason:
        return spread - SPREAD_AIM, reason
    # offset: the four pair devices, the four tails through their strings, and the
    # mirror's error current over the degenerated transconductance
    pair_sigma = mismatch(PAIR, candidate.pair_l, candidate.pair_fingers, tail)
    mirror_sigma = mismatch(MIRROR, MIRROR_LENGTH, candidate.mirror_fingers, 2 * tail)
    pairs = 2 * pair_sigma * tail / typical.gm_pair
    tails = 2 * tail_sigma * tail * typical.resistance
    mirror = math.sqrt(2) * mirror_sigma * 2 * tail / typical.gm_small
    typical.offset = math.sqrt(pairs ** 2 + tails ** 2 + mirror ** 2)
    return None


def as_dict(chosen, figures):
    corners = {}
    for item in figures:
        one = item.response(1e6)
        model = getattr(item, "model", None)
        corners[item.corner] = dict(
            gain=item.gain, gain_1mhz=abs(one), lag_1mhz_deg=-math.degrees(math.atan2(one.imag, one.real)),
            bandwidth_mhz=item.bandwidth / 1e6, f_buffer_mhz=item.f_buffer / 1e6,
            a2_s2=item.a2, c_v_ff=item.c_v * 1e15, c_z_ff=item.c_z * 1e15,
            headroom_mv=millivolts(item.headroom))
        if model:
            corners[item.corner]["model"] = dict(
                gain=model["gain"], f_buffer_mhz=1e-6 / (2 * math.pi * model["a1"]),
                a2_s2=model["a2"], c_v_ff=model["c_v"] * 1e15,
                lag_1mhz_deg=model["lag"], bandwidth_mhz=model["bandwidth"] / 1e6)
        if not math.isnan(item.threshold):
            corners[item.corner].update(threshold=item.threshold,
                                        frequency_mhz=item.frequency / 1e6)
        if not math.isnan(item.spread):
            corners[item.corner]["spread_pct"] = item.spread
            corners[item.corner]["offset_mv"] = item.offset * 1000
    # the nulling resistor sits near 1/gm of the output stage at tt, which moves
    # the Miller zero far out
    typical = figures[0]
    nulling = max(1, round(1 / (typical.gm_out * typical.r_unit)))
    return _rounded(dict(size=asdict(chosen) | dict(tail_ua=chosen.tail_ua,
                                                    output_ua=chosen.output_ua,
                                                    supply_ua=chosen.supply_ua,
                                                    nulling_units=nulling),
                         drawn=drawn({"pair": PAIR, "mirror": MIRROR, "tail": TAIL},
                                     {"pair": chosen.pair_l, "mirror": MIRROR_LENGTH,
                                      "tail": TAIL_LENGTH}),
                         corners=corners))


# ---------------------------------------------------------------------------
# small-signal run of the sized buffer
# ---------------------------------------------------------------------------
RUN_POINTS = (10.0, 1e6, 10e6)     # Hz: the DC gain, the s term, the s^2 term


def characterise_deck(design, record, corner, load_ohm, load_f, vcm_fraction, ref_ua,
                      silicon=False, inner=()):
    from draftsizer.netlist import mso3_buf
    point = CORNERS[corner]
    lines = [f"* small-signal run of the sized mso3_buf at {corner}",
             *header(corner, silicon=silicon),
             wired(mso3_buf(design, record), dict(inner)),
             f"vdd vdd 0 {point.vdd:g}", f"vcm cm 0 {vcm_fraction * point.vdd:g}",
             "vv v cm dc 0 ac 1", "vz z cm dc 0", f"iref vdd ibias {ref_ua:g}u",
             f"rl w cm {load_ohm:.6g}", f"cl w 0 {load_f:.6g}",
             "xbuf v z cm w ibias vdd 0 mso3_buf", ".control", "set num_threads=1"]
    lines += ac_points(RUN_POINTS, "v(w)", "vv", "h")
    lines += ["shell echo done > buffer.done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit_response(values):
    """DC gain and the s and s^2 terms of the closed-loop denominator, and Cv."""
    needed = [f"{name}{index}" for index in range(len(RUN_POINTS)) for name in ("hr", "hi", "ci")]
    missing = [name for name in needed if name not in values]
    if missing:
        raise DesignError(f"buffer run printed no {', '.join(missing)}")
    gain = values["hr0"]
    if not 0.5 < gain < 1.5:
        raise DesignError(f"buffer run gives a DC gain of {gain:.4g}")
    first = complex(values["hr1"], values["hi1"])
    second = complex(values["hr2"], values["hi2"])
    omega_one, omega_two = (2 * math.pi * frequency for frequency in RUN_POINTS[1:])
    a1 = (gain / first - 1).imag / omega_one
    a2 = -(gain / second - 1).real / omega_two ** 2
    if not a1 > 0:
        raise DesignError(f"buffer run gives no lag at {RUN_POINTS[1]:g} Hz")
    return dict(gain=gain, a1=a1, a2=max(a2, 0.0), c_v=values["ci1"])


def characterise(design, record, corner, load_ohm, load_f, vcm_fraction, ref_ua, folder,
                 silicon=False, inner=()):
    run_text(characterise_deck(design, record, corner, load_ohm, load_f, vcm_fraction, ref_ua,
                               silicon, inner), "buffer.sp", folder, "buffer.done")
    return fit_response(printed(folder))


def take_run(item, measured, wiring_v_f):
    """Replace the model's gain, lag and Cv of a corner by its small-signal run."""
    one = item.response(1e6)
    item.model = dict(gain=item.gain, a1=item.a1, a2=item.a2, c_v=item.c_v,
                      lag=-math.degrees(math.atan2(one.imag, one.real)), bandwidth=item.bandwidth)
    item.gain, item.a1, item.a2 = measured["gain"], measured["a1"], measured["a2"]
    item.c_v = measured["c_v"] + wiring_v_f
    return item

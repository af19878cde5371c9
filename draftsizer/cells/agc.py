# ---------------------------------------------------------------------------
# agc.py: detector, integrator, precharge and preset of the amplitude loop
# ---------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from draftsizer import DesignError, number, outside, read_printed, theory
from draftsizer.cells import control
from draftsizer.corners import CORNERS, HEADROOM_CORNER, RESISTOR_CASES, header
from draftsizer.gmid import WIDTH_UM
from draftsizer.spice import run_all, run_text

DETECTOR = "nfet_01v8_lvt"
LOAD = "pfet_01v8_lvt"
TAIL = "nfet_01v8"
DETECTOR_LENGTHS = (1.0, 2.0, 4.0)
DETECTOR_FINGERS = (1, 2, 4)               # a device
TAIL_UA = (0.5, 1.0, 2.0)                  # the six devices together
TAIL_LENGTH = 2.0
REF_FINGERS = 4                            # the ia diode, at the design's reference current
LOAD_LENGTH = 2.0
DETECTOR_VDS = 0.6                         # V, for the law; the drains sit 0.5 to 0.9 V up

AMPLITUDE_LOW, AMPLITUDE_HIGH = 100.0, 300.0   # mVpp, the target's range
SWING_FLOOR = 150.0        # mVpp, least regulated amplitude at any point, 1.5 x the swing row
SIGMA_BUDGET = 0.03        # regulated amplitude, one sigma over the target, from the detector
HEADROOM = 0.050           # V of the tail's VDS over its saturation voltage at the start-up peak

# replica string of res_xhigh_po from vdd through vcm to vss
STRING_WIDTH_UM, STRING_LENGTH_UM = 0.69, 20.0
STRING_UNITS = range(4, 61)                # a side
STRING_ERROR = 0.01                        # of a, at each tap
PRESET_MV = (40.0, 60.0)                   # the preset tap above vcm, at tt
STRING_UA = 3.0                            # most current from vdd or into vss

# the strings and the zero resistor are drawn as few long units, since each unit
# is a subcircuit that the benches evaluate at every step
LONGEST_UM = 100.0

# integrator, a series R and C onto vc with a ripple capacitor across both
ZERO_WIDTH_UM, ZERO_LENGTH_UM = 0.69, 40.0
ZERO_UNITS = range(2, 41)
MIM_SIDES_UM = tuple(range(8, 42, 2))      # the integrating capacitor's square side
RIPPLE_SHARES = (0.05, 0.03, 0.02)         # ripple capacitor over the integrating one,
                                           # largest first: its pole sits 1/(4 share zeta^2)
                                           # above the crossover
SETTLE_AIM = 10e-6         # s, the linear loop within 10 % of an amplitude error
SETTLE_BAND = 0.10
OVERSHOOT = 0.20           # swing past the regulated amplitude, of the error
SETTLE_HORIZON = 80e-6
SETTLE_STEP = 20e-9
GROWTH_STEP = 0.005        # R1/R2 either side of the threshold for the growth slope

# gate filter from vc to the control gates, of zero-resistor units into a MiM
FILTER_UNITS = tuple(range(4, 65, 2))
FILTER_SIDES_UM = tuple(range(4, 25))
FILTER_SHARE = 0.25        # the filter's pole over the lowest third harmonic; at a tenth the
                           # loop with the filter kept a slow swing of 2.5 to 3.2 % at ss_hot
                           # and ss_cold
RIPPLE_LIMIT = 0.003       # R1/R2 at f, 2f and 3f together
HARMONICS = (1, 2, 3)
RIPPLE_SAMPLES = 20        # detector mismatch draws, the worst of which is budgeted
RIPPLE_SEED = 31
FILTER_REASON = ("the weak-inversion detector leaves its 3f current, and a detector near the "
                 "square law needed 16 uA and spread the amplitude past its budget (second "
                 "attempt)")

# bypass timer: a precharge finger into an nfet gate capacitor, two inverters
TIMER_DEVICE = "nfet_01v8"
TIMER_WIDTH_UM = 20.0
TIMER_LENGTH_UM = 20.0     # the longest that the kit's nfet models bin
TIMER_UNITS = range(1, 9)
TIMER_FF_UM2 = 8.3         # the 1.8 V gate oxide of 4.15 nm
TIMER_THRESHOLD_V = 0.5    # the gate takes little charge below the nfet's threshold
TIMER_MARGIN = 2.0         # timer over the unfiltered loop's time to settle
LIFT_FINGERS = 2           # precharge fingers that bound vc's lift

# precharge: a replica control device at vcm sets a floor under vc through a follower
PRECHARGE_UA = 0.25       # the floor's current, one reference finger
REPLICA_FINGERS = (1, 2, 4, 8)             # control fingers in the replica, highest floor first
CLAMP_LENGTH = 1.0
FLOOR_SPARE = 0.05         # V of vc between the floor and the threshold's vc

# enable: standard-Vt logic, and lvt transmission gates that hold the preset
LOGIC_N, LOGIC_P = "nfet_01v8", "pfet_01v8"
GATE_N, GATE_P = "nfet_01v8_lvt", "pfet_01v8_lvt"
SWITCH_LENGTH = 0.5
GATE_FINGERS = 2

THETA_POINTS = 48          # samples of a period in the detector's mean
SOLVE_STEPS = 50


# ---------------------------------------------------------------------------
# the detector law from the device tables
# ---------------------------------------------------------------------------
class Law:
    """Drain current of a detector device against VGS and VSB, from its table."""

    def __init__(self, table, length, fingers):
        self.body = numpy.array(table.body)
        self.vgs = table.vgs
        self.logs = numpy.array([numpy.log(table.current_curve(length, DETECTOR_VDS, vsb)[1]
                                           * fingers) for vsb in table.body])

    def current(self, vgs, vsb):
        vgs, vsb = numpy.broadcast_arrays(numpy.asarray(vgs, float), numpy.asarray(vsb, float))
        vsb = numpy.clip(vsb, self.body[0], self.body[-1])
        upper = numpy.clip(numpy.searchsorted(self.body, vsb), 1, len(self.body) - 1)
        share = (vsb - self.body[upper - 1]) / (self.body[upper] - self.body[upper - 1])
        result = numpy.empty(vgs.shape)
        for index in numpy.unique(upper):
            pick = upper == index
            below = numpy.interp(vgs[pick], self.vgs, self.logs[index - 1])
            above = numpy.interp(vgs[pick], self.vgs, self.logs[index])
            result[pick] = numpy.exp(below + share[pick] * (above - below))
        return result


def source_voltage(law, gates, total):
    """Common source voltage at which the devices on gates (rows) carry total."""
    gates = numpy.atleast_2d(gates)
    low = numpy.zeros(gates.shape[0])
    high = gates.max(axis=1)
    for _ in range(SOLVE_STEPS):
        middle = 0.5 * (low + high)
        carried = law.current(gates - middle[:, None], middle[:, None]).sum(axis=1)
        above = carried > total
        low = numpy.where(above, middle, low)
        high = numpy.where(above, high, middle)
    return 0.5 * (low + high)


def phase_gates(vcm, peak, phases=3, points=THETA_POINTS):
    theta = 2 * math.pi * numpy.arange(points) / points
    return vcm + peak * numpy.cos(theta[:, None] + 2 * math.pi * numpy.arange(phases) / phases)


def output_current(law, vcm, peak, replica, total, shifts=None, points=THETA_POINTS):
    """The detector's current less the replica's over one period, A.

    replica holds the three replica gates; shifts adds a threshold-like step
    to each of the six gates, detector first, for the offset.
    """
    detector = phase_gates(vcm, peak, points=points)
    gates = numpy.hstack([detector, numpy.broadcast_to(replica, (len(detector), 3))])
    if shifts is not None:
        gates = gates + numpy.asarray(shifts)
    source = source_voltage(law, gates, total)
    currents = law.current(gates - source[:, None], source[:, None])
    return currents[:, :3].sum(axis=1) - currents[:, 3:].sum(axis=1)


def difference(law, vcm, peak, replica, total, shifts=None):
    """Mean over a period of the detector's current less the replica's, A."""
    return float(numpy.mean(output_current(law, vcm, peak, replica, total, shifts)))


def regulated(law, vcm, replica, total, shifts=None):
    """Peak amplitude at which the detector's mean current meets the replica's."""
    low, high = 1e-3, 0.4
    if not difference(law, vcm, high, replica, total, shifts) > 0:
        raise DesignError("the detector does not meet its replica below 400 mV peak")
    if not difference(law, vcm, low, replica, total, shifts) < 0:
        raise DesignError("the detector lies above its replica at 1 mV peak")
    for _ in range(SOLVE_STEPS):
        middle = 0.5 * (low + high)
        if difference(law, vcm, middle, replica, total, shifts) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def replica_gates(vcm, above, below):
    return numpy.array([vcm + above, vcm - below, vcm])


def offset_for(law, vcm, peak, total):
    """Replica offset a, the same either side, that regulates to peak."""
    low, high = 0.2 * peak, 2.0 * peak
    for _ in range(SOLVE_STEPS):
        middle = 0.5 * (low + high)
        found = regulated(law, vcm, replica_gates(vcm, middle, middle), total)
        if found > peak:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def detector_gain(law, vcm, peak, replica, total, step=2e-3):
    """Mean output current over the peak amplitude about the regulated one, A/V."""
    return (difference(law, vcm, peak + step, replica, total)
            - difference(law, vcm, peak - step, replica, total)) / (2 * step)


def amplitude_sigma(law, vcm, replica, total, sigma_v):
    """One sigma of the regulated peak from each device's own threshold spread."""
    base = regulated(law, vcm, replica, total)
    steps = []
    for index in range(6):
        shifts = numpy.zeros(6)
        shifts[index] = sigma_v
        steps.append(regulated(law, vcm, replica, total, shifts) - base)
    return float(math.sqrt(sum(step * step for step in steps)))


def check_target(amplitude_mvpp):
    if not AMPLITUDE_LOW <= amplitude_mvpp <= AMPLITUDE_HIGH:
        raise DesignError(f"amplitude target {amplitude_mvpp:g} mVpp lies outside "
                          f"{AMPLITUDE_LOW:g} to {AMPLITUDE_HIGH:g} mVpp")
    return amplitude_mvpp


def judge_sigma(sigma_share):
    """A miss where the detector's spread of the regulated amplitude passes its budget."""
    if outside(sigma_share, high=SIGMA_BUDGET):
        return (f"miss: regulated amplitude spreads {100 * sigma_share:.2f} % (one sigma) from the "
                f"detector's mismatch, over the {100 * SIGMA_BUDGET:g} % budget")
    return ""


# ---------------------------------------------------------------------------
# replica string
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class String:
    top: int                   # units from vcm up to vdd
    above: int                 # units from vcm to the vcm + a tap
    preset: int                # units from vcm to the preset tap
    bottom: int                # units from vcm down to vss
    below: int                 # units from vcm to the vcm - a tap

    def offsets(self, vdd, fraction):
        """a above and below vcm, and the preset, V."""
        up, down = (1 - fraction) * vdd, fraction * vdd
        return (up * self.above / self.top, down * self.below / self.bottom,
                up * self.preset / self.top)

    @property
    def units(self):
        return self.top + self.bottom


def string_for(offset, vdd, fraction, unit_ohm):
    """The fewest units whose taps give offset either side within STRING_ERROR."""
    found = None
    refused = dict.fromkeys(("current", "taps", "error", "preset"), 0)
    for top in STRING_UNITS:
        for bottom in STRING_UNITS:
            if outside((1 - fraction) * vdd / (top * unit_ohm), high=STRING_UA * 1e-6) or \
                    outside(fraction * vdd / (bottom * unit_ohm), high=STRING_UA * 1e-6):
                refused["current"] += 1
                continue
            above = round(offset * top / ((1 - fraction) * vdd))
            below = round(offset * bottom / (fraction * vdd))
            if not 0 < above < top or not 0 < below < bottom:
                refused["taps"] += 1
                continue
            preset = round(0.5 * sum(PRESET_MV) * 1e-3 * top / ((1 - fraction) * vdd))
            candidate = String(top, above, preset, bottom, below)
            plus, minus, tap = candidate.offsets(vdd, fraction)
            if any(outside(abs(tap / offset - 1), high=STRING_ERROR) for tap in (plus, minus)):
                refused["error"] += 1
                continue
            if outside(1000 * tap, low=PRESET_MV[0], high=PRESET_MV[1]) or not 0 < preset < above:
                refused["preset"] += 1
                continue
            if found is None or candidate.units < found.units:
                found = candidate
    if found is None:
        reasons = {"current": f"more than {STRING_UA:g} uA", "taps": "a tap off the string",
                   "error": f"a tap error over {100 * STRING_ERROR:g} %",
                   "preset": f"a preset outside {PRESET_MV[0]:g} to {PRESET_MV[1]:g} mV"}
        raise DesignError(f"no replica string of {STRING_UNITS.start} to {STRING_UNITS.stop - 1} "
                          f"units a side gives a = {1000 * offset:.1f} mV: " + ", ".join(
                              f"{count} with {reasons[name]}" for name, count in refused.items()
                              if count))
    return found


# ---------------------------------------------------------------------------
# the envelope's growth against R1/R2, from the exact stage response
# ---------------------------------------------------------------------------
def ring_root(stage, n, start):
    """Complex root s of the ring near start, where -H(s) = exp(-j pi/n)."""
    def phi(s):
        return numpy.log(-theory.response(stage, s)) + 1j * math.pi / n

    s = complex(start)
    for _ in range(SOLVE_STEPS):
        step = 1e-6 * abs(s)
        slope = (phi(s + step) - phi(s - step)) / (2 * step)
        move = phi(s) / slope
        s -= move
        if abs(move) < 1e-9 * abs(s):
            return s
    raise DesignError("the ring's root did not converge")


def growth_slope(stage, n, threshold, step=GROWTH_STEP):
    """Envelope growth rate per unit of R1/R2 at the threshold, 1/s."""
    frequency = theory.ring_frequency(stage.with_ratio(threshold), n)[0]
    start = 2j * math.pi * frequency
    rates = [ring_root(stage.with_ratio(threshold + sign * step), n, start).real
             for sign in (-1, 1)]
    return (rates[1] - rates[0]) / (2 * step)


# ---------------------------------------------------------------------------
# integrator
# ---------------------------------------------------------------------------
def loop_matrix(k_envelope, gain, c_int, c_ripple, r_zero):
    """State matrix of (ln-amplitude error, vc, integrating capacitor's voltage).

    k_envelope is the envelope's growth per volt of vc (1/(V s)), gain the
    detector's current per unit of ln-amplitude (A).
    """
    return numpy.array([
        [0.0, -k_envelope, 0.0],
        [gain / c_ripple, -1 / (r_zero * c_ripple), 1 / (r_zero * c_ripple)],
        [0.0, 1 / (r_zero * c_int), -1 / (r_zero * c_int)]])


def second_order(point, c_int, r_zero):
    """Natural frequency (rad/s), damping and zero (rad/s) of the loop without its
    ripple capacitor: s^2 + k g R s + k g / C = 0, with k the envelope's growth
    per volt of vc and g the detector's current per unit of ln-amplitude."""
    product = point.k_envelope * point.current_gain
    return (math.sqrt(product / c_int), 0.5 * r_zero * math.sqrt(product * c_int),
            1 / (r_zero * c_int))


def settling(matrix, band=SETTLE_BAND, horizon=SETTLE_HORIZON, step=SETTLE_STEP):
    """Time after which an amplitude error stays within band of its start, and the
    largest swing past zero as a share of the start; inf where it never settles."""
    values, vectors = numpy.linalg.eig(matrix)
    if not numpy.all(values.real < 0):
        return math.inf, math.inf
    state = numpy.zeros(len(matrix))
    state[0] = 1.0
    start = numpy.linalg.solve(vectors, state)
    times = numpy.arange(0, horizon + step / 2, step)
    error = (vectors[0] * start * numpy.exp(numpy.outer(times, values))).sum(axis=1).real
    wide = numpy.nonzero(numpy.abs(error) > band)[0]
    settle = 0.0 if not len(wide) else times[wide[-1]] + step
    if settle >= horizon:
        return math.inf, float(max(0.0, -error.min()))
    return float(settle), float(max(0.0, -error.min()))


# ---------------------------------------------------------------------------
# ripple at the control gates
# ---------------------------------------------------------------------------
def harmonics(current):
    """Amplitudes of a period's current at f, 2f and 3f."""
    if not numpy.all(numpy.isfinite(current)):
        raise DesignError("the detector's current over a period is not finite")
    spectrum = numpy.abs(numpy.fft.rfft(current)) * 2 / len(current)
    return spectrum[list(HARMONICS)]


def mismatch_draws(sigma_v, samples=RIPPLE_SAMPLES, seed=RIPPLE_SEED):
    """Threshold steps of the six detector and replica devices, one row a sample."""
    return sigma_v * numpy.random.default_rng(seed).standard_normal((samples, 6))


def ripple_currents(law, vcm, peak, replica, total, sigma_v):
    """The harmonic currents into vc without mismatch, and the worst of each over
    the draws, A."""
    nominal = harmonics(output_current(law, vcm, peak, replica, total))
    worst = nominal.copy()
    for shifts in mismatch_draws(sigma_v):
        worst = numpy.maximum(worst, harmonics(output_current(law, vcm, peak, replica, total,
                                                               shifts)))
    return nominal, worst


@dataclass(frozen=True)
class Network:
    r_zero: float              # Ohm, in series with the integrating capacitor
    c_int: float               # F
    c_ripple: float            # F, on vc
    r_filter: float            # Ohm, vc to the control gates
    c_filter: float            # F, on the control gates

    def gate_per_amp(self, omega):
        """Control-gate voltage for each ampere into vc at omega, Ohm."""
        s = 1j * omega
        branch = 1 / (self.r_filter + 1 / (s * self.c_filter))
        admittance = s * self.c_ripple + 1 / (self.r_zero + 1 / (s * self.c_int)) + branch
        return abs(branch / (s * self.c_filter) / admittance)


def ratio_ripple(slope, currents, frequency, network):
    """R1/R2 moved at f, 2f and 3f together by the harmonic currents into vc."""
    omega = 2 * math.pi * frequency
    return float(abs(slope) * sum(current * network.gate_per_amp(order * omega)
                                  for order, current in zip(HARMONICS, currents)))


def judge_ripple(ripple, where):
    if outside(ripple, high=RIPPLE_LIMIT):
        return (f"miss: R1/R2 ripples {ripple:.4f} at {where}, over the {RIPPLE_LIMIT:g} budget")
    return ""


def filtered_matrix(k_envelope, gain, network):
    """State matrix of (ln-amplitude error, vc, integrating capacitor, control gates)."""
    zero = 1 / (network.r_zero * network.c_ripple)
    gate = 1 / (network.r_filter * network.c_ripple)
    return numpy.array([
        [0.0, 0.0, 0.0, -k_envelope],
        [gain / network.c_ripple, -zero - gate, zero, gate],
        [0.0, 1 / (network.r_zero * network.c_int), -1 / (network.r_zero * network.c_int), 0.0],
        [0.0, 1 / (network.r_filter * network.c_filter), 0.0,
         -1 / (network.r_filter * network.c_filter)]])


def bypassed_matrix(k_envelope, gain, network):
    """The loop while the filter's resistor is shorted: its capacitor joins vc's."""
    return loop_matrix(k_envelope, gain, network.c_int, network.c_ripple + network.c_filter,
                       network.r_zero)


def start_room(growth, excess, tau, peak, headroom_mvpp):
    """The envelope's further growth through a lag tau after the detector reaches
    its target, and the room to the headroom swing, both in ln-amplitude."""
    return growth * excess * tau, math.log(headroom_mvpp / (2000 * peak))


def judge_start(growth, excess, tau, peak, headroom_mvpp, where):
    grown, room = start_room(growth, excess, tau, peak, headroom_mvpp)
    if outside(grown, high=room):
        return (f"the filter's lag grows the start {grown:.3f} past its target at {where}, "
                f"over the {room:.3f} to {headroom_mvpp:g} mVpp")
    return ""


def spread_of(values):
    """Largest over least of positive figures, the k g spread."""
    values = [number(value, "k g", "the loop points") for value in values]
    if not values or min(values) <= 0:
        raise DesignError("the k g spread needs positive figures")
    return max(values) / min(values)


@dataclass(frozen=True)
class LoopPoint:
    corner: str
    case: str
    peak: float                # V, regulated
    growth: float              # 1/s per unit R1/R2
    slope: float               # R1/R2 per V of vc, negative
    gain: float                # A per V of peak

    @property
    def k_envelope(self):
        return self.growth * abs(self.slope)

    @property
    def current_gain(self):
        return self.gain * self.peak


def zero_ohm(kit, units):
    return units * kit.xpoly_ohm(ZERO_WIDTH_UM, ZERO_LENGTH_UM)


def integrator_for(points, kit):
    """The smallest integrating capacitor, and its zero, that settle every point."""
    nearest = None
    for side in MIM_SIDES_UM:
        c_int = kit.mim_ff(side, side) * 1e-15
        for ripple_side in dict.fromkeys(ripple_side_for(kit, c_int, share)
                                         for share in RIPPLE_SHARES):
            c_ripple = kit.mim_ff(ripple_side, ripple_side) * 1e-15
            for units in ZERO_UNITS:
                r_zero = zero_ohm(kit, units)
                found = []
                for point in points:
                    found.append(settling(loop_matrix(point.k_envelope, point.current_gain,
                                                      c_int, c_ripple, r_zero)))
                    if outside(found[-1][1], high=OVERSHOOT):
                        break
                worst = max(settle for settle, _ in found)
                if any(outside(over, high=OVERSHOOT) for _, over in found):
                    continue
                if nearest is None or worst < nearest[0]:
                    nearest = (worst, side, units)
                if worst <= SETTLE_AIM:
                    return side, ripple_side, units
    if nearest is None:
        raise DesignError(f"no integrator up to a {MIM_SIDES_UM[-1]} um MiM keeps the overshoot "
                          f"within {100 * OVERSHOOT:g} %")
    worst, side, units = nearest
    raise DesignError(f"no integrator up to a {MIM_SIDES_UM[-1]} um MiM settles within "
                      f"{SETTLE_AIM * 1e6:g} us with {100 * OVERSHOOT:g} % overshoot (nearest {side} um with {units} zero units, "
                      f"{worst * 1e6:.1f} us)")


def network_of(kit, side, ripple_side, zero_units, filter_units, filter_side):
    return Network(r_zero=zero_ohm(kit, zero_units), c_int=kit.mim_ff(side, side) * 1e-15,
                   c_ripple=kit.mim_ff(ripple_side, ripple_side) * 1e-15,
                   r_filter=zero_ohm(kit, filter_units),
                   c_filter=kit.mim_ff(filter_side, filter_side) * 1e-15)


def filter_for(kit, frequencies):
    """The gate filter of least MiM, then fewest units, whose pole lies at
    FILTER_SHARE of the lowest third harmonic or under it."""
    tau = 1 / (2 * math.pi * FILTER_SHARE * 3 * min(frequencies.values()))
    found = [(side, units) for side in FILTER_SIDES_UM for units in FILTER_UNITS
             if not outside(zero_ohm(kit, units) * kit.mim_ff(side, side) * 1e-15, low=tau)]
    if not found:
        raise DesignError(f"no gate filter up to {FILTER_UNITS[-1]} units and a "
                          f"{FILTER_SIDES_UM[-1]} um MiM reaches {tau * 1e6:.2f} us")
    side, units = min(found)
    return units, side


def ripple_side_for(kit, c_int, share):
    target = share * c_int * 1e15
    side = math.sqrt(target / kit.mim_area_ff_um2) - kit.mim_edge_um
    return max(kit.mim_min_um, round(side))


# ---------------------------------------------------------------------------
# bypass timer
# ---------------------------------------------------------------------------
def timer_delay(units, vdd):
    """The timer's delay from the core's enable, s: one precharge finger charges
    the gates past the nfet's threshold to half the supply."""
    area = units * TIMER_WIDTH_UM * TIMER_LENGTH_UM
    charge = TIMER_FF_UM2 * 1e-15 * area * (vdd / 2 - TIMER_THRESHOLD_V)
    return charge / (PRECHARGE_UA * 1e-6)


def time_to_target(point, excess, preset):
    """The envelope's growth from the preset to the regulated peak at the start gain, s."""
    return math.log(point.peak / preset) / (point.growth * excess)


def timer_for(points, network, excesses, preset):
    """The shortest timer that outlasts, by TIMER_MARGIN, the start's growth and the
    integrator's own settling at every point, and that need."""
    need = 0.0
    for point in points:
        settle, _ = settling(loop_matrix(point.k_envelope, point.current_gain, network.c_int,
                                         network.c_ripple, network.r_zero))
        grow = time_to_target(point, excesses[point.corner, point.case], preset)
        need = max(need, TIMER_MARGIN * (grow + settle))
    for units in TIMER_UNITS:
        if all(not outside(timer_delay(units, CORNERS[name].vdd), low=need) for name in CORNERS):
            return units, need
    raise DesignError(f"no timer up to {TIMER_UNITS[-1]} gate units lasts the start's "
                      f"{need * 1e6:.1f} us")


# ---------------------------------------------------------------------------
# precharge
# ---------------------------------------------------------------------------
def precharge_deck(control_record, corner, vcm, replica, sink_ua):
    """The precharge alone: a replica control device at vcm in saturation at
    PRECHARGE_UA sets its gate through a follower, and a copy of the follower
    lifts vc to that gate from a bounded current against the detector's sink."""
    point = CORNERS[corner]
    follower = f"sky130_fd_pr__{DETECTOR} W={WIDTH_UM:g} L={CLAMP_LENGTH:g} nf=1"
    return "\n".join([
        f"* vc floor of the precharge at {corner}, {replica} replica fingers, {sink_ua:g} uA sunk",
        *header(corner), f"vdd vdd 0 {point.vdd:g}", f"vcm cm 0 {vcm:.6f}",
        f"ip vdd pd {PRECHARGE_UA:g}u",
        *[f"xmr{finger} pd on cm 0 {control_record['model']} W={control_record['finger_um']:g} "
          f"L={control_record['length_um']:g} nf=1" for finger in range(replica)],
        f"xmf vdd pd on 0 {follower}", f"if on 0 {PRECHARGE_UA:g}u",
        f"ilift vdd pc {LIFT_FINGERS * PRECHARGE_UA:g}u", f"xmc pc pd vc 0 {follower}",
        f"isink vc 0 {sink_ua:g}u",
        ".control", "set num_threads=1", "op", "echo floor = $&v(vc)", "echo turn_on = $&v(on)",
        "shell echo done > precharge.done", ".endc", ".end"]) + "\n"


FLOOR_LINE = re.compile(r"^(floor|turn_on) = (\S+)\s*$", re.M)


def read_floor(path):
    found = read_printed(path, FLOOR_LINE, "precharge log")
    if set(found) != {"floor", "turn_on"}:
        raise DesignError(f"{path}: the floor and turn-on are not both printed")
    return found


def floor_run(control_record, corner, vcm, replica, sink_ua, folder):
    run_text(precharge_deck(control_record, corner, vcm, replica, sink_ua), "precharge.sp",
             folder, "precharge.done")
    return read_floor(Path(folder) / "ngspice.log")


# ---------------------------------------------------------------------------
# the choice
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Detector:
    length: float
    fingers: int
    tail_ua: float

    @property
    def area_um2(self):
        return 6 * self.fingers * WIDTH_UM * self.length


def detector_candidates():
    found = [Detector(length, fingers, tail) for tail in TAIL_UA for length in DETECTOR_LENGTHS
             for fingers in DETECTOR_FINGERS]
    return sorted(found, key=lambda item: (item.tail_ua, item.area_um2, item.length))


def tail_headroom(tables, law, detector, vcm, peak, ref_ua):
    """Least VDS of the tail over its saturation voltage at the start-up peak, V."""
    replica = replica_gates(vcm, peak, peak)
    detector_gates = phase_gates(vcm, peak)
    gates = numpy.hstack([detector_gates, numpy.broadcast_to(replica, (len(detector_gates), 3))])
    source = source_voltage(law, gates, detector.tail_ua * 1e-6).min()
    table = tables[TAIL, HEADROOM_CORNER]
    fingers = tail_fingers(detector, ref_ua)
    vgs = table.vgs_for(TAIL_LENGTH, detector.tail_ua * 1e-6 / (fingers * WIDTH_UM), 0.5)
    return float(source - table.at(TAIL_LENGTH, vgs, 0.5)["vdsat"])


def judge_swings(peaks, startup_mvpp):
    """A reason for every corner whose regulated swing leaves the floor to the
    start-up swing."""
    return [f"regulated {2000 * peak:.0f} mVpp at {name}, outside {SWING_FLOOR:g} to "
            f"{startup_mvpp:g}" for name, peak in peaks.items()
            if outside(2000 * peak, low=SWING_FLOOR, high=startup_mvpp)]


def judge_tail(headroom):
    if outside(headroom, low=HEADROOM):
        return (f"tail keeps {1000 * headroom:.0f} mV at {HEADROOM_CORNER} and the start-up "
                f"peak, not {1000 * HEADROOM:g}")
    return ""


def precharge_fingers(ref_ua):
    """Mirror fingers that carry PRECHARGE_UA from the reference diode."""
    return max(1, round(REF_FINGERS * PRECHARGE_UA / ref_ua))


def tail_fingers(detector, ref_ua):
    return max(1, round(REF_FINGERS * detector.tail_ua / ref_ua))


def size(design, targets, fraction, control_record, res, r_units, stages, thresholds, tables,
         mismatch, runs):
    """Detector, replica string, integrator and precharge; refuses with the reason.

    r_units, stages and thresholds are keyed by (corner, case) for the string,
    the envelope's growth and the control device's slope.
    """
    target_peak = check_target(targets.amplitude_mvpp) / 2000
    kit = design.kit
    unit_ohm = kit.xpoly_ohm(STRING_WIDTH_UM, STRING_LENGTH_UM)
    startup_peak = targets.startup_mvpp / 2000
    vcm_of = {name: fraction * CORNERS[name].vdd for name in CORNERS}

    # growth of the envelope and the control device's slope at every point
    growth = {key: growth_slope(stages[key], design.phases, thresholds[key]) for key in stages}
    frequencies = {key: theory.ring_frequency(stages[key].with_ratio(thresholds[key]),
                                              design.phases)[0] for key in stages}
    slopes = {key: control_record["points"][f"{key[0]}_{key[1]}"]["slope_per_v"]
              for key in stages}

    refused = []
    candidates = detector_candidates()
    mismatch.prefetch([(DETECTOR, item.length, item.fingers, item.tail_ua * 1e-6 / 6)
                       for item in candidates])
    for detector in candidates:
        total = detector.tail_ua * 1e-6
        laws = {name: Law(tables[DETECTOR, name], detector.length, detector.fingers)
                for name in CORNERS}
        try:
            offset = offset_for(laws["tt"], vcm_of["tt"], target_peak, total)
            string = string_for(offset, CORNERS["tt"].vdd, fraction, unit_ohm)
        except DesignError as error:
            refused.append(f"{describe(detector)}: {error}")
            continue
        peaks, gains, replicas = {}, {}, {}
        for name in CORNERS:
            above, below, _ = string.offsets(CORNERS[name].vdd, fraction)
            replicas[name] = replica_gates(vcm_of[name], above, below)
            peaks[name] = regulated(laws[name], vcm_of[name], replicas[name], total)
            gains[name] = detector_gain(laws[name], vcm_of[name], peaks[name], replicas[name],
                                        total)
        reasons = judge_swings(peaks, targets.startup_mvpp)
        headroom = tail_headroom(tables, laws[HEADROOM_CORNER], detector,
                                 vcm_of[HEADROOM_CORNER], startup_peak, targets.ref_ua)
        reasons += [reason for reason in (judge_tail(headroom),) if reason]
        spread = mismatch(DETECTOR, detector.length, detector.fingers, total / 6)
        table = tables[DETECTOR, "tt"]
        density = total / 6 / (detector.fingers * WIDTH_UM)
        gm_id = table.by_density(detector.length, density, DETECTOR_VDS)["gm_id"]
        sigma_v = spread / gm_id
        sigma = amplitude_sigma(laws["tt"], vcm_of["tt"], replicas["tt"], total, sigma_v)
        miss = judge_sigma(sigma / peaks["tt"])
        if miss:
            reasons.append(miss)
        if reasons:
            refused.append(f"{describe(detector)}: " + "; ".join(reasons))
            continue

        points = [LoopPoint(corner, case, peaks[corner], growth[corner, case],
                            slopes[corner, case], gains[corner])
                  for corner, case in stages]
        currents = {name: ripple_currents(laws[name], vcm_of[name], peaks[name], replicas[name],
                                          total, sigma_v) for name in CORNERS}
        filter_units, filter_side = filter_for(kit, frequencies)
        try:
            side, ripple_side, zero_units = integrator_for(points, kit)
        except DesignError as error:
            refused.append(f"{describe(detector)}: {error}")
            continue
        loop = dict(side=side, ripple_side=ripple_side, zero_units=zero_units,
                    filter_units=filter_units, filter_side=filter_side)
        network = network_of(kit, **loop)
        precharge = precharge_for(res, control_record, r_units, thresholds, fraction,
                                  detector, runs)
        excesses = {key: figures["ratio"] - thresholds[key]
                    for key, figures in precharge["points"].items()}
        preset = string.offsets(CORNERS["tt"].vdd, fraction)[2]
        tau = network.r_filter * network.c_filter
        starts = [judge_start(point.growth, excesses[point.corner, point.case], tau, point.peak,
                              targets.startup_mvpp, f"{point.corner}, {point.case}")
                  for point in points]
        bypass = any(starts)
        timer_units, timer_need = (timer_for(points, network, excesses, preset) if bypass
                                    else (None, 0.0))
        return dict(detector=detector, string=string, offset=offset, peaks=peaks, gains=gains,
                    sigma=sigma, sigma_v=sigma_v, spread=spread, headroom=headroom,
                    points=points, side=loop["side"], ripple_side=loop["ripple_side"],
                    zero_units=loop["zero_units"], filter_units=loop["filter_units"],
                    filter_side=loop["filter_side"], network=network, currents=currents,
                    frequencies=frequencies, excesses=excesses, preset=preset,
                    timer_units=timer_units, timer_need=timer_need, bypass=bypass,
                    starts=[line for line in starts if line], headroom_mvpp=targets.startup_mvpp,
                    precharge=precharge, unit_ohm=unit_ohm)
    raise DesignError("no detector meets its aims: " + " | ".join(refused))


def judge_start_gain(margin, where):
    if outside(margin, low=control.GAIN_MARGIN - 1):
        return f"start gain {100 * margin:.1f} % over the threshold gain at {where}"
    return ""


def judge_floor(floor, vc_threshold, where):
    """Refuses a floor that the bounded lift would carry past, or near, the
    threshold's vc."""
    if outside(vc_threshold - floor, low=FLOOR_SPARE):
        return (f"floor {floor:.3f} V within {1000 * FLOOR_SPARE:g} mV of the threshold's vc "
                f"{vc_threshold:.3f} V at {where}")
    return ""


def judge_lift(sink_ua):
    """The bounded lift must carry vc to its floor against the detector's largest sink."""
    lift = LIFT_FINGERS * PRECHARGE_UA
    if outside(lift, low=sink_ua):
        return f"the lift of {lift:g} uA does not pass the detector's sink of {sink_ua:g} uA"
    return ""


def precharge_for(res, control_record, r_units, thresholds, fraction, detector, runs):
    """The fewest replica fingers whose floor keeps the start gain and leaves the
    threshold's vc free, with the floor at every corner."""
    lifted = judge_lift(detector.tail_ua / 2)
    if lifted:
        raise DesignError(lifted)
    corners = list(CORNERS)
    sweeps = dict(zip(corners, run_all([
        (control.sweep, (control_record["device"], name, fraction * CORNERS[name].vdd,
                         Path(runs) / f"agc_sweep_{name}")) for name in corners])))
    refused = []
    for replica in REPLICA_FINGERS:
        floors = dict(zip(corners, run_all([
            (floor_run, (control_record, name, fraction * CORNERS[name].vdd, replica,
                         detector.tail_ua / 2, Path(runs) / f"agc_floor_{name}_{replica}"))
            for name in corners])))
        figures, reasons = {}, []
        for corner in corners:
            data = sweeps[corner]
            for case in RESISTOR_CASES:
                r_unit = r_units[corner, case]
                curve = control.ratio_curve(data.conductance[control_record["length_um"]],
                                            control_record["fingers"],
                                            res["r1a_units"] * r_unit,
                                            res["r1b_units"] * r_unit,
                                            res["r2_units"] * r_unit)
                floor = floors[corner]["floor"]
                ratio = control.at(data.vc, curve, floor)
                threshold = thresholds[corner, case]
                vc_threshold = control_record["points"][f"{corner}_{case}"]["vc_threshold"]
                margin = (1 + ratio) / (1 + threshold) - 1
                figures[corner, case] = dict(floor=floor, turn_on=floors[corner]["turn_on"],
                                             ratio=ratio, gain_margin=margin,
                                             spare=vc_threshold - floor)
                reasons += [reason for reason in (
                    judge_start_gain(margin, f"{corner}, {case}"),
                    judge_floor(floor, vc_threshold, f"{corner}, {case}")) if reason]
        if not reasons:
            return dict(replica_fingers=replica, points=figures)
        refused.append(f"{replica} fingers: " + "; ".join(reasons))
    raise DesignError("no precharge replica keeps the start gain: " + " | ".join(refused))


def string_segments(string, kit, unit_ohm):
    """Each stretch of the replica string between its taps as few long units."""
    stretches = (("preset", string.preset), ("above", string.above - string.preset),
                 ("top", string.top - string.above), ("below", string.below),
                 ("bottom", string.bottom - string.below))
    return {name: dict(zip(("count", "length_um"),
                           kit.xpoly_segments(STRING_WIDTH_UM, units * unit_ohm, LONGEST_UM)))
            for name, units in stretches}


def zero_segments(kit, units):
    return dict(zip(("count", "length_um"),
                    kit.xpoly_segments(ZERO_WIDTH_UM, zero_ohm(kit, units), LONGEST_UM)))


def describe(detector):
    return (f"{DETECTOR} L {detector.length:g} um, {detector.fingers} fingers a device, tail "
            f"{detector.tail_ua:g} uA")


# ---------------------------------------------------------------------------
# report and record
# ---------------------------------------------------------------------------
def point_figures(chosen):
    network = chosen["network"]
    tau = network.r_filter * network.c_filter
    found = {}
    for point in chosen["points"]:
        key = (point.corner, point.case)
        settle, overshoot = settling(loop_matrix(point.k_envelope, point.current_gain,
                                                 network.c_int, network.c_ripple, network.r_zero))
        filtered_settle, filtered_over = settling(filtered_matrix(point.k_envelope,
                                                                  point.current_gain, network))
        start_settle, start_over = settling(bypassed_matrix(point.k_envelope, point.current_gain,
                                                            network))
        natural, damping, _ = second_order(point, network.c_int, network.r_zero)
        nominal, worst = chosen["currents"][point.corner]
        frequency = chosen["frequencies"][key]
        grown, room = start_room(point.growth, chosen["excesses"][key], tau, point.peak,
                                 chosen["headroom_mvpp"])
        found[key] = dict(
            settle=settle, overshoot=overshoot, filtered_settle=filtered_settle,
            filtered_overshoot=filtered_over, start_settle=start_settle,
            start_overshoot=start_over, natural=natural, damping=damping,
            frequency=frequency, currents=worst,
            ripple_nominal=ratio_ripple(point.slope, nominal, frequency, network),
            ripple=ratio_ripple(point.slope, worst, frequency, network),
            parts=[ratio_ripple(point.slope, [current if order == index else 0.0
                                              for index, current in zip(HARMONICS, worst)],
                                frequency, network) for order in HARMONICS],
            grown=grown, room=room, k_g=point.k_envelope * point.current_gain)
    return found


def third_share(chosen):
    """The detector's current at 3f without mismatch at tt, over its current a unit
    of ln-amplitude."""
    nominal, _ = chosen["currents"]["tt"]
    return float(nominal[2] / (chosen["gains"]["tt"] * chosen["peaks"]["tt"]))


def misses(chosen):
    """The loop's figures past their budgets, one line each."""
    found = []
    for key, figures in point_figures(chosen).items():
        where = f"{key[0]}, {key[1]}"
        found += [line for line in (judge_ripple(figures["ripple"], where),) if line]
    return found


def report(chosen, kit, ref_ua):
    detector, string, network = chosen["detector"], chosen["string"], chosen["network"]
    settled = point_figures(chosen)
    spread = spread_of([figures["k_g"] for figures in settled.values()])
    lines = [f"agc: detector {describe(detector)} ({tail_fingers(detector, ref_ua)} tail "
             f"fingers), a = {1000 * chosen['offset']:.1f} mV at tt; string {string.top} units "
             f"up and {string.bottom} down of {STRING_WIDTH_UM:g} x {STRING_LENGTH_UM:g} um, taps "
             f"{string.above} and {string.below}, preset {string.preset}",
             f"agc: integrator {network.c_int * 1e12:.3f} pF ({chosen['side']} um MiM) behind "
             f"{network.r_zero / 1e6:.2f} MOhm ({chosen['zero_units']} units), ripple "
             f"{network.c_ripple * 1e15:.0f} fF; gate filter {network.r_filter / 1e6:.2f} MOhm "
             f"({chosen['filter_units']} units) into {network.c_filter * 1e15:.0f} fF "
             f"({chosen['filter_side']} um), {1e-3 / (2 * math.pi * network.r_filter * network.c_filter):.0f} kHz",
             f"agc: precharge {PRECHARGE_UA:g} uA into {chosen['precharge']['replica_fingers']} "
             f"replica fingers, vc lifted by {LIFT_FINGERS * PRECHARGE_UA:g} uA; " + (
                 f"filter bypassed through the start ({len(chosen['starts'])} of "
                 f"{len(chosen['points'])} points fail G dr tau), timer "
                 f"{chosen['timer_units']} gates of {TIMER_WIDTH_UM:g} x {TIMER_LENGTH_UM:g} um, "
                 + ", ".join(
                     f"{1e6 * timer_delay(chosen['timer_units'], CORNERS[name].vdd):.1f} us at "
                     f"{name}" for name in CORNERS)
                 + f", against {1e6 * chosen['timer_need']:.1f} us" if chosen["bypass"]
                 else "the filter passes the start at every point, no bypass"),
             "agc: drawn as " + ", ".join(
                 f"{name} {item['count']} x {item['length_um']:g} um" for name, item in
                 [*string_segments(string, kit, chosen["unit_ohm"]).items(),
                  ("zero", zero_segments(kit, chosen["zero_units"])),
                  ("filter", zero_segments(kit, chosen["filter_units"]))]),
             f"agc: the detector leaves {100 * third_share(chosen):.1f} % of its gain at 3f at "
             f"tt, where a square law leaves none; the gate filter carries the ripple, since "
             + FILTER_REASON,
             f"agc: detector spread {100 * chosen['spread']:.2f} % of current ({1000 * chosen['sigma_v']:.2f}"
             f" mV), regulated amplitude {100 * chosen['sigma'] / chosen['peaks']['tt']:.2f} % "
             f"(one sigma); tail headroom {1000 * chosen['headroom']:.0f} mV at "
             f"{HEADROOM_CORNER}; k g spreads {spread:.2f} times over the points",
             f"{'corner':8s} {'resistors':9s} {'mVpp':>6s} {'uA/V':>6s} {'growth /us':>11s} "
             f"{'slope /V':>9s} {'k g':>6s} {'own us':>7s} {'over %':>7s} {'filter us':>10s} "
             f"{'over %':>7s} {'start us':>9s} {'over %':>7s} {'floor V':>8s} {'start %':>8s} "
             f"{'spare mV':>9s} {'G dr tau':>9s} {'room':>6s}"]
    for point in chosen["points"]:
        key = (point.corner, point.case)
        pre, fig = chosen["precharge"]["points"][key], settled[key]
        lines.append(f"{point.corner:8s} {point.case:9s} {2000 * point.peak:6.1f} "
                     f"{1e6 * point.gain:6.2f} {point.growth * 1e-6 * 0.01 * 100:11.2f} "
                     f"{point.slope:9.3f} {fig['k_g']:6.3f} {1e6 * fig['settle']:7.2f} "
                     f"{100 * fig['overshoot']:7.1f} {1e6 * fig['filtered_settle']:10.2f} "
                     f"{100 * fig['filtered_overshoot']:7.1f} {1e6 * fig['start_settle']:9.2f} "
                     f"{100 * fig['start_overshoot']:7.1f} {pre['floor']:8.3f} "
                     f"{100 * pre['gain_margin']:8.1f} {1000 * pre['spare']:9.0f} "
                     f"{fig['grown']:9.3f} {fig['room']:6.3f}")
    lines.append("agc: growth in % a microsecond for 0.01 of R1/R2; settling of the linear loop "
                 f"within {100 * SETTLE_BAND:g} % of an amplitude error, aimed at "
                 f"{SETTLE_AIM * 1e6:g} us, of the integrator alone (own), with the gate "
                 "filter's pole (filter) and with the filter's capacitor on vc (start); "
                 "G dr tau is the start's growth through the filter's lag, room the ln of "
                 f"{chosen['headroom_mvpp']:g} mVpp over the regulated amplitude")
    lines.append(f"{'corner':8s} {'resistors':9s} {'MHz':>7s} {'I1 nA':>7s} {'I2 nA':>7s} "
                 f"{'I3 nA':>7s} {'R1/R2 f':>8s} {'2f':>8s} {'3f':>8s} {'all':>8s} "
                 f"{'no mismatch':>12s}")
    for point in chosen["points"]:
        fig = settled[point.corner, point.case]
        lines.append(f"{point.corner:8s} {point.case:9s} {fig['frequency'] * 1e-6:7.4f} "
                     + " ".join(f"{current * 1e9:7.2f}" for current in fig["currents"]) + " "
                     + " ".join(f"{part:8.5f}" for part in fig["parts"])
                     + f" {fig['ripple']:8.5f} {fig['ripple_nominal']:12.5f}")
    lines.append(f"agc: R1/R2 ripple at the control gates from the detector's current at f, 2f "
                 f"and 3f, the worst of {RIPPLE_SAMPLES} mismatch draws, against {RIPPLE_LIMIT:g}")
    lines += misses(chosen)
    return lines


def as_dict(chosen, kit, ref_ua):
    detector, string, network = chosen["detector"], chosen["string"], chosen["network"]
    settled = point_figures(chosen)
    points = {}
    for point in chosen["points"]:
        key = (point.corner, point.case)
        pre = chosen["precharge"]["points"][key]
        points[f"{point.corner}_{point.case}"] = dict(
            amplitude_mvpp=2000 * point.peak, gain_ua_per_v=1e6 * point.gain,
            growth_per_s=point.growth, slope_per_v=point.slope,
            settle_us=1e6 * settled[key]["settle"], overshoot=settled[key]["overshoot"],
            natural_khz=settled[key]["natural"] / (2e3 * math.pi),
            damping=settled[key]["damping"],
            floor_v=pre["floor"], turn_on_v=pre["turn_on"], start_ratio=pre["ratio"],
            start_gain_margin=pre["gain_margin"], floor_spare_v=pre["spare"],
            filtered_settle_us=1e6 * settled[key]["filtered_settle"],
            filtered_overshoot=settled[key]["filtered_overshoot"],
            start_settle_us=1e6 * settled[key]["start_settle"],
            start_overshoot=settled[key]["start_overshoot"],
            frequency_mhz=1e-6 * settled[key]["frequency"],
            ripple_na=[1e9 * current for current in settled[key]["currents"]],
            ripple=settled[key]["ripple"], ripple_parts=settled[key]["parts"],
            ripple_nominal=settled[key]["ripple_nominal"],
            start_growth=settled[key]["grown"], start_room=settled[key]["room"],
            k_g=settled[key]["k_g"])
    return dict(
        detector=dict(device=DETECTOR, length_um=detector.length, fingers=detector.fingers,
                      tail_ua=detector.tail_ua, tail_device=TAIL, tail_length_um=TAIL_LENGTH,
                      tail_fingers=tail_fingers(detector, ref_ua), ref_fingers=REF_FINGERS,
                      load_device=LOAD, load_length_um=LOAD_LENGTH, load_fingers=detector.fingers,
                      offset_mv=1000 * chosen["offset"], sigma_mv=1000 * chosen["sigma"],
                      sigma_share=chosen["sigma"] / chosen["peaks"]["tt"],
                      current_spread=chosen["spread"], sigma_v_mv=1000 * chosen["sigma_v"],
                      tail_headroom_mv=1000 * chosen["headroom"], finger_um=WIDTH_UM),
        string=dict(width_um=STRING_WIDTH_UM, length_um=STRING_LENGTH_UM, top_units=string.top,
                    above_units=string.above, preset_units=string.preset,
                    bottom_units=string.bottom, below_units=string.below,
                    unit_ohm=chosen["unit_ohm"],
                    segments=string_segments(string, kit, chosen["unit_ohm"])),
        integrator=dict(side_um=chosen["side"], ripple_side_um=chosen["ripple_side"],
                        zero_units=chosen["zero_units"], zero_width_um=ZERO_WIDTH_UM,
                        zero_segments=zero_segments(kit, chosen["zero_units"]),
                        zero_length_um=ZERO_LENGTH_UM,
                        c_pf=kit.mim_ff(chosen["side"], chosen["side"]) / 1000,
                        ripple_pf=kit.mim_ff(chosen["ripple_side"], chosen["ripple_side"]) / 1000,
                        zero_mohm=zero_ohm(kit, chosen["zero_units"]) / 1e6,
                        zero_khz=1e-3 / (2 * math.pi * zero_ohm(kit, chosen["zero_units"])
                                         * kit.mim_ff(chosen["side"], chosen["side"]) * 1e-15)),
        precharge=dict(current_ua=PRECHARGE_UA, replica_fingers=chosen["precharge"]["replica_fingers"],
                       fingers=precharge_fingers(ref_ua),
                       lift_fingers=LIFT_FINGERS * precharge_fingers(ref_ua),
                       clamp_device=DETECTOR, clamp_length_um=CLAMP_LENGTH),
        filter=dict(units=chosen["filter_units"], side_um=chosen["filter_side"],
                    segments=zero_segments(kit, chosen["filter_units"]),
                    mohm=network.r_filter / 1e6, pf=network.c_filter * 1e12,
                    khz=1e-3 / (2 * math.pi * network.r_filter * network.c_filter),
                    ripple_limit=RIPPLE_LIMIT, ripple_samples=RIPPLE_SAMPLES,
                    ripple_seed=RIPPLE_SEED, bypass=chosen["bypass"],
                    third_share=third_share(chosen),
                    reason=FILTER_REASON,
                    k_g_spread=spread_of([figures["k_g"] for figures in settled.values()])),
        timer=dict(device=TIMER_DEVICE, width_um=TIMER_WIDTH_UM, length_um=TIMER_LENGTH_UM,
                   units=chosen["timer_units"], fingers=precharge_fingers(ref_ua),
                   need_us=1e6 * chosen["timer_need"],
                   delay_us={name: 1e6 * timer_delay(chosen["timer_units"], CORNERS[name].vdd)
                             for name in CORNERS}) if chosen["bypass"] else None,
        switches=dict(logic_n=LOGIC_N, logic_p=LOGIC_P, gate_n=GATE_N, gate_p=GATE_P,
                      length_um=SWITCH_LENGTH, gate_fingers=GATE_FINGERS, finger_um=WIDTH_UM),
        points=points)

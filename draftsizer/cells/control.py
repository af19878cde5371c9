# ---------------------------------------------------------------------------
# control.py: R1a, R1b and the amplitude loop's control device
# ---------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from draftsizer import DesignError, outside
from draftsizer.corners import CORNERS, header
from draftsizer.envelope import read_columns
from draftsizer.spice import run_all, run_text


@dataclass(frozen=True)
class Device:
    model: str
    body: str                      # "source" in its own isolated p-well, or "vss"
    lengths: tuple                 # um, within the kit's modelled range
    margin_um: float               # well and spacing rules past the tap ring, a side


# The lvt device sits in a deep n-well: an n-well ring 0.4 um outside and
# 1.03 um inside its edge (nwell.5a), and half the 6.3 um deep n-well spacing
# (dnwell.3). The native device needs only the 0.37 um from its thick-oxide
# diffusion to the tap (diff/tap.15b). The kit models the native for L of 0.5
# to 0.908 um only, so it is drawn short.
DEVICES = {
    "nfet_01v8_lvt": Device("sky130_fd_pr__nfet_01v8_lvt", "source", (0.5, 1.0), 0.4 + 1.03 + 3.15),
    "nfet_03v3_nvt": Device("sky130_fd_pr__nfet_03v3_nvt", "vss", (0.5, 0.9), 0.37),
}
FINGER_UM = 2.0
FINGERS = (2, 4, 6, 8, 12, 16)     # two-finger units that share their drain
SD_UM = 0.30                       # source or drain stripe between gates
RING_UM = 0.60 + 0.41              # diffusion to the tap ring, and the ring

GAIN_MARGIN = 1.10        # largest stage gain over the threshold gain
SWAP_MARGIN = 0.10        # R1/R2 of the swapped counts under the threshold
VC_REACH = 0.10           # V, the integrator's reach short of vdd
VC_MARGIN = 0.10          # V of vc kept below that limit
SIGMAS = 3.0
SWEEP_STEP = 0.005        # V of vc
DRIVE = 1e-3              # V across the device in its sweep
STAGE_DRIVE = 0.01        # V from w to vcm in the mismatch run
MISMATCH_STAGES = 40
MISMATCH_SEED = 16
MISMATCH_TRIES = 6        # candidates given mismatch runs, least area first


@dataclass(frozen=True)
class Choice:
    device: str
    length: float
    fingers: int
    r1a_units: int
    r1b_units: int

    @property
    def area_um2(self):
        """One stage's device with its tap ring and its share of the well rules."""
        margin = DEVICES[self.device].margin_um + RING_UM
        across = self.fingers * (self.length + SD_UM) + SD_UM + 2 * margin
        along = FINGER_UM + 2 * margin
        return across * along


@dataclass(frozen=True)
class Point:
    """The control range of one choice at one corner and resistor case."""
    corner: str
    case: str                      # simulated or silicon
    threshold: float               # (R1/R2)th of the ring at this point
    largest: float                 # R1/R2 with vc at vss
    smallest: float                # R1/R2 with vc at its limit
    sigma: float                   # stage-to-stage spread of smallest, one sigma
    vc_limit: float
    vc_threshold: float            # vc at which R1/R2 meets the threshold, nan if never
    swapped: float                 # R1/R2 with R2 and R1a + R1b swapped
    slope: float = math.nan        # d(R1/R2)/dvc where the ratio meets the threshold, 1/V

    @property
    def gain_margin(self):
        return (1 + self.largest) / (1 + self.threshold) - 1

    @property
    def range_margin(self):
        """Distance of the smallest ratio under the threshold, in its sigmas."""
        below = self.threshold - self.smallest
        if self.sigma <= 0:
            return math.inf if below > 0 else -math.inf
        return below / self.sigma

    @property
    def vc_margin(self):
        return self.vc_limit - self.vc_threshold if math.isfinite(self.vc_threshold) else -math.inf

    @property
    def swap_margin(self):
        return self.threshold - self.swapped


def judge(point):
    """The reasons that a point refuses its choice; empty when it holds."""
    where = f"at {point.corner} with {point.case} resistors"
    reasons = []
    if outside(point.gain_margin, low=GAIN_MARGIN - 1):
        reasons.append(f"largest gain {1 + point.largest:.3f} is {100 * point.gain_margin:.1f} % "
                       f"over the threshold gain {1 + point.threshold:.3f}, not "
                       f"{100 * (GAIN_MARGIN - 1):g} % {where}")
    if not point.range_margin > SIGMAS:
        reasons.append(f"smallest R1/R2 {point.smallest:.4f} lies {point.range_margin:.2f} sigma "
                       f"(sigma {point.sigma:.4f}) under the threshold {point.threshold:.4f}, not "
                       f"more than {SIGMAS:g} {where}")
    if not math.isfinite(point.vc_threshold):
        reasons.append(f"R1/R2 never meets the threshold {point.threshold:.4f} up to vc = "
                       f"{point.vc_limit:.3f} V {where}")
    elif outside(point.vc_margin, low=VC_MARGIN):
        reasons.append(f"vc meets the threshold at {point.vc_threshold:.3f} V, "
                       f"{1000 * point.vc_margin:.0f} mV under its limit of "
                       f"{point.vc_limit:.3f} V, not {1000 * VC_MARGIN:g} mV {where}")
    if outside(point.swap_margin, low=SWAP_MARGIN):
        reasons.append(f"swapped R1/R2 {point.swapped:.3f} lies {point.swap_margin:.3f} under the "
                       f"threshold {point.threshold:.3f}, not {SWAP_MARGIN:g} {where}")
    return reasons


def least(points, key):
    """The point whose figure is least."""
    if not points:
        raise DesignError("no points to judge the control range at")
    return min(points, key=key)


# ---------------------------------------------------------------------------
# the device's conductance against vc
# ---------------------------------------------------------------------------
def sweep_deck(device, corner, vcm):
    model = DEVICES[device]
    point = CORNERS[corner]
    body = "s" if model.body == "source" else "0"
    lines = [f"* {device} with its source at vcm, one finger, against vc at {corner}",
             *header(corner), f"vs s 0 {vcm:.6f}", "vg g 0 0"]
    for index, length in enumerate(model.lengths, start=1):
        lines += [f"vd{index} d{index} s {DRIVE:g}",
                  f"xm{index} d{index} g s {body} {model.model} W={FINGER_UM:g} L={length:g} nf=1"]
    currents = " ".join(f"i(vd{index})" for index in range(1, len(model.lengths) + 1))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=10", f"dc vg 0 {point.vdd:g} {SWEEP_STEP:g}",
              f"wrdata sweep.out {currents}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Sweep:
    vc: numpy.ndarray
    conductance: dict              # length: S of one finger at each vc


def read_sweep(path, lengths):
    names = ["v-sweep"] + [f"i(vd{index})" for index in range(1, len(lengths) + 1)]
    rows = read_columns(path, len(names), names)
    conductance = {}
    for index, length in enumerate(lengths, start=1):
        values = -rows[:, index] / DRIVE
        if numpy.any(values <= 0):
            raise DesignError(f"{path}: a conductance of L {length:g} um is not positive")
        conductance[length] = values
    return Sweep(rows[:, 0], conductance)


def sweep(device, corner, vcm, folder):
    output = run_text(sweep_deck(device, corner, vcm), "sweep.sp", folder, "sweep.out")
    return read_sweep(output, DEVICES[device].lengths)


def ratio_curve(conductance, fingers, r1a, r1b, r2):
    """R1/R2 of a stage against vc, with the device across R1b."""
    g = fingers * numpy.asarray(conductance)
    return (r1a + r1b / (1 + g * r1b)) / r2


def crossing(vc, ratio, threshold):
    """The lowest vc at which a falling ratio meets the threshold, nan if none does."""
    below = numpy.nonzero(ratio <= threshold)[0]
    if not len(below):
        return math.nan
    index = below[0]
    if index == 0:
        return float(vc[0])
    share = (ratio[index - 1] - threshold) / (ratio[index - 1] - ratio[index])
    return float(vc[index - 1] + share * (vc[index] - vc[index - 1]))


def at(vc, values, where):
    return float(numpy.interp(where, vc, values))


def slope_at(vc, values, where):
    if not math.isfinite(where):
        return math.nan
    return at(vc, numpy.gradient(values, vc), where)


# ---------------------------------------------------------------------------
# stage-to-stage spread at the limit
# ---------------------------------------------------------------------------
def mismatch_deck(choice, corner, case, vcm, r2_units, width, length, kit):
    model = DEVICES[choice.device]
    point = CORNERS[corner]
    segment = kit.xpoly(width)
    lines = [f"* R1/R2 spread of {choice.fingers} x {choice.device} L {choice.length:g} um across "
             f"R1b at {corner}, {case} resistors",
             *header(corner, MISMATCH_SEED, silicon=case == "silicon"),
             f"vcm cm 0 {vcm:.6f}", f"vw w cm {STAGE_DRIVE:g}",
             f"vc g 0 {point.vdd - VC_REACH:.6f}"]
    body = "cm" if model.body == "source" else "0"
    for stage in range(MISMATCH_STAGES):
        for name, start, end, count in (("r2", "w", f"v{stage}", r2_units),
                                        ("ra", f"v{stage}", f"m{stage}", choice.r1a_units),
                                        ("rb", f"m{stage}", "cm", choice.r1b_units)):
            nodes = [start] + [f"{name}_{stage}_{index}" for index in range(1, count)] + [end]
            lines += [f"x{name}_{stage}_{index} {nodes[index]} {nodes[index + 1]} 0 {segment} "
                      f"l={length:g}" for index in range(count)]
        lines += [f"xm{stage}_{finger} m{stage} g cm {body} {model.model} W={FINGER_UM:g} "
                  f"L={choice.length:g} nf=1" for finger in range(choice.fingers)]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"echo stage{stage} = $&v(v{stage}) $&v(w) $&v(cm)"
              for stage in range(MISMATCH_STAGES)]
    lines += ["shell echo done > spread.done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


STAGE_LINE = re.compile(r"^stage(\d+) = (\S+) (\S+) (\S+)\s*$")


def read_stages(path, count=MISMATCH_STAGES):
    """R1/R2 of every stage printed by the mismatch run."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignError(f"{path}: no mismatch log") from None
    ratios = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("stage"):
            continue
        match = STAGE_LINE.match(line)
        try:
            if not match or int(match.group(1)) != len(ratios):
                raise ValueError
            v, w, vcm = (float(match.group(index)) for index in (2, 3, 4))
        except ValueError:
            raise DesignError(f"{path}:{number}: not a stage's voltages in "
                              f"'{line.strip()}'") from None
        if not all(math.isfinite(value) for value in (v, w, vcm)) or not vcm < v < w:
            raise DesignError(f"{path}:{number}: v does not lie between vcm and w")
        ratios.append((v - vcm) / (w - v))
    if len(ratios) != count:
        raise DesignError(f"{path}: {len(ratios)} stages printed, expected {count}")
    return ratios


def spread(choice, corner, case, vcm, r2_units, width, length, kit, folder):
    run_text(mismatch_deck(choice, corner, case, vcm, r2_units, width, length, kit), "spread.sp",
             folder, "spread.done")
    return float(numpy.std(read_stages(Path(folder) / "ngspice.log"), ddof=1))


# ---------------------------------------------------------------------------
# the choice
# ---------------------------------------------------------------------------
def splits(r1_units):
    """Even R1a and R1b counts of the design's R1, R1a largest first."""
    return [(r1a, r1_units - r1a) for r1a in range(r1_units - 2, 1, -2)]


def candidates(r1_units):
    for r1a, r1b in splits(r1_units):
        for device, model in DEVICES.items():
            for length in model.lengths:
                for fingers in FINGERS:
                    yield Choice(device, length, fingers, r1a, r1b)


def points_of(choice, sweeps, units, thresholds, r2_units, vdd_of, sigmas=None):
    """The choice's figures at every corner and resistor case."""
    found = []
    for (corner, case), threshold in thresholds.items():
        data = sweeps[choice.device, corner]
        r_unit = units[corner, case]
        curve = ratio_curve(data.conductance[choice.length], choice.fingers,
                            choice.r1a_units * r_unit, choice.r1b_units * r_unit, r2_units * r_unit)
        limit = vdd_of[corner] - VC_REACH
        vc_threshold = crossing(data.vc, curve, threshold)
        found.append(Point(corner=corner, case=case, threshold=threshold,
                           largest=float(curve[0]), smallest=at(data.vc, curve, limit),
                           sigma=0.0 if sigmas is None else sigmas[corner, case],
                           vc_limit=limit, vc_threshold=vc_threshold,
                           swapped=r2_units / (choice.r1a_units + choice.r1b_units),
                           slope=slope_at(data.vc, curve, vc_threshold)))
    return found


def order(choices):
    """Least area first; then the largest R1a, whose ratio the device's mismatch moves least."""
    return sorted(choices, key=lambda item: (round(item[0].area_um2, 6), -item[0].r1a_units,
                                             item[0].device, item[0].length, item[0].fingers))


def size(design, thresholds, units, vcm_fraction, runs):
    """The R1a and R1b counts and the control device; refuses with the reason.

    thresholds and units are keyed by (corner, case) for every corner and case.
    """
    corners = sorted({corner for corner, _ in thresholds}, key=list(CORNERS).index)
    vdd_of = {corner: CORNERS[corner].vdd for corner in corners}
    runs = Path(runs)
    jobs, keys = [], []
    for device in DEVICES:
        for corner in corners:
            keys.append((device, corner))
            jobs.append((sweep, (device, corner, vcm_fraction * vdd_of[corner],
                                 runs / f"control_{device}_{corner}")))
    sweeps = dict(zip(keys, run_all(jobs)))

    # screen on the nominal curves, then hand the survivors to their mismatch runs
    screened, nearest = [], None
    for choice in candidates(design.res.r1_units):
        points = points_of(choice, sweeps, units, thresholds, design.res.r2_units, vdd_of)
        reasons = [reason for point in points for reason in judge(point)]
        if reasons:
            if nearest is None or len(reasons) < len(nearest[1]):
                nearest = (choice, reasons)
            continue
        screened.append((choice, points))
    if not screened:
        choice, reasons = nearest
        raise DesignError(f"no control device reaches the range (nearest {describe(choice)}: "
                          + "; ".join(reasons) + ")")

    refused = []
    for choice, _ in order(screened)[:MISMATCH_TRIES]:
        keys = list(thresholds)
        jobs = [(spread, (choice, corner, case, vcm_fraction * vdd_of[corner],
                          design.res.r2_units, design.res.width_um, design.res.length_um,
                          design.kit, runs / f"control_spread_{corner}_{case}"))
                for corner, case in keys]
        sigmas = dict(zip(keys, run_all(jobs)))
        points = points_of(choice, sweeps, units, thresholds, design.res.r2_units, vdd_of, sigmas)
        reasons = [reason for point in points for reason in judge(point)]
        if not reasons:
            return choice, points
        refused.append(f"{describe(choice)}: " + "; ".join(reasons))
    raise DesignError("no control device keeps its range over its mismatch: " + " | ".join(refused))


def describe(choice):
    return (f"{choice.fingers} x {choice.device} {FINGER_UM:g}/{choice.length:g} um, R1a "
            f"{choice.r1a_units}, R1b {choice.r1b_units}")


def report(choice, points, r2_units):
    model = DEVICES[choice.device]
    body = "its source, in its own isolated p-well" if model.body == "source" else "vss"
    lines = [f"control: {choice.fingers} fingers of {choice.device} W {FINGER_UM:g} um L "
             f"{choice.length:g} um, body at {body}, {choice.area_um2:.0f} um2 a stage; R2 "
             f"{r2_units}, R1a {choice.r1a_units}, R1b {choice.r1b_units} units",
             f"{'corner':8s} {'resistors':9s} {'(R1/R2)th':>9s} {'gain %':>7s} {'smallest':>9s} "
             f"{'sigma':>7s} {'sigmas':>7s} {'vc at th':>9s} {'vc spare mV':>12s} "
             f"{'slope /V':>9s} {'swapped':>8s}"]
    for point in points:
        lines.append(f"{point.corner:8s} {point.case:9s} {point.threshold:9.4f} "
                     f"{100 * point.gain_margin:7.1f} {point.smallest:9.4f} {point.sigma:7.4f} "
                     f"{point.range_margin:7.1f} {point.vc_threshold:9.3f} "
                     f"{1000 * point.vc_margin:12.0f} {point.slope:9.3f} {point.swapped:8.3f}")
    worst = least(points, key=lambda point: point.vc_margin)
    lines.append(f"control: least vc spare {1000 * worst.vc_margin:.0f} mV at {worst.corner} with "
                 f"{worst.case} resistors; gain over the threshold gain and vc spare aimed at "
                 f"{100 * (GAIN_MARGIN - 1):g} % and {1000 * VC_MARGIN:g} mV, smallest R1/R2 more "
                 f"than {SIGMAS:g} sigma under the threshold, swapped R1/R2 {SWAP_MARGIN:g} "
                 f"under it")
    return lines


def as_dict(choice, points):
    return dict(device=choice.device, model=DEVICES[choice.device].model,
                body=DEVICES[choice.device].body, length_um=choice.length,
                fingers=choice.fingers, finger_um=FINGER_UM,
                area_um2=float(f"{choice.area_um2:.4g}"),
                points={f"{point.corner}_{point.case}": dict(
                    threshold=float(f"{point.threshold:.6g}"),
                    largest=float(f"{point.largest:.6g}"),
                    smallest=float(f"{point.smallest:.6g}"),
                    sigma=float(f"{point.sigma:.4g}"),
                    vc_limit=float(f"{point.vc_limit:.6g}"),
                    vc_threshold=float(f"{point.vc_threshold:.6g}"),
                    swapped=float(f"{point.swapped:.6g}"),
                    slope_per_v=float(f"{point.slope:.4g}")) for point in points})

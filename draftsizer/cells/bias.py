# ---------------------------------------------------------------------------
# bias.py: reference, mirrors, vcm, enable and header of mso3_bias
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path

from draftsizer import DesignError, outside, read_printed
from draftsizer.corners import CORNERS, CROSSINGS, DRIFT, HEADROOM_CORNER, corner, header
from draftsizer.spice import run_all, run_text

IBIAS_UA = 5.0             # the ibias pin's nominal current
TUNING_UA = (2.5, 5.0, 10.0)

# self-biased reference: nfet pair in weak inversion, K to 1, resistor in the wide side
REF_N, REF_N_FINGER_UM, REF_N_LENGTH_UM = "nfet_01v8", 4.0, 2.0
REF_RATIO = 8
REF_P, REF_P_FINGER_UM, REF_P_LENGTH_UM = "pfet_01v8_lvt", 4.0, 4.0
REF_R_WIDTH_UM, REF_R_LENGTH_UM = 0.5, 30.0
REF_R_UNITS = range(2, 41)
START_P_LENGTH_UM = 20.0   # the start-up's pull-up, long so that it leaks little
START_FINGER_UM = 0.5
START_SENSE_UM, START_SENSE_LENGTH_UM = 10.0, 0.5   # far denser than the reference's
                                                    # diode, so it wins at ng's voltage

# ibias diode and the OTA mirrors, one nfet finger a reference share
MIRROR_N, MIRROR_N_FINGER_UM, MIRROR_N_LENGTH_UM = "nfet_01v8", 2.0, 2.0
TURN_FINGERS = 2           # pfet fingers of each turn-around diode and output

# vcm string of res_xhigh_po, and its follower
VCM_WIDTH_UM, VCM_LENGTH_UM = 0.69, 20.0
VCM_UNITS = range(16, 41)
VCM_ERROR = 0.0025         # of vdd
VCM_LONGEST_UM = 100.0     # each side drawn as few long units, the layout's longest
VCM_PAIR, VCM_PAIR_FINGER_UM, VCM_PAIR_LENGTH_UM = "nfet_01v8", 2.0, 1.0
VCM_PAIR_FINGERS = 2
VCM_TAIL_FINGERS = 2       # reference shares in the first stage's tail
VCM_SINK_FINGERS = 24      # under the output stage: the strings of phases far from vcm
                           # push about 20 uA into it, and a weaker sink lets vcm run away
VCM_OUT, VCM_OUT_FINGER_UM, VCM_OUT_LENGTH_UM = "pfet_01v8_lvt", 4.0, 1.0
VCM_OUT_FINGERS = 4
MILLER_SIDE_UM = 22        # about 1 pF, a crossover near 5 MHz at the first stage's gm
NULL_UNITS = 3             # of the res_xhigh_po array's unit, well over 1 / gm of the output

# enable logic and the supply header, standard-Vt only
LOGIC_N, LOGIC_P = "nfet_01v8", "pfet_01v8"
LOGIC_LENGTH_UM, LOGIC_N_UM, LOGIC_P_UM = 0.35, 1.0, 2.0   # at 0.15 um a pfet leaks
                                                          # 32 nA/um at ff, 85 C
HEADER, HEADER_FINGER_UM, HEADER_LENGTH_UM = "pfet_01v8", 5.0, 0.35
HEADER_DESIGN_UA = 250.0   # the supply row's limit, the most the header carries
HEADER_DROP_MV = 10.0
HEADER_FINGERS = range(1, 65)

# delay of the core's enable behind the supply and vcm
DELAY_CAP_UM = 20.0        # side of each nfet gate capacitor
DELAY_UNITS = 3            # about 4.5 us at the reference current, for z1 to settle on
                           # its preset tap behind the string, and the phases with it,
                           # before the ring is released (1.7 us left 0.9 V of swing)
DELAY_SHARES = 1

SUPPLY_LIMIT_UA = 250.0
LEAKAGE_LIMIT_NA = 100.0
DRIFT_AIM = 0.15           # reference current from -40 to 85 C at tt, either way of 27 C


# ---------------------------------------------------------------------------
# reference alone
# ---------------------------------------------------------------------------
def _fet(name, drain, gate, source, body, device, width, length, fingers=1):
    return [f"x{name}_{finger} {drain} {gate} {source} {body} sky130_fd_pr__{device} "
            f"W={width:g} L={length:g} nf=1" for finger in range(1, fingers + 1)]


def reference_lines(r_units):
    """The reference with its start-up, its output a pfet share into 'out'."""
    n = (REF_N, REF_N_FINGER_UM, REF_N_LENGTH_UM)
    p = (REF_P, REF_P_FINGER_UM, REF_P_LENGTH_UM)
    nodes = ["rs"] + [f"rr{index}" for index in range(1, r_units)] + ["0"]
    lines = [*_fet("mn1", "ng", "ng", "0", "0", *n),
             *_fet("mn2", "pg", "ng", "rs", "0", *n, fingers=REF_RATIO),
             *_fet("mp1", "ng", "pg", "vdd", "vdd", *p),
             *_fet("mp2", "pg", "pg", "vdd", "vdd", *p),
             *_fet("mso", "out", "pg", "vdd", "vdd", *p),
             *_fet("msp", "st", "0", "vdd", "vdd", "pfet_01v8", START_FINGER_UM,
                   START_P_LENGTH_UM),
             *_fet("msn", "st", "ng", "0", "0", "nfet_01v8", START_SENSE_UM, START_SENSE_LENGTH_UM),
             *_fet("msi", "pg", "st", "ng", "0", "nfet_01v8", START_FINGER_UM, 1.0)]
    lines += [f"xr{index + 1} {nodes[index]} {nodes[index + 1]} 0 sky130_fd_pr__res_generic_nd "
              f"w={REF_R_WIDTH_UM:g} l={REF_R_LENGTH_UM:g}" for index in range(r_units)]
    return lines


def reference_deck(point_name, r_units):
    """The reference from a supply ramp, so that it must start up by itself."""
    point = corner(point_name)
    return "\n".join([
        f"* reference of mso3_bias at {point_name}, {r_units} resistor units",
        *header(point_name), f"vdd vdd 0 pwl(0 0 1u {point.vdd:g})",
        *reference_lines(r_units), "vout out 0 0.6",
        ".control", "set num_threads=1", "tran 10n 6u",
        "meas tran iref avg i(vout) from=5u to=6u", "echo reference_ua = $&iref",
        "shell echo done > reference.done", ".endc", ".end"]) + "\n"


REFERENCE_LINE = re.compile(r"^(reference_ua) = (\S+)\s*$", re.M)
HEADER_LINE = re.compile(r"^(header_ua) = (\S+)\s*$", re.M)


def read_one(path, pattern, name, what):
    """The one figure name that a log prints, refused where it is missing."""
    found = read_printed(path, pattern, what)
    if name not in found:
        raise DesignError(f"{path}: no {name}")
    return found[name]


def read_reference(path):
    """The output current in uA, which the mirror drives into the 0.6 V source."""
    value = 1e6 * read_one(path, REFERENCE_LINE, "reference_ua", "reference log")
    if not value > 0:
        raise DesignError(f"{path}: the reference did not start ({value:g} uA)")
    return value


def reference_run(point_name, r_units, folder):
    run_text(reference_deck(point_name, r_units), "reference.sp", folder, "reference.done")
    return read_reference(Path(folder) / "ngspice.log")


def units_for(currents, target_ua):
    """The resistor count whose tt current lies nearest the target; ties to the fewer."""
    if not currents:
        raise DesignError("no reference current to choose from")
    return min(currents, key=lambda units: (abs(currents[units] - target_ua), units))


def worst_reference(currents):
    """The point of the largest reference current, which sets the supply's worst."""
    if not currents:
        raise DesignError("no reference currents")
    return max(currents, key=lambda name: (currents[name], name))


# ---------------------------------------------------------------------------
# header
# ---------------------------------------------------------------------------
def header_deck(point_name):
    point = corner(point_name)
    return "\n".join([
        f"* one header finger on at {point_name}, 50 mV across it",
        *header(point_name), f"vdd vdd 0 {point.vdd:g}", "vout out 0 {:g}".format(point.vdd - 0.05),
        *_fet("mh", "out", "0", "vdd", "vdd", HEADER, HEADER_FINGER_UM, HEADER_LENGTH_UM),
        ".control", "set num_threads=1", "op", "echo header_ua = $&i(vout)",
        "shell echo done > header.done", ".endc", ".end"]) + "\n"


def header_fingers(finger_ohm):
    """Fingers that keep the drop at the design current within HEADER_DROP_MV."""
    if not finger_ohm > 0:
        raise DesignError(f"a header finger of {finger_ohm} Ohm")
    for fingers in HEADER_FINGERS:
        if HEADER_DESIGN_UA * 1e-6 * finger_ohm / fingers <= HEADER_DROP_MV * 1e-3:
            return fingers
    raise DesignError(f"{HEADER_FINGERS[-1]} header fingers of {finger_ohm:.0f} Ohm drop more "
                      f"than {HEADER_DROP_MV:g} mV at {HEADER_DESIGN_UA:g} uA")


def read_header(path):
    """One header finger's resistance, Ohm, from the current it carries at 50 mV."""
    current = read_one(path, HEADER_LINE, "header_ua", "header log")
    if not current > 0:
        raise DesignError(f"{path}: the header finger carries {current:g} A")
    return 0.05 / current


def header_run(point_name, folder):
    run_text(header_deck(point_name), "header.sp", folder, "header.done")
    return read_header(Path(folder) / "ngspice.log")


# ---------------------------------------------------------------------------
# vcm string
# ---------------------------------------------------------------------------
def vcm_string(fraction):
    """Units below and above vcm, the shortest string within VCM_ERROR of the fraction."""
    if not 0 < fraction < 1:
        raise DesignError(f"vcm fraction {fraction} lies outside 0 to 1")
    best = None
    for total in VCM_UNITS:
        below = round(fraction * total)
        error = abs(below / total - fraction)
        if 0 < below < total and (best is None or error < best[0] - 1e-12):
            best = (error, below, total - below)
    if best is None or best[0] > VCM_ERROR:
        raise DesignError(f"no vcm string of {VCM_UNITS[0]} to {VCM_UNITS[-1]} units comes within "
                          f"{VCM_ERROR:g} of {fraction:g}")
    return best[1], best[2]


# ---------------------------------------------------------------------------
# judgements
# ---------------------------------------------------------------------------
def judge_supply(current_ua, where):
    """Refuse a supply current over the row's limit."""
    if not math.isfinite(current_ua) or current_ua > SUPPLY_LIMIT_UA:
        raise DesignError(f"supply current {current_ua:.1f} uA at {where} over the "
                          f"{SUPPLY_LIMIT_UA:g} uA limit")
    return current_ua


def judge_leakage(current_na, where):
    """A line on the off-state leakage, a miss over the row's limit."""
    if not math.isfinite(current_na):
        raise DesignError(f"off-state leakage at {where} is not a number")
    verdict = "miss: " if current_na > LEAKAGE_LIMIT_NA else ""
    return (f"bias: {verdict}off-state leakage {current_na:.2f} nA at {where} against "
            f"{LEAKAGE_LIMIT_NA:g} nA")


def spread_of(currents, typical):
    if not currents or not typical > 0:
        raise DesignError("no reference currents to spread")
    if any(outside(value) for value in currents.values()) or outside(typical):
        raise DesignError("a reference current is no finite number")
    return min(currents.values()) / typical - 1, max(currents.values()) / typical - 1


def judge_drift(currents, typical):
    """A line on the reference's drift over temperature, a miss past the aim."""
    low, high = spread_of(currents, typical)
    verdict = "miss: " if outside(low, low=-DRIFT_AIM) or outside(high, high=DRIFT_AIM) else ""
    return (f"bias: {verdict}the reference drifts {100 * low:+.1f} to {100 * high:+.1f} % from "
            f"-40 to 85 C at tt against {100 * DRIFT_AIM:g} %")


# ---------------------------------------------------------------------------
# the choice
# ---------------------------------------------------------------------------
def size(fraction, ref_ua, ota_ref_ua, runs):
    """Reference resistor, header, vcm string and mirror counts; refuses with the reason."""
    runs = Path(runs)
    units = list(REF_R_UNITS)
    found = run_all([(reference_run, ("tt", count, runs / f"reference_tt_{count}"))
                     for count in units])
    r_units = units_for(dict(zip(units, found)), ref_ua)

    points = list(CORNERS) + list(CROSSINGS) + list(DRIFT)
    currents = dict(zip(points, run_all([(reference_run, (name, r_units, runs / f"reference_{name}"))
                                         for name in points])))
    finger_ohm = header_run(HEADROOM_CORNER, runs / "header")
    below, above = vcm_string(fraction)
    ibias_fingers = round(IBIAS_UA / ota_ref_ua)
    if ibias_fingers < 1 or abs(ibias_fingers * ota_ref_ua - IBIAS_UA) > 1e-9:
        raise DesignError(f"ibias {IBIAS_UA:g} uA is no whole number of {ota_ref_ua:g} uA shares")
    return dict(r_units=r_units, currents=currents, typical=currents["tt"],
                finger_ohm=finger_ohm, header_fingers=header_fingers(finger_ohm),
                vcm_below=below, vcm_above=above, ibias_fingers=ibias_fingers)


def report(chosen, ref_ua, kit):
    low, high = spread_of(chosen["currents"], chosen["typical"])
    worst = worst_reference(chosen["currents"])
    lines = [f"bias: reference {chosen['r_units']} res_generic_nd units of {REF_R_WIDTH_UM:g} x "
             f"{REF_R_LENGTH_UM:g} um, {chosen['typical']:.3f} uA at tt against {ref_ua:g} uA; "
             f"{100 * low:+.1f} to {100 * high:+.1f} % over the corners and crossings, largest "
             f"at {worst}",
             f"bias: header {chosen['header_fingers']} fingers of {HEADER} {HEADER_FINGER_UM:g}/"
             f"{HEADER_LENGTH_UM:g}, {chosen['finger_ohm']:.0f} Ohm a finger at "
             f"{HEADROOM_CORNER}, {HEADER_DESIGN_UA * chosen['finger_ohm'] / chosen['header_fingers'] / 1000:.1f}"
             f" mV at {HEADER_DESIGN_UA:g} uA",
             f"bias: vcm string {chosen['vcm_below']} units below and {chosen['vcm_above']} above, "
             "drawn as " + " and ".join(
                 f"{item['count']} x {item['length_um']:g} um"
                 for item in (vcm_segments(chosen["vcm_below"], kit),
                              vcm_segments(chosen["vcm_above"], kit)))
             + f"; ibias diode {chosen['ibias_fingers']} fingers",
             f"{'point':16s} {'process':7s} {'vdd V':>6s} {'temp C':>6s} {'R':>5s} "
             f"{'reference uA':>13s} {'of tt':>7s}"]
    for name, value in chosen["currents"].items():
        point = corner(name)
        lines.append(f"{name:16s} {point.process:7s} {point.vdd:6.2f} {point.temp:6.0f} "
                     f"{point.res:>5s} {value:13.3f} {100 * (value / chosen['typical'] - 1):+6.1f}%")
    drift = {name: chosen["currents"][name] for name in ("tt", *DRIFT)}
    lines.append(judge_drift(drift, chosen["typical"]))
    return lines


def vcm_segments(units, kit):
    """One side of the vcm string, units of VCM_LENGTH_UM, as few long units."""
    value = units * kit.xpoly_ohm(VCM_WIDTH_UM, VCM_LENGTH_UM)
    return dict(zip(("count", "length_um"), kit.xpoly_segments(VCM_WIDTH_UM, value, VCM_LONGEST_UM)))


def as_dict(chosen, ref_ua, ota_ref_ua, kit):
    return dict(
        ibias_ua=IBIAS_UA, tuning_ua=list(TUNING_UA), ref_ua=ref_ua, ota_ref_ua=ota_ref_ua,
        reference=dict(n_device=REF_N, n_finger_um=REF_N_FINGER_UM, n_length_um=REF_N_LENGTH_UM,
                       ratio=REF_RATIO, p_device=REF_P, p_finger_um=REF_P_FINGER_UM,
                       p_length_um=REF_P_LENGTH_UM, r_units=chosen["r_units"],
                       r_width_um=REF_R_WIDTH_UM, r_length_um=REF_R_LENGTH_UM,
                       start_p_length_um=START_P_LENGTH_UM, start_finger_um=START_FINGER_UM,
                       start_sense_um=START_SENSE_UM, start_sense_length_um=START_SENSE_LENGTH_UM,
                       currents_ua=chosen["currents"]),
        mirror=dict(device=MIRROR_N, finger_um=MIRROR_N_FINGER_UM, length_um=MIRROR_N_LENGTH_UM,
                    ibias_fingers=chosen["ibias_fingers"], turn_fingers=TURN_FINGERS),
        vcm=dict(width_um=VCM_WIDTH_UM, length_um=VCM_LENGTH_UM, below_units=chosen["vcm_below"],
                 above_units=chosen["vcm_above"],
                 below_segments=vcm_segments(chosen["vcm_below"], kit),
                 above_segments=vcm_segments(chosen["vcm_above"], kit), pair_device=VCM_PAIR,
                 pair_finger_um=VCM_PAIR_FINGER_UM, pair_length_um=VCM_PAIR_LENGTH_UM,
                 pair_fingers=VCM_PAIR_FINGERS, tail_fingers=VCM_TAIL_FINGERS,
                 sink_fingers=VCM_SINK_FINGERS, out_device=VCM_OUT, out_finger_um=VCM_OUT_FINGER_UM,
                 out_length_um=VCM_OUT_LENGTH_UM, out_fingers=VCM_OUT_FINGERS,
                 miller_side_um=MILLER_SIDE_UM, null_units=NULL_UNITS),
        logic=dict(n_device=LOGIC_N, p_device=LOGIC_P, length_um=LOGIC_LENGTH_UM,
                   n_finger_um=LOGIC_N_UM, p_finger_um=LOGIC_P_UM),
        header=dict(device=HEADER, finger_um=HEADER_FINGER_UM, length_um=HEADER_LENGTH_UM,
                    fingers=chosen["header_fingers"], finger_ohm=chosen["finger_ohm"]),
        delay=dict(cap_um=DELAY_CAP_UM, units=DELAY_UNITS, shares=DELAY_SHARES))

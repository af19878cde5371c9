# ---------------------------------------------------------------------------
# block.py: supply budget and leakage of the mso3 schematic
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path

from draftsizer import DesignError, outside, read_printed
from draftsizer.cells import bias
from draftsizer.corners import CORNERS, CROSSINGS, LEAKAGE_CORNER, corner, header
from draftsizer.spice import run_all, run_text

CELLS = ("mso3_operating", "mso3_ota", "mso3_buf", "mso3_cap", "mso3_res", "mso3_agc",
         "mso3_core", "mso3_bias", "mso3")
FIGURE = re.compile(r"^(idd_ua|ibias_v|vdda_v|vcm_v) = (\S+)\s*$", re.M)
TUNING_CORNER = "ss_hot"
REFERENCE_GATE_V = 0.5     # near both of the running reference's gate lines, from their rails


def cells_text(folder):
    folder = Path(folder)
    texts = []
    for name in CELLS:
        path = folder / f"{name}.spice"
        if not path.is_file():
            raise DesignError(f"{path}: no schematic (run python -m draftsizer netlist)")
        texts.append(path.read_text())
    return "\n".join(texts)


# nodesets tried in turn, since ngspice's gmin stepping can end on a wrong branch
# or overflow a resistor's expression from one start and not from another (at
# fs_cold the first and third end with vdda over the supply and vcm under vss
# on the schematics with the long units)
GUESSES = (("vcm", "vdda", "reference"), ("vcm", "reference"), ("vdda", "reference"),
           ("reference",), ())
OFF_GUESSES = (("off",), ())


def deck(point_name, cells, enabled, ibias_ua, guess=GUESSES[0]):
    """Operating point of mso3 with en held, the block's current from vdd."""
    point = corner(point_name)
    level = point.vdd if enabled else 0.0

    return "\n".join([
        f"* mso3 at {point_name}, en {'high' if enabled else 'low'}, {ibias_ua:g} uA of ibias",
        *header(point_name), cells, f"vdd vdd 0 {point.vdd:g}", f"vbias bias 0 {point.vdd:g}",
        f"ven en 0 {level:g}", f"iib bias ibias {ibias_ua:g}u",
        "xdut w1 w2 w3 ibias en vdd 0 mso3",
        *([".nodeset v(xdut.vcm)={vdd_fraction} v(w1)={vdd_fraction} v(w2)={vdd_fraction} "
           "v(w3)={vdd_fraction}".replace("vdd_fraction", f"{point.vdd:g} * vcm_fraction")]
          if "vcm" in guess else []),
        *([f".nodeset v(xdut.vdda)={point.vdd:g}"] if "vdda" in guess else []),
        *([".nodeset v(xdut.vdda)=0 v(xdut.vcm)=0"] if "off" in guess else []),
        # the reference's zero-current state also solves the operating point
        *([f".nodeset v(xdut.xbias.ng)={REFERENCE_GATE_V:g} "
           f"v(xdut.xbias.pg)={point.vdd - REFERENCE_GATE_V:g}"] if "reference" in guess else []),
        ".control", "set num_threads=1", "op",
        "let idd_ua = -1e6 * i(vdd)", "echo idd_ua = $&idd_ua",
        "echo ibias_v = $&v(ibias)", "echo vdda_v = $&v(xdut.vdda)", "echo vcm_v = $&v(xdut.vcm)",
        "shell echo done > block.done", ".endc", ".end"]) + "\n"


def read_figures(path):
    found = read_printed(path, FIGURE, "operating-point log")
    missing = sorted({"idd_ua", "ibias_v", "vdda_v", "vcm_v"} - set(found))
    if missing:
        raise DesignError(f"{path}: no {', '.join(missing)}")
    return found


def physical(found, vdd, enabled, where):
    """Refuse an operating point that no supply of vdd can give, as ngspice can
    return one when its gmin stepping ends on a wrong branch."""
    if not all(map(math.isfinite, found.values())):
        raise DesignError(f"{where}: a figure is not finite")
    if not -0.01 <= found["vdda_v"] <= vdd + 0.01 or not -0.01 <= found["vcm_v"] <= vdd + 0.01:
        raise DesignError(f"{where}: vdda {found['vdda_v']:g} V or vcm {found['vcm_v']:g} V lies "
                          f"outside the {vdd:g} V supply")
    if found["idd_ua"] < (0 if enabled else -1e-3):
        raise DesignError(f"{where}: the block returns {-found['idd_ua']:g} uA to vdd")
    if enabled and not 0.2 * vdd <= found["vcm_v"] <= 0.8 * vdd:
        raise DesignError(f"{where}: vcm sits at {found['vcm_v']:g} V with en high")
    return found


def operating_point(point_name, cells, enabled, ibias_ua, folder):
    """The first physical solution of the guesses in turn; refuses when none gives one."""
    refused = []
    for index, guess in enumerate(GUESSES if enabled else OFF_GUESSES):
        where = Path(folder) / f"guess_{index + 1}"
        try:
            run_text(deck(point_name, cells, enabled, ibias_ua, guess), "block.sp", where,
                     "block.done")
            return physical(read_figures(where / "ngspice.log"), corner(point_name).vdd, enabled,
                            f"{where}")
        except DesignError as error:
            refused.append(str(error))
    raise DesignError(f"no operating point at {point_name}: " + "; ".join(refused))


def run(cells_folder, runs):
    """Every point with en high at the nominal bias, ss_hot at the tuning's largest, and
    every point with en low."""
    cells = cells_text(cells_folder)
    runs = Path(runs)
    points = list(CORNERS) + list(CROSSINGS)
    largest = max(bias.TUNING_UA)
    jobs = ([(operating_point, (name, cells, True, bias.IBIAS_UA, runs / f"on_{name}"))
             for name in points]
            + [(operating_point, (TUNING_CORNER, cells, True, largest, runs / "on_tuning"))]
            + [(operating_point, (name, cells, False, bias.IBIAS_UA, runs / f"off_{name}"))
               for name in points])
    found = run_all(jobs)
    on = dict(zip(points, found[:len(points)]))
    tuning = found[len(points)]
    off = dict(zip(points, found[len(points) + 1:]))
    return on, tuning, off


def report(on, tuning, off):
    """The table, then the judgements; refuses a supply over the row's limit."""
    lines = [f"{'point':16s} {'process':7s} {'vdd V':>6s} {'temp C':>6s} {'idd uA':>8s} "
             f"{'vdda V':>7s} {'vcm V':>6s} {'off nA':>8s} {'ibias off mV':>13s}"]
    for name in on:
        point = corner(name)
        lines.append(f"{name:16s} {point.process:7s} {point.vdd:6.2f} {point.temp:6.0f} "
                     f"{on[name]['idd_ua']:8.2f} {on[name]['vdda_v']:7.3f} {on[name]['vcm_v']:6.3f} "
                     f"{1000 * off[name]['idd_ua']:8.2f} {1000 * off[name]['ibias_v']:13.2f}")
    # a supply that is no number ranks worst, so that judge_supply refuses it
    worst = max(on, key=lambda name: (math.inf if outside(on[name]["idd_ua"]) else on[name]["idd_ua"],
                                      name))
    lines.append(f"block: supply {on[worst]['idd_ua']:.2f} uA at its worst point, {worst}; "
                 f"{tuning['idd_ua']:.2f} uA at {max(bias.TUNING_UA):g} uA of ibias at "
                 f"{TUNING_CORNER}, both at the operating point without oscillation")
    bias.judge_supply(on[worst]["idd_ua"], worst)
    bias.judge_supply(tuning["idd_ua"], f"{TUNING_CORNER} with {max(bias.TUNING_UA):g} uA")
    lines.append(bias.judge_leakage(1000 * off[LEAKAGE_CORNER]["idd_ua"], LEAKAGE_CORNER))
    above = [name for name in off if outside(off[name]["ibias_v"], high=corner(name).vdd)]
    if above:
        lines.append(f"block: miss: the ibias pin rises above vdd with en low at {', '.join(above)}")
    return lines

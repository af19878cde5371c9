# ---------------------------------------------------------------------------
# compare_measure.py: measure against ngspice's meas and fourier
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from draftsizer import DesignError                          # noqa: E402
from draftsizer import design as design_file               # noqa: E402
from draftsizer.measure import measure, read_wave          # noqa: E402
from draftsizer.ring import deck_text                      # noqa: E402
from draftsizer.spice import run_text                      # noqa: E402

CORNER = "tt"
RATIO = 0.87               # about 1.1 times the ring's threshold at tt
STOP = 40e-6
WINDOW = 14e-6             # s before the end, for ngspice's crossings
FREQUENCY_TOLERANCE = 0.2  # percent
PHASE_TOLERANCE = 0.3      # degrees
THD_TOLERANCE = 0.1        # percentage points

# ngspice finds the last ten cycles' mean, crossings and period, then runs
# fourier over the last period at the frequency it measured
CONTROL = """\
.control
set num_threads=1
set wr_vecnames
set numdgt=12
tran 5n {stop} 0 5n
wrdata osc.out v(en) v(w1) v(w2) v(w3) i(vdd)
meas tran rough avg v(w1) from={start} to={stop}
meas tran first when v(w1)=$&rough rise=1 td={start}
meas tran last when v(w1)=$&rough rise=11 td={start}
meas tran mean1 avg v(w1) from=$&first to=$&last
meas tran mean2 avg v(w2) from=$&first to=$&last
meas tran mean3 avg v(w3) from=$&first to=$&last
meas tran period10 trig v(w1) val=$&mean1 rise=1 td={start} targ v(w1) val=$&mean1 rise=11 td={start}
meas tran cross1 when v(w1)=$&mean1 rise=5 td={start}
meas tran cross2 when v(w2)=$&mean2 rise=5 td={start}
meas tran cross3 when v(w3)=$&mean3 rise=5 td={start}
let fundamental = 10 / period10
fourier $&fundamental v(w1) v(w2) v(w3)
.endc
.end
"""
MEASURED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)
DISTORTION = re.compile(r"^Fourier analysis for (\S+):.*?THD:\s*([0-9.eE+-]+)\s*%", re.M | re.S)


def deck(cells):
    # design.json names its design relative to the project
    design = design_file.load(Path("designs") / "mso3.toml")
    record = design_file.load_sized(Path("build") / "mso3" / "design.json",
                                    Path("designs") / "mso3.toml")
    values = dict(ratio=RATIO, r2=design.res.r2_units * record["units"][CORNER]["r_unit_ohm"],
                  vcmfrac=record["target"]["vcm_fraction"], tstop=STOP)
    text = deck_text(CORNER, values, cells)

    # the ring has no enable, so en rises with the run
    body = text[:text.index(".control")]
    body += "ven en 0 pwl(0 0 1n {vdd})\n"
    return body + CONTROL.format(stop=f"{STOP:g}", start=f"{STOP - WINDOW:g}")


def judged(figures, period, leads, distortion):
    """(figure, measure's value, ngspice's value, agrees) for every compared figure."""
    rows = [("freq_mhz", figures.freq_mhz, 1e-6 / period,
             abs(figures.freq_mhz * period * 1e6 - 1) * 100 <= FREQUENCY_TOLERANCE)]
    rows += [("phase_deg", ours, theirs, abs(ours - theirs) <= PHASE_TOLERANCE)
             for ours, theirs in zip(figures.phase_deg, leads)]
    rows += [("thd_pct", ours, theirs, abs(ours - theirs) <= THD_TOLERANCE)
             for ours, theirs in zip(figures.thd_pct, distortion)]
    return rows


def main():
    os.chdir(ROOT)
    parser = argparse.ArgumentParser(description="Run benches/ring.sp at tt and compare "
                                                 "draftsizer.measure with ngspice.")
    parser.add_argument("--cells", default=ROOT / "build" / "cells")
    parser.add_argument("--runs", default=ROOT / "build" / "measure")
    arguments = parser.parse_args()
    try:
        output = run_text(deck(arguments.cells), "ring.sp", arguments.runs, "osc.out")
        figures = measure(read_wave(output))
    except DesignError as error:
        print(f"compare_measure: {error}", file=sys.stderr)
        return 1
    log = (Path(arguments.runs) / "ngspice.log").read_text()
    found = {name.lower(): float(value) for name, value in MEASURED.findall(log)}
    distortion = {name.lower(): float(value) for name, value in DISTORTION.findall(log)}
    needed = ["period10", "cross1", "cross2", "cross3"]
    missing = [name for name in needed if name not in found]
    if missing or len(distortion) != 3:
        print(f"compare_measure: ngspice gave no {', '.join(missing) or 'THD'} "
              f"(see {arguments.runs}/ngspice.log)", file=sys.stderr)
        return 1

    period = found["period10"] / 10
    crossings = [found[f"cross{index}"] for index in (1, 2, 3)]
    leads = [360 * ((crossings[index] - crossings[(index + 1) % 3]) / period % 1)
             for index in range(3)]
    rows = judged(figures, period, leads, [distortion[name] for name in ("v(w1)", "v(w2)", "v(w3)")])
    print(f"{'figure':12s} {'measure':>10s} {'ngspice':>10s}")
    for name, ours, theirs, agrees in rows:
        print(f"{name:12s} {ours:10.5f} {theirs:10.5f}{'' if agrees else '  miss'}")
    for note in figures.notes:
        print(f"measure: {note}")
    if not all(agrees for *_, agrees in rows):
        print(f"compare_measure: a figure differs by more than {FREQUENCY_TOLERANCE:g} % in "
              f"frequency, {PHASE_TOLERANCE:g} degree in phase or {THD_TOLERANCE:g} point in THD",
              file=sys.stderr)
        return 1
    print("compare_measure: every figure agrees")
    return 0


if __name__ == "__main__":
    sys.exit(main())

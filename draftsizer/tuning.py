# ---------------------------------------------------------------------------
# tuning.py: post script of the tuning bench, the bias span
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from draftsizer import DesignError, outside
from draftsizer.loop import limits
from draftsizer.measure import VDD, lines, measure, read_wave

NOMINAL_UA = 5.0           # osc.sp's ibias, whose run the tuning bench does not repeat

# the rows that a bias must hold to count, every binding osc row but frequency
COUNTED = ("phase_deg", "amp_mismatch_pct", "thd_pct", "settle_us", "amp_mvpp", "idd_ua")


def osc_limits(path):
    """Least and most of each counted osc figure, from the specification's rows."""
    rows = limits(path)
    missing = [figure for figure in COUNTED if figure not in rows]
    if missing:
        raise DesignError(f"{path}: no osc row for {', '.join(missing)}")
    return {figure: rows[figure][:2] for figure in COUNTED}


def failures(figures, limits):
    """The counted figures that a bias misses, or lacks, a value at a time."""
    found = []
    for figure in COUNTED:
        low, high = limits[figure]
        value = figures.get(figure)
        values = value if isinstance(value, list) else [value]
        if not values or any(item is None for item in values):
            found.append(f"{figure} missing")
            continue
        for item in values:
            if outside(item):
                found.append(f"{figure} {item} is no finite number")
            elif low is not None and item < low:
                found.append(f"{figure} {item:g} < {low:g}")
            elif high is not None and item > high:
                found.append(f"{figure} {item:g} > {high:g}")
    return found


def bias_span(tables, limits):
    """Largest over smallest bias of the widest contiguous run of the grid whose
    biases all hold every counted row; 0 when none holds.

    A bias that fails between two that hold splits the run, since the ring is
    then not known to hold over the range between them.
    """
    if not tables:
        raise DesignError("no bias to span")
    span, run = 0.0, []
    for bias in sorted(tables):
        if failures(tables[bias], limits):
            run = []
            continue
        run.append(bias)
        span = max(span, run[-1] / run[0])
    return span


def figures_of(path, vdd):
    """The counted figures of one bias's waveform, its printed lines and its last time."""
    wave = read_wave(path)
    found = measure(wave, vdd)
    return (dict(phase_deg=found.phase_deg or None, amp_mismatch_pct=found.amp_mismatch_pct,
                 thd_pct=found.thd_pct or None, settle_us=found.settle_us,
                 amp_mvpp=found.amp_mvpp or None, idd_ua=found.idd_ua, freq_mhz=found.freq_mhz),
            lines(found), float(wave.time[-1]))


END_TOLERANCE_S = 1e-9


def same_end(ends):
    """Refuse waveforms that end at other times: osc.sp's run, which signoff starts
    before tuning.sp's, must have finished and run to the tuning bench's stop."""
    first = min(ends.values())
    if any(outside(end, first, first + END_TOLERANCE_S) for end in ends.values()):
        text = ", ".join(f"{bias:g} uA at {end * 1e6:g} us" for bias, end in sorted(ends.items()))
        raise DesignError(f"the waveforms end at other times ({text})")


def suffix(bias):
    return f"{bias:g}".replace(".", "p")


def osc_beside(folder):
    """osc.sp's waveform of the same corner in signoff's tree, spec/osc/POINT/osc.out
    beside spec/tuning/POINT."""
    folder = Path(folder)
    return folder.parent.parent / "osc" / folder.name / "osc.out"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m draftsizer.tuning",
        description="Print the bias span of the tuning bench's runs and each bias's figures, "
                    "one 'name = number' a line.")
    parser.add_argument("folder", help="folder of the runs, osc_BIAS.out for each of --biases")
    parser.add_argument("--biases", default="2.5,10",
                        help="biases of the folder's runs in uA (default 2.5,10)")
    parser.add_argument("--osc", default=None,
                        help=f"osc.sp's waveform at the nominal {NOMINAL_UA:g} uA; by default the "
                             "osc run of the same corner in signoff's tree")
    parser.add_argument("--limits", default="signoff/mso3.limits.toml")
    parser.add_argument("--vdd", type=float, default=VDD)
    arguments = parser.parse_args(argv)
    try:
        limits = osc_limits(arguments.limits)
        waves = {float(item): Path(arguments.folder) / f"osc_{suffix(float(item))}.out"
                 for item in arguments.biases.split(",")}
        if NOMINAL_UA in waves:
            raise DesignError(f"{NOMINAL_UA:g} uA is osc.sp's run, not the tuning bench's")
        waves[NOMINAL_UA] = Path(arguments.osc) if arguments.osc else osc_beside(arguments.folder)
        tables, printed, ends = {}, {}, {}
        for bias in sorted(waves):
            try:
                tables[bias], printed[bias], ends[bias] = figures_of(waves[bias], arguments.vdd)
            except DesignError as error:
                raise DesignError(f"{bias:g} uA: {error}") from None
        same_end(ends)
        span = bias_span(tables, limits)
    except (DesignError, ValueError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    for bias, figures in tables.items():
        for line in printed[bias]:
            name, _, value = line.partition(" = ")
            print(f"{name}_{suffix(bias)} = {value}")
        missed = failures(figures, limits)
        print(f"tuning: {bias:g} uA {'holds' if not missed else 'misses ' + '; '.join(missed)}",
              file=sys.stderr)
    print(f"bias_span = {span:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------------------
# clipped.py: swing at the end of clipped.sp's run
# ---------------------------------------------------------------------------
import argparse
import sys

import numpy

from draftsizer import DesignError, outside
from draftsizer.envelope import read_columns

HEADER = ("time", "v(w1)", "time", "v(w2)", "time", "v(w3)")
SETTLE_BY = 30e-6          # s, after which the swing is read
SWING_LIMIT = 0.30         # V peak to peak, the headroom swing


def end_swing(path, settle_by=SETTLE_BY):
    """The widest phase's swing from settle_by to the end of the run, V."""
    samples = read_columns(path, len(HEADER), HEADER)
    time = samples[:, 0]
    keep = time >= settle_by
    if keep.sum() < 2:
        raise DesignError(f"{path}: the run ends at {time[-1] * 1e6:g} us, before "
                          f"{settle_by * 1e6:g} us")
    phases = samples[keep][:, 1::2]
    return float(numpy.max(phases.max(axis=0) - phases.min(axis=0)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m draftsizer.clipped")
    parser.add_argument("wave", help="clipped.sp's clipped.out")
    arguments = parser.parse_args(argv)
    try:
        swing = end_swing(arguments.wave)
    except DesignError as error:
        print(f"clipped: {error}", file=sys.stderr)
        return 1
    print(f"end_swing_mvpp = {1000 * swing:.2f}")
    print(f"clipped = {int(outside(swing, high=SWING_LIMIT))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

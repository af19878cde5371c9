# ---------------------------------------------------------------------------
# envelope.py: frequency and envelope growth of a ring waveform
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from draftsizer import DesignError

LEAST_CYCLES = 4


@dataclass(frozen=True)
class Growth:
    frequency: float               # Hz
    rate: float                    # envelope growth, 1/s (negative decays)
    cycles: int                    # whole cycles in the fit
    amplitude: float               # peak at the end of the fit, V

    @property
    def percent_a_microsecond(self):
        return 100 * math.expm1(self.rate * 1e-6)


def read_columns(path, columns, names=None):
    """Rows of a wrdata file: time then the named columns, every line checked.

    With names, the first line must hold exactly those vector names, as
    wrdata writes them with wr_vecnames set.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignError(f"{path}: no such waveform file") from None
    lines = text.splitlines()
    start = 1
    if names is not None and lines:
        found = [field.lower() for field in lines[0].split()]
        if found != [name.lower() for name in names]:
            raise DesignError(f"{path}:1: columns '{' '.join(found)}', expected "
                              f"'{' '.join(names)}'")
        lines, start = lines[1:], 2
    rows = []
    for number, line in enumerate(lines, start=start):
        fields = line.split()
        if len(fields) != columns:
            raise DesignError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DesignError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise DesignError(f"{path}:{number}: value not finite in '{line.strip()}'")
        if rows and values[0] <= rows[-1][0]:
            raise DesignError(f"{path}:{number}: time {values[0]:g} does not increase")
        rows.append(values)
    if not rows:
        raise DesignError(f"{path}: no samples")
    return numpy.array(rows)


def rising_crossings(time, signal, level):
    """Times at which signal rises through level, interpolated between samples."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    centred = signal - level
    rising = numpy.nonzero((centred[:-1] < 0) & (centred[1:] >= 0))[0]
    return time[rising] - centred[rising] * (time[rising + 1] - time[rising]) / (
        centred[rising + 1] - centred[rising])


def _extrema(time, signal):
    """Times and values of local maxima and minima, refined by a parabola."""
    slope = numpy.diff(signal)
    turning = numpy.nonzero(numpy.sign(slope[1:]) != numpy.sign(slope[:-1]))[0] + 1
    times, values = [], []
    for index in turning:
        if index <= 0 or index >= len(signal) - 1:
            continue
        before, here, after = signal[index - 1], signal[index], signal[index + 1]
        curvature = before - 2 * here + after
        if curvature == 0:
            continue
        shift = 0.5 * (before - after) / curvature
        step = 0.5 * (time[index + 1] - time[index - 1])
        times.append(time[index] + shift * step)
        values.append(here - 0.25 * (before - after) * shift)
    return numpy.array(times), numpy.array(values)


def zero_growth(ratios, growths):
    """Ratio of zero envelope growth and the frequency there, between two runs.

    Linear in the growth rate; the third value says whether the ratio lies
    between the two runs.
    """
    (low, high), (slow, fast) = ratios, growths
    if fast.rate == slow.rate:
        raise DesignError(f"equal growth at R1/R2 = {low:.4g} and {high:.4g}")
    share = -slow.rate / (fast.rate - slow.rate)
    return (low + share * (high - low), slow.frequency + share * (fast.frequency - slow.frequency),
            0 <= share <= 1)


def fit(time, signal, start, below=math.inf, floor=0.0):
    """Frequency and growth rate from the extrema after start.

    The envelope is the half difference of successive extrema, so an offset
    or a slow drift of the centre does not enter. With below, the fit stops at
    the first half cycle whose swing reaches it, which keeps a growing ring in
    its small-signal phase, and with floor it stops where a decaying ring
    sinks into the solver's noise.
    """
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    keep = time >= start
    times, values = _extrema(time[keep], signal[keep])
    if len(values) > 1 and floor > 0:
        # a flat start can leave a pair of extrema closer than the floor
        swing = 0.5 * numpy.abs(numpy.diff(values))
        first = numpy.nonzero(swing >= floor)[0]
        if len(first):
            times, values = times[first[0]:], values[first[0]:]
    if len(values) > 1:
        swing = 0.5 * numpy.abs(numpy.diff(values))
        outside = numpy.nonzero((swing >= below) | (swing < floor))[0]
        if len(outside):
            times, values = times[:outside[0] + 1], values[:outside[0] + 1]
    if len(times) < 2 * LEAST_CYCLES + 1:
        raise DesignError(f"{len(times)} extrema after {start * 1e6:g} us, need "
                          f"{2 * LEAST_CYCLES + 1} for {LEAST_CYCLES} cycles")
    alternating = numpy.all(numpy.diff(numpy.sign(numpy.diff(values))) != 0)
    if not alternating:
        raise DesignError("maxima and minima do not alternate, so the waveform is no ring")
    swing = 0.5 * numpy.abs(numpy.diff(values))
    if numpy.any(swing <= 0):
        raise DesignError("a half cycle has no swing")
    middle = 0.5 * (times[1:] + times[:-1])
    rate = numpy.polyfit(middle, numpy.log(swing), 1)[0]

    maxima = times[1::2] if values[1] > values[0] else times[::2]
    period = numpy.polyfit(numpy.arange(len(maxima)), maxima, 1)[0]
    return Growth(frequency=float(1 / period), rate=float(rate), cycles=len(maxima) - 1,
                  amplitude=float(swing[-1]))

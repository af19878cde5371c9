# ---------------------------------------------------------------------------
# measure.py: post script of the osc bench, figures from its waveform
# ---------------------------------------------------------------------------
import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from draftsizer import DesignError
from draftsizer.envelope import read_columns, rising_crossings

VECTORS = ("v(en)", "v(w1)", "v(w2)", "v(w3)", "i(vdd)")
HEADER = [name for vector in VECTORS for name in ("time", vector)]
PHASES = 3
CYCLES = 10                # the last cycles that the figures are taken over
PREVIEW = 10e-6            # s, the tail that finds the cycles
STOPPED = 0.020            # V peak to peak
SETTLE_BAND = 0.10         # of the final amplitude
SETTLE_MARGIN = 50e-6      # s from en to the end of the run, 20 us past the limit
DRIFT = 0.01               # of the final amplitude, across the last cycles
LONG_CYCLE = 1.5           # periods, a gap in the crossings
HARMONICS = range(2, 10)
GRID = 512                 # points a period for the means and THD
VDD = 1.8


@dataclass(frozen=True)
class Wave:
    path: Path
    time: numpy.ndarray
    en: numpy.ndarray
    phases: numpy.ndarray      # one row a phase, V
    supply: numpy.ndarray      # i(vdd), A, negative while vdd supplies the block


@dataclass
class Figures:
    amp_mvpp: list
    freq_mhz: float = None
    phase_deg: list = field(default_factory=list)
    amp_mismatch_pct: float = None
    thd_pct: list = field(default_factory=list)
    settle_us: float = None
    idd_ua: float = None
    notes: list = field(default_factory=list)


def read_wave(path):
    """The bench's waveform, as written by

        set wr_vecnames
        wrdata FILE v(en) v(w1) v(w2) v(w3) i(vdd)

    without wr_singlescale. The first line names the ten columns, the time
    and value of each vector in turn:

        time v(en) time v(w1) time v(w2) time v(w3) time i(vdd)

    Every later line must hold ten numbers, with one time in all five time
    columns.
    """
    path = Path(path)
    samples = read_columns(path, len(HEADER), HEADER)
    for column in range(2, len(HEADER), 2):
        differs = numpy.nonzero(samples[:, column] != samples[:, 0])[0]
        if len(differs):
            row = differs[0]
            raise DesignError(f"{path}:{row + 2}: time of {HEADER[column + 1]} "
                              f"{samples[row, column]:g} is not the time of v(en) "
                              f"{samples[row, 0]:g}")
    return Wave(path, samples[:, 0], samples[:, 1], samples[:, 3:9:2].T, samples[:, 9])


def peak(time, signal, index):
    """Value at the vertex of the parabola through a sample and its neighbours.

    The osc bench's 5 ns step leaves a sampled peak up to 0.012 % short at
    1 MHz, and a coarser step more, so a turning sample is refined.
    """
    if index == 0 or index == len(signal) - 1:
        return signal[index]
    before, here, after = signal[index - 1:index + 2]
    if (here - before) * (here - after) <= 0:
        return here
    left, right = time[index - 1] - time[index], time[index + 1] - time[index]
    curvature = ((before - here) / left - (after - here) / right) / (left - right)
    slope = (before - here) / left - curvature * left
    return here - slope ** 2 / (4 * curvature)


def swing(time, signal, start, stop):
    keep = numpy.nonzero((time >= start) & (time <= stop))[0]
    if not len(keep):
        raise DesignError(f"no samples from {start * 1e6:g} to {stop * 1e6:g} us")
    highest = keep[numpy.argmax(signal[keep])]
    lowest = keep[numpy.argmin(signal[keep])]
    return float(peak(time, signal, highest) - peak(time, signal, lowest))


def cycle_swings(time, signal, bounds):
    """Peak-to-peak swing between each pair of successive bounds."""
    return numpy.array([swing(time, signal, start, stop)
                        for start, stop in zip(bounds[:-1], bounds[1:])])


def last_cycles(time, signal, level, stop):
    """The last CYCLES + 1 rising crossings of level before stop."""
    crossings = rising_crossings(time, signal, level)
    crossings = crossings[crossings <= stop]
    if len(crossings) < CYCLES + 1:
        raise DesignError(f"{len(crossings)} rising crossings in the run, need {CYCLES + 1} "
                          f"for {CYCLES} cycles")
    return crossings[-CYCLES - 1:]


def harmonic_distortion(samples):
    """THD in percent of a whole number of periods sampled on GRID points each."""
    spectrum = numpy.abs(numpy.fft.rfft(samples))
    fundamental = spectrum[CYCLES]
    if fundamental == 0:
        raise DesignError("no fundamental in the last cycles")
    harmonics = spectrum[[CYCLES * order for order in HARMONICS]]
    return float(100 * math.sqrt(numpy.sum(harmonics ** 2)) / fundamental)


def lead(leader, follower, period):
    """Lead in degrees of one phase's rising crossings over another's,
    averaged as an angle so that a lead near 0 or 360 stays whole."""
    nearest = leader[numpy.abs(follower[:, None] - leader[None, :]).argmin(axis=1)]
    angle = 2 * math.pi * (follower - nearest) / period
    mean = math.atan2(numpy.mean(numpy.sin(angle)), numpy.mean(numpy.cos(angle)))
    return math.degrees(mean) % 360


def settle(wave, vdd, reference, level, bounds, finals, period):
    """Time from en crossing vdd/2 to the start of the last cycle in which any
    phase swings outside SETTLE_BAND of its final amplitude.

    A ring that is still decaying or growing has no settled amplitude, so it
    is given no settle_us and a note says why. That is the case where a
    phase's swing moves by more than DRIFT of its final amplitude across the
    last cycles (by a straight-line fit), or where a cycle among the last
    lies outside the band. A ring that swings within the band from en on
    settles in 0 us.
    """
    time = wave.time
    enabled = rising_crossings(time, wave.en, vdd / 2)
    if not len(enabled):
        return None, f"en never rises through {vdd / 2:g} V"
    start = enabled[0]
    if time[-1] < start + SETTLE_MARGIN:
        return None, (f"the run ends {(time[-1] - start) * 1e6:.2f} us after en, "
                      f"short of {SETTLE_MARGIN * 1e6:g} us")

    # movement over the last cycles
    for index in range(PHASES):
        swings = cycle_swings(time, wave.phases[index], bounds)
        slope = numpy.polyfit(numpy.arange(CYCLES), swings, 1)[0]
        if abs(slope) * CYCLES > DRIFT * finals[index]:
            return None, (f"w{index + 1} swing moves {100 * slope * CYCLES / finals[index]:+.2f} % "
                          f"over the last {CYCLES} cycles, so the ring has not settled")

    # every cycle since en, the stretch before the first crossing included
    crossings = rising_crossings(time, wave.phases[reference], level)
    cycles = numpy.concatenate(([start], crossings[crossings > start]))
    cycles = cycles[cycles <= bounds[-1]]
    outside = numpy.diff(cycles) > LONG_CYCLE * period
    for index in range(PHASES):
        swings = cycle_swings(time, wave.phases[index], cycles)
        outside |= numpy.abs(swings / finals[index] - 1) > SETTLE_BAND
    if not outside.any():
        return 0.0, None
    last = numpy.nonzero(outside)[0][-1]
    if cycles[last] >= bounds[0]:
        return None, (f"a cycle at {cycles[last] * 1e6:.2f} us, among the last {CYCLES}, "
                      f"lies outside {100 * SETTLE_BAND:g} % of the final amplitude")
    return float(cycles[last] - start), None


def measure(wave, vdd=VDD):
    """Figures of the ring over its last CYCLES cycles.

    A phase that swings less than STOPPED counts as stopped. The ring then
    gets amp_mvpp alone, one a phase, and no other figure, since the other
    figures belong to a three-phase ring.
    """
    time = wave.time
    if time[-1] - time[0] < PREVIEW:
        raise DesignError(f"{wave.path}: the run lasts {(time[-1] - time[0]) * 1e6:g} us, "
                          f"less than {PREVIEW * 1e6:g} us")

    # cycles of the widest phase, first about its mean over the tail
    tail = time[-1] - PREVIEW
    previews = [swing(time, signal, tail, time[-1]) for signal in wave.phases]
    widest = int(numpy.argmax(previews))
    if previews[widest] < STOPPED:
        figures = Figures([1000 * value for value in previews])
        figures.notes.append(f"every phase swings under {STOPPED * 1000:g} mVpp in the last "
                             f"{PREVIEW * 1e6:g} us")
        return figures
    reference = wave.phases[widest]
    keep = time >= tail
    level = numpy.trapezoid(reference[keep], time[keep]) / (time[keep][-1] - time[keep][0])
    bounds = last_cycles(time, reference, level, time[-1])

    # again about the mean over whole cycles
    period = (bounds[-1] - bounds[0]) / CYCLES
    grid = bounds[0] + numpy.arange(CYCLES * GRID) * period / GRID
    level = float(numpy.mean(numpy.interp(grid, time, reference)))
    bounds = last_cycles(time, reference, level, time[-1])
    period = (bounds[-1] - bounds[0]) / CYCLES
    grid = bounds[0] + numpy.arange(CYCLES * GRID) * period / GRID

    # amplitudes
    finals = [float(numpy.mean(cycle_swings(time, signal, bounds))) for signal in wave.phases]
    figures = Figures([1000 * value for value in finals])
    stopped = [index for index, value in enumerate(finals) if value < STOPPED]
    if stopped:
        names = ", ".join(f"w{index + 1}" for index in stopped)
        figures.notes.append(f"{names} swings under {STOPPED * 1000:g} mVpp, so only "
                             f"amp_mvpp is given")
        return figures
    figures.amp_mismatch_pct = 100 * (max(finals) - min(finals)) / numpy.mean(finals)

    # frequency, spacing and distortion
    figures.freq_mhz = 1e-6 / period
    sampled = [numpy.interp(grid, time, signal) for signal in wave.phases]
    crossings = []
    for signal, samples in zip(wave.phases, sampled):
        found = rising_crossings(time, signal, numpy.mean(samples))
        crossings.append(found[(found >= bounds[0] - period) & (found <= bounds[-1] + period)])
        if len(crossings[-1]) < CYCLES:
            raise DesignError(f"{wave.path}: {len(crossings[-1])} rising crossings of a phase "
                              f"in its last {CYCLES} cycles")
    for index in range(PHASES):
        figures.phase_deg.append(lead(crossings[(index + 1) % PHASES], crossings[index], period))
    figures.thd_pct = [harmonic_distortion(samples) for samples in sampled]

    # supply, drawn from vdd counted positive
    figures.idd_ua = -1e6 * float(numpy.mean(numpy.interp(grid, time, wave.supply)))

    figures.settle_us, note = settle(wave, vdd, widest, level, bounds, finals, period)
    if figures.settle_us is not None:
        figures.settle_us *= 1e6
    else:
        figures.notes.append(f"no settle_us: {note}")
    return figures


def lines(figures):
    """Printed lines, "name = number", leaving out every figure not measured."""
    printed = []
    if figures.freq_mhz is not None:
        printed.append(f"freq_mhz = {figures.freq_mhz:.4f}")
    printed += [f"phase_deg = {value:.2f}" for value in figures.phase_deg]
    if figures.amp_mismatch_pct is not None:
        printed.append(f"amp_mismatch_pct = {figures.amp_mismatch_pct:.3f}")
    printed += [f"thd_pct = {value:.3f}" for value in figures.thd_pct]
    if figures.settle_us is not None:
        printed.append(f"settle_us = {figures.settle_us:.2f}")
    printed += [f"amp_mvpp = {value:.1f}" for value in figures.amp_mvpp]
    if figures.idd_ua is not None:
        printed.append(f"idd_ua = {figures.idd_ua:.2f}")
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m draftsizer.measure",
        description="Print the ring's figures from an osc bench waveform, one "
                    "'name = number' a line.")
    parser.add_argument("wave", help="wrdata file of v(en) v(w1) v(w2) v(w3) i(vdd)")
    parser.add_argument("--vdd", type=float, default=VDD, help="supply, V (default 1.8)")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(read_wave(arguments.wave), arguments.vdd)
    except DesignError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for line in lines(figures):
        print(line)
    for note in figures.notes:
        print(f"measure: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

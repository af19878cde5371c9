# ---------------------------------------------------------------------------
# test_envelope.py: growth fit on known sines and refused waveforms
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

from conftest import CASES
from draftsizer import DesignError
from draftsizer.envelope import fit, read_columns

TIME = numpy.arange(0, 30e-6, 1e-9)


def sine(rate, frequency=1.1e6, offset=0.9, amplitude=0.01):
    return offset + amplitude * numpy.exp(rate * TIME) * numpy.sin(2 * math.pi * frequency * TIME + 0.3)


@pytest.mark.parametrize("rate", [4e4, -4e4, 1e3, -1e3])
def test_known_growth_and_frequency(rate):
    growth = fit(TIME, sine(rate), 5e-6)
    assert growth.rate == pytest.approx(rate, rel=1e-4, abs=5)
    assert growth.frequency == pytest.approx(1.1e6, rel=1e-6)
    assert growth.cycles >= 20


def test_percent_a_microsecond():
    growth = fit(TIME, sine(1e4), 5e-6)
    assert growth.percent_a_microsecond == pytest.approx(100 * (math.exp(0.01) - 1), rel=1e-3)


def test_growing_and_decaying_differ_in_sign():
    assert fit(TIME, sine(2e4), 5e-6).rate > 0
    assert fit(TIME, sine(-2e4), 5e-6).rate < 0


def test_offset_does_not_enter():
    assert fit(TIME, sine(3e4, offset=0.0), 5e-6).rate == pytest.approx(
        fit(TIME, sine(3e4, offset=1.2), 5e-6).rate, rel=1e-6)


def test_too_few_cycles_refused():
    with pytest.raises(DesignError, match="extrema after 27 us, need 9 for 4 cycles"):
        fit(TIME, sine(0.0), 27e-6)


def test_flat_line_refused():
    with pytest.raises(DesignError, match="0 extrema"):
        fit(TIME, numpy.full_like(TIME, 0.9), 5e-6)


def test_reads_wrdata_columns(tmp_path):
    path = tmp_path / "wave.out"
    path.write_text(" 0.0 1.0e-3 \n 1.0e-9 2.0e-3 \n")
    assert read_columns(path, 2).tolist() == [[0.0, 1e-3], [1e-9, 2e-3]]


@pytest.mark.parametrize("case, message", [
    ("wave_text", "wave_text.out:2: not a number in '1.00000000e-09 abc'"),
    ("wave_truncated", "wave_truncated.out:2: 1 fields, expected 2"),
    ("wave_time_repeats", "wave_time_repeats.out:3: time 1e-09 does not increase"),
    ("wave_empty", "wave_empty.out: no samples"),
    ("wave_missing", "wave_missing.out: no such waveform file"),
])
def test_garbled_or_missing_waveform_refused(case, message):
    with pytest.raises(DesignError, match=message):
        read_columns(CASES / f"{case}.out", 2)

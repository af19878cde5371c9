# ---------------------------------------------------------------------------
# test_measure.py: osc figures from synthetic waveforms, refused files
# ---------------------------------------------------------------------------
import itertools
import math
import subprocess
import sys

import numpy
import pytest

from conftest import ROOT
from draftsizer import DesignError
from draftsizer.measure import HEADER, Wave, lines, main, measure, read_wave

VDD = 1.8
VCM = 0.936
STEP = 10e-9
STOP = 54e-6
EN_AT = 2e-6


def columns_of(frequency=1e6, swings=(0.25, 0.25, 0.25), leads=(120, 120), harmonics=None,
         envelope=None, supply=100e-6, en_at=EN_AT, stop=STOP, enable=True):
    """Time, en, three phases and i(vdd), p(i+1) leading p(i) by leads[i]
    degrees, with optional harmonics {order: fraction of the fundamental} and
    an envelope of time after en."""
    time = numpy.arange(0, stop + STEP / 2, STEP)
    angle = 2 * math.pi * frequency * time
    scale = numpy.ones_like(time) if envelope is None else envelope(time - en_at)
    scale = numpy.where(time < en_at, 0.0, scale)
    offsets = numpy.radians([0.0, leads[0], leads[0] + leads[1]])
    # en ramps over four steps, so that it crosses vdd/2 at en_at exactly
    columns = [VDD * numpy.clip((time - en_at) / (4 * STEP) + 0.5, 0, 1) * enable]
    for swing, offset in zip(swings, offsets):
        shape = numpy.sin(angle + offset)
        for order, fraction in (harmonics or {}).items():
            shape = shape + fraction * numpy.sin(order * (angle + offset))
        columns.append(VCM + 0.5 * swing * scale * shape)
    columns.append(-supply * (1 + 0.2 * numpy.sin(2 * angle)))
    return time, columns


def ring(path, header=HEADER, **settings):
    """The same as a wrdata file, a time column before every vector."""
    time, columns = columns_of(**settings)
    table = numpy.column_stack([item for column in columns for item in (time, column)])
    numpy.savetxt(path, table, fmt="%.12e", header=" ".join(header), comments="")
    return path


def figures_of(tmp_path, **settings):
    # in memory, since the file's layout has tests of its own
    time, (en, *phases, supply) = columns_of(**settings)
    return measure(Wave(tmp_path / "osc.out", time, en, numpy.array(phases), supply), VDD)


def step_envelope(settled_at, before=0.5):
    return lambda elapsed: numpy.where(elapsed < settled_at, before, 1.0)


# ---------------------------------------------------------------------------
# a clean ring
# ---------------------------------------------------------------------------
def test_clean_ring(tmp_path):
    figures = measure(read_wave(ring(tmp_path / "osc.out")), VDD)
    assert figures.freq_mhz == pytest.approx(1.0, abs=1e-6)
    assert figures.phase_deg == pytest.approx([120, 120, 120], abs=0.01)
    assert figures.amp_mismatch_pct == pytest.approx(0, abs=0.02)
    assert figures.thd_pct == pytest.approx([0, 0, 0], abs=0.01)
    assert figures.settle_us == 0.0
    assert figures.amp_mvpp == pytest.approx([250, 250, 250], abs=0.05)
    assert figures.idd_ua == pytest.approx(100, abs=1e-3)


def test_printed_lines(tmp_path):
    printed = lines(figures_of(tmp_path))
    names = [line.split(" = ")[0] for line in printed]
    assert names == ["freq_mhz", "phase_deg", "phase_deg", "phase_deg", "amp_mismatch_pct",
                     "thd_pct", "thd_pct", "thd_pct", "settle_us", "amp_mvpp", "amp_mvpp",
                     "amp_mvpp", "idd_ua"]
    assert printed[0] == "freq_mhz = 1.0000"


def test_command_line(tmp_path):
    path = ring(tmp_path / "osc.out")
    result = subprocess.run([sys.executable, "-m", "draftsizer.measure", str(path), "--vdd", "1.8"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "phase_deg = 120.00" in result.stdout.splitlines()


# ---------------------------------------------------------------------------
# each limit, just inside and just past
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("frequency", [0.699e6, 0.701e6, 1.299e6, 1.301e6])
def test_frequency_limits(tmp_path, frequency):
    assert figures_of(tmp_path, frequency=frequency).freq_mhz == pytest.approx(
        frequency / 1e6, abs=2e-4)


@pytest.mark.parametrize("first", [116.9, 117.1, 122.9, 123.1])
def test_phase_limits(tmp_path, first):
    second = (360 - first) / 2
    figures = figures_of(tmp_path, leads=(first, second))
    assert figures.phase_deg == pytest.approx([first, second, second], abs=0.03)


@pytest.mark.parametrize("mismatch", [4.9, 5.1])
def test_amplitude_mismatch_limit(tmp_path, mismatch):
    # largest 0.25 + d, smallest 0.25 - d, mean 0.25
    spread = 0.25 * mismatch / 200
    figures = figures_of(tmp_path, swings=(0.25 + spread, 0.25, 0.25 - spread))
    assert figures.amp_mismatch_pct == pytest.approx(mismatch, abs=0.02)


@pytest.mark.parametrize("distortion", [2.9, 3.1])
def test_thd_limit(tmp_path, distortion):
    figures = figures_of(tmp_path, harmonics={2: distortion / 100})
    assert figures.thd_pct == pytest.approx([distortion] * 3, abs=0.02)


def test_thd_counts_harmonics_two_to_nine(tmp_path):
    # straight lines between samples lower harmonic k by sinc(k/N) squared at N
    # points a period, 2.7 % for the ninth at 100 points
    points = 1 / (1e6 * STEP)
    third, ninth = (0.02 * numpy.sinc(order / points) ** 2 for order in (3, 9))
    figures = figures_of(tmp_path, harmonics={3: 0.02, 9: 0.02, 10: 0.05})
    assert figures.thd_pct == pytest.approx([100 * math.hypot(third, ninth)] * 3, abs=0.01)


@pytest.mark.parametrize("settle", [29.9, 30.1])
def test_settle_limit(tmp_path, settle):
    # the swing steps up at a rising crossing of w1, so the last cycle outside
    # the band begins one period earlier
    en_at = 33e-6 - 1e-6 - settle * 1e-6
    figures = figures_of(tmp_path, en_at=en_at, envelope=step_envelope(33e-6 - en_at))
    assert figures.settle_us == pytest.approx(settle, abs=1e-3)


def test_settle_counts_a_late_phase(tmp_path):
    def envelope(elapsed):
        return numpy.where(elapsed < 20e-6, 1.15, 1.0)
    # every phase outside until 22 us, so the last cycle outside starts at 21 us
    figures = figures_of(tmp_path, envelope=envelope)
    assert figures.settle_us == pytest.approx(19.0, abs=1e-3)


@pytest.mark.parametrize("current", [249.9e-6, 250.1e-6])
def test_supply_limit(tmp_path, current):
    assert figures_of(tmp_path, supply=current).idd_ua == pytest.approx(current * 1e6, abs=0.01)


@pytest.mark.parametrize("swing", [0.0999, 0.1001])
def test_swing_limit(tmp_path, swing):
    figures = figures_of(tmp_path, swings=(swing, swing, swing))
    assert figures.amp_mvpp == pytest.approx([swing * 1000] * 3, abs=0.04)


# ---------------------------------------------------------------------------
# unequal phases, both orders
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("swings", list(itertools.permutations((0.24, 0.25, 0.27))))
def test_unequal_amplitudes(tmp_path, swings):
    figures = figures_of(tmp_path, swings=swings)
    assert figures.amp_mvpp == pytest.approx([1000 * value for value in swings], abs=0.05)
    assert figures.amp_mismatch_pct == pytest.approx(100 * 0.03 / (0.76 / 3), abs=0.02)


@pytest.mark.parametrize("spacing", list(itertools.permutations((116.0, 120.0, 124.0))))
def test_unequal_spacings(tmp_path, spacing):
    figures = figures_of(tmp_path, leads=spacing[:2])
    assert figures.phase_deg == pytest.approx(list(spacing), abs=0.03)


def test_reverse_sequence_reads_240(tmp_path):
    figures = figures_of(tmp_path, leads=(240, 240))
    assert figures.phase_deg == pytest.approx([240, 240, 240], abs=0.03)


# ---------------------------------------------------------------------------
# rings that do not settle or do not run
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("rate", [4e4, 3e3, -3e3])
def test_changing_ring_is_given_no_settle(tmp_path, rate):
    figures = figures_of(tmp_path, envelope=lambda elapsed: numpy.exp(-rate * elapsed))
    assert figures.settle_us is None
    assert any("has not settled" in note for note in figures.notes)
    assert not any(line.startswith("settle_us") for line in lines(figures))
    assert figures.freq_mhz == pytest.approx(1.0, abs=1e-3)


def test_late_dip_is_given_no_settle(tmp_path):
    def envelope(elapsed):
        return numpy.where((elapsed >= 45e-6) & (elapsed < 46e-6), 0.7, 1.0)
    figures = figures_of(tmp_path, envelope=envelope)
    assert figures.settle_us is None
    assert figures.amp_mvpp[0] == pytest.approx(0.97 * 250, abs=0.05)


def test_short_run_is_given_no_settle(tmp_path):
    figures = figures_of(tmp_path, stop=40e-6)
    assert figures.settle_us is None
    assert figures.freq_mhz == pytest.approx(1.0, abs=1e-6)


def test_no_enable_is_given_no_settle(tmp_path):
    figures = figures_of(tmp_path, enable=False)
    assert figures.settle_us is None
    assert "en never rises" in figures.notes[0]


@pytest.mark.parametrize("stopped", [0, 1, 2])
def test_stopped_phase_gives_swing_alone(tmp_path, stopped):
    swings = [0.25, 0.25, 0.25]
    swings[stopped] = 0.015
    figures = figures_of(tmp_path, swings=swings)
    printed = lines(figures)
    assert [line.split(" = ")[0] for line in printed] == ["amp_mvpp"] * 3
    assert figures.amp_mvpp == pytest.approx([1000 * value for value in swings], abs=0.05)
    assert f"w{stopped + 1} swings under 20 mVpp" in figures.notes[0]


def test_stopped_ring_gives_swing_alone(tmp_path):
    figures = figures_of(tmp_path, swings=(0.01, 0.012, 0.019))
    assert [line.split(" = ")[0] for line in lines(figures)] == ["amp_mvpp"] * 3
    assert figures.amp_mvpp == pytest.approx([10, 12, 19], abs=0.05)


def test_too_few_cycles_refused(tmp_path):
    with pytest.raises(DesignError, match="rising crossings in the run, need 11"):
        figures_of(tmp_path, frequency=0.5e5)


# ---------------------------------------------------------------------------
# refused waveforms
# ---------------------------------------------------------------------------
def cut_last_line(path):
    text = path.read_text().splitlines()
    text[-1] = text[-1][:len(text[-1]) // 2]
    path.write_text("\n".join(text) + "\n")


def replace_field(path, line, column, value):
    text = path.read_text().splitlines()
    fields = text[line].split()
    fields[column] = value
    text[line] = " ".join(fields)
    path.write_text("\n".join(text) + "\n")


def garble(path):
    replace_field(path, 99, 5, "9.3e-0l")


def shift_time(path):
    replace_field(path, 199, 6, "1.0e-3")


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "osc.out: no such waveform file"),
    (lambda path: path.write_text(""), "osc.out: no samples"),
    (cut_last_line, "osc.out:5402: 5 fields, expected 10"),
    (garble, "osc.out:100: not a number in"),
    (shift_time, "osc.out:200: time of v(w3) 0.001 is not the time of v(en)"),
    (lambda path: path.write_text(path.read_text().split("\n", 1)[1]),
     "osc.out:1: columns '0.000000000000e+00"),
])
def test_damaged_waveform_refused(tmp_path, capsys, damage, message):
    path = ring(tmp_path / "osc.out")
    damage(path)
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_columns_in_another_order_refused(tmp_path, capsys):
    header = HEADER[:4] + HEADER[6:8] + HEADER[4:6] + HEADER[8:]
    path = ring(tmp_path / "osc.out", header=header)
    assert main([str(path)]) == 1
    assert ("osc.out:1: columns 'time v(en) time v(w1) time v(w3) time v(w2) time i(vdd)', "
            "expected 'time v(en) time v(w1) time v(w2) time v(w3) time i(vdd)'"
            in capsys.readouterr().err)


# ---------------------------------------------------------------------------
# the tolerances of the comparison with ngspice
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("field, change, agrees", [
    ("frequency", 0.00199, True), ("frequency", 0.00201, False),
    ("frequency", -0.00199, True), ("frequency", -0.00201, False),
    ("phase", 0.299, True), ("phase", 0.301, False), ("phase", -0.301, False),
    ("thd", 0.099, True), ("thd", 0.101, False), ("thd", -0.101, False),
])
def test_comparison_tolerances(field, change, agrees):
    from compare_measure import judged
    from draftsizer.measure import Figures
    figures = Figures(amp_mvpp=[250.0] * 3, freq_mhz=1.0, phase_deg=[120.0, 120.0, 120.0],
                      thd_pct=[1.0, 1.0, 1.0])
    period, leads, distortion = 1e-6, [120.0, 120.0, 120.0], [1.0, 1.0, 1.0]
    if field == "frequency":
        period = 1e-6 * (1 + change)
    elif field == "phase":
        leads = [120.0, 120.0 + change, 120.0]
    else:
        distortion = [1.0, 1.0, 1.0 + change]
    rows = judged(figures, period, leads, distortion)
    assert len(rows) == 7
    assert all(row[3] for row in rows) == agrees


@pytest.mark.xfail(strict=True, reason="listed miss miss:settle_silent_start: a ring that is "
                                       "silent from en until its first crossing settles in 0 us")
def test_silent_start_counts_until_the_ring_runs(tmp_path):
    # no swing for 4.5 us after en, as while the core's enable waits, then the
    # final amplitude at once: the ring is in its band only from about 4.5 us
    figures = figures_of(tmp_path, envelope=lambda elapsed: numpy.where(elapsed < 4.5e-6, 0.0, 1.0))
    assert figures.settle_us >= 4.0

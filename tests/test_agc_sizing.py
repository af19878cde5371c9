# ---------------------------------------------------------------------------
# test_agc_sizing.py: replica string, envelope growth, control slope, detector gain
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

from draftsizer import DesignError, theory
from draftsizer.cells import agc, control

# 40 units a side over 1.62 V: 18 mV a unit above vcm and 22.5 mV below at 5/9,
# so a = 90 mV falls on 5 units above and 4 below with no error
FRACTION = 5 / 9
VDD = 1.62
UNITS = 40
OFFSET = 0.090


def string_of(monkeypatch, offset=OFFSET, vdd=VDD, fraction=FRACTION, unit_ohm=60e3,
              units=UNITS):
    """string_for with a single string size to choose from."""
    monkeypatch.setattr(agc, "STRING_UNITS", range(units, units + 1))
    return agc.string_for(offset, vdd, fraction, unit_ohm)


def check_limit(monkeypatch, kept, limit, wider, expected, **inputs):
    if kept:
        assert string_of(monkeypatch, **inputs) == expected
        return
    with pytest.raises(DesignError, match="no replica string"):
        string_of(monkeypatch, **inputs)

    # every refusal gives the same message, so widen this limit alone and see the string return
    monkeypatch.setattr(agc, limit, wider)
    assert string_of(monkeypatch, **inputs) == expected


# ---------------------------------------------------------------------------
# the replica string's limits, each just inside and just past
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, kept", [(0.99, True), (1.01, False)])
def test_tap_error_against_its_limit(monkeypatch, sign, share, kept):
    # both taps sit at 90 mV, so a = 90 mV / (1 + e) leaves an error e at each
    error = sign * share * agc.STRING_ERROR
    check_limit(monkeypatch, kept, "STRING_ERROR", 1.02 * agc.STRING_ERROR,
                agc.String(top=40, above=5, preset=3, bottom=40, below=4),
                offset=OFFSET / (1 + error))


@pytest.mark.parametrize("edge, preset, units", [(1, 2, 24), (0, 1, 20)])
@pytest.mark.parametrize("share, kept", [(0.995, True), (1.005, False)])
def test_preset_tap_against_its_window(monkeypatch, edge, preset, units, share, kept):
    # the preset tap lies preset (1 - fraction) vdd / units over vcm; vdd puts it 0.5 %
    # inside or outside the window's edge, and a follows on 5 units above and 4 below
    outward = 1 if edge else -1
    tap = agc.PRESET_MV[edge] * 1e-3 * (1 + outward * (share - 1))
    vdd = tap * units / (preset * (1 - FRACTION))
    offset = 5 * (1 - FRACTION) * vdd / units
    low, high = agc.PRESET_MV
    check_limit(monkeypatch, kept, "PRESET_MV", (low - 10, high + 10),
                agc.String(top=units, above=5, preset=preset, bottom=units, below=4),
                offset=offset, vdd=vdd, units=units)


@pytest.mark.parametrize("fraction, expected", [
    (5 / 9, agc.String(top=40, above=5, preset=3, bottom=40, below=4)),
    (4 / 9, agc.String(top=40, above=4, preset=2, bottom=40, below=5))])
@pytest.mark.parametrize("share, kept", [(0.99, True), (1.01, False)])
def test_string_current_against_its_limit(monkeypatch, fraction, expected, share, kept):
    # the wider half (vss side at 5/9, vdd side at 4/9) carries share of STRING_UA
    unit_ohm = max(fraction, 1 - fraction) * VDD / (UNITS * agc.STRING_UA * 1e-6 * share)
    check_limit(monkeypatch, kept, "STRING_UA", 1.02 * agc.STRING_UA, expected,
                fraction=fraction, unit_ohm=unit_ohm)


# ---------------------------------------------------------------------------
# the envelope's growth against R1/R2
# ---------------------------------------------------------------------------
def test_growth_slope_of_an_ideal_stage_by_hand():
    # -H = k gm / (gm + s C) with k = 1 + R1/R2; -H = exp(-j pi/3) gives
    # s = (gm/C) (k exp(j pi/3) - 1), whose real part rises by gm / 2C a unit of R1/R2
    stage = theory.Stage(gm=27e-6, c=7e-12, r1=40e3, r2=40e3)
    assert agc.growth_slope(stage, 3, 1.0) == pytest.approx(27e-6 / (2 * 7e-12), rel=0.02)


def test_growth_slope_against_the_ring_polynomial():
    # With ideal buffer terms -H = gm / (gm + gz + s C) (G + s cv) / (g1 + gv + s cv),
    # C = c + cz and G = g1 + g2 + gv. Setting -H = q = exp(-j pi/3) gives a quadratic in s,
    # solved by numpy.roots either side of the threshold.
    stage = theory.Stage(gm=27e-6, c=7e-12, r1=40e3, r2=40e3, g_z=2e-6, c_z=1e-12, g_v=1e-6,
                         c_v=2e-12)
    threshold = theory.predict(stage, 3).threshold
    q = numpy.exp(-1j * math.pi / 3)

    def rate(ratio):
        g1, g2 = 1 / (ratio * stage.r2), 1 / stage.r2
        gz, total_c = stage.gm + stage.g_z, stage.c + stage.c_z
        roots = numpy.roots([
            q * total_c * stage.c_v,
            q * (gz * stage.c_v + total_c * (g1 + stage.g_v)) - stage.gm * stage.c_v,
            q * gz * (g1 + stage.g_v) - stage.gm * (g1 + g2 + stage.g_v)])
        return max(roots, key=lambda root: root.imag).real

    by_hand = (rate(threshold + 1e-4) - rate(threshold - 1e-4)) / 2e-4
    assert agc.growth_slope(stage, 3, threshold) == pytest.approx(by_hand, rel=0.02)


# ---------------------------------------------------------------------------
# the control slope and the detector's gain
# ---------------------------------------------------------------------------
def test_control_slope_by_hand():
    # A triode finger of g = g0 (vc - vt) across R1b, n fingers: R1/R2 = th where
    # x = n g R1b = R1b / (th R2 - R1a) - 1, and d(R1/R2)/dvc = -n g0 R1b^2 / (R2 (1 + x)^2)
    # = -n g0 (th R2 - R1a)^2 / R2. 2 fingers, R1a = R1b = 6 and R2 = 8 units of 5 kOhm,
    # th = 0.8, g0 = 1 mS/V: x = 14 at vc = vt + 0.2333 V, slope -2e-3 x 2e3^2 / 40e3 = -0.2 /V
    g0, vt = 1e-3, 0.5
    vc = numpy.linspace(0, 1.8, 361)
    sweeps = {("nfet_03v3_nvt", "tt"): control.Sweep(vc, {0.5: g0 * numpy.maximum(vc - vt, 0)
                                                          + 1e-9})}
    choice = control.Choice("nfet_03v3_nvt", 0.5, 2, 6, 6)
    found = control.points_of(choice, sweeps, {("tt", "simulated"): 5e3},
                              {("tt", "simulated"): 0.8}, 8, {"tt": 1.8})[0]
    assert found.vc_threshold == pytest.approx(vt + 0.2333, abs=1e-3)
    assert found.slope == pytest.approx(-0.2, rel=0.01)


class Exponential:
    """Subthreshold law I0 exp(vgs / n UT) with no body effect."""

    slope_v = 1.3 * 0.02585

    def current(self, vgs, vsb):
        return 1e-12 * numpy.exp(numpy.asarray(vgs, float) / self.slope_v)


def bessel(order, x):
    """Modified Bessel function of the first kind, by its power series."""
    return sum((x / 2) ** (2 * k + order) / (math.factorial(k) * math.factorial(k + order))
               for k in range(40))


def test_detector_gain_by_hand():
    # With the replica 0.4 V up it carries all but 2e-4 of the tail, so the shared source
    # holds still. Each detector's share is then exp((vg - vcm) / n UT) / R, R the replica's
    # sum, whose mean over a cycle is I0(A / n UT) / R. The replica loses what the detector
    # gains, so the gain is twice the three devices' slope: 6 I_tail I1(A / n UT) / (n UT R).
    law, vcm, peak, total = Exponential(), 0.99, 0.125, 1e-6
    replica = agc.replica_gates(vcm, 0.4, 0.1)
    replica_sum = numpy.exp((replica - vcm) / law.slope_v).sum()
    by_hand = 6 * total * bessel(1, peak / law.slope_v) / (law.slope_v * replica_sum)
    assert agc.detector_gain(law, vcm, peak, replica, total) == pytest.approx(by_hand, rel=0.01)

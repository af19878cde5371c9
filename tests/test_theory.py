# ---------------------------------------------------------------------------
# test_theory.py: ring equations, refused inputs and non-ideal forms
# ---------------------------------------------------------------------------
import math

import pytest

from draftsizer import DesignError, theory

STAGE = theory.Stage(gm=27e-6, c=7e-12, r1=40e3, r2=40e3)


# ideal ring against hand figures
def test_three_phase_ring_by_hand():
    assert theory.ideal_frequency(27e-6, 7e-12, 3) == pytest.approx(
        math.sqrt(3) * 27e-6 / 7e-12 / (2 * math.pi), rel=1e-12)
    assert theory.least_gain(3) == pytest.approx(2.0, rel=1e-12)
    assert theory.ideal_threshold(3) == pytest.approx(1.0, rel=1e-12)
    assert theory.phase_step(3) == pytest.approx(120.0)


@pytest.mark.parametrize("n, gain, step", [(5, 1.2361, 144.0), (7, 1.1099, 154.2857)])
def test_later_rings_by_hand(n, gain, step):
    assert theory.least_gain(n) == pytest.approx(gain, abs=1e-4)
    assert theory.phase_step(n) == pytest.approx(step, abs=1e-4)


def test_stage_gain():
    assert theory.stage_gain(60e3, 40e3) == pytest.approx(2.5)


# refused phase counts and values
@pytest.mark.parametrize("n, message", [
    (0, "must be 3 or more, not 0"),
    (1, "must be 3 or more, not 1"),
    (2, "must be 3 or more, not 2 (tan(pi/2) is not finite"),
    (4, "must be odd, not 4 (an even ring latches)"),
    (-3, "must be 3 or more, not -3"),
    (3.0, "must be a whole number, not 3.0"),
])
def test_phase_count_refused(n, message):
    for call in (lambda: theory.ideal_frequency(27e-6, 7e-12, n),
                 lambda: theory.least_gain(n),
                 lambda: theory.predict(STAGE, n)):
        with pytest.raises(DesignError, match=message.replace("(", r"\(").replace(")", r"\)")):
            call()


@pytest.mark.parametrize("gm, c, message", [
    (-27e-6, 7e-12, "gm must be positive, not -2.7e-05"),
    (0.0, 7e-12, "gm must be positive, not 0.0"),
    (27e-6, 0.0, "C must be positive, not 0.0"),
    (math.nan, 7e-12, "gm must be finite, not nan"),
    (27e-6, math.nan, "C must be finite, not nan"),
    (27e-6, math.inf, "C must be finite, not inf"),
    ("27u", 7e-12, "gm must be a number, not '27u'"),
])
def test_bad_gm_or_c_refused(gm, c, message):
    with pytest.raises(DesignError, match=message):
        theory.ideal_frequency(gm, c, 3)


@pytest.mark.parametrize("changes, message", [
    (dict(gm=-27e-6), "gm must be positive"),
    (dict(c=0.0), "c must be positive"),
    (dict(c=math.nan), "c must be finite"),
    (dict(r1=-1.0), "r1 must be positive"),
    (dict(r2=0.0), "r2 must be positive"),
    (dict(g_z=-1e-6), "g_z must be zero or positive"),
    (dict(c_v=math.nan), "c_v must be zero or positive"),
    (dict(f_buffer=0.0), "f_buffer must be positive"),
])
def test_bad_stage_refused(changes, message):
    from dataclasses import replace
    with pytest.raises(DesignError, match=message):
        theory.predict(replace(STAGE, **changes), 3)


def test_resistors_refused():
    with pytest.raises(DesignError, match="R1 must be positive, not -1"):
        theory.stage_gain(-1, 40e3)
    with pytest.raises(DesignError, match="R2 must be finite, not nan"):
        theory.transfer_gain(40e3, math.nan, 1, 1)


# transfer errors, paper section 5
def test_transfer_gain_is_ideal_at_unity():
    assert theory.transfer_gain(60e3, 40e3, 1, 1) == pytest.approx(2.5, rel=1e-12)
    assert theory.printed_gain(60e3, 40e3, 1, 1) == pytest.approx(2.5, rel=1e-12)


def test_transfer_gain_falls_where_printed_form_rises():
    ideal = theory.transfer_gain(40e3, 40e3, 1, 1)
    assert theory.transfer_gain(40e3, 40e3, 0.99, 1) < ideal
    assert theory.printed_gain(40e3, 40e3, 0.99, 1) > ideal


def test_transfer_thresholds_by_hand():
    # beta_z (1 + x) / (1 + 0.01 x) = 2 gives x = 1 / 0.98
    assert theory.transfer_threshold(3, 0.99, 1) == pytest.approx(1 / 0.98, rel=1e-12)
    assert theory.transfer_threshold(3, 1, 0.99) == pytest.approx(2 / 0.99 - 1, rel=1e-12)
    assert theory.printed_threshold(3, 0.99, 1) == pytest.approx(0.98 / 1.02, rel=1e-12)
    assert theory.printed_threshold(3, 1, 0.99) == pytest.approx(0.98, rel=1e-12)


def test_unreachable_transfer_error_refused():
    with pytest.raises(DesignError, match="never reaches the gain 2"):
        theory.transfer_threshold(3, 0.4, 1.0)


def test_latching_buffer_refused():
    with pytest.raises(DesignError, match="reaches 1, so the buffer latches"):
        theory.transfer_gain(40e3, 40e3, 2.0, 1)


# parasitics, equations 30 and 31, and the exact root
def test_parasitic_forms_by_hand():
    stage = theory.Stage(gm=27e-6, c=7e-12, r1=40e3, r2=40e3, g_z=0.6e-6, c_z=0.9e-12)
    form = theory.parasitic_prediction(stage, 3)
    assert form.frequency == pytest.approx(1.732 * 27.6e-6 / 7.9e-12 / (2 * math.pi), rel=1e-4)
    assert form.threshold == pytest.approx(1 + 2 * 0.6 / 27, rel=1e-12)
    exact = theory.predict(stage, 3)
    assert exact.threshold == pytest.approx(form.threshold, abs=1e-9)
    assert exact.frequency == pytest.approx(form.frequency, rel=1e-9)


def test_resistance_at_v_by_hand():
    stage = theory.Stage(gm=27e-6, c=7e-12, r1=40e3, r2=40e3, g_v=1e-6)
    # R1 // 1 MOhm = R2 gives R1 = 40k / 0.96
    assert theory.parasitic_prediction(stage, 3).threshold == pytest.approx(1 / 0.96, rel=1e-12)
    assert theory.predict(stage, 3).threshold == pytest.approx(1 / 0.96, abs=1e-9)


def test_capacitance_at_v_lowers_threshold():
    stage = theory.Stage(gm=27e-6, c=7e-12, r1=40e3, r2=40e3, c_v=200e-15)
    assert theory.predict(stage, 3).threshold < theory.parasitic_prediction(stage, 3).threshold - 0.05


def test_exact_root_is_ideal_without_parasitics():
    exact = theory.predict(STAGE, 3)
    assert exact.threshold == pytest.approx(1.0, abs=1e-9)
    assert exact.frequency == pytest.approx(theory.ideal_frequency(27e-6, 7e-12, 3), rel=1e-9)


@pytest.mark.parametrize("f_buffer, quoted", [(200e6, 1.012), (100e6, 0.982), (50e6, 0.932)])
def test_review_figures(f_buffer, quoted):
    stage = theory.Stage(gm=27e-6, c=7e-12, r1=40e3, r2=40e3, g_z=0.6e-6, c_z=0.9e-12,
                         f_buffer=f_buffer)
    assert theory.predict(stage, 3).threshold == pytest.approx(quoted, abs=5e-4)


def test_lag_form_matches_exact_root():
    stage = theory.Stage(gm=27e-6, c=7e-12, r1=40e3, r2=40e3, f_buffer=100e6)
    lag = theory.lag_prediction(27e-6, 7e-12, 3, 100e6)
    exact = theory.predict(stage, 3)
    assert lag.threshold == pytest.approx(exact.threshold, abs=1e-9)
    assert lag.frequency == pytest.approx(exact.frequency, rel=1e-9)


def test_buffer_lag_by_hand():
    assert theory.buffer_lag(2.0, 1e6, 100e6) == pytest.approx(math.atan(0.02), rel=1e-12)


def test_unreachable_gain_refused():
    stage = theory.Stage(gm=27e-6, c=7e-12, r1=40e3, r2=40e3, beta_z=0.01)
    with pytest.raises(DesignError, match="no R1/R2 up to 100 meets the gain condition"):
        theory.predict(stage, 3)

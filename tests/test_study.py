# ---------------------------------------------------------------------------
# test_study.py: behavioural ring runs, interpolation and the study's gates
# ---------------------------------------------------------------------------
from dataclasses import replace

import pytest

from conftest import CASES
from draftsizer import DesignError, study, theory
from draftsizer.envelope import Growth, zero_growth
from draftsizer.spice import with_params

STAGE = replace(study.BASE, g_z=0.6e-6, c_z=0.9e-12, f_buffer=100e6)


@pytest.fixture(scope="module")
def threshold():
    return theory.predict(STAGE, 3).threshold


@pytest.mark.parametrize("offset, grows", [(-0.05, False), (0.05, True)])
def test_ring_follows_the_tool_threshold(threshold, offset, grows, tmp_path):
    growth = study.ring_growth(STAGE.with_ratio(threshold + offset), tmp_path)
    assert (growth.rate > 0) is grows
    assert abs(growth.percent_a_microsecond) > 1


def test_decaying_ring_below_the_ideal_threshold(tmp_path):
    growth = study.ring_growth(study.BASE.with_ratio(0.909), tmp_path)
    assert growth.rate < 0
    assert growth.frequency == pytest.approx(theory.ideal_frequency(27e-6, 7e-12, 3), rel=0.05)


def growth(rate, frequency=1e6):
    return Growth(frequency=frequency, rate=rate, cycles=10, amplitude=0.01)


def test_crossing_interpolates():
    ratio, frequency, bracketed = zero_growth((0.98, 1.02),
                                              (growth(-1e4, 1.00e6), growth(3e4, 1.04e6)))
    assert ratio == pytest.approx(0.99)
    assert frequency == pytest.approx(1.01e6)
    assert bracketed


def test_crossing_outside_the_runs_is_flagged():
    ratio, _, bracketed = zero_growth((0.98, 1.02), (growth(1e4), growth(3e4)))
    assert ratio == pytest.approx(0.96)
    assert not bracketed


def test_equal_growth_refused():
    with pytest.raises(DesignError, match="equal growth"):
        zero_growth((0.98, 1.02), (growth(1e4), growth(1e4)))


def row(frequency, threshold, bracketed=True):
    table = study.TABLES[0]
    result = study.Row(table, "x", theory.Prediction(1e6, 1.0), theory.Prediction(1e6, 1.0))
    result.ring = theory.Prediction(frequency, threshold)
    result.bracketed = bracketed
    return study.judge(result)


@pytest.mark.parametrize("frequency, threshold, misses", [
    (1.0199e6, 1.0, 0), (1.0201e6, 1.0, 1), (0.9799e6, 1.0, 1),
    (1e6, 1.0099, 0), (1e6, 1.0101, 1), (1e6, 0.9899, 1),
])
def test_limits_of_the_study(frequency, threshold, misses):
    assert len(row(frequency, threshold).misses) == misses


def test_unbracketed_point_is_a_miss():
    assert row(1e6, 1.0, bracketed=False).misses == ["the ring's threshold lies outside the two runs"]


def test_worst_picked_in_both_orders():
    small, large = row(1.001e6, 1.0), row(0.99e6, 1.0)
    assert study.worst([small, large], lambda item: item.frequency_error) is large
    assert study.worst([large, small], lambda item: item.frequency_error) is large


def test_missed_point_fails_the_report():
    lines, ok = study.report([row(1e6, 1.0), row(1.03e6, 1.0)])
    assert not ok
    assert lines[-1].startswith("nonideal study missed at 1 points")


def test_signed_zero():
    assert study.signed(-0.00001, 4) == "+0.0000"
    assert study.signed(-0.0001, 4) == "-0.0001"


@pytest.mark.parametrize("deck, message", [
    ("deck_no_ratio", "no .param line for ratio"),
    ("deck_gm_twice", ".param gm is set twice"),
])
def test_deck_parameters_checked(deck, message):
    with pytest.raises(DesignError, match=message):
        with_params(CASES / f"{deck}.sp", dict(gm=27e-6, ratio=1.0))

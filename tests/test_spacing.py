# ---------------------------------------------------------------------------
# test_spacing.py: phase-spacing budget of the stages' own spreads
# ---------------------------------------------------------------------------
import math
from dataclasses import replace

import numpy
import pytest

from draftsizer import DesignError, sizing, theory
from draftsizer.cells import spacing

IDEAL = theory.Stage(gm=27e-6, c=7e-12, r1=40e3, r2=40e3)
BUFFERED = theory.Stage(gm=27e-6, c=7e-12, r1=45e3, r2=40e3, beta_v=0.97, beta_z=0.95,
                        f_buffer=20e6)
SIGMAS = {"gm/C": 0.01, "buffer gain": 0.004, "R1/R2": 0.005, "control": 0.008}
EQUAL = {"gm/C": 20.0, "buffer gain": 20.0, "R1/R2": 20.0}


# ---------------------------------------------------------------------------
# the ring of unequal stages by hand
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("deltas, errors", [
    ((3, 0, 0), (2, -1, -1)),
    ((1.5, -1.5, 0), (1.5, -1.5, 0)),
    ((2, 2, 2), (0, 0, 0)),
    ((5, 0, 0, 0, 0), (4, -1, -1, -1, -1))])
def test_spacing_errors_by_hand(deltas, errors):
    assert spacing.spacing_errors(deltas) == pytest.approx(errors, abs=1e-12)


# ---------------------------------------------------------------------------
# slopes against a closed form
# ---------------------------------------------------------------------------
def test_ideal_stage_moves_with_gm_alone():
    # -H = k gm / (gm + jwC) lags by 60 degrees at w = sqrt(3) gm/C, and
    # d(-atan(sqrt(3)/(1 + x)))/dx = sqrt(3)/4 rad
    found = spacing.phase_sensitivities(IDEAL, 3)
    assert found["gm/C"] == pytest.approx(math.degrees(math.sqrt(3) / 4), rel=1e-6)
    assert found["buffer gain"] == pytest.approx(0.0, abs=1e-6)
    assert found["R1/R2"] == pytest.approx(0.0, abs=1e-6)


def test_buffered_stage_against_closed_form():
    # arg(-H) = -atan(wC/gm) - atan(u/q), u = w/wb, q = 1 - beta_v R1/(R1 + R2)
    stage = BUFFERED
    omega = 2 * math.pi * theory.ring_frequency(stage, 3)[0]
    a = omega * stage.c / stage.gm
    u = omega / (2 * math.pi * stage.f_buffer)
    divider = stage.r1 / (stage.r1 + stage.r2)
    q = 1 - stage.beta_v * divider
    divider_slope = stage.r1 * stage.r2 / (stage.r1 + stage.r2) ** 2
    expected = {"gm/C": a / (1 + a * a),
                "buffer gain": -u * stage.beta_v * divider / (q * q + u * u),
                "R1/R2": -u * stage.beta_v * divider_slope / (q * q + u * u)}
    found = spacing.phase_sensitivities(stage, 3)
    for part, value in expected.items():
        assert found[part] == pytest.approx(math.degrees(value), rel=0.01)


def test_ring_roots_with_one_stage_faster():
    # three ideal stages of gain 2, the first with gm up by 0.1 %:
    # prod(C s + gm_k) + 8 prod(gm_k) = 0
    step = 1e-3
    stages = [replace(IDEAL, gm=IDEAL.gm * (1 + step)), IDEAL, IDEAL]
    poles = numpy.poly1d([1.0])
    for stage in stages:
        poles = poles * numpy.poly1d([stage.c, stage.gm])
    characteristic = poles + 8 * math.prod(stage.gm for stage in stages)
    root = max(characteristic.roots, key=lambda s: s.imag)
    measured = [math.degrees(numpy.angle(-theory.response(stage, root))) + 60 for stage in stages]

    slope = spacing.phase_sensitivities(IDEAL, 3)["gm/C"]
    predicted = spacing.spacing_errors([slope * step, 0, 0])
    assert measured == pytest.approx(predicted, rel=0.01)


# ---------------------------------------------------------------------------
# budget and judge
# ---------------------------------------------------------------------------
def scaled_to(worst, sensitivities, sigmas):
    first = spacing.budget(sensitivities, sigmas).worst
    return {part: value * worst / first for part, value in sigmas.items()}


@pytest.mark.parametrize("worst, missed", [(2.02, True), (1.98, False)])
def test_budget_edge(worst, missed):
    sensitivities = spacing.phase_sensitivities(BUFFERED, 3)
    result = spacing.budget(sensitivities, scaled_to(worst, sensitivities, SIGMAS))
    assert result.worst == pytest.approx(worst, rel=1e-9)
    assert result.factor == pytest.approx(result.worst / result.sigma)
    miss = spacing.judge(result)
    if missed:
        assert "2.02 deg" in miss and "2 deg budget" in miss and "reduce gm/C" in miss
    else:
        assert miss == ""


def test_shares_and_report():
    sensitivities = spacing.phase_sensitivities(BUFFERED, 3)
    result = spacing.budget(sensitivities, SIGMAS)
    assert sum(share.share for share in result.parts.values()) == pytest.approx(1.0)

    # a part alone sees the same draws as in the full run
    alone = spacing.budget(sensitivities, {part: 0.0 for part in SIGMAS} | {"control": 0.008})
    assert alone.worst == pytest.approx(result.parts["control"].alone, rel=1e-12)
    assert alone.parts["control"].share == 1.0
    lines = spacing.report(result)
    assert len(lines) == 3 + len(spacing.PARTS)
    assert lines[2].split()[0] == "gm/C"


@pytest.mark.parametrize("big, small", [("gm/C", "R1/R2"), ("R1/R2", "gm/C")])
@pytest.mark.parametrize("reverse", [False, True])
def test_largest_part(big, small, reverse):
    sigmas = {"gm/C": 0.0, "buffer gain": 0.01, "R1/R2": 0.0, "control": 0.01}
    sigmas[big], sigmas[small] = 0.1, 0.05
    if reverse:
        sigmas = dict(reversed(list(sigmas.items())))
    result = spacing.budget(EQUAL, sigmas)
    assert result.largest == big
    assert f"reduce {big}," in spacing.judge(result)


# ---------------------------------------------------------------------------
# refused inputs
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("sensitivities, sigmas", [
    (EQUAL, {part: value for part, value in SIGMAS.items() if part != "control"}),
    ({"gm/C": 20.0, "buffer gain": 20.0}, SIGMAS),
    (EQUAL, {**SIGMAS, "gm/C": math.nan}),
    ({**EQUAL, "R1/R2": math.inf}, SIGMAS),
    (EQUAL, {**SIGMAS, "R1/R2": -0.01}),
    (EQUAL, {**SIGMAS, "ota": 0.01}),
    (EQUAL, {}),
    ({}, SIGMAS)])
def test_budget_refuses(sensitivities, sigmas):
    with pytest.raises(DesignError):
        spacing.budget(sensitivities, sigmas)


@pytest.mark.parametrize("call", [
    lambda: spacing.spacing_errors([]),
    lambda: spacing.spacing_errors([1.0, math.nan, 0.0]),
    lambda: spacing.spacing_errors([1.0, 0.0]),
    lambda: spacing.phase_sensitivities(None, 3),
    lambda: spacing.budget(EQUAL, SIGMAS, samples=0),
    lambda: spacing.judge(None),
    lambda: spacing.report({})])
def test_other_refusals(call):
    with pytest.raises(DesignError):
        call()


# ---------------------------------------------------------------------------
# the size step's sigmas
# ---------------------------------------------------------------------------
RECORD = {"ota": {"size": {"degeneration_units": 4}, "corners": {"tt": {"gm_rs": 1.0}}},
          "buffer": {"corners": {"tt": {"spread_pct": 0.44}}},
          "control": {"points": {"tt_simulated": {"sigma": 0.008, "threshold": 0.8}}},
          "res": {"r1a_units": 5, "r1b_units": 7, "r2_units": 8}}


def test_size_step_sigmas():
    found = sizing.spacing_sigmas(RECORD, 0.01, 0.012)
    assert found["R1/R2"] == pytest.approx(0.01 * math.sqrt(1 / 12 + 1 / 8), rel=1e-12)
    assert found["gm/C"] == pytest.approx(math.hypot(0.012, 0.01 / math.sqrt(8)) / 2, rel=1e-12)
    assert found["buffer gain"] == pytest.approx(0.0044, rel=1e-12)
    assert found["control"] == pytest.approx(0.01, rel=1e-12)
    assert set(found) == set(spacing.PARTS)

    missing = {**RECORD, "buffer": {"corners": {"tt": {}}}}
    unfinished = {**RECORD, "control": {"points": {"tt_simulated": {"sigma": math.nan,
                                                                    "threshold": 0.8}}}}
    for record, unit, tail in ((missing, 0.01, 0.012), (unfinished, 0.01, 0.012),
                               ({**RECORD, "res": {"r2_units": 8}}, 0.01, 0.012),
                               (RECORD, math.inf, 0.012), (RECORD, 0.01, None)):
        with pytest.raises(DesignError):
            sizing.spacing_sigmas(record, unit, tail)

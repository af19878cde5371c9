# ---------------------------------------------------------------------------
# test_board.py: the board check, its limits and its worst case
# ---------------------------------------------------------------------------
import math

import pytest

from conftest import run_tool
from draftsizer import DesignError
from draftsizer.board import CASES, Case, Result, check, report, within, worst


def test_board_cases_by_hand():
    # omega = 1.732 gm / C, paper equation 14
    hand = [math.sqrt(3) * case.gm / case.c / (2 * math.pi) for case in CASES]
    assert [result.frequency for result in check()] == pytest.approx(hand, rel=1e-12)
    assert hand[0] == pytest.approx(523.76e3, abs=10)
    assert hand[1] == pytest.approx(1.2649e6, abs=100)
    assert hand[2] == pytest.approx(1.2543e6, abs=100)


@pytest.mark.parametrize("factor, ok", [(1.0011, False), (0.9989, False),
                                        (1.0009, True), (0.9991, True)])
def test_limit_of_a_tenth_percent(factor, ok):
    assert within(524.01e3 * factor, 524.01e3, 0.1) is ok


@pytest.mark.parametrize("factor, ok", [(1.011, False), (0.989, False),
                                        (1.009, True), (0.991, True)])
def test_limit_of_one_percent(factor, ok):
    assert within(1.26e6 * factor, 1.26e6, 1.0) is ok


def test_case_just_past_its_limit_is_a_miss():
    # 1.9 mS and 1 nF give 523.76 kHz; an expected figure 0.11 % above that misses
    frequency = check()[0].frequency
    near = Case("near", 1.9e-3, 1e-9, frequency * 1.0009, 0.1)
    far = Case("far", 1.9e-3, 1e-9, frequency * 1.0011, 0.1)
    lines, ok = report(check((near, far)))
    assert not ok
    assert lines[0].endswith("ok") and lines[1].endswith("miss")
    assert lines[-1].startswith("board check missed: 1 of 2 cases")


def test_worst_picked_in_both_orders():
    small = Result(Case("small", 1, 1, 1, 1.0), 1.003, 0.3)
    large = Result(Case("large", 1, 1, 1, 0.1), 0.9995, -0.05)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_no_cases_refused():
    with pytest.raises(DesignError, match="no board cases"):
        worst([])


@pytest.mark.parametrize("expected, limit", [(0.0, 0.1), (524.01e3, 0.0), (math.nan, 0.1)])
def test_bad_expected_refused(expected, limit):
    with pytest.raises(DesignError, match="must be positive"):
        within(1.0, expected, limit)


def test_board_command():
    result = run_tool("board")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 4
    assert all(line.endswith(" ok") for line in lines[:3])
    assert "523.76 kHz" in lines[0] and "error -0.047 %" in lines[0]
    assert lines[3].startswith("board check: 3 cases within their limits")

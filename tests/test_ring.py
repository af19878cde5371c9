# ---------------------------------------------------------------------------
# test_ring.py: the ring study's aims, pending rows and crossings
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

from conftest import CASES
from draftsizer import DesignError, pending, ring
from draftsizer.__main__ import main
from draftsizer.envelope import Growth

TOOL_THRESHOLD = 0.85
TOOL_FREQUENCY = 1e6
EVERY_ROW = {ring.THRESHOLD_ROW, ring.SMALL_ROW, ring.LARGE_ROW, ring.LARGE_START_ROW}


def row(corner="tt", threshold=TOOL_THRESHOLD, small=TOOL_FREQUENCY, large=TOOL_FREQUENCY,
        bracketed=True, settled=0.1):
    tool = ring.Tool(TOOL_THRESHOLD, TOOL_FREQUENCY)
    return ring.judge(ring.Row(corner, tool, threshold, small, bracketed, (-1.0, 1.0),
                               ring.ABOVE * threshold, large, 0.25, TOOL_FREQUENCY, [],
                               threshold - ring.BELOW, (), settled))


def keys(result):
    return [miss.key for miss in result.misses]


# ---------------------------------------------------------------------------
# aims
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("offset, misses", [
    (0.0199, []), (-0.0199, []), (0.0201, [ring.THRESHOLD_ROW]), (-0.0201, [ring.THRESHOLD_ROW]),
])
def test_threshold_aim(offset, misses):
    assert keys(row(threshold=TOOL_THRESHOLD + offset)) == misses


@pytest.mark.parametrize("factor, misses", [
    (1.0199, []), (0.9801, []), (1.0201, [ring.SMALL_ROW]), (0.9799, [ring.SMALL_ROW]),
])
def test_small_signal_frequency_aim(factor, misses):
    assert keys(row(small=factor * TOOL_FREQUENCY)) == misses


@pytest.mark.parametrize("factor, misses", [
    (1.0499, []), (0.9501, []), (1.0501, [ring.LARGE_ROW]), (0.9499, [ring.LARGE_ROW]),
])
def test_reached_amplitude_frequency_aim(factor, misses):
    assert keys(row(large=factor * TOOL_FREQUENCY)) == misses


@pytest.mark.parametrize("settled, misses", [
    (0.2499, []), (0.2501, [ring.LARGE_START_ROW]), (math.nan, [ring.LARGE_START_ROW]),
])
def test_large_start_limit(settled, misses):
    assert keys(row(settled=settled)) == misses


# ---------------------------------------------------------------------------
# verdict against the pending list
# ---------------------------------------------------------------------------
def test_unlisted_threshold_miss_fails():
    lines, ok = ring.report([row(threshold=TOOL_THRESHOLD + 0.1)],
                            pending.keys(CASES / "ring_pending_frequency.txt"))
    assert not ok
    assert "miss: threshold +0.100 (aim 0.02)" in lines[0]
    assert lines[-1].startswith("ring study failed at tt")


def test_listed_miss_is_printed_and_passes():
    lines, ok = ring.report([row(threshold=TOOL_THRESHOLD + 0.1)],
                            pending.keys(CASES / "ring_pending_threshold.txt"))
    assert ok
    assert "listed miss under miss:ring_threshold: threshold +0.100" in lines[0]
    assert lines[-1] == "ring study agrees but for listed misses (miss:ring_threshold)"


def test_unbracketed_fails_with_every_row_listed():
    result = row(bracketed=False)
    assert keys(result) == [None]
    lines, ok = ring.report([result], EVERY_ROW)
    assert not ok
    assert "miss: the ring's threshold lies outside the two runs" in lines[0]


@pytest.mark.parametrize("reverse", [False, True])
def test_both_corners_named(reverse):
    rows = [row("tt", threshold=TOOL_THRESHOLD + 0.1), row("ss_hot", small=1.03 * TOOL_FREQUENCY)]
    lines, ok = ring.report(rows[::-1] if reverse else rows, set())
    assert not ok
    assert "tt" in lines[-1] and "ss_hot" in lines[-1]


def test_no_rows_refused():
    with pytest.raises(DesignError, match="no ring rows"):
        ring.report([], EVERY_ROW)


@pytest.mark.parametrize("listed, code", [
    ("ring_pending_frequency.txt", 1), ("ring_pending_threshold.txt", 0),
])
def test_exit_code(monkeypatch, capsys, listed, code):
    monkeypatch.setattr(pending, "PENDING", CASES / listed)
    monkeypatch.setattr(ring, "study", lambda *arguments: [row(threshold=TOOL_THRESHOLD + 0.1)])
    monkeypatch.setattr(ring, "write", lambda *arguments: None)
    assert main(["ring"]) == code
    assert "threshold +0.100" in capsys.readouterr().out


def test_extracted_misses_take_their_own_rows():
    result = row(threshold=TOOL_THRESHOLD + 0.1)
    lines, ok = ring.report([result], {ring.THRESHOLD_ROW})
    assert ok
    lines, ok = ring.report([result], {ring.THRESHOLD_ROW}, "_extracted")
    assert not ok
    lines, ok = ring.report([result], {ring.THRESHOLD_ROW + "_extracted"}, "_extracted")
    assert ok
    assert "listed miss under miss:ring_threshold_extracted" in lines[0]


# ---------------------------------------------------------------------------
# runs that give no figure
# ---------------------------------------------------------------------------
def refusing(corner, values, cells, folder, silicon=False):
    raise DesignError("8 extrema after 2 us, need 9 for 4 cycles")


def test_failed_run_names_corner_run_and_folder(tmp_path):
    folder = tmp_path / "ss_hot_low"
    result = ring.attempt(refusing, "ss_hot", {}, "cells", folder)
    assert isinstance(result, ring.Failed)
    assert result.text == (f"ss_hot, run ss_hot_low in {folder}: 8 extrema after 2 us, "
                           f"need 9 for 4 cycles")
    assert ring.attempt(lambda *arguments: 42, "tt", {}, "cells", folder) == 42


def growth(rate):
    return Growth(frequency=1e6, rate=rate, cycles=8, amplitude=0.01)


@pytest.mark.parametrize("pair, bracketed", [
    ((growth(-1e4), growth(1e4)), True), ((growth(1e4), growth(-1e4)), True),
    ((growth(1e4), growth(2e4)), False), ((growth(-2e4), growth(-1e4)), False),
    ((growth(1e4), growth(1e4)), False),
    ((ring.Failed("x"), growth(1e4)), False), ((growth(-1e4), ring.Failed("x")), False),
])
def test_bracket_retried_where_it_fails_or_misses(pair, bracketed):
    assert ring.brackets(pair, (0.80, 0.88)) == bracketed


def unmeasured():
    tool = ring.Tool(TOOL_THRESHOLD, TOOL_FREQUENCY)
    failed = ring.unfound("tt, run tt_wide_low in runs: short") + [
              ring.Miss(ring.LARGE_ROW, "no reached amplitude without a threshold"),
              ring.Miss(ring.LARGE_START_ROW, "no large start without a threshold")]
    return ring.judge(ring.Row("tt", tool, math.nan, math.nan, False, (math.nan, math.nan),
                               math.nan, math.nan, math.nan, math.nan, [], failed=failed))


def test_run_without_figures_is_a_miss_not_a_crash(tmp_path):
    result = unmeasured()
    assert keys(result) == [ring.THRESHOLD_ROW, ring.SMALL_ROW, ring.LARGE_ROW,
                            ring.LARGE_START_ROW]
    lines, ok = ring.report([result], EVERY_ROW)
    assert ok
    assert "ring --" in lines[0] and "no threshold: tt, run tt_wide_low" in lines[0]
    lines, ok = ring.report([result], set())
    assert not ok

    # the tables keep their columns with -- where a figure is missing
    ring.write([result, row("ss_hot")], tmp_path / "ring.csv", tmp_path / "ring.rst")
    text = (tmp_path / "ring.rst").read_text()
    for table in text.split(".. list-table::")[1:]:
        body = table.split("\n\n")[1]
        widths = {entry.count("\n     - ") for entry in body.split("   * - ")[1:]}
        assert len(widths) == 1, widths
    assert "     - --" in text


# ---------------------------------------------------------------------------
# pending list
# ---------------------------------------------------------------------------
def test_pending_keys():
    listed = pending.keys(CASES / "ring_pending_frequency.txt")
    assert listed == {ring.SMALL_ROW, ring.LARGE_ROW}


def test_project_pending_list_reads():
    assert pending.keys()


def test_missing_pending_list_refused(tmp_path):
    with pytest.raises(DesignError, match="nowhere.txt: no such pending list"):
        pending.keys(tmp_path / "nowhere.txt")


def test_garbled_pending_line_refused():
    message = "ring_pending_garbled.txt:2: not a pending key in 'ring threshold"
    with pytest.raises(DesignError, match=message):
        pending.keys(CASES / "ring_pending_garbled.txt")


# ---------------------------------------------------------------------------
# rising crossings
# ---------------------------------------------------------------------------
def cycles(count, frequency=1.1e6):
    time = numpy.linspace(0, count / frequency, 2000 * count + 1)
    return time, 0.9 - 0.2 * numpy.cos(2 * math.pi * frequency * time)


def test_least_crossings_accepted():
    assert ring.crossing_frequency(*cycles(ring.LEAST_CROSSINGS)) == pytest.approx(1.1e6, rel=1e-6)


def test_one_crossing_fewer_refused():
    fewer = ring.LEAST_CROSSINGS - 1
    with pytest.raises(DesignError, match=f"{fewer} rising crossings, need {ring.LEAST_CROSSINGS}"):
        ring.crossing_frequency(*cycles(fewer))


# ---------------------------------------------------------------------------
# swing of the large start
# ---------------------------------------------------------------------------
def decaying(end=40e-6, rate=2e5, swing=0.6):
    time = numpy.arange(0, end, 5e-9)
    return time, 0.9 + 0.5 * swing * numpy.exp(-rate * time) * numpy.sin(2 * math.pi * 1e6 * time)


def test_swing_history_by_hand():
    time, signal = decaying()
    history, settled = ring.swing_history(time, signal)
    assert [end for end, _ in history] == list(ring.HISTORY)
    # a window from t0 holds its first peak at t0 + 0.25 us and trough at t0 + 0.75 us
    def expected(start):
        return 0.3 * (math.exp(-2e5 * (start + 0.25e-6)) + math.exp(-2e5 * (start + 0.75e-6)))

    for end, swing in history:
        assert swing == pytest.approx(expected(end - ring.WINDOW), rel=0.01)
    assert settled == pytest.approx(expected(ring.SETTLE_BY), rel=0.01)


def test_swing_that_grows_is_caught():
    time, signal = decaying(rate=-1e4, swing=0.2)
    _, settled = ring.swing_history(time, signal)
    assert settled > ring.SWING_LIMIT


def test_run_too_short_refused():
    with pytest.raises(DesignError, match="the run ends at 31 us, before 32 us"):
        ring.swing_history(*decaying(end=31.001e-6))


@pytest.mark.parametrize("points", [("nokit_cold",), ("tt", "ss_warm"), ()])
def test_unknown_ring_point_refused(points, tmp_path):
    from conftest import ROOT
    with pytest.raises(DesignError, match="ring points must be among"):
        ring.study(ROOT / "designs" / "mso3.toml", ROOT / "designs" / "mso3_wiring.toml",
                   ROOT / "build" / "mso3" / "design.json", ROOT / "build" / "gmid", ROOT / "cells",
                   tmp_path, points=points)


def test_pending_key_of_a_schematic_item(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("mso3:spec:thd_mc/schematic   over 3 % in four samples\n"
                      "mso3:spec:thd_mc             no layout yet\n")
    assert pending.keys(listed) == {"mso3:spec:thd_mc/schematic", "mso3:spec:thd_mc"}
    listed.write_text("mso3:spec:thd_mc/  no item after the slash\n")
    with pytest.raises(DesignError, match="not a pending key"):
        pending.keys(listed)

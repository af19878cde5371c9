# ---------------------------------------------------------------------------
# test_finite.py: nan and inf refused by every reader and judge
# ---------------------------------------------------------------------------
import json
import math

import numpy
import pytest

from conftest import CASES, ROOT
from draftsizer import DesignError, block, loop, number, outside, ring, sizing, study, theory, tuning
from draftsizer.cells import agc, bias, buffer, control, ota
from draftsizer.design import load_sized
from draftsizer.envelope import read_columns
from draftsizer.spice import printed

LIMITS = ROOT / "signoff" / "mso3.limits.toml"
BOUNDS = loop.limits(LIMITS)
NOT_FINITE = [math.nan, math.inf, -math.inf]


# ---------------------------------------------------------------------------
# the shared pieces
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("text", ["nan", "NaN", "inf", "-inf", "Infinity"])
def test_number_refuses_what_is_not_finite(text):
    with pytest.raises(DesignError, match=f"run.log: thd_pct is {text}, not a finite number"):
        number(text, "thd_pct", "run.log")


def test_number_refuses_text_and_keeps_a_number():
    with pytest.raises(DesignError, match="run.log: thd_pct '1.3x0' is not a number"):
        number("1.3x0", "thd_pct", "run.log")
    assert number("1.335e0", "thd_pct", "run.log") == 1.335


@pytest.mark.parametrize("value, low, high, past", [
    (2.999, None, 3.0, False), (3.001, None, 3.0, True),
    (100.1, 100.0, None, False), (99.9, 100.0, None, True),
    (117.01, 117.0, 123.0, False), (116.99, 117.0, 123.0, True), (123.01, 117.0, 123.0, True),
    (math.nan, None, 3.0, True), (math.inf, 100.0, None, True), (-math.inf, None, 3.0, True),
    (math.nan, None, None, True), (None, None, 3.0, True), ("1.0", None, 3.0, True),
])
def test_outside_each_bound_and_past_every_bound_when_not_finite(value, low, high, past):
    assert outside(value, low, high) is past


# ---------------------------------------------------------------------------
# readers: a run log and a values file with nan or inf in one figure
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name, message", [
    ("loop_nan.txt", r"loop_nan.txt: 'thd_pct = nan': thd_pct is nan, not a finite number"),
    ("loop_inf.txt", r"loop_inf.txt: 'idd_ua = inf': idd_ua is inf, not a finite number"),
])
def test_run_log_with_a_value_not_finite_refused(name, message):
    with pytest.raises(DesignError, match=message):
        loop.read_log(CASES / name)


def test_post_log_not_finite_is_named_by_its_own_file(tmp_path):
    lines = (CASES / "loop_run.txt").read_text().splitlines()
    (tmp_path / "run.log").write_text("\n".join(lines[:4]) + "\n")
    (tmp_path / "post.log").write_text("\n".join(lines[4:]).replace("settle_us = 2.70",
                                                                    "settle_us = inf") + "\n")
    with pytest.raises(DesignError, match="post.log: 'settle_us = inf': settle_us is inf"):
        loop.read_log(tmp_path / "run.log", tmp_path / "post.log")


@pytest.mark.parametrize("name, message", [
    ("loop_nan.csv", r"loop_nan.csv: point tt_silicon: thd_pct is nan"),
    ("loop_inf.csv", r"loop_inf.csv: point tt_silicon: freq_mhz is inf"),
])
def test_values_file_with_a_value_not_finite_refused(name, message):
    with pytest.raises(DesignError, match=message):
        loop.read_csv(CASES / name)


def test_values_file_of_numbers_read():
    figures, seconds = loop.read_csv(CASES / "loop_good.csv")["tt_silicon"]
    assert figures["thd_pct"] == [1.335, 1.330, 1.338]
    assert seconds == 201.3


@pytest.mark.parametrize("name", ["wave_nan.out", "wave_inf.out"])
def test_waveform_with_a_value_not_finite_refused(name):
    with pytest.raises(DesignError, match=f"{name}:2: value not finite"):
        read_columns(CASES / name, 2)


@pytest.mark.parametrize("text, message", [
    ("floor = nan\nturn_on = 0.842\n", "floor is nan"),
    ("floor = 0.801\nturn_on = inf\n", "turn_on is inf"),
])
def test_precharge_log_not_finite_refused(tmp_path, text, message):
    log = tmp_path / "ngspice.log"
    log.write_text(text)
    with pytest.raises(DesignError, match=f"ngspice.log: {message}"):
        agc.read_floor(log)


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_operating_point_log_not_finite_refused(tmp_path, value):
    log = tmp_path / "ngspice.log"
    log.write_text(f"idd_ua = 120\nibias_v = 0.004\nvdda_v = 1.79\nvcm_v = {value}\n")
    with pytest.raises(DesignError, match=f"ngspice.log: vcm_v is {value}"):
        block.read_figures(log)


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_reference_and_header_logs_not_finite_refused(tmp_path, value):
    log = tmp_path / "ngspice.log"
    log.write_text(f"reference_ua = {value}\n")
    with pytest.raises(DesignError, match=f"ngspice.log: reference_ua is {value}, not a finite"):
        bias.read_reference(log)
    log.write_text(f"header_ua = {value}\n")
    with pytest.raises(DesignError, match=f"ngspice.log: header_ua is {value}, not a finite"):
        bias.read_header(log)


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_small_signal_run_not_finite_refused(tmp_path, value):
    (tmp_path / "ngspice.log").write_text(f"gr0 = 2.23E-05\ngi0 = {value}\nci0 = 3.07E-14\n")
    with pytest.raises(DesignError, match=f"ngspice.log: gi0 is {value}"):
        printed(tmp_path)


def test_small_signal_run_printed_twice_refused(tmp_path):
    (tmp_path / "ngspice.log").write_text("gr0 = 2.23E-05\ngr0 = 2.24E-05\n")
    with pytest.raises(DesignError, match="gr0 is printed twice"):
        printed(tmp_path)


@pytest.mark.parametrize("constant", ["NaN", "Infinity", "-Infinity"])
def test_sized_record_not_finite_refused(tmp_path, constant):
    path = tmp_path / "design.json"
    path.write_text(json.dumps({"design": "designs/mso3.toml", "ota": {}})[:-1]
                    + f', "frequency_mhz": {constant}}}')
    with pytest.raises(DesignError, match=f"design.json: {constant} is no finite number"):
        load_sized(path, "designs/mso3.toml")


# ---------------------------------------------------------------------------
# judges: nan is a miss, never a pass
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("key, value, name", [
    ("thd_pct", math.nan, "thd"), ("idd_ua", math.inf, "supply_current"),
    ("amp_mvpp", math.inf, "swing"), ("phase_deg", math.nan, "phase_spacing"),
    ("peak_mvpp", math.nan, "headroom limit"), ("settle_us", -math.inf, "settling aim"),
])
def test_loop_misses_a_value_not_finite(key, value, name):
    figures = loop.read_log(CASES / "loop_run.txt")
    figures["peak_mvpp"] = [299.9]
    figures[key] = figures[key][:-1] + [value]
    assert any(text.startswith(f"{name}: {key} {value:g}") for text in loop.misses(figures, BOUNDS))


@pytest.mark.parametrize("values", [[math.nan, 122.5], [122.5, math.nan]])
def test_worst_is_the_value_not_finite_in_either_order(values):
    assert math.isnan(loop.worst(values, 117, 123))
    assert math.isnan(loop.worst(values, None, 300))


@pytest.mark.parametrize("changes", [
    dict(thd_pct=[1.0, math.nan, 1.2]), dict(idd_ua=math.nan), dict(settle_us=math.inf),
    dict(amp_mvpp=[250.0, math.inf, 251.0]), dict(phase_deg=[math.nan, 120.0, 120.0]),
    dict(amp_mismatch_pct=-math.inf),
])
def test_tuning_fails_a_value_not_finite(changes):
    limits = tuning.osc_limits(LIMITS)
    table = dict(phase_deg=[120.0, 119.5, 120.5], amp_mismatch_pct=1.0, thd_pct=[1.0, 1.1, 1.2],
                 settle_us=5.0, amp_mvpp=[250.0, 249.0, 251.0], idd_ua=130.0, freq_mhz=1.0)
    assert tuning.failures(table, limits) == []
    table.update(changes)
    figure = next(iter(changes))
    assert [text for text in tuning.failures(table, limits) if text.startswith(figure)]
    every = {2.5: dict(table), 5.0: dict(table), 10.0: dict(table)}
    assert tuning.bias_span(every, limits) == 0.0


def test_detector_spread_not_finite_is_a_miss():
    assert agc.judge_sigma(math.nan).startswith("miss: ")
    assert agc.judge_sigma(math.inf).startswith("miss: ")


@pytest.mark.parametrize("low, high", [(math.nan, 0.05), (0.05, math.nan), (math.inf, math.inf)])
def test_balance_of_margins_not_finite_is_refused(low, high):
    assert "not both finite numbers" in ota.judge_balance(low, high)


def test_headroom_not_finite_is_refused():
    assert ota.judge_headroom("ss_cold", "tail", math.nan) is not None
    assert ota.judge_headroom("ss_cold", "tail", math.nan, ota.HEADROOM_FLOOR) is not None


def corner_figures(corner, margins):
    return ota.CornerFigures(corner, 1.8, 0.9, 5e3, 7e-12, 1e-5, 2e-6, 1.2, 2e-5, 2e-5, 1e-6,
                             0.5, 0.5, {"startup": margins}, {})


def test_worst_margin_picks_the_value_not_finite_in_either_order():
    clear = corner_figures("tt", {"tail": 0.12, "pair": 0.4, "mirror": 0.3})
    broken = corner_figures("ss_cold", {"tail": 0.2, "pair": math.nan, "mirror": 0.3})
    for figures in ([clear, broken], [broken, clear]):
        corner, part, margin = ota.worst_margin(figures)
        assert (corner, part) == ("ss_cold", "pair") and math.isnan(margin)


@pytest.mark.parametrize("frequencies", [[0.8e6, math.nan, 1.2e6], [math.inf, 0.8e6, 1.2e6]])
def test_margins_of_a_frequency_not_finite_refused(frequencies):
    with pytest.raises(DesignError, match="not all finite numbers"):
        ota.margins(frequencies)


def test_ota_run_with_a_lag_not_finite_refused():
    values = {f"{name}{index}": 1e-5 for index in range(len(ota.RUN_POINTS))
              for name in ("gr", "gi", "ci")}
    values["gi1"] = math.nan
    with pytest.raises(DesignError, match="no lag"):
        ota.fit_run(values)


def test_buffer_judges_refuse_what_is_not_finite():
    assert buffer.judge_threshold(math.nan, 0.667) is not None
    assert buffer.judge_threshold(0.85, math.nan) is not None
    assert buffer.judge_spread(math.nan) is not None
    assert buffer.judge_current(math.nan) is not None


@pytest.mark.parametrize("field", ["largest", "threshold", "swapped", "vc_limit"])
def test_control_point_with_a_value_not_finite_is_refused(field):
    values = dict(corner="tt", case="simulated", threshold=0.80, largest=1.5, smallest=0.70,
                  sigma=0.01, vc_limit=1.70, vc_threshold=1.20, swapped=0.667)
    assert control.judge(control.Point(**values)) == []
    values[field] = math.nan
    assert control.judge(control.Point(**values))


def test_ring_row_not_finite_misses():
    tool = ring.Tool(0.85, 1e6)
    row = ring.judge(ring.Row("tt", tool, 0.85, math.nan, True, (-1.0, 1.0), ring.ABOVE * 0.85,
                              math.inf, 0.25, 1e6, [], 0.85 - ring.BELOW, (), 0.1))
    assert {miss.key for miss in row.misses} == {ring.SMALL_ROW, ring.LARGE_ROW}


def test_study_row_not_finite_misses():
    result = study.Row(study.TABLES[0], "x", theory.Prediction(1e6, 1.0),
                       theory.Prediction(1e6, 1.0))
    result.ring = theory.Prediction(math.nan, math.inf)
    result.bracketed = True
    assert len(study.judge(result).misses) == 2


def test_reference_currents_not_finite_refused():
    with pytest.raises(DesignError, match="no finite number"):
        bias.judge_drift({"tt": 1.0, "tt_cold": math.nan, "tt_hot": 1.05}, 1.0)
    with pytest.raises(DesignError):
        bias.judge_drift({"tt": 1.0, "tt_hot": 1.05}, math.nan)


def operating(idd, **changes):
    return dict({"idd_ua": idd, "vdda_v": 1.79, "vcm_v": 0.99, "ibias_v": 0.004}, **changes)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_block_supply_not_finite_refused_in_either_order(order):
    values = {"tt": operating(120.0), "ff_hot": operating(math.nan)}
    on = {name: values[name] for name in order}
    off = {"tt": operating(0.0001), "ff_hot": operating(0.0002)}
    with pytest.raises(DesignError, match="supply current nan uA at ff_hot"):
        block.report(on, operating(140.0), off)


def test_block_ibias_pin_not_finite_is_a_miss():
    on = {"tt": operating(120.0), "ff_hot": operating(131.0)}
    off = {"tt": operating(0.0001), "ff_hot": operating(0.0002, ibias_v=math.nan)}
    assert "the ibias pin rises above vdd with en low at ff_hot" in "\n".join(
        block.report(on, operating(140.0), off))


@pytest.mark.parametrize("low, high", [(math.nan, 0.05), (0.05, math.inf)])
def test_centring_imbalance_of_margins_not_finite_is_largest(low, high):
    assert sizing.imbalance(low, high) == math.inf
    assert sizing.imbalance(0.05, 0.0599) == pytest.approx(0.0099)


def test_bound_not_finite_fails_the_value():
    assert outside(0.85, low=math.nan)
    assert outside(0.85, high=math.nan)
    assert not outside(0.85, low=-math.inf, high=math.inf)


class NoLaw:
    """A detector law whose current is no number, as a table with a hole would give."""

    def current(self, vgs, vsb):
        return numpy.full(numpy.broadcast(vgs, vsb).shape, math.nan)


def test_detector_that_gives_no_number_meets_no_replica():
    replica = agc.replica_gates(0.99, 0.1, 0.1)
    with pytest.raises(DesignError, match="does not meet its replica"):
        agc.regulated(NoLaw(), 0.99, replica, 1e-6)


def test_loop_with_a_growth_not_finite_is_refused():
    matrix = agc.loop_matrix(math.nan, 1e-6, 1e-12, 3e-14, 1e6)
    with pytest.raises(numpy.linalg.LinAlgError):
        agc.settling(matrix)

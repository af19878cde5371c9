# ---------------------------------------------------------------------------
# test_bias.py: mso3_bias sizing, the block's budget and the bias span
# ---------------------------------------------------------------------------
import math

import pytest

from conftest import CASES
from draftsizer import DesignError, block, tuning
from draftsizer.cells import bias
from draftsizer.corners import LEAKAGE_CORNER

LIMITS = CASES.parent.parent / "signoff" / "mso3.limits.toml"


# ---------------------------------------------------------------------------
# reference
# ---------------------------------------------------------------------------
def test_worst_reference_is_the_largest_in_either_order():
    assert bias.worst_reference({"tt": 1.0, "ss_hot_low_rc": 1.23}) == "ss_hot_low_rc"
    assert bias.worst_reference({"ss_hot_low_rc": 1.23, "tt": 1.0}) == "ss_hot_low_rc"
    assert bias.worst_reference({"ff_cold": 0.9, "ff_hot": 1.08, "tt": 1.0}) == "ff_hot"


def test_worst_reference_refuses_no_currents():
    with pytest.raises(DesignError, match="no reference currents"):
        bias.worst_reference({})


def test_units_for_takes_the_nearest_and_the_fewer_on_a_tie():
    assert bias.units_for({11: 1.05, 12: 0.956}, 1.0) == 12
    assert bias.units_for({12: 0.956, 11: 1.05}, 1.0) == 12
    assert bias.units_for({10: 1.25, 12: 0.75}, 1.0) == 10
    assert bias.units_for({12: 0.75, 10: 1.25}, 1.0) == 10


def test_reference_current_by_hand(tmp_path):
    # weak inversion: I = n Vt ln(K) / R. 12 units of 0.5 x 30 um at 120 Ohm a
    # square, 0.5 um drawn and 0.517 um after the kit's width trim, are 83.6 kOhm;
    # with n = 1.4, Vt = 25.85 mV and K = 8, I = 1.4 x 25.85m x 2.079 / 83.6k
    # = 0.900 uA. Moderate inversion lifts the simulated figure a little.
    simulated = bias.reference_run("tt", 12, tmp_path / "reference")
    hand = 1.4 * 25.85e-3 * math.log(8) / (12 * 120 * 30 / 0.517) * 1e6
    assert hand == pytest.approx(0.900, rel=0.01)
    assert simulated == pytest.approx(hand, rel=0.15)


def test_read_reference_refuses_a_missing_or_garbled_log(tmp_path):
    with pytest.raises(DesignError, match="no reference log"):
        bias.read_reference(tmp_path / "none.log")
    log = tmp_path / "ngspice.log"
    log.write_text("reference_ua = fast\n")
    with pytest.raises(DesignError, match="not a number"):
        bias.read_reference(log)
    log.write_text("reference_ua = 1e-6\nreference_ua = 1e-6\n")
    with pytest.raises(DesignError, match="reference_ua is printed twice"):
        bias.read_reference(log)
    log.write_text("iref = 1e-6\n")
    with pytest.raises(DesignError, match="no reference_ua"):
        bias.read_reference(log)
    log.write_text("reference_ua = 1e-15\n".replace("1e-15", "-2e-12"))
    with pytest.raises(DesignError, match="did not start"):
        bias.read_reference(log)


def test_drift_just_past_the_aim_is_a_miss():
    typical = 1.0
    inside = {"tt": typical, "tt_cold": 0.851, "tt_hot": 1.149}
    outside = {"tt": typical, "tt_cold": 0.849, "tt_hot": 1.10}
    assert "miss" not in bias.judge_drift(inside, typical)
    assert "miss" in bias.judge_drift(outside, typical)
    assert "miss" in bias.judge_drift({"tt": typical, "tt_hot": 1.151}, typical)


# ---------------------------------------------------------------------------
# header and vcm string
# ---------------------------------------------------------------------------
def test_header_fingers_hold_the_drop():
    # 250 uA through 1894 Ohm / 48 is 9.86 mV, through 1894 / 47 is 10.07 mV
    assert bias.header_fingers(1894.0) == 48
    assert bias.header_fingers(40.0) == 1
    with pytest.raises(DesignError, match="drop more"):
        bias.header_fingers(1e6)
    with pytest.raises(DesignError, match="header finger of"):
        bias.header_fingers(0.0)


def test_read_header_by_hand_and_refuses_a_garbled_log(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("header_ua = 2.64e-05\n")
    # 50 mV over 26.4 uA is 1894 Ohm
    assert bias.read_header(log) == pytest.approx(1894, rel=1e-3)
    with pytest.raises(DesignError, match="no header log"):
        bias.read_header(tmp_path / "none.log")
    for text, message in (("header_ua = on\n", "not a number"), ("", "no header_ua"),
                          ("header_ua = 1e-5\nheader_ua = 1e-5\n", "printed twice"),
                          ("header_ua = -1e-6\n", "carries")):
        log.write_text(text)
        with pytest.raises(DesignError, match=message):
            bias.read_header(log)


def test_vcm_string_meets_the_fraction():
    assert bias.vcm_string(0.55) == (11, 9)
    below, above = bias.vcm_string(0.52)
    assert abs(below / (below + above) - 0.52) <= bias.VCM_ERROR
    with pytest.raises(DesignError, match="outside 0 to 1"):
        bias.vcm_string(1.2)


def test_vcm_string_just_inside_and_just_past_its_error():
    # the lowest string fraction is 1 of 40 units, so 1/40 - 0.0025 of vdd is the edge
    edge = 1 / 40 - bias.VCM_ERROR
    assert bias.vcm_string(edge + 1e-5) == (1, 39)
    with pytest.raises(DesignError, match="comes within 0.0025 of 0.02249"):
        bias.vcm_string(edge - 1e-5)


@pytest.mark.parametrize("fraction", [0.0, 1.0, math.nan])
def test_vcm_string_of_no_fraction_refused(fraction):
    with pytest.raises(DesignError, match="outside 0 to 1"):
        bias.vcm_string(fraction)


# ---------------------------------------------------------------------------
# supply and leakage judgements
# ---------------------------------------------------------------------------
def test_supply_just_over_the_limit_is_refused_with_its_message():
    assert bias.judge_supply(249.9, "tt") == 249.9
    with pytest.raises(DesignError, match=r"supply current 250\.1 uA at ss_hot over the 250 uA"):
        bias.judge_supply(250.1, "ss_hot")
    with pytest.raises(DesignError):
        bias.judge_supply(math.nan, "tt")


def test_leakage_just_over_the_limit_is_printed_as_a_miss():
    assert "miss" not in bias.judge_leakage(99.9, LEAKAGE_CORNER)
    line = bias.judge_leakage(100.1, LEAKAGE_CORNER)
    assert line.startswith("bias: miss: off-state leakage 100.10 nA at ff_hot")
    with pytest.raises(DesignError):
        bias.judge_leakage(math.nan, LEAKAGE_CORNER)


def figures(idd):
    return {"idd_ua": idd, "vdda_v": 1.79, "vcm_v": 0.99, "ibias_v": 0.004}


def test_block_report_picks_the_worst_supply_in_either_order():
    off = {"tt": figures(0.0001), "ff_hot": figures(0.0002)}
    for on in ({"tt": figures(120.0), "ff_hot": figures(131.0)},
               {"ff_hot": figures(131.0), "tt": figures(120.0)}):
        lines = block.report(on, figures(140.0), off)
        assert "supply 131.00 uA at its worst point, ff_hot" in "\n".join(lines)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_block_report_refuses_the_worst_point_just_past_the_limit(order):
    off = {"tt": figures(0.0001), "ff_hot": figures(0.0002)}
    values = {"tt": figures(120.0), "ff_hot": figures(250.01)}
    with pytest.raises(DesignError, match=r"supply current 250\.0 uA at ff_hot over the 250 uA"):
        block.report({name: values[name] for name in order}, figures(140.0), off)
    values["ff_hot"] = figures(249.99)
    assert "supply 249.99 uA at its worst point, ff_hot" in "\n".join(
        block.report({name: values[name] for name in order}, figures(140.0), off))


def test_block_report_gives_the_leakage_in_na():
    # 0.0425 uA from vdd with en low is 42.5 nA
    on = {"tt": figures(120.0), "ff_hot": figures(131.0)}
    off = {"tt": figures(0.0001), "ff_hot": figures(0.0425)}
    lines = "\n".join(block.report(on, figures(140.0), off))
    assert "bias: off-state leakage 42.50 nA at ff_hot against 100 nA" in lines
    off["ff_hot"] = figures(0.1001)
    assert "bias: miss: off-state leakage 100.10 nA at ff_hot" in "\n".join(
        block.report(on, figures(140.0), off))


@pytest.mark.parametrize("name, vdd", [("tt", 1.8), ("ss_hot", 1.62), ("ff_hot", 1.98)])
def test_ibias_pin_just_inside_and_just_past_its_own_vdd(name, vdd):
    on = {"tt": figures(120.0), "ss_hot": figures(125.0), "ff_hot": figures(131.0)}
    off = {key: figures(0.0001) for key in on}
    off[name] = dict(figures(0.0001), ibias_v=vdd - 0.001)
    assert "ibias pin" not in "\n".join(block.report(on, figures(140.0), off))
    off[name] = dict(figures(0.0001), ibias_v=vdd + 0.001)
    assert f"the ibias pin rises above vdd with en low at {name}" in "\n".join(
        block.report(on, figures(140.0), off))


def test_block_report_refuses_a_supply_over_the_limit():
    off = {"tt": figures(0.0001), "ff_hot": figures(0.0002)}
    with pytest.raises(DesignError, match="250.1 uA at ss_hot with 10 uA"):
        block.report({"tt": figures(120.0), "ff_hot": figures(131.0)}, figures(250.1), off)


def test_block_report_names_an_ibias_pin_above_vdd():
    on = {"tt": figures(120.0), "ff_hot": figures(131.0)}
    off = {"tt": figures(0.0001), "ff_hot": dict(figures(0.0002), ibias_v=2.0)}
    assert "the ibias pin rises above vdd with en low at ff_hot" in "\n".join(
        block.report(on, figures(140.0), off))


def test_physical_refuses_just_past_each_bound():
    good = {"idd_ua": 120.0, "vdda_v": 1.79, "vcm_v": 0.99, "ibias_v": 0.004}
    assert block.physical(dict(good), 1.8, True, "tt") == good
    assert block.physical(dict(good, vdda_v=1.809), 1.8, True, "tt")
    for changes, message in (({"vdda_v": 1.811}, "outside the 1.8 V supply"),
                             ({"vdda_v": -0.011}, "outside the 1.8 V supply"),
                             ({"vcm_v": 1.811}, "outside the 1.8 V supply"),
                             ({"idd_ua": -0.1}, "returns"),
                             ({"vcm_v": 0.359}, "vcm sits at"),
                             ({"vcm_v": 1.441}, "vcm sits at"),
                             ({"idd_ua": math.nan}, "not finite")):
        with pytest.raises(DesignError, match=message):
            block.physical(dict(good, **changes), 1.8, True, "tt")
    # with en low vcm may sit at vss, and a current under 1 nA either way is let through
    off = dict(good, vcm_v=0.0, vdda_v=0.0, idd_ua=-0.0009)
    assert block.physical(dict(off), 1.8, False, "tt") == off
    with pytest.raises(DesignError, match="returns"):
        block.physical(dict(off, idd_ua=-0.0011), 1.8, False, "tt")
    assert block.physical(dict(off, vcm_v=-0.009, vdda_v=-0.009), 1.8, False, "tt")
    for changes in ({"vcm_v": -0.011}, {"vdda_v": -0.011}, {"vcm_v": 1.811}, {"vdda_v": 1.811}):
        with pytest.raises(DesignError, match="outside the 1.8 V supply"):
            block.physical(dict(off, **changes), 1.8, False, "tt")


def test_physical_keeps_just_inside_each_bound():
    good = {"idd_ua": 120.0, "vdda_v": 1.79, "vcm_v": 0.99, "ibias_v": 0.004}
    for changes in ({"vcm_v": 0.361}, {"vcm_v": 1.439}, {"vdda_v": -0.009}, {"idd_ua": 0.0}):
        assert block.physical(dict(good, **changes), 1.8, True, "tt")
    # ff_hot's own 1.98 V supply bounds vdda
    assert block.physical(dict(good, vdda_v=1.989), 1.98, True, "ff_hot")
    with pytest.raises(DesignError, match="outside the 1.98 V supply"):
        block.physical(dict(good, vdda_v=1.991), 1.98, True, "ff_hot")


def test_block_figures_refuse_a_missing_or_garbled_log(tmp_path):
    with pytest.raises(DesignError, match="no operating-point log"):
        block.read_figures(tmp_path / "none.log")
    log = tmp_path / "ngspice.log"
    log.write_text("idd_ua = 120\nibias_v = 0.004\nvdda_v = 1.79\n")
    with pytest.raises(DesignError, match="no vcm_v"):
        block.read_figures(log)
    log.write_text("idd_ua = 120\nibias_v = 0.004\nvdda_v = 1.79\nvcm_v = low\n")
    with pytest.raises(DesignError, match="not a number"):
        block.read_figures(log)
    log.write_text("idd_ua = 120\nibias_v = 0.004\nvdda_v = 1.79\nvcm_v = 0.99\nidd_ua = 121\n")
    with pytest.raises(DesignError, match="idd_ua is printed twice"):
        block.read_figures(log)


# ---------------------------------------------------------------------------
# bias span
# ---------------------------------------------------------------------------
def holding(**changes):
    table = dict(phase_deg=[120.0, 119.5, 120.5], amp_mismatch_pct=1.0, thd_pct=[1.0, 1.1, 1.2],
                 settle_us=5.0, amp_mvpp=[250.0, 249.0, 251.0], idd_ua=130.0, freq_mhz=1.0)
    table.update(changes)
    return table


def test_bias_span_counts_a_bias_only_where_every_row_holds():
    limits = tuning.osc_limits(LIMITS)
    every = {2.5: holding(), 5.0: holding(), 10.0: holding()}
    assert tuning.bias_span(every, limits) == pytest.approx(4.0)
    # 10 uA breaks the supply row alone, 2.5 uA the start-up row alone
    supply = {2.5: holding(), 5.0: holding(), 10.0: holding(idd_ua=250.5)}
    assert tuning.bias_span(supply, limits) == pytest.approx(2.0)
    startup = {2.5: holding(settle_us=30.5), 5.0: holding(), 10.0: holding()}
    assert tuning.bias_span(startup, limits) == pytest.approx(2.0)
    both = {2.5: holding(settle_us=30.5), 5.0: holding(), 10.0: holding(idd_ua=250.5)}
    assert tuning.bias_span(both, limits) == pytest.approx(1.0)
    assert tuning.bias_span({5.0: holding(freq_mhz=1.5)}, limits) == pytest.approx(1.0)


@pytest.mark.parametrize("biases", [(2.5, 5.0, 10.0), (10.0, 5.0, 2.5), (5.0, 10.0, 2.5)])
def test_bias_span_in_any_order_of_the_biases(biases):
    limits = tuning.osc_limits(LIMITS)
    failing = {2.5: holding(settle_us=30.5), 5.0: holding(), 10.0: holding()}
    assert tuning.bias_span({bias: holding() for bias in biases}, limits) == pytest.approx(4.0)
    assert tuning.bias_span({bias: failing[bias] for bias in biases}, limits) == pytest.approx(2.0)


@pytest.mark.parametrize("biases", [(2.5, 5.0, 10.0), (10.0, 5.0, 2.5)])
def test_bias_span_counts_only_a_run_of_neighbours(biases):
    # 5 uA fails between 2.5 and 10 uA, which hold, so no span reaches past one bias
    limits = tuning.osc_limits(LIMITS)
    split = {2.5: holding(), 5.0: holding(thd_pct=[1.0, 3.2, 1.1]), 10.0: holding()}
    assert tuning.bias_span({bias: split[bias] for bias in biases}, limits) == pytest.approx(1.0)


@pytest.mark.parametrize("values", [[116.9, 120.0, 122.1], [122.1, 120.0, 116.9],
                                    [120.0, 116.9, 122.1]])
def test_failures_find_a_value_under_the_least_in_any_place(values):
    limits = tuning.osc_limits(LIMITS)
    assert tuning.failures(holding(phase_deg=values), limits) == ["phase_deg 116.9 < 117"]


@pytest.mark.parametrize("values", [[1.0, 3.01, 1.2], [3.01, 1.2, 1.0], [1.2, 1.0, 3.01]])
def test_failures_find_a_list_over_its_maximum(values):
    limits = tuning.osc_limits(LIMITS)
    assert tuning.failures(holding(thd_pct=values), limits) == ["thd_pct 3.01 > 3"]
    assert tuning.failures(holding(phase_deg=[120.0, 123.01, 118.0]), limits) == [
        "phase_deg 123.01 > 123"]


def test_bias_span_is_zero_when_no_bias_holds_and_a_missing_figure_fails():
    limits = tuning.osc_limits(LIMITS)
    stopped = {5.0: holding(phase_deg=None, thd_pct=None), 10.0: holding(amp_mvpp=[90.0] * 3)}
    assert tuning.bias_span(stopped, limits) == 0.0
    assert tuning.failures(holding(phase_deg=[116.9, 121.0, 122.1]), limits) == [
        "phase_deg 116.9 < 117"]
    with pytest.raises(DesignError, match="no bias"):
        tuning.bias_span({}, limits)


def test_osc_limits_refuse_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(DesignError, match="no limits file"):
        tuning.osc_limits(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(DesignError):
        tuning.osc_limits(garbled)
    short = tmp_path / "short.toml"
    short.write_text('[[spec]]\nname = "thd"\nfigure = "osc.thd_pct"\nmax = 3\n')
    with pytest.raises(DesignError, match="no osc row for phase_deg"):
        tuning.osc_limits(short)


# ---------------------------------------------------------------------------
# the written schematics
# ---------------------------------------------------------------------------
def instances(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("x"):
            words = line.split()
            found[words[0]] = words
    return found


def test_bias_schematic_keeps_lvt_out_of_the_logic_and_the_header(built, sized):
    devices = instances((built / "mso3_bias.spice").read_text())
    gated = [name for name in devices
             if name.startswith(("xmi1", "xmh_", "xmd1", "xmd2", "xmbs", "xmdr", "xmvf", "xmvz"))]
    assert len(gated) == 10 + sized["bias"]["header"]["fingers"]
    for name in gated:
        assert "lvt" not in devices[name][5], name
    headers = [name for name in devices if name.startswith("xmh_")]
    assert len(headers) == sized["bias"]["header"]["fingers"]
    assert all(devices[name][1:5] == ["vdda", "enb", "vdd", "vdd"] for name in headers)


def test_bias_schematic_counts_against_the_record(built, sized):
    record = sized["bias"]
    devices = instances((built / "mso3_bias.spice").read_text())
    count = lambda prefix: len([name for name in devices if name.startswith(prefix)])
    assert count("xmb_") == record["mirror"]["ibias_fingers"]
    assert count("xmn2_") == record["reference"]["ratio"]
    assert count("xrr") == record["reference"]["r_units"]
    assert count("xrva") == record["vcm"]["above_segments"]["count"]
    assert count("xrvb") == record["vcm"]["below_segments"]["count"]
    assert devices["xrva1"][-1] == f"l={record['vcm']['above_segments']['length_um']:g}"
    # the ibias shunt sits across the diode, gated by enb
    assert devices["xmbs_1"][1:4] == ["ibias", "enb", "vss"]


def test_mso3_has_the_pins_of_the_block(built):
    text = (built / "mso3.spice").read_text()
    assert ".subckt mso3 p1 p2 p3 ibias en vdd vss" in text
    assert "xcore p1 p2 p3 vcm enc io1 io2 io3 ib1 ib2 ib3 ia vdda vss mso3_core" in text


def fake_runs(monkeypatch, logs):
    """block.run_text writes the next of logs as the run's ngspice.log."""
    given = iter(logs)

    def run_text(text, name, folder, done):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ngspice.log").write_text(next(given))
    monkeypatch.setattr(block, "run_text", run_text)


WRONG = "idd_ua = -4297.96\nibias_v = 0.71\nvdda_v = 1.90357\nvcm_v = -0.24529\n"
RIGHT = "idd_ua = 128.58\nibias_v = 0.71\nvdda_v = 1.797\nvcm_v = 0.988\n"


def test_operating_point_takes_the_first_physical_guess(monkeypatch, tmp_path):
    # fs_cold on the schematics with the long units: the first three guesses
    # end over the supply, the fourth gives the point
    fake_runs(monkeypatch, [WRONG, WRONG, WRONG, RIGHT, WRONG])
    found = block.operating_point("fs_cold", "", True, 5, tmp_path)
    assert found["idd_ua"] == 128.58
    assert not (tmp_path / "guess_5").exists()


def test_operating_point_refused_where_no_guess_is_physical(monkeypatch, tmp_path):
    fake_runs(monkeypatch, [WRONG] * len(block.GUESSES))
    with pytest.raises(DesignError, match="no operating point at fs_cold: .*guess_5"):
        block.operating_point("fs_cold", "", True, 5, tmp_path)

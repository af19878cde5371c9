# ---------------------------------------------------------------------------
# test_agc.py: the amplitude loop's sizing, its checks and the loop.sp readers
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

from conftest import CASES, ROOT
from draftsizer import DesignError, loop
from draftsizer.cells import agc
from draftsizer.spice import run_text

BOUNDS = loop.limits()


def stated_point(growth_pct=3.0, slope=-0.5, gain_ua=4.0, peak_mv=125.0):
    """A loop point from a growth of growth_pct % a microsecond for 0.01 of R1/R2."""
    return agc.LoopPoint("tt", "simulated", peak_mv * 1e-3, growth_pct * 1e-2 / 1e-6 / 0.01,
                         slope, gain_ua * 1e-6)


# ---------------------------------------------------------------------------
# the integrator's zero and gain against a hand calculation
# ---------------------------------------------------------------------------
def test_second_order_by_hand():
    # 3 %/us for 0.01 of R1/R2 is 3e6 /s a unit of ratio; at -0.5 /V that is
    # k = 1.5e6 /(V s). 4 uA/V at 125 mV peak is g = 0.5 uA a unit of ln-amplitude.
    # k g = 0.75 A/(V s): with 1 pF, w = sqrt(0.75 / 1e-12) = 866.0 krad/s; with
    # 2 MOhm, damping = 2e6 / 2 x sqrt(0.75 x 1e-12) = 0.8660; zero 1 / (R C) = 500 krad/s
    point = stated_point()
    assert point.k_envelope == pytest.approx(1.5e6, rel=1e-9)
    assert point.current_gain == pytest.approx(0.5e-6, rel=1e-9)
    natural, damping, zero = agc.second_order(point, 1e-12, 2e6)
    assert natural == pytest.approx(866.0e3, rel=1e-3)
    assert damping == pytest.approx(0.8660, rel=1e-3)
    assert zero == pytest.approx(500e3, rel=1e-9)


def test_loop_matrix_keeps_the_second_order_roots():
    # with a ripple capacitor of 1 aF its pole lies far out, and the other two
    # roots are those of s^2 + 2 zeta w s + w^2
    point = stated_point()
    natural, damping, _ = agc.second_order(point, 1e-12, 2e6)
    roots = numpy.roots([1, 2 * damping * natural, natural ** 2])
    values = numpy.linalg.eigvals(agc.loop_matrix(point.k_envelope, point.current_gain, 1e-12,
                                                  1e-18, 2e6))
    slow = sorted(values, key=abs)[:2]
    for root in roots:
        assert min(abs(value - root) for value in slow) < 1e-3 * abs(root)


def test_more_growth_settles_faster():
    # the envelope's growth slope and the detector's gain raise k g in the same way
    fast = agc.loop_matrix(*(lambda p: (p.k_envelope, p.current_gain))(stated_point(4.0)),
                           1e-12, 1e-14, 2e6)
    slow = agc.loop_matrix(*(lambda p: (p.k_envelope, p.current_gain))(stated_point(1.0)),
                           1e-12, 1e-14, 2e6)
    assert agc.settling(fast)[0] < agc.settling(slow)[0]


def test_unstable_loop_never_settles():
    # a detector of the wrong sense makes the loop grow
    point = stated_point()
    matrix = agc.loop_matrix(point.k_envelope, -point.current_gain, 1e-12, 1e-14, 2e6)
    assert agc.settling(matrix)[0] == math.inf


# ---------------------------------------------------------------------------
# the integrator's settling against a second simulation of the same loop
# ---------------------------------------------------------------------------
BEHAVIOURAL = """\
* the amplitude loop's linear model in ngspice: ln-amplitude deviation e, vc, and
* the integrating capacitor behind its zero resistor
be e 0 I = {k:.6g} * v(vc)
ce e 0 1
bg 0 vc I = {g:.6g} * v(e)
cr vc 0 {c_ripple:.6g}
rz vc ci {r_zero:.6g}
ci ci 0 {c_int:.6g}
.ic v(e)=1 v(vc)=0 v(ci)=0
.control
set num_threads=1
tran 5n 40u uic
wrdata linear.out v(e)
.endc
.end
"""


def test_settling_against_a_behavioural_run(sized, tmp_path):
    record = sized["agc"]
    integrator = record["integrator"]
    c_int, c_ripple = integrator["c_pf"] * 1e-12, integrator["ripple_pf"] * 1e-12
    r_zero = integrator["zero_mohm"] * 1e6
    for key in ("tt_simulated", "ss_hot_simulated"):
        figures = record["points"][key]
        point = agc.LoopPoint(*key.rsplit("_", 1), figures["amplitude_mvpp"] / 2000,
                              figures["growth_per_s"], figures["slope_per_v"],
                              figures["gain_ua_per_v"] * 1e-6)
        deck = BEHAVIOURAL.format(k=point.k_envelope, g=point.current_gain, c_ripple=c_ripple,
                                  r_zero=r_zero, c_int=c_int)
        output = run_text(deck, "linear.sp", tmp_path / key, "linear.out")
        data = numpy.loadtxt(output, skiprows=1)
        time, error = data[:, 0], data[:, 1]
        outside = numpy.nonzero(numpy.abs(error) > agc.SETTLE_BAND)[0]
        simulated = time[outside[-1] + 1]
        overshoot = max(0.0, -error.min())
        tool, tool_over = agc.settling(agc.loop_matrix(point.k_envelope, point.current_gain,
                                                       c_int, c_ripple, r_zero))
        print(f"{key}: settling tool {tool * 1e6:.3f} us, ngspice {simulated * 1e6:.3f} us; "
              f"overshoot tool {100 * tool_over:.1f} %, ngspice {100 * overshoot:.1f} %")
        assert simulated == pytest.approx(tool, rel=0.05, abs=0.05e-6)
        assert overshoot == pytest.approx(tool_over, abs=0.01)
        assert tool * 1e6 == pytest.approx(figures["settle_us"], rel=1e-3)


# ---------------------------------------------------------------------------
# the integrator's reach: with the phases far over their amplitude, vc within
# 0.1 V of vdd at the lowest supply
# ---------------------------------------------------------------------------
REACH = """* mso3_agc with every phase held {over:g} V over vcm: its output's reach
{header}
.include {cells}/mso3_agc.spice
vdd vdd 0 {vdd:g}
vcm vcm 0 {vcm:g}
ven en 0 {vdd:g}
iia vdd ia 1u
vw1 w1 0 {w:g}
vw2 w2 0 {w:g}
vw3 w3 0 {w:g}
rm1 m1 vcm 100k
rm2 m2 vcm 100k
rm3 m3 vcm 100k
rz1 z1 vcm 100k
rz2 z2 vcm 100k
rz3 z3 vcm 100k
rv1 v1 vcm 100k
rv2 v2 vcm 100k
rv3 v3 vcm 100k
xagc w1 w2 w3 m1 m2 m3 z1 z2 z3 v1 v2 v3 vc vcm en ia vdd 0 mso3_agc
.control
set num_threads=1
op
let spare = {vdd:g} - v(vc)
echo "spare = $&spare" > reach.txt
.endc
.end
"""


@pytest.mark.parametrize("corner", ["ss_hot", "ss_cold"])
def test_vc_reaches_within_01_v_of_vdd(sized, tmp_path, corner):
    from draftsizer.corners import CORNERS, header
    vdd = CORNERS[corner].vdd
    vcm = sized["target"]["vcm_fraction"] * vdd
    deck = REACH.format(header="\n".join(header(corner)), cells=ROOT / "cells", vdd=vdd,
                        vcm=vcm, w=vcm + 0.3, over=0.3)
    output = run_text(deck, "reach.sp", tmp_path, "reach.txt")
    spare = float(output.read_text().split("=")[1])
    print(f"{corner}: vc {1000 * spare:.1f} mV under vdd")
    assert 0 <= spare < 0.1


# ---------------------------------------------------------------------------
# the regulated amplitude against the square law
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold", "ss_cold"])
def test_regulated_amplitude_by_hand(sized, corner):
    # three square-law devices on a balanced set sum to 3 V0^2 + 1.5 A^2 at every
    # instant; the replica at vcm + a1, vcm - a2 and vcm sums to about
    # 3 V0^2 + a1^2 + a2^2, so A = sqrt(2 (a1^2 + a2^2) / 3), 2 a / sqrt(3) for a1 = a2
    from draftsizer.corners import CORNERS
    string = sized["agc"]["string"]
    fraction = sized["target"]["vcm_fraction"]
    vdd = CORNERS[corner].vdd
    above = (1 - fraction) * vdd * string["above_units"] / string["top_units"]
    below = fraction * vdd * string["below_units"] / string["bottom_units"]
    hand = 2000 * math.sqrt(2 * (above ** 2 + below ** 2) / 3)
    tool = sized["agc"]["points"][f"{corner}_simulated"]["amplitude_mvpp"]
    print(f"{corner}: a = {1000 * above:.1f} and {1000 * below:.1f} mV, square law "
          f"{hand:.1f} mVpp, tool {tool:.1f} mVpp")
    assert tool == pytest.approx(hand, rel=0.05)


# ---------------------------------------------------------------------------
# the target and the detector's budget
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("target", [99.9, 300.1, -250.0])
def test_target_outside_the_range_refused(target):
    with pytest.raises(DesignError, match="outside 100 to 300 mVpp"):
        agc.check_target(target)


@pytest.mark.parametrize("target", [100.0, 250.0, 300.0])
def test_target_inside_the_range_kept(target):
    assert agc.check_target(target) == target


def test_detector_just_past_its_budget_is_a_miss():
    assert not agc.judge_sigma(0.0299)
    text = agc.judge_sigma(0.0301)
    assert text.startswith("miss: ") and "3.01 %" in text and "3 % budget" in text


def test_offset_from_the_string_by_hand():
    # 5 of 38 units over 0.81 V is 106.6 mV; 3 of 28 under 0.99 V is 106.1 mV;
    # the preset tap, 2 of 38, is 42.6 mV
    string = agc.String(top=38, above=5, preset=2, bottom=28, below=3)
    plus, minus, tap = string.offsets(1.8, 0.55)
    assert (plus, minus, tap) == pytest.approx((0.10658, 0.10607, 0.04263), abs=1e-5)


def test_no_string_within_its_error_refused():
    with pytest.raises(DesignError, match="no replica string"):
        agc.string_for(0.001, 1.8, 0.55, 60e3)


def test_garbled_precharge_log_refused():
    with pytest.raises(DesignError, match="not a number"):
        agc.read_floor(CASES / "precharge_garbled.txt")


def test_missing_precharge_log_refused(tmp_path):
    with pytest.raises(DesignError, match="no precharge log"):
        agc.read_floor(tmp_path / "none.log")


@pytest.mark.parametrize("text, message", [
    ("floor = 0.801\n", "the floor and turn-on are not both printed"),
    ("turn_on = 0.842\n", "the floor and turn-on are not both printed"),
    ("", "the floor and turn-on are not both printed"),
    ("floor = 0.801\nturn_on = 0.842\nfloor = 0.805\n", "floor is printed twice"),
    ("turn_on = 0.842\nfloor = 0.801\nturn_on = 0.842\n", "turn_on is printed twice"),
])
def test_precharge_log_with_a_missing_or_repeated_line_refused(tmp_path, text, message):
    log = tmp_path / "ngspice.log"
    log.write_text(text)
    with pytest.raises(DesignError, match=message):
        agc.read_floor(log)
    log.write_text("floor = 0.801\nturn_on = 0.842\n")
    assert agc.read_floor(log) == {"floor": 0.801, "turn_on": 0.842}


# ---------------------------------------------------------------------------
# loop.sp's logs, limits and misses
# ---------------------------------------------------------------------------
def test_run_log_read():
    figures = loop.read_log(CASES / "loop_run.txt")
    assert figures["phase_deg"] == [120.0, 119.5, 120.5]
    assert figures["amp_mvpp"] == [247.5, 247.9, 246.9]
    assert figures["peak_mvpp"] == [302.0444]


@pytest.mark.parametrize("name, message", [("loop_garbled.txt", "not a number"),
                                           ("loop_short.txt", "no settle_us"),
                                           ("none.log", "no run log")])
def test_broken_run_log_refused(name, message):
    with pytest.raises(DesignError, match=message):
        loop.read_log(CASES / name)


def test_signoff_logs_join_the_bench_and_its_post_script(tmp_path):
    # signoff sim leaves the bench's lines in run.log and the measure's in post.log
    lines = (CASES / "loop_run.txt").read_text().splitlines()
    for name in ("tt_sample_10", "tt_sample_2"):
        run = tmp_path / "spec" / "loop" / name
        run.mkdir(parents=True)
        (run / "run.log").write_text("\n".join(lines[1:4]) + "\n")
        (run / "post.log").write_text("\n".join(lines[4:]) + "\n")
    found = loop.signoff_logs(tmp_path)
    assert list(found) == ["tt_sample_2", "tt_sample_10"]
    assert found["tt_sample_2"]["peak_mvpp"] == [302.0444]
    assert found["tt_sample_2"]["idd_ua"] == [103.22]


def test_signoff_run_without_its_post_log_refused(tmp_path):
    run = tmp_path / "spec" / "loop" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text((CASES / "loop_run.txt").read_text())
    with pytest.raises(DesignError, match="post.log: no run log"):
        loop.signoff_logs(tmp_path)


def test_no_signoff_runs_refused(tmp_path):
    with pytest.raises(DesignError, match="no loop.sp runs"):
        loop.signoff_logs(tmp_path)


def test_garbled_csv_refused():
    with pytest.raises(DesignError, match="unreadable row"):
        loop.read_csv(CASES / "loop_garbled.csv")


def test_limits_are_the_specification_rows():
    assert BOUNDS["freq_mhz"][:2] == (0.7, 1.3)
    assert BOUNDS["phase_deg"][:2] == (117, 123)
    assert BOUNDS["amp_mismatch_pct"][:2] == (None, 5)
    assert BOUNDS["thd_pct"][:2] == (None, 3)
    assert BOUNDS["settle_us"][:2] == (None, 30)
    assert BOUNDS["idd_ua"][:2] == (None, 250)
    assert BOUNDS["amp_mvpp"][:2] == (100, None)


@pytest.mark.parametrize("name", ["nokit.toml", "garbled.toml", "none.toml"])
def test_limits_from_a_wrong_file_refused(name):
    with pytest.raises(DesignError):
        loop.limits(CASES / name)


def test_clear_run_has_no_miss():
    figures = loop.read_log(CASES / "loop_run.txt")
    figures["peak_mvpp"] = [299.9]
    assert loop.misses(figures, BOUNDS) == []


@pytest.mark.parametrize("key, value, name", [
    ("freq_mhz", 0.6999, "frequency"), ("freq_mhz", 1.3001, "frequency"),
    ("phase_deg", 116.99, "phase_spacing"), ("phase_deg", 123.01, "phase_spacing"),
    ("amp_mismatch_pct", 5.01, "amplitude_mismatch"), ("thd_pct", 3.01, "thd"),
    ("settle_us", 20.01, "settling aim"), ("settle_us", 30.01, "startup"),
    ("amp_mvpp", 99.9, "swing"), ("idd_ua", 250.1, "supply_current"),
    ("peak_mvpp", 300.1, "headroom limit")])
def test_just_past_each_bound_is_a_miss(key, value, name):
    figures = loop.read_log(CASES / "loop_run.txt")
    figures["peak_mvpp"] = [299.9]
    figures[key] = [value] + figures[key][1:]
    found = loop.misses(figures, BOUNDS)
    assert any(text.startswith(f"{name}: {key} {value:g}") for text in found), found


@pytest.mark.parametrize("values", [[116.9, 120.0, 122.0], [122.0, 120.0, 116.9],
                                    [120.0, 116.9, 122.0]])
def test_failing_phase_is_a_miss_in_any_place(values):
    figures = loop.read_log(CASES / "loop_run.txt")
    figures["peak_mvpp"] = [299.9]
    figures["phase_deg"] = values
    assert loop.misses(figures, BOUNDS) == ["phase_spacing: phase_deg 116.9"]


@pytest.mark.parametrize("values", [[1.3, 3.01, 1.2], [3.01, 1.3, 1.2], [1.2, 1.3, 3.01]])
def test_list_over_its_maximum_is_a_miss_in_any_place(values):
    figures = loop.read_log(CASES / "loop_run.txt")
    figures["peak_mvpp"] = [299.9]
    figures["thd_pct"] = values
    assert loop.misses(figures, BOUNDS) == ["thd: thd_pct 3.01"]


def test_missing_figure_is_a_miss():
    figures = loop.read_log(CASES / "loop_run.txt")
    del figures["thd_pct"]
    assert "thd: no thd_pct" in loop.misses(figures, BOUNDS)


@pytest.mark.parametrize("values", [[118.0, 122.5], [122.5, 118.0]])
def test_worst_of_a_window_is_nearest_a_bound(values):
    assert loop.worst(values, 117, 123) == 122.5


@pytest.mark.parametrize("values", [[250.0, 240.0], [240.0, 250.0]])
def test_worst_against_a_lone_bound(values):
    assert loop.worst(values, 100, None) == 240.0
    assert loop.worst(values, None, 300) == 250.0


def test_worst_of_nothing_refused():
    with pytest.raises(DesignError):
        loop.worst([], 117, 123)


def test_deck_holds_the_silicon_resistor_only_when_asked():
    silicon = loop.deck_text("ss_hot", ROOT / "cells", True)
    simulated = loop.deck_text("ss_hot", ROOT / "cells", False)
    assert "sw_sky130_fd_pr__res_xhigh_po_rs" in silicon
    assert "sw_sky130_fd_pr__res_xhigh_po_rs" not in simulated
    assert ".param vdd=1.62" in simulated and "mso3_core.spice" in simulated

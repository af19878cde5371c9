# ---------------------------------------------------------------------------
# test_agc_loop.py: gate ripple, filter, start, precharge and timer
# ---------------------------------------------------------------------------
import math
import re

import numpy
import pytest

from draftsizer import DesignError
from draftsizer import loop as agc_loop
from draftsizer.cells import agc, control
from draftsizer.corners import CORNERS, header
from draftsizer.kit import get_kit
from draftsizer.spice import run_text
from test_agc_sizing import Exponential, bessel

KIT = get_kit("sky130A")


class Square:
    """Square law K (vgs - vt)^2 with no body effect, every device above vt."""

    def current(self, vgs, vsb):
        overdrive = numpy.maximum(numpy.asarray(vgs, float) - 0.2, 0.0)
        return 20e-6 * overdrive * overdrive


# ---------------------------------------------------------------------------
# the detector's current at three times the frequency
# ---------------------------------------------------------------------------
def test_square_law_leaves_no_third_harmonic():
    law, vcm, peak, total = Square(), 0.99, 0.125, 16e-6
    current = agc.output_current(law, vcm, peak, agc.replica_gates(vcm, 0.1, 0.1), total)
    assert agc.harmonics(current)[2] < 1e-6 * total


def test_exponential_third_harmonic_by_hand():
    # With the replica 0.4 V up the shared source holds still, and three exponentials
    # of a balanced set sum to 3 I0(a) + 6 I3(a) cos 3 theta + ..., a = A / n UT: the
    # current at 3f is 2 I3(a) / I0(a) of the detector's mean, about 54 % at 125 mV.
    # The output is the detector less the replica, which loses what the detector gains.
    law, vcm, peak, total = Exponential(), 0.99, 0.125, 1e-6
    current = agc.output_current(law, vcm, peak, agc.replica_gates(vcm, 0.4, 0.1), total,
                                 points=96)
    detector_mean = (numpy.mean(current) + total) / 2
    share = agc.harmonics(current)[2] / 2 / detector_mean
    a = peak / law.slope_v
    assert share == pytest.approx(2 * bessel(3, a) / bessel(0, a), rel=0.01)
    assert share == pytest.approx(0.54, abs=0.01)


def test_harmonics_refuse_a_current_that_is_no_number():
    with pytest.raises(DesignError, match="finite"):
        agc.harmonics(numpy.array([1e-9, math.nan, 2e-9, 1e-9]))


def test_mismatch_draws_are_fixed():
    assert numpy.array_equal(agc.mismatch_draws(2e-3), agc.mismatch_draws(2e-3))
    assert agc.mismatch_draws(2e-3).shape == (agc.RIPPLE_SAMPLES, 6)


def test_worst_currents_hold_the_nominal():
    law, vcm, peak, total = Exponential(), 0.99, 0.125, 1e-6
    nominal, worst = agc.ripple_currents(law, vcm, peak, agc.replica_gates(vcm, 0.11, 0.11),
                                         total, 2e-3)
    assert numpy.all(worst >= nominal)
    assert worst[0] > 10 * nominal[0]


# ---------------------------------------------------------------------------
# the network from vc to the control gates
# ---------------------------------------------------------------------------
def test_gate_per_amp_by_hand():
    # the integrator's branch open, so vc sees its capacitor in parallel with the filter,
    # and the gates take the filter's share: 1 / (s Cr (1 + s Rf Cf) + s Cf)
    network = agc.Network(r_zero=1e15, c_int=1e-18, c_ripple=1e-12, r_filter=1e6,
                          c_filter=0.5e-12)
    omega = 2 * math.pi * 3e6
    s = 1j * omega
    by_hand = abs(1 / (s * 1e-12 * (1 + s * 1e6 * 0.5e-12) + s * 0.5e-12))
    assert network.gate_per_amp(omega) == pytest.approx(by_hand, rel=1e-6)


def test_ratio_ripple_sums_the_harmonics():
    network = agc.Network(r_zero=1e6, c_int=1e-12, c_ripple=1e-13, r_filter=1e6, c_filter=5e-13)
    currents = [2e-9, 1e-9, 1e-7]
    parts = [agc.ratio_ripple(-0.5, [current if index == order else 0.0
                                     for index, current in enumerate(currents)], 1e6, network)
             for order in range(3)]
    assert agc.ratio_ripple(-0.5, currents, 1e6, network) == pytest.approx(sum(parts))
    assert parts[2] == pytest.approx(0.5 * 1e-7 * network.gate_per_amp(2 * math.pi * 3e6))


@pytest.mark.parametrize("share, missed", [(0.99, False), (1.01, True)])
def test_ripple_against_its_budget(share, missed):
    assert bool(agc.judge_ripple(share * agc.RIPPLE_LIMIT, "tt, simulated")) == missed


def test_ripple_that_is_no_number_is_a_miss():
    assert agc.judge_ripple(math.nan, "tt, simulated")


# ---------------------------------------------------------------------------
# the filter and the start
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("share, refused", [(0.99, False), (1.01, True)])
def test_filter_just_past_the_start_check(share, refused):
    # G dr tau against ln(300 mVpp over the regulated 250 mVpp)
    room = math.log(300 / 250)
    growth, excess = 3e6, 0.5
    tau = share * room / (growth * excess)
    assert bool(agc.judge_start(growth, excess, tau, 0.125, 300.0, "tt")) == refused


def test_start_room_by_hand():
    grown, room = agc.start_room(3.35e6, 0.18, 0.525e-6, 0.1385, 300.0)
    assert grown == pytest.approx(0.3166, rel=1e-3)
    assert room == pytest.approx(math.log(300 / 277), rel=1e-6)


def test_filter_takes_the_least_mim_at_its_pole(monkeypatch):
    # a pole at a tenth of 3 x 1 MHz is 0.53 us; the fewest units on the least MiM reaching it
    monkeypatch.setattr(agc, "FILTER_SHARE", 0.1)
    monkeypatch.setattr(agc, "FILTER_UNITS", (4, 8, 16))
    monkeypatch.setattr(agc, "FILTER_SIDES_UM", (8, 12, 16))
    tau = 1 / (2 * math.pi * 0.1 * 3e6)
    units, side = agc.filter_for(KIT, {("tt", "simulated"): 1e6, ("ss_hot", "simulated"): 2e6})
    assert agc.zero_ohm(KIT, units) * KIT.mim_ff(side, side) * 1e-15 >= tau
    reached = [(s, u) for s in (8, 12, 16) for u in (4, 8, 16)
               if agc.zero_ohm(KIT, u) * KIT.mim_ff(s, s) * 1e-15 >= tau]
    assert (side, units) == min(reached)


@pytest.mark.parametrize("order", [1, -1])
def test_filter_follows_the_lowest_frequency_in_any_order(order):
    frequencies = {("tt", "simulated"): 1.1e6, ("ss_hot", "simulated"): 0.86e6,
                   ("ff_cold", "simulated"): 1.48e6}
    ordered = dict(list(frequencies.items())[::order])
    low = agc.filter_for(KIT, {("ss_hot", "simulated"): 0.86e6})
    assert agc.filter_for(KIT, ordered) == low


def test_filter_out_of_reach_refused(monkeypatch):
    monkeypatch.setattr(agc, "FILTER_UNITS", (1,))
    monkeypatch.setattr(agc, "FILTER_SIDES_UM", (2,))
    with pytest.raises(DesignError, match="no gate filter"):
        agc.filter_for(KIT, {("tt", "simulated"): 1e6})


def test_filtered_loop_keeps_the_bypassed_roots_with_a_fast_filter():
    point = agc.LoopPoint("tt", "simulated", 0.125, 2.5e6, -0.47, 4.9e-6)
    network = agc.Network(r_zero=4.7e6, c_int=0.3e-12, c_ripple=9e-15, r_filter=1.0,
                          c_filter=1e-15)
    filtered = sorted(numpy.linalg.eigvals(agc.filtered_matrix(point.k_envelope,
                                                               point.current_gain, network)),
                      key=abs)[:3]
    bypassed = sorted(numpy.linalg.eigvals(agc.bypassed_matrix(point.k_envelope,
                                                               point.current_gain, network)),
                      key=abs)
    assert numpy.allclose(filtered, bypassed, rtol=1e-3)


# ---------------------------------------------------------------------------
# the spread of k g
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("values", [[0.4, 1.6, 0.7], [1.6, 0.7, 0.4]])
def test_k_g_spread_in_any_order(values):
    assert agc.spread_of(values) == pytest.approx(4.0)


@pytest.mark.parametrize("values", [[], [0.4, 0.0], [0.4, math.nan]])
def test_k_g_spread_refuses_what_is_no_spread(values):
    with pytest.raises(DesignError):
        agc.spread_of(values)


# ---------------------------------------------------------------------------
# the precharge
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("spare, refused", [(agc.FLOOR_SPARE + 1e-3, False),
                                            (agc.FLOOR_SPARE - 1e-3, True),
                                            (-0.05, True)])
def test_precharge_floor_near_or_past_the_threshold_refused(spare, refused):
    assert bool(agc.judge_floor(1.0 - spare, 1.0, "tt, simulated")) == refused


@pytest.mark.parametrize("step, refused", [(1e-3, False), (-1e-3, True)])
def test_precharge_start_gain_against_its_margin(step, refused):
    assert bool(agc.judge_start_gain(control.GAIN_MARGIN - 1 + step, "tt")) == refused


@pytest.mark.parametrize("sink, refused", [(0.99, False), (1.01, True)])
def test_lift_against_the_detector_sink(sink, refused):
    lift = agc.LIFT_FINGERS * agc.PRECHARGE_UA
    assert bool(agc.judge_lift(sink * lift)) == refused


# ---------------------------------------------------------------------------
# the bypass timer
# ---------------------------------------------------------------------------
def test_timer_delay_by_hand():
    # two gates of 20 um x 20 um at 8.3 fF/um^2 from 0.5 V to 0.9 V at 0.25 uA
    assert agc.timer_delay(2, 1.8) == pytest.approx(6.64e-12 * 0.4 / 0.25e-6, rel=1e-9)


def test_time_to_target_by_hand():
    point = agc.LoopPoint("tt", "simulated", 0.125, 2.0e6, -0.5, 5e-6)
    assert agc.time_to_target(point, 0.5, 0.05) == pytest.approx(math.log(2.5) / 1e6)


def timer_points():
    return [agc.LoopPoint(name, "simulated", 0.125, 2.5e6, -0.47, 4.9e-6) for name in CORNERS]


def timer_network():
    return agc.Network(r_zero=4.7e6, c_int=0.3e-12, c_ripple=9e-15, r_filter=1e6,
                       c_filter=0.5e-12)


def test_timer_is_the_shortest_that_lasts_at_the_lowest_supply():
    points, network = timer_points(), timer_network()
    excesses = {(point.corner, point.case): 0.5 for point in points}
    units, need = agc.timer_for(points, network, excesses, 0.05)
    low = min(CORNERS[name].vdd for name in CORNERS)
    assert agc.timer_delay(units, low) >= need
    assert units == 1 or agc.timer_delay(units - 1, low) < need


def test_timer_out_of_reach_refused(monkeypatch):
    monkeypatch.setattr(agc, "TIMER_UNITS", range(1, 2))
    points = timer_points()
    with pytest.raises(DesignError, match="no timer"):
        agc.timer_for(points, timer_network(), {(p.corner, p.case): 0.5 for p in points}, 0.05)


def timer_deck(units, corner):
    """The timer alone: one precharge finger into its gate capacitors from t = 0."""
    point = CORNERS[corner]
    gate = (f"sky130_fd_pr__{agc.TIMER_DEVICE} W={agc.TIMER_WIDTH_UM:g} "
            f"L={agc.TIMER_LENGTH_UM:g} nf=1")
    lvt = "sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1"
    return "\n".join([
        f"* bypass timer at {corner}, {units} gates", *header(corner),
        f"vdd vdd 0 {point.vdd:g}", f"ip pg 0 {agc.PRECHARGE_UA:g}u",
        f"xmd pg pg vdd vdd {lvt}", f"xmt dl pg vdd vdd {lvt}",
        *[f"xmc{unit} 0 dl 0 0 {gate}" for unit in range(units)],
        "xmn byp dl 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1",
        "xmp byp dl vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1",
        ".ic v(dl)=0", ".control", "set num_threads=1", "tran 20n 40u uic",
        f"meas tran release when v(byp)={point.vdd / 2:g} fall=1",
        "echo release = $&release", "shell echo done > timer.done", ".endc", ".end"]) + "\n"


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_timer_delay_against_a_simulation(tmp_path, corner):
    # the estimate takes no charge below the nfet's threshold and none in the inverter,
    # so it is held to a third of the simulated release: a factor of 2 fails
    run_text(timer_deck(1, corner), "timer.sp", tmp_path, "timer.done")
    log = (tmp_path / "ngspice.log").read_text()
    release = float(re.search(r"^release = (\S+)", log, re.M).group(1))
    assert agc.timer_delay(1, CORNERS[corner].vdd) == pytest.approx(release, rel=0.33)


# ---------------------------------------------------------------------------
# the control gates' spectrum in loop.sp
# ---------------------------------------------------------------------------
def gate_file(path, amplitudes, frequency=1e6, stop=40e-6, step=5e-9):
    time = numpy.arange(0, stop, step)
    gate = 1.1 + sum(amplitude * numpy.cos(2 * math.pi * order * frequency * time + order)
                     for order, amplitude in enumerate(amplitudes, start=1))
    rows = [" ".join(agc_loop.GATE_HEADER)]
    rows += [f"{t:.9e} {v:.9e} {t:.9e} {v + 0.01:.9e}" for t, v in zip(time, gate)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_gate_harmonics_by_hand(tmp_path):
    found = agc_loop.gate_harmonics(gate_file(tmp_path / "loop_gate.out", (2e-3, 0.5e-3, 8e-3)),
                                    1e6)
    assert found == pytest.approx([2e-3, 0.5e-3, 8e-3], rel=0.01)


def test_gate_harmonics_refuse_a_short_run(tmp_path):
    with pytest.raises(DesignError, match="period"):
        agc_loop.gate_harmonics(gate_file(tmp_path / "loop_gate.out", (1e-3,), stop=0.5e-6),
                                1e6)


def test_gate_harmonics_refuse_a_garbled_file(tmp_path):
    path = gate_file(tmp_path / "loop_gate.out", (1e-3,))
    path.write_text(path.read_text().replace("v(xcore.xagc.vg)", "v(vg)", 1))
    with pytest.raises(DesignError, match="columns"):
        agc_loop.gate_harmonics(path, 1e6)


def test_gate_harmonics_refuse_a_missing_file(tmp_path):
    with pytest.raises(DesignError, match="no such"):
        agc_loop.gate_harmonics(tmp_path / "loop_gate.out", 1e6)


# ---------------------------------------------------------------------------
# the replica string's refusal names its rule
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("unit_ohm, offset, rule", [(1e3, 0.09, "uA"), (60e3, 0.0915, "error"),
                                                    (60e3, 2.0, "tap off")])
def test_string_refusal_names_the_rule(monkeypatch, unit_ohm, offset, rule):
    monkeypatch.setattr(agc, "STRING_UNITS", range(40, 41))
    with pytest.raises(DesignError, match=rule):
        agc.string_for(offset, 1.62, 5 / 9, unit_ohm)


# ---------------------------------------------------------------------------
# the detector's swing floor and tail headroom
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("mvpp, refused", [(150.1, False), (149.9, True), (299.9, False),
                                           (300.1, True), (math.nan, True)])
def test_regulated_swing_against_its_window(mvpp, refused):
    peaks = {"tt": 0.125, "ss_cold": mvpp / 2000}
    reasons = agc.judge_swings(peaks, 300.0)
    assert bool(reasons) == refused
    assert all("ss_cold" in reason for reason in reasons)


@pytest.mark.parametrize("step, refused", [(1e-4, False), (-1e-4, True)])
def test_tail_headroom_against_its_floor(step, refused):
    assert bool(agc.judge_tail(agc.HEADROOM + step)) == refused


# ---------------------------------------------------------------------------
# the integrator's limits and picks
# ---------------------------------------------------------------------------
def integrator_points():
    return [agc.LoopPoint("tt", "simulated", 0.125, 2.55e6, -0.469, 4.86e-6),
            agc.LoopPoint("ss_hot", "silicon", 0.112, 2.11e6, -0.421, 4.05e-6),
            agc.LoopPoint("ff_cold", "simulated", 0.1385, 3.35e6, -0.477, 5.69e-6)]


def worst_of(points, choice):
    side, ripple, units = choice
    return [agc.settling(agc.loop_matrix(point.k_envelope, point.current_gain,
                                         KIT.mim_ff(side, side) * 1e-15,
                                         KIT.mim_ff(ripple, ripple) * 1e-15,
                                         agc.zero_ohm(KIT, units))) for point in points]


@pytest.mark.parametrize("order", [1, -1])
def test_integrator_pick_in_any_order_of_points(order):
    points = integrator_points()
    assert agc.integrator_for(points[::order], KIT) == agc.integrator_for(points, KIT)


def test_integrator_is_the_smallest_mim_that_settles(monkeypatch):
    points = integrator_points()
    side, _, _ = agc.integrator_for(points, KIT)
    smaller = [item for item in agc.MIM_SIDES_UM if item < side]
    if smaller:
        monkeypatch.setattr(agc, "MIM_SIDES_UM", tuple(smaller))
        with pytest.raises(DesignError, match="no integrator"):
            agc.integrator_for(points, KIT)


def test_integrator_against_its_overshoot_limit(monkeypatch):
    points = integrator_points()
    choice = agc.integrator_for(points, KIT)
    worst = max(over for _, over in worst_of(points, choice))
    monkeypatch.setattr(agc, "OVERSHOOT", worst * 1.001)
    assert agc.integrator_for(points, KIT) == choice
    monkeypatch.setattr(agc, "OVERSHOOT", worst * 0.999)
    assert agc.integrator_for(points, KIT) != choice


def test_integrator_against_its_settling_aim(monkeypatch):
    points = integrator_points()
    choice = agc.integrator_for(points, KIT)
    worst = max(settle for settle, _ in worst_of(points, choice))
    monkeypatch.setattr(agc, "SETTLE_AIM", worst)
    assert agc.integrator_for(points, KIT) == choice
    monkeypatch.setattr(agc, "SETTLE_AIM", worst - agc.SETTLE_STEP)
    found = None
    try:
        found = agc.integrator_for(points, KIT)
    except DesignError as error:
        assert "settles within" in str(error)
    assert found != choice


def test_timer_mirror_carries_the_precharge_current(sized):
    # one precharge current charges the timer's gates, so its mirror takes the
    # precharge's fingers from the same diode
    record = sized["agc"]
    assert record["timer"]["fingers"] == record["precharge"]["fingers"]

# ---------------------------------------------------------------------------
# test_centring.py: drawn cells' wiring and the centred frequency
# ---------------------------------------------------------------------------
import json
import math
import shutil
from types import SimpleNamespace

import pytest

from conftest import CASES, ROOT
from draftsizer import DesignError, sizing
from draftsizer.cells import ota
from draftsizer.design import Wiring, load, load_wiring
from draftsizer.spice import wired

SIZED = ROOT / "build" / "mso3" / "design.json"
WIRING = ROOT / "designs" / "mso3_wiring.toml"
CASE_WIRING = CASES / "wiring" / "mso3_wiring.toml"


@pytest.fixture(scope="module")
def record():
    return json.loads(SIZED.read_text())


# ---------------------------------------------------------------------------
# margins and balance
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("frequencies", [(0.75e6, 0.9e6, 1.2e6), (1.2e6, 0.9e6, 0.75e6)])
def test_margins_take_the_lowest_and_highest_in_either_order(frequencies):
    low, high = ota.margins(list(frequencies))
    assert low == pytest.approx(0.75 / 0.7 - 1)
    assert high == pytest.approx(1 - 1.2 / 1.3)


def test_margins_of_nothing_refused():
    with pytest.raises(DesignError, match="no frequencies"):
        ota.margins([])


@pytest.mark.parametrize("low, high, passes", [
    (0.050, 0.0599, True), (0.0599, 0.050, True),
    (0.050, 0.0601, False), (0.0601, 0.050, False),
    (0.0301, 0.0301, True), (0.0299, 0.0299, False),
])
def test_balance_window_and_aim(low, high, passes):
    reason = ota.judge_balance(low, high)
    assert (reason is None) == passes, reason


def test_default_design_is_centred(record):
    centring = record["centring"]["simulated"]
    difference = abs(centring["margin_low_pct"] - centring["margin_high_pct"])
    print(f"margins {centring['margin_low_pct']:.2f} % and {centring['margin_high_pct']:.2f} %")
    assert difference <= 100 * ota.BALANCE
    assert centring["balanced"]


def test_margins_by_hand_from_the_record(record):
    # the signoff corners' predicted frequencies, lowest over 0.7 MHz, highest under 1.3 MHz
    frequencies = [record["ota"]["corners"][name]["frequency_mhz"] for name in
                   ("tt", "ss_hot", "ff_cold")]
    centring = record["centring"]
    assert centring["simulated"]["margin_low_pct"] == pytest.approx(
        100 * (min(frequencies) / 0.7 - 1), abs=1e-3)
    assert centring["simulated"]["margin_high_pct"] == pytest.approx(
        100 * (1 - max(frequencies) / 1.3), abs=1e-3)
    assert centring["simulated"]["spread"] == pytest.approx(max(frequencies) / min(frequencies),
                                                             rel=1e-5)
    silicon = [record["silicon"][name]["frequency_mhz"] for name in ("tt", "ss_hot", "ff_cold")]
    assert centring["silicon"]["margin_low_pct"] == pytest.approx(
        100 * (min(silicon) / 0.7 - 1), abs=1e-3)
    units = record["units"]
    assert centring["parts"]["resistor"] == pytest.approx(
        units["ss_hot"]["r_unit_ohm"] / units["ff_cold"]["r_unit_ohm"], rel=1e-4)
    assert centring["parts"]["capacitor"] == pytest.approx(
        units["ss_hot"]["c_unit_ff"] / units["ff_cold"]["c_unit_ff"], rel=1e-4)


# ---------------------------------------------------------------------------
# the centring rounds and the silicon aim
# ---------------------------------------------------------------------------
def scripted_round(count, low, high):
    frequency = SimpleNamespace(frequency=1e6)
    return dict(margins=(low, high), count=count,
                predictions={name: frequency for name in ("tt", "ss_hot", "ff_cold")},
                estimates={name: 1e6 for name in ("tt", "ss_hot", "ff_cold")},
                chosen=SimpleNamespace(tail_ua=2.0, degeneration_units=4, pair_fingers=8))


@pytest.mark.parametrize("rounds", [
    [(14, 0.02, 0.05), (15, 0.04, 0.052), (16, 0.03, 0.05), (17, 0.01, 0.06)],
    [(17, 0.01, 0.06), (16, 0.03, 0.05), (15, 0.04, 0.052), (14, 0.02, 0.05)],
])
def test_centring_keeps_the_most_nearly_equal_round_in_either_order(monkeypatch, rounds):
    # no round is balanced, so all four run, and the one 0.012 apart is kept
    scripted = iter([scripted_round(*item) for item in rounds])
    monkeypatch.setattr(sizing, "size_at", lambda *arguments: next(scripted))
    chosen = sizing.centred(0.55, 0.05, None, None, None, None, None, None)
    assert chosen["count"] == 15 and chosen["margins"] == (0.04, 0.052)
    assert len(chosen["rounds"]) == sizing.CENTRING_ROUNDS


def test_centring_stops_at_the_first_balanced_round(monkeypatch):
    rounds = iter([scripted_round(14, 0.02, 0.05), scripted_round(15, 0.05, 0.0599),
                   scripted_round(16, 0.05, 0.05)])
    monkeypatch.setattr(sizing, "size_at", lambda *arguments: next(rounds))
    chosen = sizing.centred(0.55, 0.05, None, None, None, None, None, None)
    assert chosen["count"] == 15 and len(chosen["rounds"]) == 2


def centring_of(simulated, silicon):
    """centring_record of the given signoff corners' frequencies, in MHz."""
    def predictions(values):
        return {name: SimpleNamespace(frequency=1e6 * value)
                for name, value in zip(("tt", "ss_hot", "ff_cold"), values)}

    units = {name: SimpleNamespace(r_unit=5e3, c_unit=1e-13) for name in ("ss_hot", "ff_cold")}
    sized = dict(predictions=predictions(simulated),
                 figures=[SimpleNamespace(corner=name, gm_large=2e-5)
                          for name in ("ss_hot", "ff_cold")],
                 rounds=[(16, 2.0, 4, 8, 0.05, 0.05)])
    return sizing.centring_record(sized, predictions(silicon), units, (12, 20))


@pytest.mark.parametrize("lowest, highest, short", [
    (0.7 * 1.0301, 1.3 * (1 - 0.0301), False), (0.7 * 1.0299, 1.3 * (1 - 0.0301), True),
    (0.7 * 1.0301, 1.3 * (1 - 0.0299), True), (0.7 * 1.0299, 1.3 * (1 - 0.0299), True),
])
def test_silicon_margin_aim_just_inside_and_just_past(lowest, highest, short):
    centring = centring_of((1.0, 0.749, 1.22), (1.0, lowest, highest))
    assert bool(centring["silicon"]["shortfall"]) is short
    if short:
        assert "short of the 3 % aim" in centring["silicon"]["shortfall"]
    assert centring["simulated"]["shortfall"] == ""


def test_cap_count_is_the_size_steps_and_drawn(record):
    design = load(ROOT / "designs" / "mso3.toml")
    count = record["cap"]["units"]
    assert count in design.cap.counts(design.phases)
    text = (ROOT / "cells" / "mso3_cap.spice").read_text()
    assert text.count(" z1 vss ") == count


# ---------------------------------------------------------------------------
# wiring file
# ---------------------------------------------------------------------------
def test_wiring_file_read():
    wiring = load_wiring(CASE_WIRING)
    assert wiring.z_f == pytest.approx(1.09000e-12, rel=1e-3)
    assert wiring.buffer_inner["xa"] == pytest.approx(80e-15)
    assert wiring.ota_inner["d1"] == pytest.approx(31e-15)
    assert wiring.choices["cap_units"] == 24


@pytest.mark.parametrize("old, new, message", [
    ("v_pf", "vv_pf", "'v_pf' is missing"),
    ("[buffer_inner]", "[buffer_inside]", r"section \[buffer_inner\] is missing"),
    ("[choices]", "[chosen]", r"section \[choices\] is missing"),
    ("xa_pf = 0.08000", "xa_pf = -0.08000", "'xa_pf' must not be negative"),
    ("d1_pf = 0.03100", "d1_pf = \"0.031\"", "'d1_pf' must be a number"),
    ("z_pf       =", "z_pf       = =", "Invalid"),
])
def test_broken_wiring_file_refused(tmp_path, old, new, message):
    text = CASE_WIRING.read_text()
    assert old in text
    path = tmp_path / "mso3_wiring.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(DesignError, match=message):
        load_wiring(path)


def test_missing_wiring_file_refused(tmp_path):
    with pytest.raises(DesignError, match="no such wiring file"):
        load_wiring(tmp_path / "none.toml")


def test_schematic_wiring_is_nothing():
    wiring = Wiring.none()
    assert wiring.z_f == wiring.v_f == wiring.w_f == wiring.ota_out_f == 0.0
    assert not any(wiring.ota_inner.values()) and not any(wiring.buffer_inner.values())


def test_wired_subcircuit_carries_each_net():
    text = ".subckt cell a b vss\nr1 a b 1k\n.ends cell\n"
    result = wired(text, {"a": 80e-15, "b": 0.0})
    body = result.split(".ends")[0]
    assert "cwire_a a vss 8e-14" in body
    assert "cwire_b" not in result


def test_wiring_without_ends_refused():
    with pytest.raises(DesignError, match="no single .ends"):
        wired(".subckt cell a vss\nr1 a vss 1k\n", {"a": 1e-15})


def test_buffer_run_deck_holds_the_inner_wiring(record):
    from draftsizer.cells import buffer
    design = load(ROOT / "designs" / "mso3.toml")
    wiring = load_wiring(WIRING)
    deck = buffer.characterise_deck(design, record, "tt", 1e5, 1e-13, 0.5, 1.0,
                                    inner=wiring.buffer_inner)
    inside = deck.split(".subckt mso3_buf")[1].split(".ends")[0]
    for net, value in wiring.buffer_inner.items():
        assert f"cwire_{net} {net} vss {value:.6g}" in inside


# ---------------------------------------------------------------------------
# the size step against the wiring file's choices
# ---------------------------------------------------------------------------
def test_sized_choices_are_those_of_the_wiring_file(record):
    # make wiring renews the file until they agree; a miss here means it was not run
    assert record["wiring_choices"]["differ"] == []


@pytest.mark.parametrize("key, value", [("cap_units", 26), ("buffer_pair_fingers", 4)])
def test_changed_choice_named(record, key, value):
    design = load(ROOT / "designs" / "mso3.toml")
    wiring = load_wiring(WIRING)
    changed = dict(wiring.choices, **{key: value})
    found = sizing.wiring_differences(design, record, Wiring(**{**wiring.__dict__,
                                                                "choices": changed}))
    assert len(found) == 1 and found[0].startswith(f"{key} {value} in the wiring file")


def test_missing_choice_named(record):
    design = load(ROOT / "designs" / "mso3.toml")
    wiring = load_wiring(WIRING)
    fewer = {key: value for key, value in wiring.choices.items() if key != "r2_units"}
    found = sizing.wiring_differences(design, record, Wiring(**{**wiring.__dict__,
                                                                "choices": fewer}))
    assert found == [f"r2_units missing in the wiring file, {record['res']['r2_units']} sized"]


# ---------------------------------------------------------------------------
# the buffer model with the wiring
# ---------------------------------------------------------------------------
def test_buffer_model_slows_with_the_wiring(record):
    from dataclasses import replace

    from draftsizer.cells import buffer
    from draftsizer.passives import Units
    design = load(ROOT / "designs" / "mso3.toml")
    tables = ota.load_tables(ROOT / "build" / "gmid")
    size = buffer.BufferSize(**{key: value for key, value in record["buffer"]["size"].items()
                                if key not in ("tail_ua", "output_ua", "supply_ua",
                                               "nulling_units")})
    unit = record["units"]["tt"]
    target = buffer.BufferTarget(phases=3, amplitude_peak=0.125,
                                 vcm_fraction=record["target"]["vcm_fraction"], r1_units=12,
                                 r2_units=8, cap_units=record["cap"]["units"], ref_ua=1.0,
                                 ota_out_f=0.0, unit_sigma=0.01, kit=design.kit,
                                 next_gate_f={"tt": 40e-15}, startup_peak=0.15)
    bare = buffer.evaluate(size, "tt", unit["r_unit_ohm"], tables, target, unit["r_string_ohm"])
    loaded = buffer.evaluate(size, "tt", unit["r_unit_ohm"], tables,
                             replace(target, wiring_v_f=60e-15, wiring_w_f=100e-15,
                                     inner_wiring=(("xa", 80e-15),)), unit["r_string_ohm"])
    assert loaded.a1 > bare.a1
    assert loaded.c_v - bare.c_v == pytest.approx(60e-15)
    assert math.isclose(loaded.gain, bare.gain, rel_tol=1e-9)


# ---------------------------------------------------------------------------
# the wiring file's choices kept first
# ---------------------------------------------------------------------------
CHOICES = {"ota_pair_l": 0.5, "ota_pair_fingers": 8, "ota_mirror_l": 2.0, "ota_mirror_fingers": 6,
           "ota_tail_fingers": 12, "ota_degeneration_units": 3, "cap_units": 22,
           "buffer_pair_l": 0.5, "buffer_pair_fingers": 12, "buffer_tail_fingers": 16,
           "buffer_degeneration_units": 3, "buffer_output_fingers": 8, "buffer_cc_side_um": 8.0}


def test_preferred_sizes_from_the_choices():
    ota_key, buffer_key = sizing.preferred(CHOICES)
    assert ota_key == ((0.5, 8, 2.0, 6, 12, 3), 22)
    assert buffer_key == (0.5, 12, 16, 3, 8, 8.0)


@pytest.mark.parametrize("missing, ota_none, buffer_none", [
    ("cap_units", True, False), ("ota_mirror_l", True, False), ("buffer_cc_side_um", False, True),
])
def test_preferred_sizes_need_every_field(missing, ota_none, buffer_none):
    choices = {key: value for key, value in CHOICES.items() if key != missing}
    ota_key, buffer_key = sizing.preferred(choices)
    assert (ota_key is None) == ota_none and (buffer_key is None) == buffer_none


def test_recorded_fields_match_the_search_sizes():
    size = ota.OtaSize(pair_l=0.5, pair_fingers=8, mirror_l=2.0, mirror_fingers=6, tail_l=2.0,
                       ref_fingers=4, tail_fingers=12, degeneration_units=3, ref_ua=1.0)
    assert (ota.recorded_size(size), 22) == sizing.preferred(CHOICES)[0]


def test_ota_candidates_draw_even_fingers():
    target = ota.Target(phases=3, frequency=1e6, amplitude_peak=0.125, vcm_fraction=0.54,
                        cap_units=22, r1_units=12, r2_units=8, z_parasitic=0.0, ref_ua=1.0)
    found = list(ota.candidates(target))
    assert {item.tail_ua for item in found} == {2.0, 2.5, 3.0, 3.5, 4.0}
    assert all(item.mirror_fingers % 2 == 0 and item.tail_fingers % 2 == 0 for item in found)
    assert all(item.mirror_fingers >= 2 * item.tail_ua for item in found)


# ---------------------------------------------------------------------------
# the array's own wiring against its count
# ---------------------------------------------------------------------------
def test_z_wiring_follows_the_count():
    wiring = Wiring(1.1e-12, 40e-15, 1.0e-12, 60e-15, 100e-15, {}, {}, {"cap_units": 24})
    # the buffer's 0.1 pF stays, the array's 1.0 pF scales with the units
    assert wiring.z_at(24) == pytest.approx(1.1e-12)
    assert wiring.z_at(12) == pytest.approx(0.6e-12)
    assert wiring.z_at(30) == pytest.approx(1.35e-12)
    assert wiring.z_per_unit == pytest.approx(1.0e-12 / 24)


def test_z_wiring_without_a_count_stays():
    wiring = Wiring(1.1e-12, 40e-15, 1.0e-12, 60e-15, 100e-15, {}, {}, {})
    assert wiring.z_at(12) == pytest.approx(1.1e-12) and wiring.z_per_unit == 0.0


@pytest.mark.parametrize("value", ["0", "\"24\"", "24.5"])
def test_wiring_count_not_whole_refused(tmp_path, value):
    text = CASE_WIRING.read_text()
    path = tmp_path / "mso3_wiring.toml"
    path.write_text(text.replace("cap_units                = 24",
                                 f"cap_units                = {value}", 1))
    with pytest.raises(DesignError, match="'cap_units' must be a whole count"):
        load_wiring(path)

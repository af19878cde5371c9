# ---------------------------------------------------------------------------
# test_ota.py: OTA sizing, its refusals and its schematic
# ---------------------------------------------------------------------------
import json
import math
import os
import re
import subprocess

import numpy
import pytest

from conftest import CASES, ROOT, run_tool
from draftsizer import DesignError
from draftsizer.cells import ota
from draftsizer.design import load_sized

SIZED = ROOT / "build" / "mso3" / "design.json"

BENCH = """\
* mso3_ota Gm and output resistance at tt, outside signoff
{header}
.include {cells}/mso3_ota.spice
vdd vdd 0 1.8
vcm cm 0 {vcm}
vdm dm 0 0
einp inp cm dm 0 0.5
einn inn cm dm 0 -0.5
vout out cm 0
iref vdd ibias 1u
xota inp inn out ibias vdd 0 mso3_ota
.control
set num_threads=1
dc vdm -1m 1m 1m
let gm_us = (i(vout)[2] - i(vout)[0]) / 2m * 1e6
print gm_us
dc vout -10m 10m 10m
let rout_mohm = -20m / (i(vout)[2] - i(vout)[0]) / 1e6
print rout_mohm
.endc
.end
"""


@pytest.fixture(scope="module")
def sized():
    return json.loads(SIZED.read_text())


def figures(corner, margins):
    return ota.CornerFigures(corner, 1.8, 0.9, 5e3, 7e-12, 1e-5, 2e-6, 1.2, 2e-5, 2e-5, 1e-6,
                             0.5, 0.5, {"startup": margins}, {})


def test_worst_headroom_in_both_orders():
    low = figures("ss_cold", {"tail": 0.019, "pair": 0.4, "mirror": 0.43})
    high = figures("tt", {"tail": 0.12, "pair": 0.61, "mirror": 0.52})
    assert ota.worst_margin([low, high]) == ("ss_cold", "tail", 0.019)
    assert ota.worst_margin([high, low]) == ("ss_cold", "tail", 0.019)


def test_worst_part_in_both_orders():
    first = figures("tt", {"tail": 0.3, "pair": 0.05, "mirror": 0.2})
    second = figures("tt", {"tail": 0.05001, "pair": 0.3, "mirror": 0.2})
    assert ota.worst_margin([first, second])[1:] == ("pair", 0.05)
    assert ota.worst_margin([second, first])[1:] == ("pair", 0.05)


def test_no_corners_refused():
    with pytest.raises(DesignError, match="no corners"):
        ota.worst_margin([])


# windows of the sizing, just inside and just past each edge
@pytest.mark.parametrize("gm_rs, refused", [(0.999, True), (1.001, False), (1.499, False),
                                            (1.501, True)])
def test_gm_rs_window(gm_rs, refused):
    reason = ota.judge_gm_rs(gm_rs)
    assert (reason is not None) is refused
    if refused:
        assert reason == f"{gm_rs:.3f} at tt, outside 1 to 1.5"


@pytest.mark.parametrize("frequency, refused", [(0.6999e6, True), (0.7001e6, False),
                                                (1.2999e6, False), (1.3001e6, True)])
def test_frequency_row(frequency, refused):
    reason = ota.judge_frequency(frequency, "ss_hot")
    assert (reason is not None) is refused
    if refused:
        assert reason == f"{frequency / 1e6:.4f} MHz at ss_hot, outside 0.7 to 1.3 MHz"


@pytest.mark.parametrize("margin, reason", [
    (0.0499, "tail 49.9 mV at ss_cold, short of 50 mV"), (0.05, None), (0.0501, None),
])
def test_headroom_at_its_edge(margin, reason):
    assert ota.judge_headroom("ss_cold", "tail", margin) == reason


def test_headroom_floor_where_the_aim_cannot_be_had():
    assert ota.judge_headroom("ss_cold", "tail", -0.0001, ota.HEADROOM_FLOOR) == (
        "tail -0.1 mV at ss_cold, short of 0 mV")
    assert ota.judge_headroom("ss_cold", "tail", 0.0001, ota.HEADROOM_FLOOR) is None


# the OTA's own small-signal run
def run_values(gm, pole, c_in):
    """What the run prints for an OTA whose mirror carries half the current through a pole."""
    values = {}
    for index, frequency in enumerate(ota.RUN_POINTS):
        s = 1j * frequency / pole
        current = gm * (1 + 1 / (1 + s)) / 2
        values.update({f"gr{index}": current.real, f"gi{index}": current.imag, f"ci{index}": c_in})
    return values


def test_run_fit_by_hand():
    # at 1 MHz a 25 MHz pole lags atan(0.02) - atan(0.04) = -1.146 degrees
    fitted = ota.fit_run(run_values(32e-6, 25e6, 41e-15))
    assert fitted["gm"] == pytest.approx(32e-6, rel=1e-4)
    assert fitted["f_mirror"] == pytest.approx(25e6, rel=2e-3)
    assert fitted["lag"] == pytest.approx(1.146, abs=0.002)
    assert fitted["c_in"] == pytest.approx(41e-15)


def test_run_fit_refuses_a_missing_or_wrong_run():
    values = run_values(32e-6, 25e6, 41e-15)
    del values["gi1"]
    with pytest.raises(DesignError, match="OTA run printed no gi1"):
        ota.fit_run(values)
    with pytest.raises(DesignError, match="transconductance of 1e-09 S"):
        ota.fit_run(run_values(1e-9, 25e6, 41e-15))
    with pytest.raises(DesignError, match="no lag"):
        ota.fit_run(run_values(32e-6, -25e6, 41e-15))
    # the half-and-half form lags at most 19.47 degrees, at f = sqrt(2) pole
    values = run_values(32e-6, 25e6, 41e-15)
    values.update(gr1=32e-6 * math.cos(math.radians(20)), gi1=-32e-6 * math.sin(math.radians(20)))
    with pytest.raises(DesignError, match="lags 20.0 degrees at 1e\\+06 Hz, more than a one-pole"):
        ota.fit_run(values)


def test_source_below_vss_refused():
    from draftsizer.gmid import table
    pair = table(ROOT / "build" / "gmid", ota.PAIR, "ss_cold")
    with pytest.raises(ota.NoRoom, match="pair source at -\\d+ mV with its gate at 0.300 V at "
                                         "ss_cold, below vss"):
        ota.pair_bias(pair, 0.5, 0.1e-6, 0.3, "ss_cold")
    assert ota.source_voltage(pair, 0.5, 0.1e-6, 0.3, "ss_cold") < 0


# large-signal pair against a linear device, where the answer is known
def linear(gm):
    return lambda current: numpy.asarray(current) / gm


def test_describing_gm_of_a_linear_pair():
    gm, resistance, tail = 60e-6, 20e3, 3e-6
    expected = gm / (1 + gm * resistance)
    assert ota.describing_gm(0.02, tail, resistance, linear(gm)) == pytest.approx(expected, rel=1e-6)


def test_describing_gm_falls_when_the_tail_clips():
    gm, resistance, tail = 60e-6, 20e3, 3e-6
    small = ota.describing_gm(0.02, tail, resistance, linear(gm))
    # 2 x 3 uA at 1/Gm = 36.7 kOhm clips past 0.22 V
    assert ota.describing_gm(0.4, tail, resistance, linear(gm)) < 0.8 * small


def test_pair_current_is_odd():
    currents = ota.pair_currents([-0.05, 0.05], 3e-6, 20e3, linear(60e-6))
    assert currents[0] == pytest.approx(-currents[1], rel=1e-9)


# the size step
def test_sized_design_keeps_its_window(sized):
    typical = sized["ota"]["corners"]["tt"]
    assert ota.GM_RS_LOW <= typical["gm_rs"] <= ota.GM_RS_HIGH
    assert all(0.7 <= sized["ota"]["corners"][corner]["frequency_mhz"] <= 1.3
               for corner in ("tt", "ss_hot", "ff_cold"))
    least = min(value for cell in ("ota", "buffer") for corner in sized[cell]["corners"].values()
                for value in corner["headroom_mv"]["startup"].values())
    assert least == pytest.approx(sized["target"]["least_headroom_mv"], abs=0.01)
    assert least >= 1000 * ota.HEADROOM_AIM


def test_predicted_gm_against_own_simulation(sized, tmp_path):
    from draftsizer.corners import header
    deck = tmp_path / "ota.sp"
    deck.write_text(BENCH.format(header="\n".join(header("tt")), cells=ROOT / "cells",
                                 vcm=1.8 * sized["target"]["vcm_fraction"]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    simulated = dict(re.findall(r"^(gm_us|rout_mohm) = (\S+)", result.stdout, re.M))
    typical = sized["ota"]["corners"]["tt"]
    assert typical["gm_small_us"] == pytest.approx(float(simulated["gm_us"]), rel=0.05)
    assert typical["rout_mohm"] == pytest.approx(float(simulated["rout_mohm"]), rel=0.05)


def test_no_headroom_refused(tmp_path):
    result = run_tool("size", "--design", str(CASES / "ota_no_headroom.toml"),
                      "--out", str(tmp_path / "design.json"), "--runs", str(tmp_path / "runs"))
    assert result.returncode == 1
    assert "no OTA size fits (nearest:" in result.stderr
    # vcm at 0.35 of vdd puts the pair's source below vss at ss_cold, before any tail
    assert "headroom pair source at" in result.stderr and "at ss_cold, below vss" in result.stderr
    assert not (tmp_path / "design.json").exists()


def test_amplitude_past_window_refused(tmp_path):
    result = run_tool("size", "--design", str(CASES / "target_amplitude_high.toml"),
                      "--out", str(tmp_path / "design.json"))
    assert result.returncode == 1
    assert "'amplitude_mvpp' 320 lies outside 100 to 300 mVpp" in result.stderr


def test_size_with_nokit_refused(tmp_path):
    result = run_tool("size", "--kit", "nokit", "--out", str(tmp_path / "design.json"))
    assert result.returncode == 1
    assert "unknown kit 'nokit'" in result.stderr


# the schematic
def test_schematic_follows_the_sizes(sized):
    text = (ROOT / "cells" / "mso3_ota.spice").read_text()
    size = sized["ota"]["size"]
    counts = {name: len(re.findall(rf"^x{name}_\d+ ", text, re.M)) for name in
              ("m1", "m2", "m3", "m4", "m5", "m6", "m7")}
    assert counts == {"m1": size["pair_fingers"], "m2": size["pair_fingers"],
                      "m3": size["mirror_fingers"], "m4": size["mirror_fingers"],
                      "m5": size["tail_fingers"], "m6": size["tail_fingers"],
                      "m7": size["ref_fingers"]}
    assert len(re.findall(r"^xrd\d+ ", text, re.M)) == 2 * size["degeneration_units"]
    assert " m=" not in text.lower()


def test_sized_record_from_another_design_refused(tmp_path):
    with pytest.raises(DesignError, match="was sized from designs/mso3.toml, not other.toml"):
        load_sized(SIZED, "other.toml")
    with pytest.raises(DesignError, match="no sized design"):
        load_sized(tmp_path / "none.json", "designs/mso3.toml")


def test_garbled_sized_record_refused():
    with pytest.raises(DesignError, match=r"sized_garbled.json: Expecting value: line 3"):
        load_sized(CASES / "sized_garbled.json", "designs/mso3.toml")


def test_size_is_repeatable(tmp_path):
    result = run_tool("size", "--out", str(tmp_path / "design.json"), "--runs", str(tmp_path / "runs"))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "design.json").read_bytes() == SIZED.read_bytes()

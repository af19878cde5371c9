# ---------------------------------------------------------------------------
# test_buffer.py: buffer windows, mismatch reading and its schematic
# ---------------------------------------------------------------------------
import json
import math
import re
import subprocess

import numpy
import pytest

from conftest import CASES, ROOT
from draftsizer import DesignError
from draftsizer.cells import buffer
from draftsizer.envelope import fit, read_columns

SIZED = ROOT / "build" / "mso3" / "design.json"

BENCH = """\
* mso3_buf closed-loop gain at tt, outside signoff
{header}
.include {cells}/mso3_buf.spice
vdd vdd 0 1.8
vcm cm 0 {vcm}
vdm dm 0 0
ev v cm dm 0 0.5
ez z cm dm 0 -0.5
iref vdd ibias 1u
rl w cm 100k
cl w 0 150f
xbuf v z cm w ibias vdd 0 mso3_buf
.control
set num_threads=1
dc vdm -1m 1m 1m
let gain_ss = (v(w)[2] - v(w)[0]) / 2m
print gain_ss
.endc
.end
"""


@pytest.fixture(scope="module")
def sized():
    return json.loads(SIZED.read_text())


# windows of the sizing
@pytest.mark.parametrize("threshold, swapped, message", [
    (0.7999, 0.667, "0.800 lies below 0.8"),
    (1.1501, 0.667, "1.150 lies above 1.15"),
    (0.8100, 0.7101, "lies within 0.1 of the swapped ratio 0.710"),
])
def test_threshold_outside_window_refused(threshold, swapped, message):
    assert message in buffer.judge_threshold(threshold, swapped)


@pytest.mark.parametrize("threshold, swapped", [(0.8001, 0.667), (1.1499, 0.667), (0.8101, 0.71)])
def test_threshold_inside_window_accepted(threshold, swapped):
    assert buffer.judge_threshold(threshold, swapped) is None


@pytest.mark.parametrize("spread, reason", [
    (0.6501, "0.650 % at tt, more than the 0.65 % aim (limit 0.8 %)"), (0.65, None),
    (0.6499, None),
])
def test_spread_at_its_aim(spread, reason):
    assert buffer.judge_spread(spread) == reason


def test_current_just_over_limit_refused():
    assert buffer.judge_current(45.01) == "45.0 uA a buffer, more than 45 uA"
    assert buffer.judge_current(44.99) is None


class Corner:
    def __init__(self, name, margin, threshold):
        self.corner, self.margins, self.threshold = name, {"tail": margin}, threshold


def test_worst_headroom_and_threshold_in_both_orders():
    low, high = Corner("ss_cold", 0.004, 0.86), Corner("tt", 0.096, 0.84)
    for order in ([low, high], [high, low]):
        assert buffer.worst(order, lambda item: min(item.margins.values())) is low
        assert buffer.worst(order, lambda item: item.threshold) is high
        assert buffer.worst(order, lambda item: item.threshold, pick=max) is low


def test_no_corners_refused():
    with pytest.raises(DesignError, match="no corners"):
        buffer.worst([], lambda item: 0)


# the kit mismatch run's log
def test_spread_by_hand():
    pairs = buffer.read_pairs(CASES / "mismatch_full.txt")
    # every pair differs by 1 % of 1 uA, so the spread is zero
    assert buffer.spread_of(pairs) == pytest.approx(0.0, abs=1e-12)
    alternating = [(1.0, 1.02), (1.02, 1.0)] * 20
    ratios = numpy.array([2 * (a - b) / (a + b) for a, b in alternating])
    assert buffer.spread_of(alternating) == pytest.approx(numpy.std(ratios, ddof=1) / math.sqrt(2))
    assert 0.013 < buffer.spread_of(alternating) < 0.015


@pytest.mark.parametrize("case, message", [
    ("mismatch_short", "mismatch_short.txt: 20 device pairs printed, expected 40"),
    ("mismatch_garbled", "mismatch_garbled.txt:3: not a pair of currents in 'pair1 = 1.0e-06 abc'"),
    ("mismatch_missing", "mismatch_missing.txt: no mismatch log"),
])
def test_garbled_or_missing_mismatch_log_fails(case, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        buffer.read_pairs(CASES / f"{case}.txt")


# envelope limits used by the ring study
TIME = numpy.arange(0, 40e-6, 5e-9)


def test_fit_stops_at_the_small_signal_limit():
    growing = 0.9 + 0.01 * numpy.exp(1e5 * TIME) * numpy.sin(2 * math.pi * 1e6 * TIME)
    growth = fit(TIME, growing, 2e-6, below=0.06)
    assert growth.amplitude < 0.06
    assert growth.rate == pytest.approx(1e5, rel=1e-3)


def test_fit_stops_at_the_noise_floor():
    decaying = 0.9 + 0.01 * numpy.exp(-2e5 * TIME) * numpy.sin(2 * math.pi * 1e6 * TIME)
    decaying[TIME > 25e-6] += 1e-6 * numpy.sin(2 * math.pi * 37e6 * TIME[TIME > 25e-6])
    growth = fit(TIME, decaying, 2e-6, floor=0.5e-3)
    assert growth.rate == pytest.approx(-2e5, rel=1e-3)


# the schematic and the tool's gain
def test_schematic_follows_the_sizes(sized):
    text = (ROOT / "cells" / "mso3_buf.spice").read_text()
    size = sized["buffer"]["size"]
    count = lambda name: len(re.findall(rf"^x{name}_\d+ ", text, re.M))
    assert [count(name) for name in ("m1a", "m1b", "m2a", "m2b")] == [size["pair_fingers"]] * 4
    assert [count(name) for name in ("m5a", "m5b", "m6a", "m6b")] == [size["tail_fingers"]] * 4
    assert count("m3") == count("m4") == size["mirror_fingers"]
    assert count("m7") == size["output_fingers"] and count("m8") == size["sink_fingers"]
    assert len(re.findall(r"^xrs1_\d+ ", text, re.M)) == 2 * size["degeneration_units"]
    assert " m=" not in text.lower()


def test_supply_within_limit(sized):
    assert sized["buffer"]["size"]["supply_ua"] <= buffer.CURRENT_LIMIT


def test_gain_against_own_simulation(sized, tmp_path):
    from draftsizer.corners import header
    deck = tmp_path / "buf.sp"
    deck.write_text(BENCH.format(header="\n".join(header("tt")), cells=ROOT / "cells",
                                 vcm=1.8 * sized["target"]["vcm_fraction"]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    simulated = float(re.search(r"^gain_ss = (\S+)", result.stdout, re.M).group(1))
    assert sized["buffer"]["corners"]["tt"]["gain"] == pytest.approx(simulated, abs=0.002)


# the sized buffer's own small-signal run
def printed_values(gain, a1, a2, c_v):
    values = {}
    for index, frequency in enumerate(buffer.RUN_POINTS):
        s = 2j * math.pi * frequency
        response = gain / (1 + s * a1 + s * s * a2)
        values.update({f"hr{index}": response.real, f"hi{index}": response.imag,
                       f"ci{index}": c_v})
    return values


def test_response_fit_by_hand():
    fitted = buffer.fit_response(printed_values(0.99, 5.7e-9, 3.0e-17, 35e-15))
    assert fitted["gain"] == pytest.approx(0.99, rel=1e-4)
    assert fitted["a1"] == pytest.approx(5.7e-9, rel=1e-3)
    assert fitted["a2"] == pytest.approx(3.0e-17, rel=0.02)
    assert fitted["c_v"] == pytest.approx(35e-15)


def test_response_fit_refuses_a_missing_or_wrong_run():
    values = printed_values(0.99, 5.7e-9, 3.0e-17, 35e-15)
    del values["hi1"]
    with pytest.raises(DesignError, match="buffer run printed no hi1"):
        buffer.fit_response(values)
    with pytest.raises(DesignError, match="DC gain of 0.02"):
        buffer.fit_response(printed_values(0.02, 5.7e-9, 3.0e-17, 35e-15))
    with pytest.raises(DesignError, match="no lag"):
        buffer.fit_response(printed_values(0.99, -1e-9, 0.0, 35e-15))


def test_size_step_uses_the_buffer_run(sized):
    typical = sized["buffer"]["corners"]["tt"]
    assert "model" in typical
    assert typical["f_buffer_mhz"] != typical["model"]["f_buffer_mhz"]


def test_fit_skips_a_flat_start():
    # the first 12 us of a ring.sp run at ss_hot just below threshold, whose first
    # two extrema after 2 us lie closer than the floor
    samples = read_columns(CASES / "ring_flat_start.out", 2)
    growth = fit(samples[:, 0], samples[:, 1], 2e-6, below=0.06, floor=0.5e-3)
    assert -4 < growth.percent_a_microsecond < 0
    assert growth.frequency == pytest.approx(0.79e6, rel=0.02)


def test_tail_spread_by_hand(sized):
    from draftsizer.cells import ota
    tables = ota.load_tables(ROOT / "build" / "gmid")
    size = buffer.BufferSize(**{key: value for key, value in sized["buffer"]["size"].items()
                                if key not in ("tail_ua", "output_ua", "supply_ua", "nulling_units")})
    table = tables[buffer.TAIL, "tt"]
    width = size.tail_fingers * 2.0
    vgs = table.vgs_for(4.0, size.tail_ua * 1e-6 / width, 0.5)
    device = table.at(4.0, vgs, 0.5, width)
    # the kit's nfet_01v8 delvto terms for a finger of 2 x 4 um: 1.008, 1.0875 and 1.006
    threshold = 3.356e-3 * 1.008 * 1.0875 * 1.006 / math.sqrt(4.0 * width)
    expected = device["gm"] / device["id"] * threshold
    assert buffer.TAIL_LENGTH == 4.0
    assert buffer.tail_spread(tables, size) == pytest.approx(expected, rel=1e-3)
    # a 24 um wide tail of L 4 um near 3 uA: gm/ID of 10 to 25 per volt, 0.4 to 1 % a tail
    assert 0.004 < expected < 0.010

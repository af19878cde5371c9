# ---------------------------------------------------------------------------
# test_mos.py: MOS generator inputs and the mso3_ota rows against the schematic
# ---------------------------------------------------------------------------
import json
import math
import re
from collections import Counter

import gdstk
import pytest

from conftest import ROOT
from draftsizer import DesignError
from draftsizer.layout import mos
from draftsizer.layout.ota import rows_of
from gdsnets import boxes

SIZED = ROOT / "build" / "mso3" / "design.json"


@pytest.fixture(scope="module")
def record():
    return json.loads(SIZED.read_text())["ota"]


@pytest.mark.parametrize("device, length, width, fingers, message", [
    ("nfet_01v8_lvt", 0.5, 0.0, 2, "width must be positive, not 0.0"),
    ("nfet_01v8_lvt", 0.5, -2.0, 2, "width must be positive, not -2.0"),
    ("nfet_01v8_lvt", 0.5, math.nan, 2, "width must be a finite number"),
    ("nfet_01v8_lvt", 0.5, 0.41, 2, "finger width 0.41 um is below 0.42 um"),
    ("nfet_01v8_lvt", 0.5, 2.0, 0, "finger count must be a positive whole number, not 0"),
    ("nfet_01v8_lvt", 0.5, 2.0, -2, "finger count must be a positive whole number, not -2"),
    ("nfet_01v8_lvt", 0.5, 2.0, 3, "3 fingers cannot be drawn as two-finger units"),
    ("nfet_01v8", 0.145, 2.0, 2, "length 0.145 um is below the kit's minimum of 0.15 um"),
    ("pfet_01v8_lvt", 0.345, 2.0, 2, "length 0.345 um is below the kit's minimum of 0.35 um"),
    ("nfet_01v8_lvt", 0.0, 2.0, 2, "length must be positive"),
    ("nfet_nokit", 0.5, 2.0, 2, "no MOS generator for nfet_nokit"),
])
def test_bad_device_refused(device, length, width, fingers, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        mos.check_device(device, length, width, fingers)


@pytest.mark.parametrize("device, length", [("nfet_01v8", 0.15), ("pfet_01v8_lvt", 0.35)])
def test_device_at_kit_minimum_accepted(device, length):
    mos.check_device(device, length, 0.42, 2)


def test_equal_even_counts_interleave_common_centroid():
    order = mos.interleave({"a": 4, "b": 4})
    assert order == ["a", "b", "b", "a"] * 2
    centre = (len(order) - 1) / 2
    for name in ("a", "b"):
        assert sum(index - centre for index, unit in enumerate(order) if unit == name) == 0


def test_unequal_counts_interleave_round_robin():
    assert mos.interleave({"a": 3, "r": 1, "b": 3}) == ["a", "r", "b", "a", "b", "a", "b"]
    assert mos.interleave({"b": 1, "a": 2}) == ["b", "a", "a"]


def test_zero_count_refused():
    with pytest.raises(DesignError, match="unit counts must be positive"):
        mos.interleave({"a": 2, "b": 0})


def schematic_fingers():
    text = (ROOT / "cells" / "mso3_ota.spice").read_text()
    return Counter(re.findall(r"^x(m\d)_\d+ ", text, re.M))


def test_rows_hold_the_schematic_fingers(record):
    drawn = Counter()
    for _, _, units, _ in rows_of(record):
        assert units[0].device == units[-1].device == "dummy"
        for unit in units[1:-1]:
            if unit.device != "dummy":
                drawn[unit.device] += 2
    assert drawn == schematic_fingers()


def test_pair_is_common_centroid(record):
    pair = [unit.device for unit in rows_of(record)[1][2][1:-1]]
    assert pair == ["m1", "m2", "m2", "m1"] * (record["size"]["pair_fingers"] // 4)


def test_dummies_sit_on_their_rail(record):
    for _, _, units, rail in rows_of(record):
        for unit in (units[0], units[-1]):
            assert (unit.source, unit.drain, unit.gate) == (rail, rail, rail)


def test_drawn_gates_match_the_rows(built, record):
    cell = gdstk.read_gds(str(built / "mso3_ota.gds")).top_level()[0]
    diffusion = boxes(cell, "diff")
    widths = Counter()
    for x0, y0, x1, y1 in boxes(cell, "poly"):
        if any(y0 < d[1] and y1 > d[3] and d[0] <= x0 and x1 <= d[2] for d in diffusion):
            widths[round(x1 - x0, 3)] += 1
    expected = Counter()
    for _, length, units, _ in rows_of(record):
        expected[round(length, 3)] += 2 * len(units)
    assert widths == expected


@pytest.mark.parametrize("counts", [
    {"m5": 3, "m7": 1, "m6": 3},
    {"m5a": 3, "m6a": 3, "m5b": 3, "m6b": 3, "m9": 1},
    {"m1a": 4, "m2a": 4, "m1b": 4, "m2b": 4},
    {"m3": 3, "m4": 3, "m7": 3},
    {"a": 2, "b": 6},
    {"b": 6, "a": 2},
])
def test_common_centroid_exact(counts):
    order = mos.common_centroid(counts)
    assert Counter(order) == Counter(counts)
    assert all(offset == 0 for offset in mos.centroid_offsets(order).values())


def test_odd_counts_of_even_total_take_a_filler():
    order = mos.common_centroid({"m3": 3, "m4": 3})
    assert len(order) == 7 and order[3] is None
    assert all(offset == 0 for offset in mos.centroid_offsets(order).values())


def test_two_single_units_sit_one_unit_off_centre():
    order = mos.common_centroid({"a": 1, "b": 1})
    assert mos.centroid_offsets(order) == {"a": -1.0, "b": 1.0}


@pytest.mark.parametrize("counts", [{}, {"a": 0, "b": 2}, {"a": 2.0}, {"a": True}])
def test_common_centroid_refuses_bad_counts(counts):
    with pytest.raises(DesignError):
        mos.common_centroid(counts)


def test_ota_tails_and_mirror_centred(record):
    for _, _, units, _ in rows_of(record):
        order = [unit.device for unit in units[1:-1]]
        for offset in mos.centroid_offsets([name if name != "dummy" else None
                                            for name in order]).values():
            assert offset == 0


@pytest.mark.parametrize("counts, rows, expected", [
    ({"a": 6, "m": 2}, 3, [{"a": 2, "m": 1}, {"a": 2}, {"a": 2, "m": 1}]),
    ({"a": 7}, 3, [{"a": 2}, {"a": 3}, {"a": 2}]),
    ({"a": 5}, 2, [{"a": 3}, {"a": 2}]),
])
def test_split_rows_keeps_the_middle(counts, rows, expected):
    assert mos.split_rows(counts, rows) == expected


@pytest.mark.parametrize("counts, rows", [({"a": 1}, 2), ({"a": 2}, 0), ({"a": 2}, 1.0)])
def test_split_rows_refused(counts, rows):
    with pytest.raises(DesignError):
        mos.split_rows(counts, rows)


# ---------------------------------------------------------------------------
# folded groups with odd unit counts
# ---------------------------------------------------------------------------
def test_fold_of_odd_counts_keeps_every_centroid():
    # five units a tail and one reference unit: three rows leave a row of singles
    from draftsizer.layout import stack
    counts = {"m5a": 5, "m6a": 5, "m5b": 5, "m6b": 5, "m9": 1}
    nets = {name: ("vss", name, "ibias") for name in counts}
    rows = stack.folded(counts, nets, "vss", 4.0)
    assert stack.off_centre(rows) <= 1.0
    assert all(mos.row_width(units, 4.0) <= stack.ROW_AIM for units in rows)


@pytest.mark.parametrize("flip", [0, 1])
def test_row_of_singles_puts_the_least_device_in_the_middle(flip):
    from draftsizer.layout import stack
    order = stack.singles({"a": 1, "b": 1, "ref": 1}, {"a": 5, "b": 5, "ref": 1}, flip)
    assert order[1] == "ref"
    assert order == (["b", "ref", "a"] if flip else ["a", "ref", "b"])

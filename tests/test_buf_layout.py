# ---------------------------------------------------------------------------
# test_buf_layout.py: mso3_buf rows, centroids, refusals and repeat builds
# ---------------------------------------------------------------------------
import copy
import json
import re
from collections import Counter

import gdstk
import pytest

from conftest import ROOT, run_tool
from draftsizer import DesignError
from draftsizer.layout import buf, mos, stack
from draftsizer.layout.shapes import write

SIZED = ROOT / "build" / "mso3" / "design.json"
PAIR = ("m1a", "m1b", "m2a", "m2b")
TAILS = ("m5a", "m5b", "m6a", "m6b")


@pytest.fixture(scope="module")
def sized():
    return json.loads(SIZED.read_text())


@pytest.fixture(scope="module")
def record(sized):
    return sized["buffer"]


@pytest.fixture(scope="module")
def placed(design, sized):
    """(group, row index in the group, x, device) of every drawn unit but the dummies."""
    _, blocks = buf.draw(design, sized)
    found, seen = [], Counter()
    for (group, *_), block in zip(buf.rows_of(sized["buffer"]), blocks[1:]):
        for x, device in block.units:
            if device != "dummy":
                found.append((group, seen[group], x, device))
        seen[group] += 1
    return found, seen


def centroid_errors(placed, group, record):
    """Each device's centroid less the group's centre: x over one unit's pitch, y in rows."""
    found, rows = placed
    units = [(row, x, device) for name, row, x, device in found if name == group]
    length = record["drawn"]["lengths_um"]["pair" if group == "pair" else
                                           "mirror" if group == "mirror" else "tail"]
    pitch = 3 * mos.SD + 2 * length
    xs = [x for _, x, _ in units]
    middle = (min(xs) + max(xs)) / 2
    errors = {}
    for device in sorted({device for _, _, device in units}):
        mine = [(row, x) for row, x, name in units if name == device]
        errors[device] = ((sum(x for _, x in mine) / len(mine) - middle) / pitch,
                          sum(row for row, _ in mine) / len(mine) - (rows[group] - 1) / 2)
    return errors


@pytest.mark.parametrize("group, names", [("pair", PAIR), ("tail", TAILS + ("m9",)),
                                          ("mirror", ("m3", "m4"))])
def test_matched_devices_share_one_centroid(placed, record, group, names):
    errors = centroid_errors(placed, group, record)
    for name in names:
        dx, dy = errors[name]
        assert abs(dx) <= 1.0 and abs(dy) <= 1.0, errors


def test_pairs_interleave(record):
    pair = [units for group, _, _, units, _ in buf.rows_of(record) if group == "pair"]
    for units in pair:
        names = [unit.device for unit in units[1:-1] if unit.device != "dummy"]
        signal = [name in ("m1a", "m1b") for name in names]
        assert not any(a == b == c for a, b, c in zip(signal, signal[1:], signal[2:])), names
        half = len(names) // 2
        for name in PAIR:
            assert name in names[:half] and name in names[half:], names


def test_rows_fold_within_the_aim(record):
    for group, _, length, units, _ in buf.rows_of(record):
        assert mos.row_width(units, length) <= stack.ROW_AIM, group


def test_row_width_matches_the_drawn_row(record):
    for _, device, length, units, rail in buf.rows_of(record):
        row = mos.draw_row(gdstk.Cell("scratch"), 0.0, 0.0, units, device, length,
                           record["drawn"]["finger_um"], rail)
        assert row.right - row.left == pytest.approx(mos.row_width(units, length), abs=1e-6)


def test_rows_hold_the_schematic_fingers(record):
    drawn = Counter()
    for _, _, _, units, rail in buf.rows_of(record):
        assert units[0].device == units[-1].device == "dummy"
        for unit in units:
            if unit.device == "dummy":
                assert (unit.source, unit.drain, unit.gate) == (rail, rail, rail)
            else:
                drawn[unit.device] += 2
    text = (ROOT / "cells" / "mso3_buf.spice").read_text()
    assert drawn == Counter(re.findall(r"^x(m\d[ab]?)_\d+ ", text, re.M))


def test_strings_match_the_schematic(record):
    text = (ROOT / "cells" / "mso3_buf.spice").read_text()
    units = Counter(re.findall(r"^x(rs1|rs2|rz)_\d+ ", text, re.M))
    drawn = {f"{start}-{end}": count for start, end, count in buf.strings_of(record)[0]}
    assert drawn == {"s1a-s1b": units["rs1"], "s2a-s2b": units["rs2"], "xa-cm": units["rz"]}


def test_two_builds_identical(design, sized, tmp_path):
    paths = [tmp_path / f"{index}.gds" for index in range(2)]
    for path in paths:
        write(buf.build(design, sized), path)
    assert paths[0].read_bytes() == paths[1].read_bytes()


def test_built_cell_has_every_port_label(built):
    cell = gdstk.read_gds(str(built / "mso3_buf.gds")).top_level()[0]
    assert {label.text for label in cell.labels} == set(buf.PORTS)


@pytest.mark.parametrize("key, value, message", [
    ("pair_fingers", 0, "finger count must be a positive whole number, not 0"),
    ("sink_fingers", 7, "7 fingers cannot be drawn as two-finger units"),
    ("degeneration_units", 0, "degeneration_units must be a positive whole number, not 0"),
    ("cc_side_um", 1.99, "Cc side 1.99 um lies outside the kit's cap_mim_m3_1 range of 2 to 30 um"),
    ("cc_side_um", 30.01, "Cc side 30.01 um lies outside"),
    ("cc_side_um", "8", "Cc side '8' um lies outside"),
])
def test_undrawable_size_refused(record, key, value, message):
    bad = copy.deepcopy(record)
    bad["size"][key] = value
    with pytest.raises(DesignError, match=re.escape(message)):
        buf.rows_of(bad)


@pytest.mark.parametrize("side", [2.0, 30.0])
def test_cc_side_at_the_kit_limits_accepted(record, side):
    good = copy.deepcopy(record)
    good["size"]["cc_side_um"] = side
    buf.check_size(good)


def test_layout_step_refuses_a_zero_finger_count(tmp_path):
    sized = json.loads(SIZED.read_text())
    sized["buffer"]["size"]["tail_fingers"] = 0
    path = tmp_path / "design.json"
    path.write_text(json.dumps(sized))
    result = run_tool("layout", "--sized", str(path), "--only", "mso3_buf", "--gds", str(tmp_path))
    assert result.returncode != 0
    assert "finger count must be a positive whole number, not 0" in result.stderr
    assert not (tmp_path / "mso3_buf.gds").exists()


def test_strings_share_one_centroid(record):
    _, order = buf.strings_of(record)
    slots = {owner: [index for index, item in enumerate(order) if item == owner] for owner in (0, 1)}
    assert sum(slots[0]) / len(slots[0]) == sum(slots[1]) / len(slots[1])


def test_string_order_with_a_wrong_count_refused(design):
    from draftsizer.layout import stack
    with pytest.raises(DesignError, match="5 segments placed for 6"):
        stack.string_row(gdstk.Cell("scratch"), design.res.width_um, design.res.length_um,
                         [("a", "b", 6)], 0.0, "scratch", [0] * 5)


def test_string_row_without_a_free_hop_level_refused(design):
    from draftsizer.layout import stack
    strings = [(f"s{index}", f"e{index}", 3) for index in range(4)]
    with pytest.raises(DesignError, match="no free hop level"):
        stack.string_row(gdstk.Cell("scratch"), design.res.width_um, design.res.length_um,
                         strings, 0.0, "scratch", [0, 1, 2, 3] * 3)

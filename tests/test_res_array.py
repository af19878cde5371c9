# ---------------------------------------------------------------------------
# test_res_array.py: resistor array placement, drawing and schematic
# ---------------------------------------------------------------------------
import json
import re

import pytest

from conftest import ROOT
from draftsizer import DesignError
from draftsizer.arrays import Segment, check_res_plan, counts_of, res_plan
from gdsnets import Nets, boxes

SIZED = ROOT / "build" / "mso3" / "design.json"
COUNTS = {kind: json.loads(SIZED.read_text())["res"][f"{kind}_units"]
          for kind in ("r2", "r1a", "r1b")}


def drawn_heads(path):
    """For each segment left to right, the net roots at its upper and lower heads."""
    nets = Nets(path, ["met1", "met2"])
    bodies = sorted(boxes(nets.cell, "polyres"))
    heads = []
    for x0, y0, x1, y1 in bodies:
        top = nets.net_at("met1", (x0, y1 + 0.5, x1, y1 + 0.6))
        bottom = nets.net_at("met1", (x0, y0 - 0.6, x1, y0 - 0.5))
        heads.append((top, bottom))
    return nets, heads


def schematic():
    text = (ROOT / "cells" / "mso3_res.spice").read_text()
    return re.findall(r"^x(r2|r1a|r1b)_(\d)_(\d+) (\S+) (\S+) vss "
                      r"sky130_fd_pr__res_xhigh_po_1p41 l=(\S+)\s+\$ slot (\d+)$", text, re.M)


def test_counts_match_schematic(design):
    found = schematic()
    assert len(found) == 3 * sum(COUNTS.values())
    for kind, count in COUNTS.items():
        for stage in "123":
            assert sum(1 for f in found if f[:2] == (kind, stage)) == count
    assert all(float(f[5]) == design.res.length_um for f in found)


def test_interdigitation_matches_schematic(built):
    nets, heads = drawn_heads(built / "mso3_res.gds")
    found = schematic()
    dummies = 2
    assert len(heads) == len(found) + 2 * dummies

    # the nets at the heads of each slot group the slots alike in both views
    drawn, wanted = {}, {}
    for kind, stage, unit, top, bottom, _, slot in found:
        top_root, bottom_root = heads[int(slot)]
        assert top_root is not None and bottom_root is not None
        drawn.setdefault(top_root, set()).add((int(slot), "top"))
        drawn.setdefault(bottom_root, set()).add((int(slot), "bottom"))
        wanted.setdefault(top, set()).add((int(slot), "top"))
        wanted.setdefault(bottom, set()).add((int(slot), "bottom"))
    assert sorted(map(sorted, drawn.values())) == sorted(map(sorted, wanted.values()))

    # ports carry their own labels, and the dummies sit on vss
    for root, pins in drawn.items():
        name = nets.name(root)
        if name:
            assert pins == wanted[name]
    for slot in list(range(dummies)) + list(range(len(heads) - dummies, len(heads))):
        assert {nets.name(root) for root in heads[slot]} == {"vss"}


def test_strings_interleave():
    plan = res_plan(3, COUNTS, 2)
    kinds = [s.resistor for s in plan if s.stage]
    longest = max(len(list(run)) for run in _runs(kinds))
    assert longest <= 3 * 2


def _runs(items):
    run = [items[0]]
    for item in items[1:]:
        if item == run[-1]:
            run.append(item)
        else:
            yield run
            run = [item]
    yield run


def test_off_centre_string_fails():
    plan = list(res_plan(3, COUNTS, 2))
    first = next(i for i, s in enumerate(plan) if s.resistor == "r2" and s.stage == 1)
    last = max(i for i, s in enumerate(plan) if s.resistor == "r1b" and s.stage == 3)
    plan[first], plan[last] = plan[last], plan[first]
    with pytest.raises(DesignError, match="centroid"):
        check_res_plan(tuple(plan), 3, COUNTS)


def test_missing_end_dummy_fails():
    plan = res_plan(3, COUNTS, 1)
    with pytest.raises(DesignError, match="dummy"):
        check_res_plan(plan[1:], 3, COUNTS)


@pytest.mark.parametrize("record", [{}, {"res": {"r2_units": 8, "r1a_units": 6}}, {"res": "8 6 6"}])
def test_sized_record_without_counts_refused(record):
    with pytest.raises(DesignError, match="no 'res' entry"):
        counts_of(record)

# ---------------------------------------------------------------------------
# test_cap_array.py: MiM array placement, drawing and schematic
# ---------------------------------------------------------------------------
import itertools
import re

import pytest

from conftest import ROOT
from draftsizer import DesignError
from draftsizer.arrays import CapPlan, cap_plan, centroid_error, check_cap_plan
from gdsnets import Nets, boxes, overlap


def read_units(path):
    """Each drawn capm box with the port that its top plate reaches, or None."""
    nets = Nets(path, ["met4", "met5"])
    units = []
    for box in boxes(nets.cell, "capm"):
        root = nets.net_at("met4", box)
        units.append((box, nets.name(root) if root is not None else None))
    return units


def grid_of(units):
    xs = sorted({box[0] for box, _ in units})
    ys = sorted({box[1] for box, _ in units})
    grid = {}
    for box, name in units:
        grid[(ys.index(box[1]), xs.index(box[0]))] = name
    return grid, len(ys), len(xs)


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
def test_default_centroids_at_centre(design, sized):
    plan = cap_plan(design.phases, sized["cap"]["units"])
    check_cap_plan(plan, design.phases)
    for stage in (1, 2, 3):
        assert centroid_error(plan, stage) <= 0.5


def test_off_centre_array_fails():
    units = 24
    active = [[0] * 9 for _ in range(8)]
    for index in range(72):
        r, c = divmod(index, 9)
        active[r][c] = index // units + 1
    grid = [[0] * 11] + [[0] + line + [0] for line in active] + [[0] * 11]
    plan = CapPlan(rows=10, columns=11, grid=tuple(map(tuple, grid)), units=units)
    with pytest.raises(DesignError, match="centroid"):
        check_cap_plan(plan, 3)


def swapped(plan, a, b):
    grid = [list(line) for line in plan.grid]
    (ra, ca), (rb, cb) = a, b
    grid[ra][ca], grid[rb][cb] = grid[rb][cb], grid[ra][ca]
    return CapPlan(plan.rows, plan.columns, tuple(map(tuple, grid)), plan.units)


def test_centroid_limit_both_sides():
    plan = cap_plan(3, 24)
    ones = plan.positions(1)
    twos = plan.positions(2)
    near = {}
    for a, b in itertools.product(ones, twos):
        for first, second in itertools.product(plan.positions(1), plan.positions(3)):
            trial = swapped(swapped(plan, a, b), first, second)
            error = max(centroid_error(trial, s) for s in (1, 2, 3))
            if 0.5 < error <= 0.56 and "over" not in near:
                near["over"] = trial
            if 0.44 <= error <= 0.5 and "under" not in near:
                near["under"] = trial
        if len(near) == 2:
            break
    assert set(near) == {"over", "under"}
    check_cap_plan(near["under"], 3)
    with pytest.raises(DesignError, match="centroid"):
        check_cap_plan(near["over"], 3)


def test_unequal_counts_fail_in_both_orders():
    plan = cap_plan(3, 24)
    a, b = plan.positions(1)[0], plan.positions(2)[0]
    grid = [list(line) for line in plan.grid]
    grid[a[0]][a[1]] = 2
    more_two = CapPlan(plan.rows, plan.columns, tuple(map(tuple, grid)), plan.units)
    with pytest.raises(DesignError, match="C1 has 23 units"):
        check_cap_plan(more_two, 3)
    grid = [list(line) for line in plan.grid]
    grid[b[0]][b[1]] = 1
    more_one = CapPlan(plan.rows, plan.columns, tuple(map(tuple, grid)), plan.units)
    with pytest.raises(DesignError, match="C1 has 25 units"):
        check_cap_plan(more_one, 3)


def test_broken_ring_fails():
    plan = cap_plan(3, 24)
    grid = [list(line) for line in plan.grid]
    r, c = plan.positions(1)[0]
    grid[0][5], grid[r][c] = 1, 0
    with pytest.raises(DesignError, match="dummy ring"):
        check_cap_plan(CapPlan(plan.rows, plan.columns, tuple(map(tuple, grid)), plan.units), 3)


# ---------------------------------------------------------------------------
# Drawn array
# ---------------------------------------------------------------------------
def test_drawn_centroids_within_half_pitch(built):
    grid, rows, columns = grid_of(read_units(built / "mso3_cap.gds"))
    for port in ("z1", "z2", "z3"):
        cells = [key for key, name in grid.items() if name == port]
        row = sum(r for r, _ in cells) / len(cells) - (rows - 1) / 2
        column = sum(c for _, c in cells) / len(cells) - (columns - 1) / 2
        assert (row ** 2 + column ** 2) ** 0.5 <= 0.5, port


def test_dummy_ring_complete(built):
    grid, rows, columns = grid_of(read_units(built / "mso3_cap.gds"))
    assert len(grid) == rows * columns
    ring = [key for key in grid if key[0] in (0, rows - 1) or key[1] in (0, columns - 1)]
    assert len(ring) == 2 * (rows + columns) - 4
    assert all(grid[key] is None for key in ring)
    inner = [key for key in grid if key not in ring]
    assert all(grid[key] in ("z1", "z2", "z3") for key in inner)


def test_schematic_matches_drawing(built, design, sized):
    grid, _, _ = grid_of(read_units(built / "mso3_cap.gds"))
    text = (ROOT / "cells" / "mso3_cap.spice").read_text()
    found = re.findall(r"^xc(\d)_r(\d+)c(\d+) (z\d) vss sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$",
                       text, re.M)
    assert len(found) == 3 * sized["cap"]["units"]
    for stage, r, c, port, w, l in found:
        assert port == f"z{stage}"
        assert float(w) == float(l) == design.cap.unit_um
        assert grid[(int(r), int(c))] == port
    for stage in (1, 2, 3):
        assert sum(1 for f in found if f[0] == str(stage)) == sized["cap"]["units"]

# ---------------------------------------------------------------------------
# test_operating.py: vcm range, start-up swing and the least headroom
# ---------------------------------------------------------------------------
import json
import re

import pytest

from conftest import CASES, ROOT, run_tool
from draftsizer import DesignError, pending, sizing
from draftsizer.design import load_targets

WIRING = ROOT / "designs" / "mso3_wiring.toml"


@pytest.mark.parametrize("case, message", [
    ("vcm_low_below_range", "'vcm_low' 0.29 lies outside 0.3 to 0.7"),
    ("vcm_high_above_range", "'vcm_high' 0.71 lies outside 0.3 to 0.7"),
    ("vcm_range_reversed", "'vcm_low' 0.6 lies above 'vcm_high' 0.5"),
    ("startup_below_amplitude", "'startup_mvpp' 240 lies outside 250 to 500 mVpp"),
    ("startup_past_twice", "'startup_mvpp' 501 lies outside 250 to 500 mVpp"),
])
def test_operating_point_out_of_range_refused(case, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        load_targets(CASES / f"{case}.toml", WIRING)


def test_vcm_range_at_its_edges():
    targets = load_targets(CASES / "vcm_range_at_edges.toml", WIRING)
    grid = sorted(sizing.vcm_grid(targets))
    assert grid[0] == 0.3 and grid[-1] == 0.7 and len(grid) == 41


def test_default_grid():
    targets = load_targets(ROOT / "designs" / "mso3.toml", WIRING)
    grid = sizing.vcm_grid(targets)
    assert sorted(grid) == [round(0.50 + 0.01 * index, 2) for index in range(13)]
    # the wiring file's vcm first, then the rest from the lowest up
    recorded = targets.wiring.choices["vcm_fraction"]
    assert grid[0] == recorded
    assert grid[1:] == sorted(grid[1:])


def test_grid_without_a_recorded_vcm():
    from dataclasses import replace
    targets = load_targets(ROOT / "designs" / "mso3.toml", WIRING)
    bare = replace(targets, wiring=replace(targets.wiring, choices={}))
    assert sizing.vcm_grid(bare) == [round(0.50 + 0.01 * index, 2) for index in range(13)]


class Figures:
    def __init__(self, corner, startup):
        self.corner, self.headroom = corner, {"startup": startup}


@pytest.mark.parametrize("reverse", [False, True])
def test_least_headroom_in_both_orders(reverse):
    ota = [Figures("ss_cold", {"tail": 0.064, "pair": 0.35}), Figures("tt", {"tail": 0.2})]
    buffer = [Figures("ss_cold", {"tail": 0.0501, "sink": 0.5}), Figures("tt", {"tail": 0.18})]
    cells = {"buffer": buffer, "ota": ota} if reverse else {"ota": ota, "buffer": buffer}
    if reverse:
        ota.reverse()
        buffer.reverse()
    assert sizing.least_headroom(cells, "ss_cold", "startup") == (0.0501, "buffer", "tail")
    assert sizing.least_headroom(cells, "tt", "startup") == (0.18, "buffer", "tail")


def test_least_headroom_of_a_missing_corner_refused():
    with pytest.raises(DesignError, match="no figures at ff_cold"):
        sizing.least_headroom({"ota": [Figures("tt", {"tail": 0.2})]}, "ff_cold", "startup")


def shortfall_run(case, tmp_path, fraction, row):
    """The size step on a case whose vcm is held where no size reaches the aim.

    Where the run finds no size at all and the pending list names the row,
    the miss is listed and the test stops there; a listed row whose case
    passes must leave the list.
    """
    result = run_tool("size", "--design", str(CASES / f"{case}.toml"),
                      "--out", str(tmp_path / "design.json"), "--runs", str(tmp_path / "runs"))
    listed = row in pending.keys()
    if result.returncode != 0 and listed:
        pytest.xfail(f"listed miss {row}: {result.stderr.strip()[-200:]}")
    assert result.returncode == 0, result.stderr
    assert not listed, f"{row} is met, so it must leave signoff/pending"
    assert re.search(rf"^headroom: no vcm from {fraction:.2f} to {fraction:.2f} of vdd reaches 50 mV; "
                     rf"kept vcm = {fraction:.2f}, short by \d+ mV$", result.stdout, re.M)
    record = json.loads((tmp_path / "design.json").read_text())
    assert record["target"]["vcm_fraction"] == fraction
    assert 0 <= record["target"]["least_headroom_mv"] < 50


def test_shortfall_kept_where_no_vcm_reaches_the_aim(tmp_path):
    # at vdd/2 the tails keep less than 50 mV at ss_cold at the start-up swing
    shortfall_run("vcm_fixed_low", tmp_path, 0.5, "miss:vcm_shortfall_at_half")


def test_shortfall_kept_just_under_the_aim(tmp_path):
    # at 0.52 of vdd a 330 mVpp start-up swing leaves the OTA's tails 49.6 mV at ss_cold
    shortfall_run("vcm_fixed_short", tmp_path, 0.52, "miss:vcm_shortfall_floor_ota")

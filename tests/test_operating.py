# ---------------------------------------------------------------------------
# test_operating.py: vcm range, start-up swing and the least headroom
# ---------------------------------------------------------------------------
import json
import re

import pytest

from conftest import CASES, ROOT, run_tool
from draftsizer import DesignError, sizing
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
    grid = sizing.vcm_grid(targets)
    assert grid[0] == 0.3 and grid[-1] == 0.7 and len(grid) == 41


def test_default_grid():
    targets = load_targets(ROOT / "designs" / "mso3.toml", WIRING)
    assert sizing.vcm_grid(targets) == [round(0.50 + 0.01 * index, 2) for index in range(13)]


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


def test_shortfall_kept_where_no_vcm_reaches_the_aim(tmp_path):
    # at vdd/2 the buffer's tail keeps only a few mV at ss_cold at the start-up swing
    result = run_tool("size", "--design", str(CASES / "vcm_fixed_low.toml"),
                      "--out", str(tmp_path / "design.json"), "--runs", str(tmp_path / "runs"))
    assert result.returncode == 0, result.stderr
    assert re.search(r"^headroom: no vcm from 0.50 to 0.50 of vdd reaches 50 mV; kept vcm = 0.50, "
                     r"short by \d+ mV$", result.stdout, re.M)
    record = json.loads((tmp_path / "design.json").read_text())
    assert record["target"]["vcm_fraction"] == 0.5
    assert 0 <= record["target"]["least_headroom_mv"] < 50

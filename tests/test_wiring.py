# ---------------------------------------------------------------------------
# test_wiring.py: stage-node wiring read from extracted netlists
# ---------------------------------------------------------------------------
import json
import re
import shutil
import tomllib

import pytest

from conftest import CASES, ROOT, run_tool
from draftsizer import DesignError, wiring

NETLISTS = CASES / "wiring"
SIZED = ROOT / "build" / "mso3" / "design.json"

# by hand from tests/cases/wiring, in fF: z is the array's ground part, 1.5 times
# its two couplings, the OTA's out and inn without their own coupling, and the
# buffer's z; w takes the next stage's OTA input
BY_HAND = [
    {"z": 400 + 1.5 * (220 + 240) + 28 + 30, "v": 31 + 40, "w": 5.5 + 85 + 15, "m": 20},
    {"z": 390 + 1.5 * (220 + 200) + 28 + 30, "v": 31 + 40, "w": 5 + 85 + 15, "m": 25},
    {"z": 410 + 1.5 * (240 + 200) + 28 + 30, "v": 32 + 40, "w": 6 + 85 + 15, "m": 30},
]
INNER = {"ota": {"d1": 31, "s1": 31, "s2": 21},
         "buffer": {"xa": 80, "xb": 66, "cm": 22, "s1a": 100, "s1b": 90, "s2a": 100, "s2b": 86}}


def test_stage_nodes_by_hand():
    stages, inner = wiring.stage_nodes(NETLISTS, 3)
    for parts, expected in zip(stages, BY_HAND):
        for node, value in expected.items():
            total = sum(item[2] for item in parts[node]) / 1e-15
            assert total == pytest.approx(value, abs=1e-6), node
    for cell, nets in INNER.items():
        for net, value in nets.items():
            assert inner[cell][net] / 1e-15 == pytest.approx(value, abs=1e-6)


def test_file_by_hand(tmp_path):
    record = json.loads(SIZED.read_text())
    out = tmp_path / "mso3_wiring.toml"
    result = run_tool("wiring", "--netlists", str(NETLISTS), "--out", str(out))
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "Written by python -m draftsizer wiring" in text.splitlines()[3]
    data = tomllib.loads(text)
    # beside C: the stages' z without the OTA's own wiring, averaged
    assert data["z_pf"] == pytest.approx((1120 + 1050 + 1100) / 3 / 1000, abs=1e-5)
    assert data["ota_out_pf"] == pytest.approx(0.028, abs=1e-5)
    assert data["stage3"]["z_pf"] == pytest.approx(BY_HAND[2]["z"] / 1000, abs=1e-5)
    assert data["buffer_inner"]["xa_pf"] == pytest.approx(0.080, abs=1e-5)
    assert data["choices"]["cap_units"] == 24
    assert data["choices"]["r1a_units"] == record["res"]["r1a_units"]
    assert data["choices"]["ota_pair_fingers"] == record["ota"]["size"]["pair_fingers"]


def test_coupling_loads_a_node_as_three_times_equal_pairs(tmp_path):
    netlist = wiring.read(NETLISTS / "mso3_cap.spice", "mso3_cap")
    # z1 couples by 220 and 240 fF, so equal pairs of their mean give 3 x 230 fF
    assert wiring.coupled(netlist, "z1", ("z2", "z3"), "mso3_cap") / 1e-15 == \
        pytest.approx(3 * 230)


def broken(tmp_path, cell, old, new):
    """A copy of the case netlists with lines of one cell replaced; | parts several."""
    folder = tmp_path / "netlists"
    shutil.copytree(NETLISTS, folder)
    path = folder / f"{cell}.spice"
    text = path.read_text()
    for before, after in zip(old.split("|"), new.split("|")):
        assert before in text
        text = text.replace(before, after)
    path.write_text(text)
    return folder


@pytest.mark.parametrize("cell, old, new, message", [
    ("mso3_buf", "Cw5 xa vdd 7.5e-14", "Cw5 xa vdd 7.5e-14x", r"mso3_buf.spice:9: not a capacitor"),
    ("mso3_buf", "Cw5 xa vdd 7.5e-14", "Cw5 xa vdd", r"mso3_buf.spice:9: not a capacitor"),
    ("mso3_ota", "Cw9 s2 vss 8.0e-15", "Cw9 s2 vss -8.0e-15", r"mso3_ota.spice:13: capacitance"),
    ("mso3_ota", "Cw9 s2 vss 8.0e-15", "Cw9 s2 vss 8.0e-15\n+ extra", r"mso3_ota.spice:14: a continued"),
    ("mso3_ota", "Cw9 s2 vss 8.0e-15", "L9 s2 vss 1u", r"mso3_ota.spice:13: an element"),
    ("mso3_cap", ".ends mso3_cap", "", r"mso3_cap.spice: no complete .subckt mso3_cap"),
    ("mso3_cap", ".subckt mso3_cap", ".subckt mso3_other", r"mso3_cap.spice:2: expected one"),
    ("mso3_res", "v3 m1 m2|Cw7 m1 vss", "v3 m2|Cw7 mx vss", r"net m1 of mso3_res not found"),
    ("mso3_buf", "Cw6 xb vss 6.6e-14", "Cw6 xc vss 6.6e-14", r"net xb of mso3_buf not found"),
])
def test_broken_netlist_refused_and_nothing_written(tmp_path, cell, old, new, message):
    folder = broken(tmp_path, cell, old, new)
    out = tmp_path / "mso3_wiring.toml"
    result = run_tool("wiring", "--netlists", str(folder), "--out", str(out))
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert re.search(message, result.stderr), result.stderr
    assert not out.exists()


def test_missing_cell_refused(tmp_path):
    folder = tmp_path / "netlists"
    shutil.copytree(NETLISTS, folder)
    (folder / "mso3_res.spice").unlink()
    with pytest.raises(DesignError, match="no extracted netlist of mso3_res"):
        wiring.stage_nodes(folder, 3)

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
    record["cap"] = {"units": 24}
    sized = tmp_path / "design.json"
    sized.write_text(json.dumps(record))
    out = tmp_path / "mso3_wiring.toml"
    result = run_tool("wiring", "--netlists", str(NETLISTS), "--sized", str(sized),
                      "--out", str(out))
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


# ---------------------------------------------------------------------------
# Comparison of wiring files
# ---------------------------------------------------------------------------
WRITTEN = NETLISTS / "mso3_wiring.toml"
INNER_OTA = "[ota_inner]\nd1_pf = 0.03100\ns1_pf = 0.03100\ns2_pf = 0.02100\n"


def changed(tmp_path, old, new, name="fresh.toml"):
    """A copy of the case wiring file with text replaced; | parts several."""
    text = WRITTEN.read_text()
    for before, after in zip(old.split("|"), new.split("|")):
        assert text.count(before) == 1
        text = text.replace(before, after)
    path = tmp_path / name
    path.write_text(text)
    return path


def test_identical_files_pass():
    result = wiring.comparison(WRITTEN, WRITTEN)
    assert result.differences == ()
    # 27 capacitances (5 at the top, 4 a stage, 3 of the OTA, 7 of the buffer) and 18 choices
    assert result.count == 45
    assert result.largest_ff == 0


# z_pf of 1.09 pF is allowed 10.9 fF by its 1 %, ota_out_pf of 28 fF the 0.5 fF floor
@pytest.mark.parametrize("old, new, passes", [
    ("z_pf       = 1.09000", "z_pf       = 1.10089", True),
    ("z_pf       = 1.09000", "z_pf       = 1.10091", False),
    ("z_pf       = 1.09000", "z_pf       = 1.07911", True),
    ("z_pf       = 1.09000", "z_pf       = 1.07909", False),
    ("ota_out_pf = 0.02800", "ota_out_pf = 0.02849", True),
    ("ota_out_pf = 0.02800", "ota_out_pf = 0.02851", False),
    ("ota_out_pf = 0.02800", "ota_out_pf = 0.02751", True),
    ("ota_out_pf = 0.02800", "ota_out_pf = 0.02749", False),
    ("s2_pf = 0.02100", "s2_pf = 0.02151", False),
    ("z_pf = 1.14800", "z_pf = 1.13651", False),
])
def test_capacitance_tolerance(tmp_path, old, new, passes):
    fresh = changed(tmp_path, old, new)
    differences = wiring.compare(WRITTEN, fresh, 1.0, 0.5)
    assert (differences == []) == passes, differences
    if not passes:
        assert len(differences) == 1
        assert re.search(rf"^(\w+\.)?{old.split()[0]}: .*{WRITTEN}.*{fresh}", differences[0])


@pytest.mark.parametrize("stage1, stage2, key", [("1.15100", "1.08300", "stage2.z_pf"),
                                                 ("1.15300", "1.08100", "stage1.z_pf")])
def test_largest_difference_in_either_order(tmp_path, stage1, stage2, key):
    fresh = changed(tmp_path, "z_pf = 1.14800|z_pf = 1.07800", f"z_pf = {stage1}|z_pf = {stage2}")
    result = wiring.comparison(WRITTEN, fresh)
    assert result.differences == ()
    assert result.largest_key == key
    assert result.largest_ff == pytest.approx(5.0)


@pytest.mark.parametrize("old, new", [
    ("r1a_units                = 6", "r1a_units                = 5"),
    ("r1a_units                = 6", "r1a_units                = 7"),
    ("cap_unit_um              = 12.0", "cap_unit_um              = 12.000001"),
    ("cap_units                = 24", "cap_units                = 24.0"),
])
@pytest.mark.parametrize("choices_only", [False, True])
def test_choice_differing_fails(tmp_path, old, new, choices_only):
    fresh = changed(tmp_path, old, new)
    differences = wiring.compare(WRITTEN, fresh, choices_only=choices_only)
    assert len(differences) == 1
    assert differences[0].startswith(f"choices.{old.split()[0]}: ")


@pytest.mark.parametrize("old, message", [
    ("d1_pf = 0.03100\n", r"^ota_inner\.d1_pf: 0\.031 in "),
    ("r2_units                 = 8\n", r"^choices\.r2_units: 8 in "),
    ("v_pf       = 0.07133\n", r"^v_pf: 0\.07133 in "),
    (INNER_OTA, r"^\[ota_inner\]: table in "),
])
def test_missing_key_on_either_side(tmp_path, old, message):
    fresh = changed(tmp_path, old, "")
    for committed, written in ((WRITTEN, fresh), (fresh, WRITTEN)):
        differences = wiring.compare(committed, written)
        assert len(differences) == 1, differences
        assert re.search(f"{message}{WRITTEN}, missing from {fresh}$", differences[0])


def test_choices_table_needed_in_both_files(tmp_path):
    estimate = tmp_path / "estimate.toml"
    estimate.write_text("z_pf = 0.66\nota_out_pf = 0.057\n")
    for committed, written in ((estimate, WRITTEN), (WRITTEN, estimate)):
        differences = wiring.compare(committed, written, choices_only=True)
        assert differences == [f"[choices]: no such table in {estimate}"]
    assert wiring.compare(estimate, estimate, choices_only=True) == \
        [f"[choices]: no such table in {estimate}"] * 2


def test_choices_only_ignores_capacitance(tmp_path):
    fresh = changed(tmp_path, "z_pf       = 1.09000|" + INNER_OTA, "z_pf       = 2.0|")
    assert len(wiring.compare(WRITTEN, fresh)) == 2
    result = wiring.comparison(WRITTEN, fresh, choices_only=True)
    assert result.differences == ()
    assert result.count == 18


@pytest.mark.parametrize("old, new, message", [
    ("xa_pf = 0.08000", 'xa_pf = "0.08"', r"buffer_inner\.xa_pf = '0\.08' is not a capacitance"),
    ("xa_pf = 0.08000", "xa_pf = true", r"buffer_inner\.xa_pf = True is not"),
    ("xa_pf = 0.08000", "xa_pf = nan", r"buffer_inner\.xa_pf = nan is not"),
    ("xa_pf = 0.08000", "xa_pf = -0.08", r"buffer_inner\.xa_pf = -0\.08 is not"),
    ("z_pf       = 1.09000", "z_pf       = [1.09]", r"z_pf = \[1\.09\] is not"),
    ("xa_pf = 0.08000", "xa_pf = = 0.08", r"Invalid value"),
])
def test_garbled_file_fails_on_either_side(tmp_path, old, new, message):
    fresh = changed(tmp_path, old, new)
    for committed, written in ((WRITTEN, fresh), (fresh, WRITTEN)):
        with pytest.raises(DesignError, match=rf"^{fresh}: {message}"):
            wiring.compare(committed, written)


@pytest.mark.parametrize("tolerance_pct, floor_ff", [(-0.1, 0.5), (1.0, -0.1), (float("nan"), 0.5)])
def test_tolerance_refused(tolerance_pct, floor_ff):
    with pytest.raises(DesignError, match="must be a number of 0 or more"):
        wiring.compare(WRITTEN, WRITTEN, tolerance_pct, floor_ff)


def test_compare_command_passes(tmp_path):
    fresh = changed(tmp_path, "z_pf = 1.14800", "z_pf = 1.15400")
    result = run_tool("wiring", "--out", str(fresh), "--compare", str(WRITTEN))
    assert result.returncode == 0, result.stderr
    assert result.stdout == (f"wiring: 45 values of {fresh} compared with {WRITTEN}, "
                             f"the largest difference 6.00 fF at stage1.z_pf\n")


def test_compare_command_fails_naming_each_difference(tmp_path):
    fresh = changed(tmp_path, "z_pf       = 1.09000|r2_units                 = 8",
                    "z_pf       = 1.10500|r2_units                 = 9")
    result = run_tool("wiring", "--out", str(fresh), "--compare", str(WRITTEN))
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 2
    assert re.search(rf"z_pf: 1\.09 pF in {WRITTEN}, 1\.105 pF in {fresh}, 15\.00 fF", lines[0])
    assert f"choices.r2_units: 8 in {WRITTEN}, 9 in {fresh}" in lines[1]
    wider = run_tool("wiring", "--out", str(fresh), "--compare", str(WRITTEN),
                     "--tolerance-pct", "1.5", "--floor-ff", "0", "--choices-only")
    assert wider.returncode == 1
    fresh.write_text(fresh.read_text().replace("= 9", "= 8"))
    wider = run_tool("wiring", "--out", str(fresh), "--compare", str(WRITTEN),
                     "--tolerance-pct", "1.5", "--floor-ff", "0")
    assert wider.returncode == 0, wider.stderr


@pytest.mark.parametrize("committed, fresh, message", [
    (WRITTEN, NETLISTS / "garbled.toml", r"garbled\.toml: Invalid value"),
    (NETLISTS / "garbled.toml", WRITTEN, r"garbled\.toml: Invalid value"),
    (NETLISTS / "absent.toml", WRITTEN, r"absent\.toml: no such wiring file"),
])
def test_compare_command_refuses_unreadable_file(committed, fresh, message):
    result = run_tool("wiring", "--out", str(fresh), "--compare", str(committed))
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert re.search(message, result.stderr), result.stderr


def test_compare_options_need_compare(tmp_path):
    result = run_tool("wiring", "--out", str(tmp_path / "out.toml"), "--choices-only")
    assert result.returncode == 1
    assert "need --compare" in result.stderr
    assert not (tmp_path / "out.toml").exists()

# ---------------------------------------------------------------------------
# test_inputs.py: refused designs and repeatable builds
# ---------------------------------------------------------------------------
import filecmp

import pytest

from conftest import CASES, run_tool

REFUSED = {
    "cap_units_zero":       "'units_low' must be at least 1, not 0",
    "cap_units_negative":   "'units_low' must be at least 1, not -2",
    "cap_units_odd":        "no count from 23 to 23 lets 3 stages be placed point-symmetric",
    "cap_units_given":      "'units' is chosen by the size step",
    "cap_units_reversed":   "'units_high' 22 lies below 'units_low' 24",
    "res_units_zero":       "'r2_units' must be at least 1, not 0",
    "res_units_negative":   "'r2_units' must be at least 1, not -2",
    "cap_unit_below_kit":   "unit_um 0.995 is below the sky130A MiM minimum of 1.0 um",
    "res_length_below_kit": "length_um 0.495 is below the sky130A res_xhigh_po minimum of 0.5 um",
    "res_width_not_in_kit": "no res_xhigh_po of width 1.0 um",
    "res_units_over_stage": "22 units a stage, at most 20",
    "res_split_given":      "'r1a_units' is chosen by the size step",
    "res_r1_odd":           "'r1_units' must be even",
    "res_r1_short":         "'r1_units' must be at least 4, not 2",
    "nokit":                "unknown kit 'nokit'",
    "garbled":              "garbled.toml: Invalid value (at line 3",
    "cap_units_text":       "'units_low' must be a number, not '24'",
    "res_section_missing":  "section [res] is missing",
    "phases_even":          "'phases' must be odd, not 4",
    "string_width_not_in_kit": "no res_xhigh_po of width 2.0 um",
    "string_length_below_kit": "string_length_um 0.495 is below the sky130A res_xhigh_po minimum",
    "string_length_missing":   "[buffer]: 'string_length_um' is missing",
}


@pytest.mark.parametrize("step", ["netlist", "layout"])
@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused_design_leaves_nothing(case, step, tmp_path):
    out = tmp_path / "out"
    option = "--cells" if step == "netlist" else "--gds"
    result = run_tool(step, "--design", str(CASES / f"{case}.toml"), option, str(out))
    assert result.returncode == 1
    assert REFUSED[case] in result.stderr
    assert result.stderr.startswith("draftsizer: error:")
    assert not out.exists() or not any(out.iterdir())


def test_kit_option_nokit_fails(tmp_path):
    result = run_tool("layout", "--kit", "nokit", "--gds", str(tmp_path / "out"))
    assert result.returncode == 1
    assert "unknown kit 'nokit' (known: sky130A)" in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_design_fails(tmp_path):
    result = run_tool("netlist", "--design", str(tmp_path / "none.toml"), "--cells", str(tmp_path))
    assert result.returncode == 1
    assert "no such design file" in result.stderr


def test_segment_at_kit_minimum_builds(tmp_path):
    # the split of R1 comes from a sized record of the same design
    result = run_tool("layout", "--design", "tests/cases/res_length_at_kit.toml",
                      "--sized", "tests/cases/res_length_at_kit.json", "--gds", str(tmp_path),
                      "--only", "mso3_res")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "mso3_res.gds").stat().st_size > 0


def test_two_builds_are_identical(built, tmp_path):
    for step in (("netlist", "--cells", str(tmp_path)), ("layout", "--gds", str(tmp_path))):
        assert run_tool(*step).returncode == 0
    names = sorted(path.name for path in built.iterdir())
    assert names == sorted(path.name for path in tmp_path.iterdir())
    expected = {f"{cell}.{kind}" for cell in ("mso3_cap", "mso3_res", "mso3_ota")
                for kind in ("gds", "spice")} | {"mso3_buf.spice"}
    assert expected <= set(names)
    match, mismatch, errors = filecmp.cmpfiles(built, tmp_path, names, shallow=False)
    assert sorted(match) == names, (mismatch, errors)


def test_tracks_that_do_not_fit_fail(tmp_path):
    # the default design's record, as if sized from the case, reaches the array generator
    import json
    from conftest import ROOT
    record = json.loads((ROOT / "build" / "mso3" / "design.json").read_text())
    record["design"] = str(CASES / "cap_tracks_do_not_fit.toml")
    sized = tmp_path / "design.json"
    sized.write_text(json.dumps(record))
    result = run_tool("layout", "--design", str(CASES / "cap_tracks_do_not_fit.toml"),
                      "--sized", str(sized), "--only", "mso3_cap", "--gds", str(tmp_path / "out"))
    assert result.returncode == 1
    assert "5 met5 tracks need 14.4 um, more than a 12.0 um MiM unit gives" in result.stderr
    assert not (tmp_path / "out").exists()

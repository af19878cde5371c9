# ---------------------------------------------------------------------------
# test_control.py: the control range, its checks and the swapped build
# ---------------------------------------------------------------------------
import json
import math
import re
import shutil
import subprocess
import sys

import numpy
import pytest

from conftest import ROOT
from draftsizer import DesignError
from draftsizer.cells import control
from draftsizer.corners import CORNERS, RESISTOR_CASES, header
from draftsizer.spice import printed, run_all, run_text

SIZED = ROOT / "build" / "mso3" / "design.json"
PATCH = ROOT / "tests" / "faults" / "r1_below_r2.patch"


@pytest.fixture(scope="module")
def sized():
    return json.loads(SIZED.read_text())


def point(**changes):
    values = dict(corner="tt", case="simulated", threshold=0.80, largest=1.5, smallest=0.70,
                  sigma=0.01, vc_limit=1.70, vc_threshold=1.20, swapped=0.667)
    values.update(changes)
    return control.Point(**values)


# ---------------------------------------------------------------------------
# the checks at one point, each just inside and just past its limit
# ---------------------------------------------------------------------------
def test_clear_point_passes():
    assert control.judge(point()) == []


@pytest.mark.parametrize("largest, refused", [(0.98, True), (0.9801, False)])
def test_largest_gain_against_ten_percent(largest, refused):
    # 1.98 over 1.80 is 10 % exactly; a hair above holds
    reasons = control.judge(point(largest=largest - 1e-6 if refused else largest))
    assert any("largest gain" in reason for reason in reasons) == refused


@pytest.mark.parametrize("smallest, refused", [(0.7701, True), (0.7699, False)])
def test_smallest_ratio_against_three_sigma(smallest, refused):
    reasons = control.judge(point(smallest=smallest))
    assert any("sigma" in reason for reason in reasons) == refused


@pytest.mark.parametrize("vc_threshold, refused", [(1.6001, True), (1.5999, False)])
def test_range_just_short_of_100_mv_of_vc_refused(vc_threshold, refused):
    reasons = control.judge(point(vc_threshold=vc_threshold))
    assert any("under its limit" in reason for reason in reasons) == refused


def test_ratio_that_never_meets_the_threshold_refused():
    reasons = control.judge(point(vc_threshold=math.nan, smallest=0.81))
    assert any("never meets the threshold" in reason for reason in reasons)


@pytest.mark.parametrize("swapped, refused", [(0.7001, True), (0.6999, False)])
def test_swapped_ratio_just_inside_01_of_the_threshold_refused(swapped, refused):
    reasons = control.judge(point(swapped=swapped))
    assert any("swapped" in reason for reason in reasons) == refused


def test_reason_names_the_point():
    reasons = control.judge(point(corner="ss_cold", case="silicon", swapped=0.75))
    assert reasons and "at ss_cold with silicon resistors" in reasons[0]


@pytest.mark.parametrize("order", [(0.80, 0.84), (0.84, 0.80)])
def test_least_picks_the_point_nearest_its_limit(order):
    points = [point(corner="tt", threshold=order[0], vc_threshold=1.70 - order[0] / 2),
              point(corner="ss_hot", threshold=order[1], vc_threshold=1.70 - order[1] / 2)]
    worst = control.least(points, key=lambda item: item.vc_margin)
    assert worst.threshold == min(order)


def test_least_of_no_points_refused():
    with pytest.raises(DesignError, match="no points"):
        control.least([], key=lambda item: item.vc_margin)


# ---------------------------------------------------------------------------
# the curve against hand calculations
# ---------------------------------------------------------------------------
def test_ratio_curve_by_hand():
    # 2 fingers of 50 uS each across 30 kOhm: 10 kOhm parallel 30 kOhm is 7.5 kOhm
    curve = control.ratio_curve([0.0, 50e-6], 2, 30e3, 30e3, 40e3)
    assert curve[0] == pytest.approx(60e3 / 40e3)
    assert curve[1] == pytest.approx((30e3 + 7.5e3) / 40e3)


def test_crossing_by_hand():
    vc = numpy.array([0.0, 1.0, 2.0])
    ratio = numpy.array([1.5, 1.0, 0.5])
    assert control.crossing(vc, ratio, 0.8) == pytest.approx(1.4)
    assert math.isnan(control.crossing(vc, ratio, 0.4))
    assert control.crossing(vc, ratio, 1.6) == 0.0


def sweeps_of(conductance):
    vc = numpy.linspace(0, 1.8, 361)
    return {("nfet_03v3_nvt", corner): control.Sweep(vc, {0.5: conductance(vc)})
            for corner in ("tt", "ss_hot")}


@pytest.mark.parametrize("order", [(0.80, 0.84), (0.84, 0.80)])
def test_each_point_judged_at_its_own_threshold(order):
    sweeps = sweeps_of(lambda vc: 1e-6 * numpy.exp(8 * (vc - 0.9)))
    choice = control.Choice("nfet_03v3_nvt", 0.5, 2, 6, 6)
    thresholds = {("tt", "simulated"): order[0], ("ss_hot", "simulated"): order[1]}
    units = {key: 5e3 for key in thresholds}
    found = control.points_of(choice, sweeps, units, thresholds, 8, {"tt": 1.8, "ss_hot": 1.8})
    by_corner = {item.corner: item for item in found}
    for corner, threshold in zip(("tt", "ss_hot"), order):
        item = by_corner[corner]
        assert item.threshold == threshold
        # the curve at the crossing gives the threshold back
        vc = sweeps["nfet_03v3_nvt", corner].vc
        curve = control.ratio_curve(1e-6 * numpy.exp(8 * (vc - 0.9)), 2, 30e3, 30e3, 40e3)
        assert control.at(vc, curve, item.vc_threshold) == pytest.approx(threshold, abs=1e-3)
    # the higher threshold is met at the lower vc, so it keeps more of vc spare
    low, high = sorted(found, key=lambda item: item.threshold)
    assert high.vc_margin > low.vc_margin
    assert control.least(found, key=lambda item: item.vc_margin) is low


def test_swapped_ratio_from_the_counts():
    sweeps = sweeps_of(lambda vc: numpy.full_like(vc, 1e-4))
    choice = control.Choice("nfet_03v3_nvt", 0.5, 2, 4, 8)
    thresholds = {("tt", "simulated"): 0.8}
    found = control.points_of(choice, sweeps, {("tt", "simulated"): 5e3}, thresholds, 8,
                              {"tt": 1.8})
    assert found[0].swapped == pytest.approx(8 / 12)


def test_splits_are_even_and_keep_the_total():
    assert control.splits(12) == [(10, 2), (8, 4), (6, 6), (4, 8), (2, 10)]
    assert control.splits(4) == [(2, 2)]


def test_order_takes_least_area_then_largest_r1a():
    small = control.Choice("nfet_03v3_nvt", 0.5, 2, 4, 8)
    same = control.Choice("nfet_03v3_nvt", 0.5, 2, 6, 6)
    large = control.Choice("nfet_01v8_lvt", 0.5, 2, 8, 4)
    for items in ([small, same, large], [large, same, small]):
        assert [item for item, _ in control.order([(item, None) for item in items])] == \
            [same, small, large]


def test_lvt_device_pays_for_its_well():
    native = control.Choice("nfet_03v3_nvt", 0.5, 2, 6, 6)
    lvt = control.Choice("nfet_01v8_lvt", 0.5, 2, 6, 6)
    assert lvt.area_um2 > 4 * native.area_um2


# ---------------------------------------------------------------------------
# broken run outputs
# ---------------------------------------------------------------------------
def stages_log(tmp_path, lines):
    path = tmp_path / "ngspice.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_stage_log_read(tmp_path):
    path = stages_log(tmp_path, [f"stage{index} = 0.904 0.946 0.9" for index in range(3)])
    ratios = control.read_stages(path, count=3)
    assert ratios == pytest.approx([0.004 / 0.042] * 3)


@pytest.mark.parametrize("lines, message", [
    (["stage0 = 0.904 0.946 0.9", "stage1 = 0.904 0.946"], r"ngspice.log:2: not a stage"),
    (["stage0 = 0.904 0.946 0.9", "stage2 = 0.904 0.946 0.9"], r"ngspice.log:2: not a stage"),
    (["stage0 = 0.904 nan 0.9"], r"ngspice.log:1: v does not lie"),
    (["stage0 = 0.95 0.946 0.9"], r"ngspice.log:1: v does not lie"),
    (["stage0 = 0.904 0.946 0.9"], r"1 stages printed, expected 2"),
])
def test_broken_stage_log_refused(tmp_path, lines, message):
    with pytest.raises(DesignError, match=message):
        control.read_stages(stages_log(tmp_path, lines), count=2)


def test_missing_stage_log_refused(tmp_path):
    with pytest.raises(DesignError, match="no mismatch log"):
        control.read_stages(tmp_path / "ngspice.log")


@pytest.mark.parametrize("text, message", [
    ("", "no samples"),
    ("v-sweep i(vd1) i(vd2)\n0 -1e-9\n", r"sweep.out:2: 2 fields"),
    ("v-sweep i(vd1) i(vd2)\n0 -1e-9 x\n", r"sweep.out:2: not a number"),
    ("v-sweep i(vd2) i(vd1)\n0 -1e-9 -1e-9\n", r"sweep.out:1: columns"),
    ("v-sweep i(vd1) i(vd2)\n0 1e-9 -1e-9\n", "not positive"),
])
def test_broken_sweep_refused(tmp_path, text, message):
    path = tmp_path / "sweep.out"
    path.write_text(text)
    with pytest.raises(DesignError, match=message):
        control.read_sweep(path, (0.5, 0.9))


# ---------------------------------------------------------------------------
# the tool's range against the mso3_res schematic with mso3_agc's devices
# ---------------------------------------------------------------------------
RANGE_BENCH = """\
* R1/R2 of the mso3_res schematic with the mso3_agc devices at {corner}, {case} resistors
{header}
.include {cells}/mso3_res.spice
.include {cells}/mso3_agc.spice
vdd vdd 0 {vdd:g}
ven en 0 {vdd:g}
iia vdd ia 1u
vcm cm 0 {vcm:.6f}
vw1 w1 cm 10m
vw2 w2 cm 10m
vw3 w3 cm 10m
vvc vc 0 0
xres w1 w2 w3 v1 v2 v3 m1 m2 m3 cm 0 mso3_res
xagc w1 w2 w3 m1 m2 m3 cm cm cm v1 v2 v3 vc cm en ia vdd 0 mso3_agc
* the operating point otherwise finds a root of the res_xhigh_po bodies far
* outside the rails at ff_cold with silicon resistors
.nodeset v(v1)={vcm:.6f} v(v2)={vcm:.6f} v(v3)={vcm:.6f} v(m1)={vcm:.6f} v(m2)={vcm:.6f} v(m3)={vcm:.6f}
.control
set num_threads=1
{steps}
shell echo done > range.done
.endc
.end
"""


def range_run(record, corner, case, folder):
    figures = record["control"]["points"][f"{corner}_{case}"]
    vcm = record["target"]["vcm_fraction"] * CORNERS[corner].vdd
    steps = []
    for name, vc in (("largest", 0.0), ("threshold", figures["vc_threshold"]),
                     ("smallest", figures["vc_limit"])):
        steps += [f"alter vvc dc = {vc:.6f}", "op"]
        steps += [f"let {name}{stage} = (v(v{stage}) - v(cm)) / (v(w{stage}) - v(v{stage}))"
                  for stage in (1, 2, 3)]
        steps += [f"echo {name}{stage} = $&{name}{stage}" for stage in (1, 2, 3)]
    text = RANGE_BENCH.format(corner=corner, case=case, cells=ROOT / "cells", vcm=vcm,
                              vdd=CORNERS[corner].vdd,
                              header="\n".join(header(corner, silicon=case == "silicon")),
                              steps="\n".join(steps))
    run_text(text, "range.sp", folder, "range.done")
    return printed(folder)


def test_range_against_the_schematics(sized, tmp_path):
    keys = [(corner, case) for corner in CORNERS for case in RESISTOR_CASES]
    results = run_all([(range_run, (sized, corner, case, tmp_path / f"{corner}_{case}"))
                       for corner, case in keys])
    for (corner, case), values in zip(keys, results):
        figures = sized["control"]["points"][f"{corner}_{case}"]
        for name in ("largest", "threshold", "smallest"):
            for stage in (1, 2, 3):
                simulated = values[f"{name}{stage}"]
                print(f"{corner:8s} {case:9s} {name:9s} stage {stage}: tool "
                      f"{figures[name]:.4f}, schematic {simulated:.4f}")
                assert simulated == pytest.approx(figures[name], abs=0.01), (corner, case, name)


# ---------------------------------------------------------------------------
# the planted R1-below-R2 fault builds and writes R1 under R2
# ---------------------------------------------------------------------------
def test_swapped_counts_build(tmp_path, sized):
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(
        ".git", ".venv", "build", "__pycache__", ".pytest_cache"))
    (copy / "build" / "gmid").mkdir(parents=True)
    for table in (ROOT / "build" / "gmid").glob("*.csv"):
        shutil.copy2(table, copy / "build" / "gmid")
    applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert PATCH.read_text().startswith("deliberate test bug")

    for step in (("size", "--out", "build/mso3/design.json"), ("netlist", "--cells", "build/cells"),
                 ("layout", "--gds", "build/gds")):
        result = subprocess.run([sys.executable, "-m", "draftsizer", *step], cwd=copy,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr

    # the original design keeps R1 above R2, the copy has them swapped
    original = sized["res"]
    swapped = json.loads((copy / "build" / "mso3" / "design.json").read_text())["res"]
    assert original["r1a_units"] + original["r1b_units"] > original["r2_units"]
    assert swapped["r2_units"] == original["r1a_units"] + original["r1b_units"]
    assert swapped["r1a_units"] + swapped["r1b_units"] == original["r2_units"]
    schematic = (copy / "build" / "cells" / "mso3_res.spice").read_text()
    counts = {kind: len(re.findall(rf"^x{kind}_1_\d+ ", schematic, re.M))
              for kind in ("r2", "r1a", "r1b")}
    assert counts["r1a"] + counts["r1b"] < counts["r2"]
    assert (copy / "build" / "gds" / "mso3_res.gds").is_file()


# ---------------------------------------------------------------------------
# the silicon resistor value against a hand calculation
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("corner", list(CORNERS))
def test_silicon_unit_by_hand(sized, corner):
    # body of the 1.41 x 3.35 um segment, sheet x (L - 0.0592) / (W - 0.056), scaled by
    # tc1 = -1.47e-3 - 5e-7 x sheet and tc2 = 2.7e-6 about 25 C; ngspice keeps the heads
    sheet = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}[CORNERS[corner].res]
    step = CORNERS[corner].temp - 25
    factor = 1 + (-1.47e-3 - 5e-7 * sheet) * step + 2.7e-6 * step ** 2
    body = sheet * (3.35 - 0.0592) / (1.41 - 0.056)
    simulated = sized["units"][corner]["r_unit_ohm"]
    silicon = sized["silicon"][corner]["r_unit_ohm"]
    print(f"{corner}: simulated {simulated:.1f}, silicon {silicon:.1f}, by hand "
          f"{simulated + body * (factor - 1):.1f} Ohm")
    assert silicon == pytest.approx(simulated + body * (factor - 1), rel=2e-3)


def test_silicon_unit_falls_when_hot():
    record = json.loads(SIZED.read_text())
    units, silicon = record["units"], record["silicon"]
    assert silicon["ss_hot"]["r_unit_ohm"] < 0.9 * units["ss_hot"]["r_unit_ohm"]
    assert silicon["ss_cold"]["r_unit_ohm"] > 1.1 * units["ss_cold"]["r_unit_ohm"]


def test_agc_schematic_follows_the_choice(sized):
    record = sized["control"]
    text = (ROOT / "cells" / "mso3_agc.spice").read_text()
    body = "vss" if record["body"] == "vss" else "vcm"
    for stage in (1, 2, 3):
        found = re.findall(rf"^xmc{stage}_\d+ m{stage} vg vcm (\S+) (\S+) W=(\S+) L=(\S+) nf=1$",
                           text, re.M)
        assert len(found) == record["fingers"]
        assert set(found) == {(body, record["model"], f"{record['finger_um']:g}",
                               f"{record['length_um']:g}")}


def test_no_choice_exits_with_the_reason(sized, tmp_path):
    # at a threshold of 0.70 the swapped 0.667 lies within 0.1 of it for every split
    from draftsizer.design import load
    design = load(ROOT / "designs" / "mso3.toml")
    keys = [(corner, case) for corner in CORNERS for case in RESISTOR_CASES]
    thresholds = dict.fromkeys(keys, 0.70)
    units = {(corner, case): sized["units"][corner]["r_unit_ohm"] for corner, case in keys}
    with pytest.raises(DesignError, match="no control device reaches the range .*swapped R1/R2"):
        control.size(design, thresholds, units, sized["target"]["vcm_fraction"], tmp_path)


def test_spread_against_the_kit_mismatch_by_hand(sized):
    # At vc's limit the device is far below R1b, so the spread is the strings':
    # each 1.41 x 3.35 um segment's body (97.3 % of it) varies by 4.64e-2 / sqrt(w l)
    # and its two heads, drawn together, by 6.3e-2 / sqrt(w). Forty stages give
    # the sigma to about 11 %.
    segment = math.hypot(0.973 * 4.64e-2 / math.sqrt(1.41 * 3.35), 0.027 * 6.3e-2 / math.sqrt(1.41))
    res, figures = sized["res"], sized["control"]["points"]["tt_simulated"]
    r2 = segment / math.sqrt(res["r2_units"])
    share = res["r1a_units"] / (figures["smallest"] * res["r2_units"])
    r1 = segment / math.sqrt(res["r1a_units"]) * share
    by_hand = figures["smallest"] * math.hypot(r1, r2)
    print(f"R1/R2 spread at tt: run {figures['sigma']:.5f}, by hand {by_hand:.5f}")
    assert figures["sigma"] == pytest.approx(by_hand, rel=0.3)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_silicon_predictions_rebuilt_from_the_record(sized, corner):
    # the ring study's tool side on the extracted cells, at the regulated amplitude with
    # the wiring file, rebuilds the size step's silicon figures from design.json alone
    from draftsizer import design as design_file
    from draftsizer import ring
    from draftsizer.cells import ota
    path = ROOT / "designs" / "mso3.toml"
    targets = design_file.load_targets(path, ROOT / "designs" / "mso3_wiring.toml")
    tables = ota.load_tables(ROOT / "build" / "gmid")
    peak = targets.amplitude_mvpp / 2000
    tool, _ = ring.tool_side(sized, design_file.load(path), targets, tables, corner, peak,
                             extracted=True, silicon=True)
    assert tool.threshold == pytest.approx(sized["silicon"][corner]["threshold"], abs=1e-4)
    assert tool.frequency / 1e6 == pytest.approx(sized["silicon"][corner]["frequency_mhz"],
                                                 rel=1e-4)

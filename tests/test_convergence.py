# ---------------------------------------------------------------------------
# test_convergence.py: the step limit's run-against-run comparison
# ---------------------------------------------------------------------------
import pytest

from conftest import CASES, ROOT, run_tool
from draftsizer import DesignError, convergence

FOLDER = CASES / "convergence"
LIMITS = convergence.rows(ROOT / "signoff" / "mso3.limits.toml")
POINTS = ("tt", "ss_hot", "tt_sample_2", "tt_sample_10")


def tree(root, changes=None, tuning_changes=None, points=POINTS):
    """A signoff run's folder of osc.sp runs at POINTS and tuning.sp at tt, from
    the committed logs, with lines of post.log replaced by changes."""
    for point in points:
        run = root / "spec" / "osc" / point
        run.mkdir(parents=True)
        (run / "run.log").write_text((FOLDER / "osc_run.txt").read_text())
        text = (FOLDER / "osc_post.txt").read_text()
        for old, new in (changes or {}).get(point, []):
            assert old in text, old
            text = text.replace(old, new, 1)
        (run / "post.log").write_text(text)
    run = root / "spec" / "tuning" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("* tuning.sp's own log\n")
    text = (FOLDER / "tuning_post.txt").read_text()
    for old, new in tuning_changes or []:
        assert old in text, old
        text = text.replace(old, new, 1)
    (run / "post.log").write_text(text)
    return root


def differences(tmp_path, coarse=None, fine=None, tuning_coarse=None, tuning_fine=None):
    first = convergence.read_runs(tree(tmp_path / "coarse", coarse, tuning_coarse))
    second = convergence.read_runs(tree(tmp_path / "fine", fine, tuning_fine))
    return convergence.compare(first, second, LIMITS)


def test_alike_runs_have_no_difference(tmp_path):
    assert differences(tmp_path) == []


# ---------------------------------------------------------------------------
# each tolerance just inside and just past
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("old, inside, past", [
    ("freq_mhz = 1.1174", "freq_mhz = 1.11795", "freq_mhz = 1.11797"),
    ("phase_deg = 119.95", "phase_deg = 120.04", "phase_deg = 120.06"),
    ("amp_mismatch_pct = 0.420", "amp_mismatch_pct = 0.519", "amp_mismatch_pct = 0.521"),
    ("thd_pct = 1.281", "thd_pct = 1.330", "thd_pct = 1.332"),
    ("settle_us = 4.19", "settle_us = 3.70", "settle_us = 3.68"),
    ("amp_mvpp = 248.1", "amp_mvpp = 249.3", "amp_mvpp = 249.4"),
    ("idd_ua = 140.62", "idd_ua = 141.31", "idd_ua = 141.33"),
])
def test_each_tolerance_just_inside_and_just_past(tmp_path, old, inside, past):
    # the fine run holds the committed figure, against which the tolerance is taken
    assert differences(tmp_path / "inside", coarse={"tt_sample_2": [(old, inside)]}) == []
    found = differences(tmp_path / "past", coarse={"tt_sample_2": [(old, past)]})
    figure = old.split(" = ")[0]
    assert len(found) == 1 and found[0].startswith(f"osc tt_sample_2: {figure}"), found


def test_start_up_peak_tolerance(tmp_path):
    # 411.8 mVpp at the fine step: 0.5 % is 2.059 mVpp
    for peak, past in (("4.138500e+02", False), ("4.138700e+02", True)):
        coarse = tmp_path / f"coarse_{peak}"
        tree(coarse)
        log = coarse / "spec" / "osc" / "tt" / "run.log"
        log.write_text(log.read_text().replace("4.118000e+02", peak))
        found = convergence.compare(convergence.read_runs(coarse),
                                    convergence.read_runs(tree(tmp_path / f"fine_{peak}")), LIMITS)
        assert bool(found) is past, found
        assert not found or found[0].startswith("osc tt: peak_mvpp 413.87 at the coarse step")


def test_the_fine_figure_is_the_reference_in_either_order(tmp_path):
    # 1.1174 against 1.11797 is 0.051 % of the fine figure, and 1.11797 against
    # 1.1174 is 0.051 % as well; the comparison is taken against the fine run
    one = differences(tmp_path / "one", coarse={"tt": [("freq_mhz = 1.1174", "freq_mhz = 1.11797")]})
    other = differences(tmp_path / "other", fine={"tt": [("freq_mhz = 1.1174", "freq_mhz = 1.11797")]})
    assert len(one) == 1 and len(other) == 1
    assert "1.11797 at the coarse step, 1.1174 at the fine step" in one[0]
    assert "1.1174 at the coarse step, 1.11797 at the fine step" in other[0]


# ---------------------------------------------------------------------------
# verdicts, outcomes and missing figures
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("coarse, fine, words", [
    ("thd_pct = 2.990", "thd_pct = 3.010", "thd met at the coarse step, missed at the fine step"),
    ("thd_pct = 3.010", "thd_pct = 2.990", "thd missed at the coarse step, met at the fine step"),
])
def test_verdict_that_differs_in_either_direction(tmp_path, coarse, fine, words):
    found = differences(tmp_path, coarse={"tt": [("thd_pct = 1.281", coarse)]},
                        fine={"tt": [("thd_pct = 1.281", fine)]})
    assert found == [f"osc tt: {words}"]


def test_mismatch_sample_judged_by_its_own_rows(tmp_path):
    found = differences(tmp_path, coarse={"tt_sample_10": [("phase_deg = 120.05", "phase_deg = 122.96")]},
                        fine={"tt_sample_10": [("phase_deg = 120.05", "phase_deg = 123.04")]})
    assert found == ["osc tt_sample_10: phase_spacing_mc met at the coarse step, missed at the fine step"]


def test_clipped_against_regulated_is_a_difference(tmp_path):
    clipped = [("amp_mvpp = 247.7", "amp_mvpp = 885.0")]
    found = differences(tmp_path, coarse={"ss_hot": clipped})
    assert "osc ss_hot: clipped at 5 uA at the coarse step, regulated at the fine step" in found


def test_stopped_against_regulated_is_a_difference(tmp_path):
    found = differences(tmp_path, fine={"ss_hot": [("freq_mhz = 1.1174\n", "")]})
    assert "osc ss_hot: regulated at 5 uA at the coarse step, stopped at the fine step" in found
    assert "osc ss_hot: freq_mhz printed only at the coarse step" in found


@pytest.mark.parametrize("side", ["coarse", "fine"])
def test_figure_in_one_run_only(tmp_path, side):
    found = differences(tmp_path, **{side: {"tt": [("settle_us = 4.19\n", "")]}})
    other = "fine" if side == "coarse" else "coarse"
    verdicts = ("missed", "met") if side == "coarse" else ("met", "missed")
    assert found == [f"osc tt: startup {verdicts[0]} at the coarse step, {verdicts[1]} at the fine step",
                     f"osc tt: settle_us printed only at the {other} step"]


def test_run_in_one_set_only(tmp_path):
    first = convergence.read_runs(tree(tmp_path / "coarse"))
    second = convergence.read_runs(tree(tmp_path / "fine", points=POINTS[:-1]))
    assert convergence.compare(first, second, LIMITS) == [
        "osc tt_sample_10: run only at the coarse step"]


def test_tuning_span_and_bias_verdicts(tmp_path):
    found = differences(tmp_path, tuning_coarse=[("bias_span = 4", "bias_span = 2"),
                                                 ("thd_pct_2p5 = 2.751", "thd_pct_2p5 = 3.010")],
                        tuning_fine=[("thd_pct_2p5 = 2.751", "thd_pct_2p5 = 2.990")])
    assert "tuning tt: bias_span 2 at the coarse step, 4 at the fine step" in found
    assert "tuning tt: thd at 2.5 uA missed at the coarse step, met at the fine step" in found
    assert "tuning tt: bias_tuning missed at the coarse step, met at the fine step" in found


def test_figure_near_its_limit_is_named_with_the_fine_figure(tmp_path):
    coarse = convergence.read_runs(tree(tmp_path / "coarse", {"tt": [("thd_pct = 1.281", "thd_pct = 2.960")]}))
    fine = convergence.read_runs(tree(tmp_path / "fine", {"tt": [("thd_pct = 1.281", "thd_pct = 2.940")]}))
    assert convergence.near_limits(coarse, fine, LIMITS) == [
        "osc tt: thd_pct 2.96 within 0.05 points of the thd limit 3; fine step 2.94"]
    assert convergence.compare(coarse, fine, LIMITS) == []


def test_tuning_figure_near_its_limit_is_named_by_its_bias(tmp_path):
    coarse = convergence.read_runs(tree(tmp_path / "coarse", tuning_changes=[
        ("thd_pct_2p5 = 2.751", "thd_pct_2p5 = 2.990")]))
    fine = convergence.read_runs(tree(tmp_path / "fine", tuning_changes=[
        ("thd_pct_2p5 = 2.751", "thd_pct_2p5 = 2.930")]))
    assert convergence.near_limits(coarse, fine, LIMITS) == [
        "tuning tt at 2.5 uA: thd_pct_2p5 2.99 within 0.05 points of the thd limit 3; "
        "fine step 2.93"]


def test_near_limit_without_a_fine_figure_says_so(tmp_path):
    coarse = convergence.read_runs(tree(tmp_path / "coarse", {"tt": [("thd_pct = 1.281", "thd_pct = 2.960")]}))
    fine = convergence.read_runs(tree(tmp_path / "fine", {"tt": [
        (f"thd_pct = {value}\n", "") for value in ("1.277", "1.281", "1.270")]}))
    assert convergence.near_limits(coarse, fine, LIMITS) == [
        "osc tt: thd_pct 2.96 within 0.05 points of the thd limit 3; no figure at the fine step"]


# ---------------------------------------------------------------------------
# garbled or missing input
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("line, message", [
    ("thd_pct = 1.2x1", "thd_pct '1.2x1' is not a number"),
    ("thd_pct = nan", "thd_pct is nan, not a finite number"),
])
def test_garbled_values_file_refused(tmp_path, line, message):
    with pytest.raises(DesignError, match=message):
        convergence.read_runs(tree(tmp_path, {"tt": [("thd_pct = 1.281", line)]}))


def test_folder_without_runs_refused(tmp_path):
    with pytest.raises(DesignError, match="no osc.sp or tuning.sp runs"):
        convergence.read_runs(tmp_path)


def test_run_without_its_log_refused(tmp_path):
    run = tmp_path / "spec" / "osc" / "tt"
    run.mkdir(parents=True)
    (run / "post.log").write_text((FOLDER / "osc_post.txt").read_text())
    with pytest.raises(DesignError, match="run.log: no run log"):
        convergence.read_run(run, "osc")


def test_command_exits_non_zero_on_a_difference(tmp_path):
    tree(tmp_path / "coarse", {"tt": [("thd_pct = 1.281", "thd_pct = 1.400")]})
    tree(tmp_path / "fine")
    result = run_tool("convergence", str(tmp_path / "coarse"), str(tmp_path / "fine"))
    assert result.returncode == 1
    assert "convergence: differs: osc tt: thd_pct[2] 1.4 at the coarse step, 1.281 at the fine step" \
        in result.stdout
    result = run_tool("convergence", str(tmp_path / "fine"), str(tmp_path / "fine"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "every verdict, outcome and figure alike" in result.stdout


def test_runs_of_signoff_sim_at_a_step_pair_with_the_plain_names(tmp_path):
    coarse = tree(tmp_path / "coarse")
    fine = tree(tmp_path / "fine")
    for bench in ("osc", "tuning"):
        for run in list((fine / "spec" / bench).iterdir()):
            stem, sample, count = run.name.partition("_sample_")
            run.rename(run.with_name(f"{stem}_step_2.5n{sample}{count}"))
    assert (fine / "spec" / "osc" / "tt_step_2.5n_sample_10").is_dir()
    found = convergence.read_runs(fine)
    assert ("osc", "tt_sample_10") in found and ("tuning", "tt") in found
    assert convergence.compare(convergence.read_runs(coarse), found, LIMITS) == []


def test_two_runs_of_one_point_refused(tmp_path):
    root = tree(tmp_path)
    run = root / "spec" / "osc" / "tt"
    (root / "spec" / "osc" / "tt_step_2.5n").mkdir()
    for name in ("run.log", "post.log"):
        (root / "spec" / "osc" / "tt_step_2.5n" / name).write_text((run / name).read_text())
    with pytest.raises(DesignError, match="two osc.sp runs of tt"):
        convergence.read_runs(root)


def test_runs_named_for_another_comparison(tmp_path):
    found = differences(tmp_path, coarse={"tt": [("thd_pct = 1.281", "thd_pct = 1.400")]})
    first = convergence.read_runs(tmp_path / "coarse")
    second = convergence.read_runs(tmp_path / "fine")
    assert convergence.compare(first, second, LIMITS, ("KLU run", "Sparse run")) == [
        found[0].replace("coarse step", "KLU run").replace("fine step", "Sparse run")]

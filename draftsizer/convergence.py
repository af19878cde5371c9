# ---------------------------------------------------------------------------
# convergence.py: two step limits of the osc and tuning benches compared
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

from draftsizer import DesignError, number, outside
from draftsizer.loop import HEADROOM_MVPP, LIMITS, run_order

BENCHES = ("osc", "tuning")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
BIAS_SUFFIX = re.compile(r"^(\w+?)_(\d+(?:p\d+)?)$")

# figure: (relative, tolerance); the supply has no tolerance in the plan, so the
# swing's 0.5 % stands for it
TOLERANCES = {
    "freq_mhz":         (True, 0.0005),
    "phase_deg":        (False, 0.1),
    "amp_mismatch_pct": (False, 0.1),
    "thd_pct":          (False, 0.05),
    "settle_us":        (False, 0.5),
    "amp_mvpp":         (True, 0.005),
    "peak_mvpp":        (True, 0.005),
    "idd_ua":           (True, 0.005),
}
UNITS = {"freq_mhz": "MHz", "phase_deg": "deg", "amp_mismatch_pct": "points",
         "thd_pct": "points", "settle_us": "us", "amp_mvpp": "mVpp", "peak_mvpp": "mVpp",
         "idd_ua": "uA"}


@dataclass(frozen=True)
class Run:
    bench: str
    point: str
    figures: dict              # name: [values] in the order printed


def read_run(folder, bench):
    """Every figure of one run that a tolerance or a row names, from run.log and,
    where signoff ran a post script, post.log."""
    folder = Path(folder)
    found = {}
    logs = [folder / "run.log"] + ([folder / "post.log"] if (folder / "post.log").exists() else [])
    for log in logs:
        try:
            lines = log.read_text().splitlines()
        except FileNotFoundError:
            raise DesignError(f"{log}: no run log") from None
        for line in lines:
            match = PRINTED.match(line)
            if not match or base_figure(match.group(1)) not in known(bench):
                continue
            name = match.group(1)
            found.setdefault(name, []).append(number(match.group(2), name,
                                                     f"{log}: '{line.strip()}'"))
    return Run(bench, folder.name, found)


def known(bench):
    names = set(TOLERANCES)
    return names | {"bias_span"} if bench == "tuning" else names


def base_figure(name):
    """A tuning figure's name without its bias, as freq_mhz_2p5 is freq_mhz."""
    if name in TOLERANCES or name == "bias_span":
        return name
    match = BIAS_SUFFIX.match(name)
    return match.group(1) if match else name


STEP_PART = re.compile(r"_step_[^_]+")


def read_runs(folder):
    """{(bench, point): Run} of a signoff run's or signoff sim's folder. signoff sim
    --at step=2.5n names its runs tt_step_2.5n and tt_step_2.5n_sample_3, which
    are paired with tt and tt_sample_3."""
    folder = Path(folder)
    runs = {}
    for bench in BENCHES:
        for log in sorted(folder.glob(f"spec/{bench}/*/run.log"), key=run_order):
            run = read_run(log.parent, bench)
            point = STEP_PART.sub("", run.point, count=1)
            if (bench, point) in runs:
                raise DesignError(f"{folder}: two {bench}.sp runs of {point}")
            runs[bench, point] = Run(bench, point, run.figures)
    if not runs:
        raise DesignError(f"{folder}: no osc.sp or tuning.sp runs under spec/")
    return runs


# ---------------------------------------------------------------------------
# verdicts and outcome of one run
# ---------------------------------------------------------------------------
def rows(path=LIMITS, benches=BENCHES):
    """The rows that each bench's figures are judged by: (name, bench, figure, min, max)."""
    from draftsizer.design import read_toml
    data = read_toml(path, "limits file")
    found = []
    for row in data.get("spec", []):
        bench, _, figure = row.get("figure", "").partition(".")
        if bench in benches:
            found.append((row["name"], bench, figure, row.get("min"), row.get("max")))
    if not found:
        raise DesignError(f"{path}: no {' or '.join(benches)} rows")
    return found


def verdicts(run, limits):
    """{row: True where every value of its figure meets it}; a missing figure fails.
    A tuning run also judges each bias by the single-run osc rows."""
    found = {}
    if run.bench == "tuning":
        for bias, figures in by_bias(run).items():
            for name, bench, figure, low, high in limits:
                if bench == "osc" and not name.endswith("_mc"):
                    values = figures.get(figure)
                    found[f"{name} at {bias} uA"] = bool(values) and not any(
                        outside(value, low, high) for value in values)
    for name, bench, figure, low, high in limits:
        if not applies(name, bench, run):
            continue
        values = run.figures.get(figure)
        found[name] = bool(values) and not any(outside(value, low, high) for value in values)
    return found


def by_bias(run):
    """{bias: figures} of a run: tuning.sp's figures carry their bias as a
    suffix (freq_mhz_2p5), osc.sp's are the 5 uA run's."""
    if run.bench == "osc":
        return {"5": run.figures}
    found = {}
    for name, values in run.figures.items():
        match = BIAS_SUFFIX.match(name)
        if match and name != "bias_span":
            found.setdefault(match.group(2).replace("p", "."), {})[match.group(1)] = values
    return found


def applies(name, bench, run):
    """A row judges a run of its bench: the _mc rows the samples, the others the corners."""
    return bench == run.bench and name.endswith("_mc") == ("_sample_" in run.point)


def outcome(figures):
    """stopped, clipped or regulated: a ring with no frequency has stopped, and
    one over the headroom amplitude has fallen into the clipped mode."""
    if "freq_mhz" not in figures:
        return "stopped"
    if any(outside(value, high=HEADROOM_MVPP) for value in figures.get("amp_mvpp", [])):
        return "clipped"
    return "regulated"


def outcomes(run):
    return {bias: outcome(figures) for bias, figures in by_bias(run).items()}


def point_order(key):
    bench, point = key
    stem, _, count = point.rpartition("_sample_")
    return (bench, stem, int(count)) if count.isdigit() and stem else (bench, point, -1)


def within(figure, coarse, fine):
    relative, tolerance = TOLERANCES[base_figure(figure)]
    if outside(coarse) or outside(fine):
        return False
    difference = abs(coarse - fine)
    return difference <= tolerance * abs(fine) if relative else difference <= tolerance


def tolerance_text(figure):
    relative, tolerance = TOLERANCES[base_figure(figure)]
    return f"{100 * tolerance:g} %" if relative else f"{tolerance:g} {UNITS[base_figure(figure)]}"


# ---------------------------------------------------------------------------
# the comparison
# ---------------------------------------------------------------------------
def compare(coarse, fine, limits, names=("coarse step", "fine step")):
    """The differences between two sets of runs, a line each; empty where the
    coarse step keeps every verdict, outcome and figure. The second set is the
    reference of each tolerance."""
    first_name, second_name = names
    found = []
    for key in sorted(set(coarse) | set(fine), key=point_order):
        where = f"{key[0]} {key[1]}"
        if key not in coarse or key not in fine:
            found.append(f"{where}: run only at the {second_name if key not in coarse else first_name}")
            continue
        one, other = coarse[key], fine[key]
        first, second = outcomes(one), outcomes(other)
        for bias in sorted(set(first) | set(second)):
            if first.get(bias) != second.get(bias):
                found.append(f"{where}: {first.get(bias, 'no run')} at {bias} uA at the {first_name}, "
                             f"{second.get(bias, 'no run')} at the {second_name}")
        first, second = verdicts(one, limits), verdicts(other, limits)
        for row in first:
            if first[row] != second[row]:
                found.append(f"{where}: {row} {'met' if first[row] else 'missed'} at the "
                             f"{first_name}, {'met' if second[row] else 'missed'} at the {second_name}")
        for figure in sorted(set(one.figures) | set(other.figures)):
            if figure not in one.figures or figure not in other.figures:
                found.append(f"{where}: {figure} printed only at the "
                             f"{second_name if figure not in one.figures else first_name}")
                continue
            values, others = one.figures[figure], other.figures[figure]
            if len(values) != len(others):
                found.append(f"{where}: {figure} printed {len(values)} times at the {first_name}, "
                             f"{len(others)} at the {second_name}")
                continue
            if base_figure(figure) == "bias_span":
                if values != others:
                    found.append(f"{where}: bias_span {values[0]:g} at the {first_name}, "
                                 f"{others[0]:g} at the {second_name}")
                continue
            for index, (value, reference) in enumerate(zip(values, others)):
                if not within(figure, value, reference):
                    place = f"[{index + 1}]" if len(values) > 1 else ""
                    found.append(f"{where}: {figure}{place} {value:.6g} at the {first_name}, "
                                 f"{reference:.6g} at the {second_name}, past {tolerance_text(figure)}")
    return found


def near_limits(coarse, fine, limits, second_name="fine step"):
    """Coarse figures within their tolerance of a row's limit, with the fine figure.
    A tuning run's biases are judged by the single-run osc rows, as in verdicts."""
    found = []
    for key, run in coarse.items():
        other = fine.get(key)
        for bias, figures in (by_bias(run) if run.bench == "tuning" else {None: run.figures}).items():
            for name, bench, figure, low, high in limits:
                if run.bench == "tuning":
                    if bench != "osc" or name.endswith("_mc"):
                        continue
                elif not applies(name, bench, run):
                    continue
                if figure not in TOLERANCES or figure not in figures:
                    continue
                printed = figure if bias is None else f"{figure}_{bias.replace('.', 'p')}"
                references = other.figures.get(printed, []) if other else []
                relative, tolerance = TOLERANCES[figure]
                for index, value in enumerate(figures[figure]):
                    for limit in (low, high):
                        if limit is None or outside(value):
                            continue
                        reach = tolerance * abs(limit) if relative else tolerance
                        if abs(value - limit) > reach:
                            continue
                        there = (f"{second_name} {references[index]:.6g}"
                                 if index < len(references) else f"no figure at the {second_name}")
                        at = "" if bias is None else f" at {bias} uA"
                        found.append(f"{key[0]} {key[1]}{at}: {printed} {value:.6g} within "
                                     f"{tolerance_text(figure)} of the {name} limit {limit:g}; "
                                     f"{there}")
    return found


def main(coarse_folder, fine_folder, limits_path=LIMITS, names=("coarse step", "fine step")):
    limits = rows(limits_path)
    coarse, fine = read_runs(coarse_folder), read_runs(fine_folder)
    differences = compare(coarse, fine, limits, names)
    lines = [f"convergence: {len(coarse)} runs in {coarse_folder} against {len(fine)} in "
             f"{fine_folder}"]
    lines += [f"convergence: near a limit: {line}"
              for line in near_limits(coarse, fine, limits, names[1])]
    lines += [f"convergence: differs: {line}" for line in differences]
    if not differences:
        lines.append("convergence: every verdict, outcome and figure alike within the tolerances")
    return lines, not differences

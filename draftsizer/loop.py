# ---------------------------------------------------------------------------
# loop.py: loop.sp runs with silicon resistors, and the loop's tables
# ---------------------------------------------------------------------------
import csv
import math
import re
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from draftsizer import DesignError, measure, number, outside
from draftsizer.envelope import read_columns
from draftsizer.corners import CORNERS, HEADROOM_CORNER, SIGNOFF_CORNERS, header
from draftsizer.spice import run_all, run_text

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mso3.limits.toml"
POINTS = SIGNOFF_CORNERS + (HEADROOM_CORNER,)
RING_FIGURES = ("freq_mhz", "phase_deg", "amp_mismatch_pct", "thd_pct", "settle_us", "amp_mvpp",
                "idd_ua", "peak_mvpp")


@dataclass(frozen=True)
class Bench:
    name: str
    cells: tuple
    figures: tuple
    last: str                  # the bench's own figure in the last column of its tables

    @property
    def deck(self):
        return ROOT / "benches" / f"{self.name}.sp"


LOOP = Bench("loop", ("mso3_operating", "mso3_ota", "mso3_buf", "mso3_cap", "mso3_res", "mso3_agc",
                      "mso3_core"), RING_FIGURES + ("vc_end", "vc_top"), "vc_end")
OSC = Bench("osc", LOOP.cells + ("mso3_bias", "mso3"), RING_FIGURES + ("vcm_end", "ibias_off_v"),
            "vcm_end")
BENCHES = {bench.name: bench for bench in (LOOP, OSC)}
FIGURES = LOOP.figures
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
COMMAND = "python -m draftsizer loop"

# the loop's own aims beside the specification's rows
SETTLE_AIM_US = 20.0       # the loop within 10 % of its amplitude
HEADROOM_MVPP = 300.0      # the start-up peak that the headroom check holds
AIMS = (("settle_us", None, SETTLE_AIM_US, "settling aim"),
        ("peak_mvpp", None, HEADROOM_MVPP, "headroom limit"))


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
def deck_text(corner, cells, silicon, bench=LOOP):
    """The bench behind the corner's models and the schematics, as signoff composes it."""
    body = bench.deck.read_text().splitlines()
    cells = Path(cells).resolve()
    lines = [body[0], *header(corner, silicon=silicon), f".param vdd={CORNERS[corner].vdd:g}"]
    lines += [f".include {cells / f'{name}.spice'}" for name in bench.cells]
    return "\n".join(lines + body[1:]) + "\n"


def read_log(*paths, bench=LOOP):
    """Every 'name = number' line of a run's logs, read in turn; a figure printed
    more than once keeps each value in order, as the phases are."""
    path = Path(paths[0])
    lines = []
    for each in map(Path, paths):
        try:
            lines += [(each, line) for line in each.read_text().splitlines()]
        except FileNotFoundError:
            raise DesignError(f"{each}: no run log") from None
    found = {}
    for each, line in lines:
        match = PRINTED.match(line)
        if not match or match.group(1) not in bench.figures:
            continue
        name = match.group(1)
        found.setdefault(name, []).append(number(match.group(2), name, f"{each}: '{line.strip()}'"))
    missing = [name for name in bench.figures if name not in found]
    if missing:
        raise DesignError(f"{path}: no {', '.join(missing)}")
    return found


def simulate(corner, cells, folder, silicon=True, bench=LOOP):
    """One run of the bench, its figures measured as its post script does, and
    the seconds that ngspice took on one thread."""
    # ngspice's settings as signoff sets them for its runs
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / ".spiceinit").write_text(SPICEINIT)
    start = time.perf_counter()
    output = run_text(deck_text(corner, cells, silicon, bench), f"{bench.name}.sp", folder,
                      f"{bench.name}.out")
    seconds = time.perf_counter() - start
    figures = measure.measure(measure.read_wave(output), CORNERS[corner].vdd)
    lines = measure.lines(figures) + [f"measure: {note}" for note in figures.notes]
    log = Path(folder) / "ngspice.log"
    (Path(folder) / "run.log").write_text(log.read_text() + "\n".join(lines) + "\n")
    return read_log(Path(folder) / "run.log", bench=bench), seconds


def run(cells, runs, points=POINTS, silicon=True, workers=None, bench=LOOP):
    results = run_all([(simulate, (corner, cells, Path(runs) / corner, silicon, bench))
                       for corner in points], workers)
    return dict(zip(points, results))


def run_order(log):
    """Runs by name, samples by their number: tt_sample_2 before tt_sample_10."""
    name = log.parent.name
    stem, _, number = name.rpartition("_")
    return (stem, int(number)) if number.isdigit() else (name, -1)


def signoff_logs(folder, bench=LOOP):
    """Figures of each run that signoff sim left under folder, by run name: the
    bench's own lines in run.log, the post script's in post.log."""
    found = {}
    for log in sorted(Path(folder).glob(f"spec/{bench.name}/*/run.log"), key=run_order):
        found[log.parent.name] = read_log(log, log.parent / "post.log", bench=bench)
    if not found:
        raise DesignError(f"{folder}: no {bench.name}.sp runs of signoff sim")
    return found


def point_logs(folders, name, bench=LOOP):
    """Figures of one point or of the samples, from the first of the folders that
    holds them: a folder of signoff sim's own (FOLDER/name), or a signoff run's,
    whose runs lie in FOLDER/spec/BENCH by corner and sample."""
    for folder in map(Path, folders):
        if (folder / name).is_dir():
            return signoff_logs(folder / name, bench)
        runs = folder / "spec" / bench.name
        if name == "samples":
            logs = sorted(runs.glob("*_sample_*/run.log"), key=run_order)
        else:
            logs = [runs / name / "run.log"] if (runs / name / "run.log").is_file() else []
        if logs:
            return {log.parent.name: read_log(log, log.parent / "post.log", bench=bench)
                    for log in logs}
    raise DesignError(f"no {bench.name}.sp runs for {name} in {', '.join(map(str, folders))}")


# ---------------------------------------------------------------------------
# limits and misses
# ---------------------------------------------------------------------------
def limits(path=LIMITS):
    """Bounds of the specification's single-run osc rows, by figure."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None
    found = {}
    for row in data.get("spec", []):
        figure = row.get("figure", "")
        if not figure.startswith("osc.") or row.get("samples") or row.get("stretch"):
            continue
        found[figure[4:]] = (row.get("min"), row.get("max"), row["name"])
    if not found:
        raise DesignError(f"{path}: no osc rows")
    return found


def misses(figures, bounds):
    """The rows and aims that one run misses, as short phrases with the values."""
    found = []
    checks = [(key, *bound) for key, bound in bounds.items()] + list(AIMS)
    for key, low, high, name in checks:
        values = figures.get(key)
        if not values:
            found.append(f"{name}: no {key}")
            continue
        for value in values:
            if outside(value, low, high):
                found.append(f"{name}: {key} {value:g}")
    return found


def worst(values, low, high):
    """The value nearest its bound, or past it furthest: the least against a lone
    min, the greatest against a lone max, the one nearer either bound of a window."""
    if not values:
        raise DesignError("no values to judge")
    failed = [value for value in values if outside(value)]
    if failed:
        return failed[0]
    if low is not None and high is not None:
        return min(values, key=lambda value: min(value - low, high - value))
    if low is not None:
        return min(values)
    return max(values)


# ---------------------------------------------------------------------------
# csv of the tool's own runs
# ---------------------------------------------------------------------------
def write_csv(results, path, bench=LOOP):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["point", "seconds", *bench.figures])
        for point, (figures, seconds) in results.items():
            writer.writerow([point, f"{seconds:.1f}",
                             *(" ".join(f"{value:.6g}" for value in figures[key])
                               for key in bench.figures)])


def read_csv(path, bench=LOOP):
    path = Path(path)
    try:
        with path.open() as stream:
            rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    except FileNotFoundError:
        raise DesignError(f"{path}: no {bench.name} runs") from None
    found = {}
    for row in rows:
        try:
            point, seconds = row["point"], row["seconds"]
            texts = {key: row[key].split() for key in bench.figures}
        except (KeyError, AttributeError):
            raise DesignError(f"{path}: unreadable row {row}") from None
        where = f"{path}: point {point}"
        found[point] = ({key: [number(text, key, where) for text in texts[key]]
                         for key in bench.figures}, number(seconds, "seconds", where))
    if not found:
        raise DesignError(f"{path}: no {bench.name} runs")
    return found


# ---------------------------------------------------------------------------
# the tool's figures at each point
# ---------------------------------------------------------------------------
def predicted(record, design, targets, tables, corner, silicon):
    """Threshold, frequency at the regulated amplitude, the amplitude and the
    linear loop's settling and overshoot, as the size step gave them."""
    from draftsizer.ring import tool_side
    case = "silicon" if silicon else "simulated"
    point = record["agc"]["points"][f"{corner}_{case}"]
    peak = point["amplitude_mvpp"] / 2000
    tool = tool_side(record, design, targets, tables, corner, peak, silicon=silicon)[0]
    return dict(threshold=record["control"]["points"][f"{corner}_{case}"]["threshold"],
                freq_mhz=tool.frequency / 1e6, amp_mvpp=point["amplitude_mvpp"],
                settle_us=point["settle_us"], overshoot_pct=100 * point["overshoot"])


# ---------------------------------------------------------------------------
# tables
# ---------------------------------------------------------------------------
def mean(values):
    return sum(values) / len(values)


def error_pct(measured, tool):
    return 100 * (measured / tool - 1)


def spread(values, digits):
    low, high = min(values), max(values)
    return f"{low:.{digits}f}" if low == high else f"{low:.{digits}f} to {high:.{digits}f}"


def table(title, columns, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for index, cells in enumerate([columns, *rows]):
        for place, cell in enumerate(cells):
            lines.append(f"   {'*' if place == 0 else ' '} - {cell}")
    return lines + [""]


def figure_cells(figures, bench=LOOP):
    return [f"{figures['freq_mhz'][0]:.4f}", spread(figures["phase_deg"], 2),
            f"{figures['amp_mismatch_pct'][0]:.2f}", f"{max(figures['thd_pct']):.2f}",
            f"{figures['settle_us'][0]:.1f}", f"{min(figures['amp_mvpp']):.1f}",
            f"{figures['idd_ua'][0]:.1f}", f"{figures['peak_mvpp'][0]:.1f}",
            f"{figures[bench.last][0]:.3f}"]


FIGURE_COLUMNS = ["frequency (MHz)", "spacings (deg)", "amplitude mismatch (%)",
                  "THD, worst phase (%)", "start-up (us)", "swing, least phase (mVpp)",
                  "supply (uA)", "start-up peak (mVpp)"]
LAST_COLUMNS = {"vc_end": "vc at 53 us (V)", "vcm_end": "vcm at 53 us (V)"}


def write_tables(points, samples, tools, seconds, bounds, path, runs_note, bench=LOOP):
    """points: {(corner, case): figures}; samples: {name: figures} at tt;
    tools: {(corner, case): predicted(...)}."""
    path = Path(path)
    command = COMMAND if bench is LOOP else f"{COMMAND} --bench {bench.name}"
    lines = [".. " + "-" * 75, f".. {path.name}: generated by {command} --tables, not edited",
             ".. " + "-" * 75, "", runs_note, ""]
    rows = []
    for (corner, case), figures in points.items():
        tool = tools[corner, case]
        amplitude = mean(figures["amp_mvpp"])
        rows.append([corner, case, f"{tool['threshold']:.4f}", f"{1000 * tool['freq_mhz']:.1f}",
                     f"{1000 * figures['freq_mhz'][0]:.1f}",
                     f"{error_pct(figures['freq_mhz'][0], tool['freq_mhz']):+.2f}",
                     f"{tool['amp_mvpp']:.1f}", f"{amplitude:.1f}",
                     f"{error_pct(amplitude, tool['amp_mvpp']):+.2f}",
                     f"{tool['settle_us']:.2f} ({tool['overshoot_pct']:.0f} %)",
                     f"{figures['settle_us'][0]:.1f}"])
    lines += table(f"{bench.name}.sp against the tool",
                   ["Point", "resistors", "tool (R1/R2)th", "tool frequency at its amplitude (kHz)",
                    f"{bench.name}.sp (kHz)", "error (%)", "tool amplitude (mVpp)",
                    f"{bench.name}.sp, mean of the phases (mVpp)", "error (%)",
                    "tool's linear settling (us) and overshoot", f"{bench.name}.sp start-up (us)"],
                   rows)
    columns = [*FIGURE_COLUMNS, LAST_COLUMNS[bench.last]]
    rows = [[corner, case, *figure_cells(figures, bench)]
            for (corner, case), figures in points.items()]
    lines += table(f"{bench.name}.sp figures at the four points", ["Point", "resistors", *columns],
                   rows)
    rows = [[name, *figure_cells(figures, bench)] for name, figures in samples.items()]
    worst_row = ["worst"]
    for key, digits, bound in (("freq_mhz", 4, bounds.get("freq_mhz")),
                               ("phase_deg", 2, bounds.get("phase_deg")),
                               ("amp_mismatch_pct", 2, bounds.get("amp_mismatch_pct")),
                               ("thd_pct", 2, bounds.get("thd_pct")),
                               ("settle_us", 1, bounds.get("settle_us")),
                               ("amp_mvpp", 1, bounds.get("amp_mvpp")),
                               ("idd_ua", 1, bounds.get("idd_ua")),
                               ("peak_mvpp", 1, (None, HEADROOM_MVPP)), (bench.last, 3, None)):
        values = [value for figures in samples.values() for value in figures[key]]
        if bound is None:
            worst_row.append(f"{min(values):.{digits}f} to {max(values):.{digits}f}")
        else:
            worst_row.append(f"{worst(values, bound[0], bound[1]):.{digits}f}")
    lines += table(f"{bench.name}.sp over {len(samples)} mismatch samples at tt",
                   ["Sample", *columns], rows + [worst_row])
    lines.append(f"One {bench.name}.sp run of 53 us took {min(seconds):.0f} to {max(seconds):.0f} s of "
                 f"ngspice on one thread ({command}).")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# the control gates' spectrum in loop.sp
# ---------------------------------------------------------------------------
GATE_HEADER = ("time", "v(xcore.xagc.vg)", "time", "v(xcore.vc)")
PRINTED_FREQUENCY = re.compile(r"^(freq_mhz) = (\S+)\s*$", re.M)
GATE_SPAN = 20e-6          # s, the end of the run over which the gates are read
HARMONIC_ORDERS = (1, 2, 3)


def gate_harmonics(path, frequency, span=GATE_SPAN):
    """Amplitudes of the control gates' voltage at f, 2f and 3f over the run's
    last span, V, from loop.sp's loop_gate.out and the ring's frequency in Hz."""
    samples = read_columns(path, len(GATE_HEADER), GATE_HEADER)
    frequency = number(frequency, "frequency", path)
    if outside(frequency, low=1.0):
        raise DesignError(f"{path}: frequency {frequency:g} Hz")
    time, gate = samples[:, 0], samples[:, 1]
    periods = math.floor(span * frequency)
    if periods < 1 or time[-1] - time[0] < periods / frequency:
        raise DesignError(f"{path}: fewer than one period of {frequency:g} Hz in the run")
    start = time[-1] - periods / frequency
    grid = numpy.linspace(start, time[-1], 64 * periods, endpoint=False)
    values = numpy.interp(grid, time, gate)
    found = []
    for order in HARMONIC_ORDERS:
        phase = 2 * math.pi * order * frequency * grid
        found.append(2 * abs(numpy.mean(values * numpy.exp(-1j * phase))))
    return found

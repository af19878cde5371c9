# ---------------------------------------------------------------------------
# ring.py: the transistor-level ring against the tool's threshold and frequency
# ---------------------------------------------------------------------------
import csv
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy

from draftsizer import DesignError, outside, theory
from draftsizer.cells import buffer, ota
from draftsizer import design as design_file
from draftsizer.corners import CORNERS, HEADROOM_CORNER, SIGNOFF_CORNERS, header
from draftsizer.envelope import fit, read_columns, rising_crossings, zero_growth
from draftsizer.passives import Units
from draftsizer.sizing import buffer_target_of, target_of
from draftsizer.spice import run_all, run_text, with_params

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ring.sp"
CELLS = ("mso3_ota", "mso3_buf", "mso3_cap")
BRACKET = 0.04             # R1/R2 either side of the tool's threshold
WIDE = 0.08                # the same, once more, where the first pair fails or does not bracket
FINE = 0.01               # R1/R2 either side of the first estimate
ABOVE = 1.10               # ratio of the amplitude run over the ring's threshold
FIT_START = 2e-6           # after the kick's fast modes
SMALL = 0.06               # V, end of the small-signal phase
SMALL_STOP = 20e-6         # s, the length of a small-signal run
FLOOR = 0.5e-3             # V, where a decaying ring meets the solver's noise
LAST = 10e-6               # window of the amplitude run
LEAST_CROSSINGS = 4        # rising crossings in that window
THRESHOLD_AIM = 0.02       # R1/R2
FREQUENCY_AIM = 2.0        # percent, small-signal
LARGE_AIM = 5.0            # percent, at the reached amplitude
COMMAND = "python -m draftsizer ring"
POINTS = SIGNOFF_CORNERS + (HEADROOM_CORNER,)

# large start: a loop-less ring just below its threshold, started far past any
# start-up peak, must not stay in a clipped mode
LARGE_KICK = 0.30          # V of imbalance at z1
BELOW = 0.02               # R1/R2 under the ring's own threshold
SETTLE_BY = 30e-6          # s, after which the swing must stay under the limit
SWING_LIMIT = 0.25         # V peak to peak, the regulated swing
HISTORY = (2e-6, 5e-6, 10e-6, 20e-6, 30e-6)   # ends of the 2 us windows printed
WINDOW = 2e-6

# pending rows that may stand for a miss
THRESHOLD_ROW = "miss:ring_threshold"
LARGE_START_ROW = "miss:ring_large_start"
SMALL_ROW = "miss:ring_small_frequency"
LARGE_ROW = "miss:ring_large_frequency"


def deck_text(corner, values, cells, silicon=False):
    """The bench with its values set, behind the corner's models and the schematics."""
    point = CORNERS[corner]
    body = with_params(DECK, values).splitlines()
    lines = [body[0], *header(corner, silicon=silicon), f".param vdd={point.vdd:g}"]
    lines += [f".include {Path(cells).resolve() / f'{name}.spice'}" for name in CELLS]
    return "\n".join(lines + body[1:]) + "\n"


def simulate(corner, values, cells, folder, silicon=False):
    output = run_text(deck_text(corner, values, cells, silicon), "ring.sp", folder, "ring.out")
    samples = read_columns(output, 2)
    return samples[:, 0], samples[:, 1]


def small_signal(corner, values, cells, folder, silicon=False):
    time, signal = simulate(corner, values, cells, folder, silicon)
    return fit(time, signal, FIT_START, below=SMALL, floor=FLOOR)


def crossing_frequency(time, signal):
    """Frequency from the rising crossings of the mean."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    # crossings rather than peaks, since a clipped top may carry small ripples
    crossings = rising_crossings(time, signal, numpy.mean(signal))
    if len(crossings) < LEAST_CROSSINGS:
        raise DesignError(f"{len(crossings)} rising crossings, need {LEAST_CROSSINGS}")
    period = numpy.polyfit(numpy.arange(len(crossings)), crossings, 1)[0]
    return float(1 / period)


def reached(corner, values, cells, folder, silicon=False):
    """Frequency and peak amplitude over the last window of a long run."""
    time, signal = simulate(corner, values, cells, folder, silicon)
    keep = time >= time[-1] - LAST
    time, signal = time[keep], signal[keep]
    try:
        frequency = crossing_frequency(time, signal)
    except DesignError as error:
        raise DesignError(f"{folder}: {error} in the last {LAST * 1e6:g} us") from None
    return frequency, 0.5 * float(numpy.max(signal) - numpy.min(signal))


def swing_history(time, signal):
    """Peak-to-peak swing in the windows of HISTORY, and from SETTLE_BY to the end."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    if time[-1] < SETTLE_BY + WINDOW:
        raise DesignError(f"the run ends at {time[-1] * 1e6:g} us, before "
                          f"{(SETTLE_BY + WINDOW) * 1e6:g} us")

    def swing(start, stop):
        keep = (time >= start) & (time <= stop)
        if keep.sum() < 2:
            raise DesignError(f"no samples from {start * 1e6:g} to {stop * 1e6:g} us")
        return float(numpy.max(signal[keep]) - numpy.min(signal[keep]))

    return [(end, swing(end - WINDOW, end)) for end in HISTORY], swing(SETTLE_BY, time[-1])


def large_start(corner, values, cells, folder, silicon=False):
    return swing_history(*simulate(corner, values, cells, folder, silicon))


@dataclass(frozen=True)
class Failed:
    text: str


def attempt(function, corner, values, cells, folder, silicon=False):
    """A run's result, or a Failed that names its corner, run and folder."""
    try:
        return function(corner, values, cells, folder, silicon)
    except DesignError as error:
        return Failed(f"{corner}, run {Path(folder).name} in {folder}: {error}")


def brackets(pair, ratios):
    """Whether two small-signal runs both fitted and lie either side of zero growth."""
    if any(isinstance(item, Failed) for item in pair):
        return False
    try:
        return zero_growth(ratios, pair)[2]
    except DesignError:
        return False


def failure(pair):
    return next((item.text for item in pair if isinstance(item, Failed)), None)


def unfound(text):
    """The misses of a point whose threshold runs gave no figure."""
    return [Miss(THRESHOLD_ROW, f"no threshold: {text}"),
            Miss(SMALL_ROW, "no small-signal frequency without a threshold")]


# ---------------------------------------------------------------------------
# the tool's side, from design.json and the tables
# ---------------------------------------------------------------------------
@dataclass
class Tool:
    threshold: float
    frequency: float           # small-signal, at threshold
    ratios: tuple = ()


def tool_side(record, design, targets, tables, corner, amplitude=None, extracted=False,
              silicon=False):
    """Small-signal threshold and frequency at a corner, or the large-signal
    frequency at a reached phase amplitude (peak, V).

    On schematics the tool takes the size step's runs without wiring and
    counts none; on the extracted cells it takes the runs with the wiring
    file's capacitances and counts them, as the size step does. With silicon,
    the resistor units and the runs are the size step's silicon ones.
    """
    units = {name: Units(value["r_unit_ohm"], value["c_unit_ff"] * 1e-15, value["r_string_ohm"])
             for name, value in record["units"].items()}
    if extracted:
        runs = {"ota": record["ota"]["corners"][corner],
                "buffer": record["buffer"]["corners"][corner]}
        if silicon:
            runs = record["silicon"][corner]
    else:
        targets = replace(targets, wiring=design_file.Wiring.none())
        runs = record["schematic"]["silicon" if silicon else "simulated"][corner]
    if silicon:
        measured = record["silicon"][corner]
        units[corner] = Units(measured["r_unit_ohm"], units[corner].c_unit,
                              measured["r_string_ohm"])
    ota_size = ota.OtaSize(**{key: value for key, value in record["ota"]["size"].items()
                              if key not in ("tail_ua", "supply_ua")})
    fraction = record["target"]["vcm_fraction"]
    count = record["cap"]["units"]
    target = target_of(design, targets, fraction, cap_units=count)
    ota_figures = ota.evaluate(ota_size, corner, units[corner], tables, target)
    if amplitude is not None:
        tail, effective, vgs_of = ota_figures.large_inputs
        ota_figures.gm_large = ota.describing_gm(amplitude * math.sin(math.pi / design.phases),
                                                 tail, effective, vgs_of)
    # the sized OTA's own small-signal run, as the size step used it
    run = runs["ota"]
    ota.take_run(ota_figures, dict(gm=run["gm_small_us"] * 1e-6, f_mirror=run["f_mirror_mhz"] * 1e6,
                                   c_in=run["cin_ff"] * 1e-15))
    buffer_size = buffer.BufferSize(**{key: value for key, value in record["buffer"]["size"].items()
                                       if key not in ("tail_ua", "output_ua", "supply_ua",
                                                      "nulling_units")})
    buffer_target = buffer_target_of(design, targets, [ota_figures], fraction, cap_units=count)
    buffer_target = replace(buffer_target, next_gate_f={corner: ota_figures.c_in})
    buffer_figures = buffer.evaluate(buffer_size, corner, units[corner].r_unit, tables,
                                     buffer_target, units[corner].r_string)
    # the sized buffer's own small-signal run, as the size step used it
    run = runs["buffer"]
    buffer_figures.gain, buffer_figures.a2 = run["gain"], run["a2_s2"]
    buffer_figures.a1 = 1e-6 / (2 * math.pi * run["f_buffer_mhz"])
    buffer_figures.c_v = run["c_v_ff"] * 1e-15
    gm = ota_figures.gm_large if amplitude is not None else ota_figures.gm_small
    stage = buffer.stage_of(buffer_figures, gm, ota_figures.g_out, ota_figures.c_stage,
                            units[corner].r_unit, buffer_target, target.z_parasitic,
                            ota_figures.f_mirror)
    prediction = theory.predict(stage, design.phases)
    return Tool(prediction.threshold, prediction.frequency), stage


@dataclass(frozen=True)
class Miss:
    key: str                   # pending row, None where no row may stand for it
    text: str


@dataclass
class Row:
    corner: str
    tool: Tool
    ring_threshold: float
    ring_frequency: float
    bracketed: bool
    rates: tuple
    ratio: float               # of the amplitude run
    reached_frequency: float
    amplitude: float           # peak, V
    large_frequency: float     # the tool's at that amplitude
    misses: list
    start_ratio: float = math.nan      # of the large-start run
    history: tuple = ()                # (window end, swing), V peak to peak
    settled_swing: float = math.nan    # from SETTLE_BY to the end
    failed: list = field(default_factory=list)    # Miss of every run that gave no figure

    @property
    def small_error(self):
        return 100 * (self.ring_frequency / self.tool.frequency - 1)

    @property
    def large_error(self):
        return 100 * (self.reached_frequency / self.large_frequency - 1)


def judge(row):
    row.misses = list(row.failed)
    unmeasured = {miss.key for miss in row.failed}
    if THRESHOLD_ROW not in unmeasured:
        if not row.bracketed:
            row.misses.append(Miss(None, "the ring's threshold lies outside the two runs"))
        difference = row.ring_threshold - row.tool.threshold
        if outside(difference, -THRESHOLD_AIM, THRESHOLD_AIM):
            row.misses.append(Miss(THRESHOLD_ROW, f"threshold {difference:+.3f} "
                                                  f"(aim {THRESHOLD_AIM:g})"))
        if outside(row.small_error, -FREQUENCY_AIM, FREQUENCY_AIM):
            row.misses.append(Miss(SMALL_ROW, f"small-signal frequency {row.small_error:+.2f} % "
                                              f"(aim {FREQUENCY_AIM:g} %)"))
    if LARGE_ROW not in unmeasured and outside(row.large_error, -LARGE_AIM, LARGE_AIM):
        row.misses.append(Miss(LARGE_ROW, f"frequency at the reached amplitude "
                                          f"{row.large_error:+.2f} % (aim {LARGE_AIM:g} %)"))
    if LARGE_START_ROW not in unmeasured and not row.settled_swing < SWING_LIMIT:
        row.misses.append(Miss(LARGE_START_ROW, f"large start still swings "
                                                f"{row.settled_swing * 1000:.0f} mVpp after "
                                                f"{SETTLE_BY * 1e6:g} us (limit "
                                                f"{SWING_LIMIT * 1000:g} mVpp)"))
    return row


def study(design_path, wiring, sized, tables_folder, cells, runs, workers=None, points=POINTS,
          extracted=False, silicon=False):
    """The ring against the tool at each point; with extracted cells the tool counts the
    wiring file's capacitances, as the size step does, and with silicon every
    res_xhigh_po takes its silicon value on both sides."""
    unknown = [corner for corner in points if corner not in POINTS]
    if unknown or not points:
        raise DesignError(f"ring points must be among {', '.join(POINTS)}, not {', '.join(points)}")
    design = design_file.load(design_path)
    targets = design_file.load_targets(design_path, wiring)
    record = design_file.load_sized(sized, design_path)
    tables = ota.load_tables(tables_folder)
    vcm_fraction = record["target"]["vcm_fraction"]

    def values(corner, ratio, kick=None, stop=None):
        found = dict(ratio=ratio, r2=r2s[corner], vcmfrac=vcm_fraction)
        if kick is not None:
            found["kick"] = kick
        if stop is not None:
            found["tstop"] = stop
        return found

    tools, r2s, jobs = {}, {}, []
    for corner in points:
        tool, _ = tool_side(record, design, targets, tables, corner, extracted=extracted,
                            silicon=silicon)
        unit = record["silicon" if silicon else "units"][corner]["r_unit_ohm"]
        r2s[corner] = design.res.r2_units * unit
        tool.ratios = (tool.threshold - BRACKET, tool.threshold + BRACKET)
        tools[corner] = tool
        for side, ratio in zip(("low", "high"), tool.ratios):
            jobs.append((attempt, (small_signal, corner, values(corner, ratio, stop=SMALL_STOP),
                                   cells, Path(runs) / f"{corner}_{side}", silicon)))
    first = run_all(jobs, workers)
    pairs = {corner: first[2 * index:2 * index + 2] for index, corner in enumerate(points)}

    # a pair that failed or does not bracket its threshold runs once more, wider
    again = [corner for corner in points if not brackets(pairs[corner], tools[corner].ratios)]
    jobs = []
    for corner in again:
        tools[corner].ratios = (tools[corner].threshold - WIDE, tools[corner].threshold + WIDE)
        for side, ratio in zip(("wide_low", "wide_high"), tools[corner].ratios):
            jobs.append((attempt, (small_signal, corner, values(corner, ratio, stop=SMALL_STOP),
                                   cells, Path(runs) / f"{corner}_{side}", silicon)))
    retried = run_all(jobs, workers) if jobs else []
    for index, corner in enumerate(again):
        pairs[corner] = retried[2 * index:2 * index + 2]

    # a second, narrow pair of runs about the first estimate, and the amplitude run
    estimates, failed, jobs, placed = {}, {corner: [] for corner in points}, [], []
    for corner in points:
        text = failure(pairs[corner])
        if text:
            failed[corner] += unfound(text)
            continue
        estimate, _, _ = zero_growth(tools[corner].ratios, pairs[corner])
        estimates[corner] = (estimate - FINE, estimate + FINE)
        for side, ratio in zip(("near_low", "near_high"), estimates[corner]):
            jobs.append((attempt, (small_signal, corner, values(corner, ratio, stop=SMALL_STOP),
                                   cells, Path(runs) / f"{corner}_{side}", silicon)))
        jobs.append((attempt, (reached, corner, values(corner, ABOVE * estimate), cells,
                               Path(runs) / f"{corner}_above", silicon)))
        placed.append(corner)
    results = run_all(jobs, workers) if jobs else []
    second = {corner: results[3 * index:3 * index + 3] for index, corner in enumerate(placed)}

    # the large start, just under the ring's own threshold
    found, jobs, started = {}, [], []
    for corner in points:
        threshold = small = amplitude = frequency = math.nan
        low = high = None
        bracketed = False
        if corner in second:
            low, high, above = second[corner]
            text = failure((low, high))
            if text:
                failed[corner] += unfound(text)
                low = high = None
            else:
                try:
                    threshold, small, bracketed = zero_growth(estimates[corner], (low, high))
                except DesignError as error:
                    failed[corner] += unfound(f"{corner}: {error}")
            if isinstance(above, Failed):
                failed[corner].append(Miss(LARGE_ROW, f"no reached amplitude: {above.text}"))
            else:
                frequency, amplitude = above
        else:
            failed[corner].append(Miss(LARGE_ROW, "no reached amplitude without a threshold"))
        found[corner] = (low, high, frequency, amplitude, threshold, small, bracketed)
        if math.isfinite(threshold):
            start = values(corner, threshold - BELOW, LARGE_KICK)
            jobs.append((attempt, (large_start, corner, start, cells,
                                   Path(runs) / f"{corner}_large_start", silicon)))
            started.append(corner)
        else:
            failed[corner].append(Miss(LARGE_START_ROW, "no large start without a threshold"))
    third = dict(zip(started, run_all(jobs, workers))) if started else {}

    rows = []
    for corner in points:
        low, high, frequency, amplitude, threshold, small, bracketed = found[corner]
        history, settled = (), math.nan
        if isinstance(third.get(corner), Failed):
            failed[corner].append(Miss(LARGE_START_ROW, f"no large start: {third[corner].text}"))
        elif corner in third:
            history, settled = third[corner]
        large = math.nan
        if math.isfinite(amplitude):
            large = tool_side(record, design, targets, tables, corner, amplitude,
                              extracted, silicon)[0].frequency
        rates = tuple(item.percent_a_microsecond if item is not None else math.nan
                      for item in (low, high))
        rows.append(judge(Row(corner, tools[corner], threshold, small, bracketed, rates,
                              ABOVE * threshold, frequency, amplitude, large, [],
                              threshold - BELOW, tuple(history), settled, failed[corner])))
    return rows


def shown(value, spec):
    """A figure as printed, or -- where its run gave none."""
    return format(value, spec) if math.isfinite(value) else "--"


def report(rows, listed, suffix=""):
    """Printed lines, and whether every miss is on the pending list.

    A study on other cells names its misses with a suffix, so that the rows
    listed for it hold nothing of the schematic study.
    """
    if not rows:
        raise DesignError("no ring rows to judge")
    lines, failed, held = [], [], []
    for row in rows:
        notes = []
        for miss in row.misses:
            key = miss.key and miss.key + suffix
            if key in listed:
                notes.append(f"listed miss under {key}: {miss.text}")
                held.append(key)
            else:
                notes.append(f"miss: {miss.text}")
                failed.append(row.corner)
        verdict = "; ".join(notes) if notes else "ok"
        lines.append(f"{row.corner:8s} threshold tool {shown(row.tool.threshold, '.3f')} ring "
                     f"{shown(row.ring_threshold, '.3f')}; small-signal tool "
                     f"{shown(row.tool.frequency / 1e3, '.1f')} kHz ring "
                     f"{shown(row.ring_frequency / 1e3, '.1f')} kHz; at "
                     f"{shown(row.amplitude * 2000, '.0f')} mVpp tool "
                     f"{shown(row.large_frequency / 1e3, '.1f')} kHz ring "
                     f"{shown(row.reached_frequency / 1e3, '.1f')} kHz; large start "
                     f"{shown(row.settled_swing * 1000, '.0f')} mVpp after {SETTLE_BY * 1e6:g} us; "
                     f"{verdict}")

    corners = list(dict.fromkeys(failed))
    if corners:
        lines.append(f"ring study failed at {', '.join(corners)} with misses not on the "
                     f"pending list")
    elif held:
        lines.append(f"ring study agrees but for listed misses "
                     f"({', '.join(dict.fromkeys(held))})")
    else:
        lines.append(f"ring study agrees at {len(rows)} corners")
    return lines, not corners


def write(rows, csv_path, tables_path, note=""):
    csv_path, tables_path = Path(csv_path), Path(tables_path)
    csv_path.parent.mkdir(parents=True, exist_ok=True)
    with csv_path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "tool_ratio", "ring_ratio", "rate_low_pct_us", "rate_high_pct_us",
                         "tool_khz", "ring_khz", "run_ratio", "amplitude_mvpp", "tool_large_khz",
                         "ring_large_khz", "start_ratio", "settled_mvpp", "misses"])
        for row in rows:
            writer.writerow([row.corner, shown(row.tool.threshold, ".4f"),
                             shown(row.ring_threshold, ".4f"), shown(row.rates[0], ".3f"),
                             shown(row.rates[1], ".3f"), shown(row.tool.frequency / 1e3, ".1f"),
                             shown(row.ring_frequency / 1e3, ".1f"), shown(row.ratio, ".4f"),
                             shown(row.amplitude * 2000, ".0f"),
                             shown(row.large_frequency / 1e3, ".1f"),
                             shown(row.reached_frequency / 1e3, ".1f"),
                             shown(row.start_ratio, ".4f"), shown(row.settled_swing * 1000, ".0f"),
                             "; ".join(miss.text for miss in row.misses)])
    lines = [".. " + "-" * 75, f".. {tables_path.name}: generated by {COMMAND}, not edited",
             ".. " + "-" * 75, "",
             f"The threshold and frequencies below come from ``{COMMAND}``.{note}", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - tool (R1/R2)th", "     - ring (R1/R2)th",
             "     - growth at the two runs (%/us)", "     - tool small-signal (kHz)",
             "     - ring small-signal (kHz)", "     - error (%)", "     - reached (mVpp)",
             "     - tool at that amplitude (kHz)", "     - ring (kHz)", "     - error (%)"]
    for row in rows:
        lines += [f"   * - {row.corner}", f"     - {shown(row.tool.threshold, '.3f')}",
                  f"     - {shown(row.ring_threshold, '.3f')}",
                  f"     - {shown(row.rates[0], '+.2f')}, {shown(row.rates[1], '+.2f')}",
                  f"     - {shown(row.tool.frequency / 1e3, '.1f')}",
                  f"     - {shown(row.ring_frequency / 1e3, '.1f')}",
                  f"     - {shown(row.small_error, '+.2f')}",
                  f"     - {shown(row.amplitude * 2000, '.0f')}",
                  f"     - {shown(row.large_frequency / 1e3, '.1f')}",
                  f"     - {shown(row.reached_frequency / 1e3, '.1f')}",
                  f"     - {shown(row.large_error, '+.2f')}"]
    lines += ["", f"The large-start runs below begin with z1 {LARGE_KICK * 1000:g} mV above vcm, at "
                  f"R1/R2 {BELOW:g} under the ring's own threshold, and give the peak-to-peak "
                  f"swing of w1 over {WINDOW * 1e6:g} us windows ending at the times named, and "
                  f"from {SETTLE_BY * 1e6:g} us to the end of the run.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - R1/R2"]
    lines += [f"     - {end * 1e6:g} us (mVpp)" for end in HISTORY]
    lines += [f"     - after {SETTLE_BY * 1e6:g} us (mVpp)"]
    for row in rows:
        lines += [f"   * - {row.corner}", f"     - {shown(row.start_ratio, '.3f')}"]
        swings = [swing for _, swing in row.history] or [math.nan] * len(HISTORY)
        lines += [f"     - {shown(swing * 1000, '.0f')}" for swing in swings]
        lines += [f"     - {shown(row.settled_swing * 1000, '.0f')}"]
    lines.append("")
    tables_path.parent.mkdir(parents=True, exist_ok=True)
    tables_path.write_text("\n".join(lines))

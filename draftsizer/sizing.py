# ---------------------------------------------------------------------------
# sizing.py: the size step, from targets and tables to design.json
# ---------------------------------------------------------------------------
import json
import math
from dataclasses import replace
from pathlib import Path

from draftsizer import DesignError, number, outside, passives, theory
from draftsizer.cells import agc, bias, buffer, control, ota, spacing
from draftsizer import design as design_file
from draftsizer.corners import CORNERS, RESISTOR_CASES, SIGNOFF_CORNERS
from draftsizer.cells.ota import _rounded
from draftsizer.gmid import DEVICES, WIDTH_UM
from draftsizer.spice import run_all

ROUNDS = 4                 # OTA and buffer sized in turn until the buffer stays put
CENTRING_ROUNDS = 4        # OTA and MiM count chosen again with the runs' frequency error
VCM_STEP = 0.01            # of vdd, between the vcm levels tried
MISMATCH_RUNS = 48         # distinct device sizes whose mismatch is simulated
FREQUENCY_CORNERS = ("ss_hot", "ff_cold")    # slowest and fastest signoff corner


def middle_count(design):
    counts = design.cap.counts(design.phases)
    return counts[len(counts) // 2]


def target_of(design, targets, fraction, least=ota.HEADROOM_AIM, cap_units=None):
    res = design.res
    count = cap_units or middle_count(design)
    return ota.Target(phases=design.phases, frequency=targets.frequency_hz,
                      amplitude_peak=targets.amplitude_mvpp / 2000,
                      vcm_fraction=fraction, cap_units=count,
                      r1_units=res.r1_units, r2_units=res.r2_units,
                      z_parasitic=targets.wiring.z_at(count), ref_ua=targets.ref_ua,
                      startup_peak=targets.startup_mvpp / 2000, least_headroom=least,
                      inner_wiring=tuple(sorted(targets.wiring.ota_inner.items())),
                      z_per_unit=targets.wiring.z_per_unit)


def buffer_target_of(design, targets, ota_figures, fraction, least=ota.HEADROOM_AIM,
                     cap_units=None):
    res = design.res
    wiring = targets.wiring
    return buffer.BufferTarget(
        phases=design.phases, amplitude_peak=targets.amplitude_mvpp / 2000,
        vcm_fraction=fraction, r1_units=res.r1_units,
        r2_units=res.r2_units, cap_units=cap_units or middle_count(design), ref_ua=targets.ref_ua,
        ota_out_f=targets.ota_out_f,
        unit_sigma=buffer.XPOLY_MISMATCH / math.sqrt(design.strings.width_um
                                                     * design.strings.length_um), kit=design.kit,
        next_gate_f={item.corner: item.c_in for item in ota_figures},
        startup_peak=targets.startup_mvpp / 2000, least_headroom=least,
        wiring_v_f=wiring.v_f, wiring_w_f=wiring.w_f,
        inner_wiring=tuple(sorted(wiring.buffer_inner.items())))


def vcm_grid(targets):
    """vcm over vdd from the lowest the design allows up, in VCM_STEP, with the wiring
    file's vcm first where it lies on the grid."""
    count = round((targets.vcm_high - targets.vcm_low) / VCM_STEP)
    grid = [round(targets.vcm_low + index * VCM_STEP, 4) for index in range(count + 1)]
    recorded = targets.wiring.choices.get("vcm_fraction")
    if recorded in grid:
        grid.remove(recorded)
        grid.insert(0, recorded)
    return grid


def preferred(choices):
    """The OTA with its MiM count and the buffer that the wiring file was extracted
    from, as the searches record them, or None where the file does not hold them."""
    def pick(*keys):
        return tuple(choices[key] for key in keys) if all(key in choices for key in keys) \
            else None

    ota_fields = pick("ota_pair_l", "ota_pair_fingers", "ota_mirror_l", "ota_mirror_fingers",
                      "ota_tail_fingers", "ota_degeneration_units")
    count = pick("cap_units")
    buffer_fields = pick("buffer_pair_l", "buffer_pair_fingers", "buffer_tail_fingers",
                         "buffer_degeneration_units", "buffer_output_fingers",
                         "buffer_cc_side_um")
    ota_key = (ota_fields, count[0]) if ota_fields and count else None
    return ota_key, buffer_fields


class MismatchRuns:
    """Kit mismatch of a device size at a current, one ngspice run each, cached."""

    def __init__(self, tables, runs):
        self.tables, self.runs, self.cache = tables, Path(runs), {}

    def _job(self, device, length, fingers, current):
        table = self.tables[device, "tt"]
        vgs = table.vgs_for(length, current / (fingers * WIDTH_UM), 0.5)
        folder = self.runs / f"mismatch_{device}_l{length:g}_f{fingers}_{current * 1e6:g}ua"
        model, sign = DEVICES[device]
        return buffer.current_spread, (model, length, fingers, vgs, folder, 11, sign)

    def prefetch(self, requests):
        """Run every request not yet cached, side by side."""
        missing = []
        for device, length, fingers, current in requests:
            key = (device, length, fingers, round(current, 12))
            if key not in self.cache and key not in missing:
                missing.append(key)
        if not missing:
            return
        if len(self.cache) + len(missing) > MISMATCH_RUNS:
            raise DesignError(f"more than {MISMATCH_RUNS} mismatch runs in one sizing")
        for key, spread in zip(missing, run_all([self._job(*key) for key in missing])):
            self.cache[key] = spread

    def __call__(self, device, length, fingers, current):
        self.prefetch([(device, length, fingers, current)])
        return self.cache[device, length, fingers, round(current, 12)]


def stage_maker(buffer_figures, buffer_target, z_wiring):
    """The theory stage of an OTA corner with the buffer of the same corner."""
    by_corner = {item.corner: item for item in buffer_figures}

    def stage_of(item):
        return buffer.stage_of(by_corner[item.corner], item.gm_large, item.g_out, item.c_stage,
                               item.r_unit, buffer_target, z_wiring, item.f_mirror)

    return stage_of


def report(chosen, figures, target):
    lines = [f"ota: pair {ota.PAIR} L {chosen.pair_l:g} um, {chosen.pair_fingers} fingers; "
             f"mirror {ota.MIRROR} L {chosen.mirror_l:g} um, {chosen.mirror_fingers} fingers; "
             f"tail {ota.TAIL} L {chosen.tail_l:g} um, {chosen.tail_fingers} fingers "
             f"(reference {chosen.ref_fingers}); degeneration {chosen.degeneration_units} "
             f"units a side",
             f"ota: tail {chosen.tail_ua:.2f} uA a side, {chosen.supply_ua:.2f} uA with the "
             f"reference, input peak {target.input_peak * 1000:.1f} mV",
             f"{'corner':8s} {'Gm uS':>7s} {'Gm_ls uS':>9s} {'Rout MOhm':>10s} {'gm Rs':>6s} "
             f"{'tail mV':>8s} {'pair mV':>8s} {'mirror mV':>10s} {'f MHz':>7s}"]
    for item in figures:
        lines.append(f"{item.corner:8s} {item.gm_small * 1e6:7.2f} {item.gm_large * 1e6:9.2f} "
                     f"{1e-6 / item.g_out:10.2f} {item.gm_rs:6.2f} "
                     f"{item.margins['tail'] * 1000:8.0f} {item.margins['pair'] * 1000:8.0f} "
                     f"{item.margins['mirror'] * 1000:10.0f} {item.frequency / 1e6:7.3f}")
    lines.append("ota: margins at the start-up peak; Gm and frequency from the OTA's own run "
                 "with the sized buffer")
    return lines


def buffer_report(chosen, figures):
    lines = [f"buffer: pairs {ota.PAIR} L {chosen.pair_l:g} um, {chosen.pair_fingers} fingers; "
             f"tails {chosen.tail_fingers} fingers at {chosen.tail_ua:g} uA a side; degeneration "
             f"{chosen.degeneration_units} units a side; mirror {chosen.mirror_fingers}, output "
             f"{chosen.output_fingers}, sink {chosen.sink_fingers} fingers; Cc {chosen.cc_side_um:g} "
             f"um MiM",
             f"buffer: {chosen.supply_ua:.1f} uA with the reference (output stage "
             f"{chosen.output_ua:.1f} uA)",
             f"{'corner':8s} {'gain':>7s} {'|H| 1MHz':>9s} {'lag deg':>8s} {'BW MHz':>7s} "
             f"{'(R1/R2)th':>10s} {'f MHz':>7s}"]
    for item in figures:
        one = item.response(1e6)
        lag = -math.degrees(math.atan2(one.imag, one.real))
        threshold = "--" if math.isnan(item.threshold) else f"{item.threshold:.3f}"
        frequency = "--" if math.isnan(item.frequency) else f"{item.frequency / 1e6:.3f}"
        lines.append(f"{item.corner:8s} {item.gain:7.4f} {abs(one):9.4f} {lag:8.2f} "
                     f"{item.bandwidth / 1e6:7.1f} {threshold:>10s} {frequency:>7s}")
    typical = figures[0]
    lines.append(f"buffer: gain spread {typical.spread:.2f} % (one sigma) at the regulated "
                 f"amplitude, offset {typical.offset * 1000:.2f} mV (one sigma), at tt")
    return lines


def least_headroom(cells, corner, peak):
    """The least margin of a corner and peak over the cells: (margin, cell, device)."""
    found = []
    for cell, figures in cells.items():
        for item in figures:
            if item.corner == corner:
                part = min(item.headroom[peak], key=item.headroom[peak].get)
                found.append((item.headroom[peak][part], cell, part))
    if not found:
        raise DesignError(f"no figures at {corner} to judge for headroom")
    return min(found)


def headroom_report(cells, targets, fraction):
    """The least headroom at each point and swing, by both tests."""
    lines = [f"headroom at vcm = {fraction:.2f} of vdd ({ota.HEADROOM_AIM * 1000:g} mV aimed for; "
             f"the saturation test binds, VDS - VDSAT beside it)",
             f"{'corner':8s} {'swing':>12s} {'least mV':>9s}  {'device':14s} {'VDS-VDSAT mV':>13s}"]
    for corner in CORNERS:
        for peak, swing in (("regulated", targets.amplitude_mvpp), ("startup", targets.startup_mvpp)):
            margin, cell, part = least_headroom(cells, corner, peak)
            vdsat = least_headroom(cells, corner, f"{peak}_vdsat")[0]
            lines.append(f"{corner:8s} {swing:8.0f} mVpp {margin * 1000:9.0f}  "
                         f"{cell + ' ' + part:14s} {vdsat * 1000:13.0f}")
    return lines


def buffer_load(target, ota_item):
    """The buffer's load at w: the amux3 input, the next OTA's input and the wiring."""
    return buffer.LOAD_F + ota_item.c_in + target.wiring_w_f


def size_at(fraction, least, design, targets, units, tables, mismatch, runs, scale=None,
            count=None):
    """OTA, MiM count and buffer at one vcm, with their own small-signal runs; refuses with
    the reason. scale carries each corner's frequency error of the search from a round before."""
    counts = design.cap.counts(design.phases)
    target = target_of(design, targets, fraction, least, count)
    folder = Path(runs) / f"vcm{fraction:.2f}"
    prefer_ota, prefer_buffer = preferred(targets.wiring.choices)

    def measure_ota(chosen, figures):
        jobs = [(ota.characterise, (design, {"ota": ota.as_dict(chosen, figures)}, item.corner,
                                    fraction, targets.ref_ua, folder / f"ota_{item.corner}",
                                    False, target.inner_wiring))
                for item in figures]
        for item, measured in zip(figures, run_all(jobs)):
            ota.take_run(item, measured)

    # OTA with an ideal buffer, then OTA and buffer in turn, each OTA with its own run
    chosen, figures, count = ota.size(target, units, tables, counts=counts, scale=scale,
                                      prefer=prefer_ota)
    previous = None
    for _ in range(ROUNDS):
        target = replace(target, cap_units=count, z_parasitic=targets.wiring.z_at(count))
        measure_ota(chosen, figures)
        buffer_target = buffer_target_of(design, targets, figures, fraction, least, count)
        ota_corners = {item.corner: item for item in figures}
        sized_buffer, buffer_figures = buffer.size(buffer_target, units, tables, ota_corners,
                                                   mismatch, target.z_parasitic, prefer_buffer)
        if sized_buffer == previous:
            break
        previous = sized_buffer
        # each keeps its last size while that still meets every window, so the
        # rounds settle rather than trade two near choices
        prefer_buffer = buffer.recorded_size(sized_buffer)
        prefer_ota = (ota.recorded_size(chosen), count)
        stage_of = stage_maker(buffer_figures, buffer_target, target.z_parasitic)
        chosen, figures, count = ota.size(target, units, tables, stage_of, counts, scale,
                                          prefer_ota)
    else:
        raise DesignError(f"OTA and buffer sizes still move after {ROUNDS} rounds")

    # the buffer's own small-signal run replaces its model in every prediction
    record_buffer = buffer.as_dict(sized_buffer, buffer_figures)
    ota_corners = {item.corner: item for item in figures}
    jobs = [(buffer.characterise,
             (design, {"buffer": record_buffer}, item.corner,
              (target.r1_units + target.r2_units) * units[item.corner].r_unit,
              buffer_load(buffer_target, ota_corners[item.corner]), fraction, targets.ref_ua,
              folder / f"buffer_{item.corner}", False, buffer_target.inner_wiring))
            for item in buffer_figures]
    for item, measured in zip(buffer_figures, run_all(jobs)):
        buffer.take_run(item, measured, buffer_target.wiring_v_f)
    by_corner = {item.corner: item for item in buffer_figures}
    stage_of = stage_maker(buffer_figures, buffer_target, target.z_parasitic)
    predictions, stages = {}, {}
    for item in figures:
        stages[item.corner] = stage_of(item)
        prediction = theory.predict(stages[item.corner], target.phases)
        predictions[item.corner] = prediction
        item.frequency = prediction.frequency
        if item.corner in SIGNOFF_CORNERS:
            by_corner[item.corner].threshold = prediction.threshold
            by_corner[item.corner].frequency = prediction.frequency
            why = buffer.judge_threshold(prediction.threshold, buffer_target.swapped_ratio)
            if why:
                raise DesignError(f"with the sized cells' small-signal runs the threshold {why} "
                                  f"at {item.corner}")
            why = ota.judge_frequency(prediction.frequency, item.corner)
            if why:
                raise DesignError(f"with the sized cells' small-signal runs the frequency is {why}")
    cells = {"ota": figures, "buffer": buffer_figures}
    least_found = min(least_headroom(cells, corner, "startup")[0] for corner in CORNERS)
    return dict(fraction=fraction, target=target, chosen=chosen, figures=figures,
                buffer=sized_buffer, buffer_figures=buffer_figures, cells=cells,
                least=least_found, buffer_target=buffer_target, predictions=predictions,
                stages=stages,
                count=count, estimates={item.corner: item.estimate for item in figures},
                margins=ota.margins([predictions[name].frequency for name in SIGNOFF_CORNERS]))


def centred(fraction, least, design, targets, units, tables, mismatch, runs):
    """size_at again, with the last round's frequency error, until the margins are equal.

    The search predicts from the device tables and the runs move the frequency
    by a few percent, so each round scales the search by the error of the last.
    The most nearly equal round is kept.
    """
    scale, count, rounds = {}, None, []
    for _ in range(CENTRING_ROUNDS):
        sized = size_at(fraction, least, design, targets, units, tables, mismatch, runs, scale,
                        count)
        low, high = sized["margins"]
        rounds.append(sized)
        if abs(low - high) <= ota.BALANCE:
            break
        count = sized["count"]
        scale = {name: scale.get(name, 1.0) * sized["predictions"][name].frequency
                 / sized["estimates"][name] for name in SIGNOFF_CORNERS}
    kept = min(rounds, key=lambda item: imbalance(*item["margins"]))
    kept["rounds"] = [(item["count"], item["chosen"].tail_ua, item["chosen"].degeneration_units,
                       item["chosen"].pair_fingers, *item["margins"]) for item in rounds]
    return kept


def imbalance(low, high):
    """How far two margins differ, where a margin that is no number differs most."""
    return math.inf if outside(low) or outside(high) else abs(low - high)


def cell_runs(design, targets, sized, units, tables, runs, silicon, wired=True, reference=None):
    """Threshold, frequency and the cells' run figures at every corner.

    The sized OTA and buffer are evaluated and run again, with each
    res_xhigh_po at its silicon value where silicon is set, without the drawn
    cells' wiring where wired is not, which is what the schematic ring study
    replays, and with the buffers at mso3_bias's reference current of each
    corner, {corner: uA}, where reference is given rather than at the design's.
    Their runs replace the models in the stage, as in the size step itself.
    """
    fraction, target = sized["fraction"], sized["target"]
    buffer_target = sized["buffer_target"]
    if not wired:
        target = replace(target, z_parasitic=0.0, inner_wiring=())
        buffer_target = replace(buffer_target, ota_out_f=0.0, wiring_v_f=0.0, wiring_w_f=0.0,
                                inner_wiring=())
    suffix = (("_silicon" if silicon else "") + ("" if wired else "_schematic")
              + ("_reference" if reference else ""))
    buffer_ua = {name: reference[name] if reference else targets.ref_ua for name in CORNERS}
    folder = Path(runs) / f"vcm{fraction:.2f}"
    ota_record = {"ota": ota.as_dict(sized["chosen"], sized["figures"])}
    buffer_record = {"buffer": buffer.as_dict(sized["buffer"], sized["buffer_figures"])}
    names = list(CORNERS)
    models = {name: ota.evaluate(sized["chosen"], name, units[name], tables, target)
              for name in names}
    ota_runs = run_all([(ota.characterise, (design, ota_record, name, fraction, targets.ref_ua,
                                            folder / f"ota_{name}{suffix}", silicon,
                                            target.inner_wiring)) for name in names])
    for name, measured in zip(names, ota_runs):
        ota.take_run(models[name], measured)
    buffer_runs = run_all([(buffer.characterise,
                            (design, buffer_record, name,
                             (target.r1_units + target.r2_units) * units[name].r_unit,
                             buffer_load(buffer_target, models[name]), fraction, buffer_ua[name],
                             folder / f"buffer_{name}{suffix}", silicon,
                             buffer_target.inner_wiring)) for name in names])
    predictions, figures, stages = {}, {}, {}
    for name, measured in zip(names, buffer_runs):
        stage_ota = models[name]
        corner_target = replace(buffer_target, next_gate_f={name: stage_ota.c_in})
        sized_buffer = replace(sized["buffer"], ref_ua=buffer_ua[name])
        stage_buffer = buffer.take_run(buffer.evaluate(sized_buffer, name, units[name].r_unit,
                                                       tables, corner_target,
                                                       units[name].r_string),
                                       measured, corner_target.wiring_v_f)
        stage = buffer.stage_of(stage_buffer, stage_ota.gm_large, stage_ota.g_out,
                                stage_ota.c_stage, stage_ota.r_unit, corner_target,
                                target.z_parasitic, stage_ota.f_mirror)
        stages[name] = stage
        predictions[name] = theory.predict(stage, target.phases)
        figures[name] = dict(
            ota=dict(gm_small_us=stage_ota.gm_small * 1e6, f_mirror_mhz=stage_ota.f_mirror / 1e6,
                     cin_ff=stage_ota.c_in * 1e15),
            buffer=dict(gain=stage_buffer.gain, f_buffer_mhz=stage_buffer.f_buffer / 1e6,
                        a2_s2=stage_buffer.a2, c_v_ff=stage_buffer.c_v * 1e15))
    return predictions, figures, stages


def control_range(design, targets, sized, units, silicon_units, tables, runs):
    """R1a, R1b and the control device from the thresholds with both resistor values."""
    silicon, measured, stages = cell_runs(design, targets, sized, silicon_units, tables, runs, True)
    thresholds, r_units = {}, {}
    for name in CORNERS:
        thresholds[name, "simulated"] = sized["predictions"][name].threshold
        thresholds[name, "silicon"] = silicon[name].threshold
        r_units[name, "simulated"] = units[name].r_unit
        r_units[name, "silicon"] = silicon_units[name].r_unit
    choice, points = control.size(design, thresholds, r_units, sized["fraction"], runs)
    return silicon, measured, stages, choice, points


def amplitude_loop(design, targets, sized, silicon, silicon_stages, choice, points, units,
                   silicon_units, tables, runs):
    """Detector, integrator and precharge at the control device's range."""
    thresholds, stages, r_units = {}, {}, {}
    for name in CORNERS:
        for case in RESISTOR_CASES:
            simulated = case == "simulated"
            thresholds[name, case] = (sized["predictions"] if simulated else silicon)[name].threshold
            stages[name, case] = (sized["stages"] if simulated else silicon_stages)[name]
            r_units[name, case] = (units if simulated else silicon_units)[name].r_unit
    counts = dict(r2_units=design.res.r2_units, r1a_units=choice.r1a_units,
                  r1b_units=choice.r1b_units)
    return agc.size(design, targets, sized["fraction"], control.as_dict(choice, points), counts,
                    r_units, stages, thresholds, tables, MismatchRuns(tables, Path(runs) / "agc"),
                    runs)


def spacing_sigmas(record, unit_sigma, tail_sigma):
    """One sigma of each part's relative spread a stage, for the phase-spacing budget.

    record holds the ota, buffer, control and res entries as design.json keeps
    them, unit_sigma is one array unit's relative mismatch and tail_sigma one
    OTA tail device's relative current spread. A missing or non-finite figure
    and a count or threshold that is not positive are refused.
    """
    def figure(*keys):
        value = record
        for key in keys:
            if not isinstance(value, dict) or key not in value:
                raise DesignError(f"spacing: the size step's record lacks {'.'.join(keys)}")
            value = value[key]
        return number(value, ".".join(keys), "spacing")

    def positive(*keys):
        value = figure(*keys)
        if value <= 0:
            raise DesignError(f"spacing: {'.'.join(keys)} is {value:g}, not positive")
        return value

    unit_sigma = number(unit_sigma, "the unit's mismatch", "spacing")
    tail_sigma = number(tail_sigma, "the OTA tail's spread", "spacing")
    r1_units = positive("res", "r1a_units") + positive("res", "r1b_units")
    r2_units = positive("res", "r2_units")
    gm_rs = positive("ota", "corners", "tt", "gm_rs")
    # the degeneration is one string of 2 N units between the sources
    string = unit_sigma / math.sqrt(2 * positive("ota", "size", "degeneration_units"))
    typical = "control", "points", "tt_simulated"
    return {
        # Gm = gm/(1 + gm Rs) with gm taken as following the tail current, so near
        # gm Rs = 1 the tail and the string each enter at about half their spread
        "gm/C": math.hypot(tail_sigma, gm_rs * string) / (1 + gm_rs),
        "buffer gain": figure("buffer", "corners", "tt", "spread_pct") / 100,
        "R1/R2": unit_sigma * math.sqrt(1 / r1_units + 1 / r2_units),
        # estimated from the fully-on spread of the smallest ratio, which is what
        # the control range's own mismatch run gives
        "control": figure(*typical, "sigma") / positive(*typical, "threshold"),
    }


def spacing_record(result):
    """The phase-spacing budget as design.json keeps it."""
    parts = {part: dict(sigma=share.sigma, deg_per_sigma=share.per_sigma, alone_deg=share.alone,
                        share=share.share)
             for part, share in result.parts.items()}
    return _rounded(dict(worst_deg=result.worst, sigma_deg=result.sigma, factor=result.factor,
                         budget_deg=spacing.BUDGET_DEG, largest=result.largest, parts=parts))


def silicon_report(sized, silicon):
    lines = [f"{'corner':8s} {'(R1/R2)th':>10s} {'silicon':>8s} {'f MHz':>7s} {'silicon':>8s}"]
    for name in CORNERS:
        simulated = sized["predictions"][name]
        lines.append(f"{name:8s} {simulated.threshold:10.4f} {silicon[name].threshold:8.4f} "
                     f"{simulated.frequency / 1e6:7.3f} {silicon[name].frequency / 1e6:8.3f}")
    lines.append("silicon: every res_xhigh_po at the model's temperature coefficients, which "
                 "ngspice drops")
    return lines


def run(design_path, kit_name, wiring, tables_folder, out, runs):
    design = design_file.load(design_path, kit_name)
    targets = design_file.load_targets(design_path, wiring)
    names = list(CORNERS)
    measured = run_all([(passives.measure, (design, name, Path(runs) / f"units_{name}"))
                        for name in names]
                       + [(passives.measure, (design, name, Path(runs) / f"units_{name}_silicon",
                                              True)) for name in names])
    units = dict(zip(names, measured))
    silicon_units = dict(zip(names, measured[len(names):]))
    tables = ota.load_tables(tables_folder)
    mismatch = MismatchRuns(tables, runs)
    grid = vcm_grid(targets)

    # the lowest vcm that gives every device its headroom, since the control
    # device of the amplitude loop wants vcm low
    sized, refusals = None, []
    for fraction in grid:
        try:
            sized = centred(fraction, ota.HEADROOM_AIM, design, targets, units, tables, mismatch,
                            runs)
            break
        except DesignError as error:
            refusals.append(f"vcm {fraction:.2f}: {error}")
    shortfall = None
    if sized is None:
        # none reaches the aim: keep the vcm whose least headroom comes nearest
        for fraction in grid:
            try:
                attempt = centred(fraction, ota.HEADROOM_FLOOR, design, targets, units, tables,
                                  mismatch, runs)
            except DesignError as error:
                refusals.append(f"vcm {fraction:.2f} at the floor: {error}")
                continue
            if sized is None or attempt["least"] > sized["least"]:
                sized = attempt
        if sized is None:
            raise DesignError("no vcm gives a size: " + "; ".join(refusals))
        shortfall = ota.HEADROOM_AIM - sized["least"]

    silicon, measured, silicon_stages, choice, points = control_range(
        design, targets, sized, units, silicon_units, tables, runs)
    loop = amplitude_loop(design, targets, sized, silicon, silicon_stages, choice, points, units,
                          silicon_units, tables, runs)
    reference = bias.size(sized["fraction"], targets.ref_ua, targets.ref_ua, Path(runs) / "bias")

    chosen, figures, target = sized["chosen"], sized["figures"], sized["target"]
    sized_buffer, buffer_figures = sized["buffer"], sized["buffer_figures"]
    res = dict(r2_units=design.res.r2_units, r1a_units=choice.r1a_units,
               r1b_units=choice.r1b_units)
    cell_records = dict(ota=ota.as_dict(chosen, figures),
                        buffer=buffer.as_dict(sized_buffer, buffer_figures),
                        control=control.as_dict(choice, points), res=res)

    # phase spacing of the tt stage at its own threshold
    unit_sigma = buffer.XPOLY_MISMATCH / math.sqrt(design.res.width_um * design.res.length_um)
    tail_sigma = mismatch(ota.TAIL, chosen.tail_l, chosen.tail_fingers, chosen.tail_ua * 1e-6)
    typical = sized["stages"]["tt"].with_ratio(sized["predictions"]["tt"].threshold)
    phase_spread = spacing.budget(spacing.phase_sensitivities(typical, design.phases),
                                  spacing_sigmas(cell_records, unit_sigma, tail_sigma),
                                  n=design.phases)
    print("\n".join(report(chosen, figures, target)))
    print("\n".join(buffer_report(sized_buffer, buffer_figures)))
    print("\n".join(headroom_report(sized["cells"], targets, sized["fraction"])))
    for line in refusals:
        print(f"headroom: {line}")
    if shortfall is not None:
        print(f"headroom: no vcm from {grid[0]:.2f} to {grid[-1]:.2f} of vdd reaches "
              f"{ota.HEADROOM_AIM * 1000:g} mV; kept vcm = {sized['fraction']:.2f}, short by "
              f"{shortfall * 1000:.0f} mV")
    print("\n".join(silicon_report(sized, silicon)))
    centring = centring_record(sized, silicon, units, design.cap.counts(design.phases))
    print("\n".join(centring_report(centring, sized)))
    print("\n".join(threshold_report(sized, silicon)))
    print("\n".join(control.report(choice, points, design.res.r2_units)))
    print("\n".join(agc.report(loop, design.kit, targets.ref_ua)))
    print("\n".join(spacing.report(phase_spread)))
    miss = spacing.judge(phase_spread)
    if miss:
        print(f"spacing: {miss}")
    print("\n".join(bias.report(reference, targets.ref_ua, design.kit)))
    own_current = {name: reference["currents"][name] for name in CORNERS}
    at_reference, reference_figures, _ = cell_runs(design, targets, sized, units, tables, runs,
                                                   False, reference=own_current)
    print("\n".join(reference_report(sized, at_reference, own_current)))

    # the schematics' own runs, without wiring, for the schematic ring study
    schematic = {}
    for kind, kind_units, silicon_kind in (("simulated", units, False),
                                           ("silicon", silicon_units, True)):
        schematic[kind] = cell_runs(design, targets, sized, kind_units, tables, runs, silicon_kind,
                                    wired=False)[1]

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    record = dict(design=str(design_path), wiring=str(wiring),
                  target=dict(frequency_mhz=targets.frequency_hz / 1e6,
                              amplitude_mvpp=targets.amplitude_mvpp,
                              startup_mvpp=targets.startup_mvpp,
                              vcm_fraction=sized["fraction"],
                              headroom_aim_mv=ota.HEADROOM_AIM * 1000,
                              least_headroom_mv=float(f"{sized['least'] * 1000:.4g}")),
                  units={name: dict(r_unit_ohm=float(f"{value.r_unit:.6g}"),
                                    r_string_ohm=float(f"{value.r_string:.6g}"),
                                    c_unit_ff=float(f"{value.c_unit * 1e15:.6g}"))
                         for name, value in units.items()},
                  silicon={name: dict(threshold=float(f"{value.threshold:.6g}"),
                                      frequency_mhz=float(f"{value.frequency / 1e6:.6g}"),
                                      r_unit_ohm=float(f"{silicon_units[name].r_unit:.6g}"),
                                      r_string_ohm=float(f"{silicon_units[name].r_string:.6g}"),
                                      **{cell: {key: float(f"{figure:.6g}")
                                                for key, figure in figures.items()}
                                         for cell, figures in measured[name].items()})
                           for name, value in silicon.items()},
                  ota=cell_records["ota"], buffer=cell_records["buffer"],
                  at_reference={name: dict(reference_ua=float(f"{own_current[name]:.6g}"),
                                           threshold=float(f"{value.threshold:.6g}"),
                                           frequency_mhz=float(f"{value.frequency / 1e6:.6g}"),
                                           **{cell: {key: float(f"{figure:.6g}")
                                                     for key, figure in figures.items()}
                                              for cell, figures in reference_figures[name].items()})
                                for name, value in at_reference.items()},
                  cap=dict(units=sized["count"], unit_um=design.cap.unit_um,
                           c_stage_pf=float(f"{sized['count'] * units['tt'].c_unit / 1e-12:.6g}")),
                  centring=_rounded(centring),
                  schematic=_rounded(schematic),
                  res=res, control=cell_records["control"],
                  agc=_rounded(agc.as_dict(loop, design.kit, targets.ref_ua)),
                  spacing=spacing_record(phase_spread),
                  bias=_rounded(bias.as_dict(reference, targets.ref_ua, targets.ref_ua, design.kit)))
    differ = wiring_differences(design, record, targets.wiring)
    record["wiring_choices"] = dict(file=str(wiring), differ=differ)
    for line in differ:
        print(f"wiring: miss: {line}")
    if not differ:
        print(f"wiring: design.json's choices are those that {wiring} was extracted from")
    out.write_text(json.dumps(record, indent=2, sort_keys=True, allow_nan=False) + "\n")
    print(f"wrote {out}")


def wiring_differences(design, record, wiring):
    """Where the sized choices differ from those that the wiring file was extracted from."""
    from draftsizer.wiring import choices_of
    if not wiring.choices:
        return ["the wiring file records no choices"]
    drawn = choices_of(design, record)
    return [f"{key} {wiring.choices.get(key, 'missing')} in the wiring file, {value} sized"
            for key, value in sorted(drawn.items()) if wiring.choices.get(key) != value]


def centring_record(sized, silicon, units, counts):
    """Margins to both frequency limits, the spread and its parts, simulated and silicon."""
    lowest, highest = FREQUENCY_CORNERS
    record = {}
    for kind, predictions in (("simulated", sized["predictions"]), ("silicon", silicon)):
        frequencies = [predictions[name].frequency for name in SIGNOFF_CORNERS]
        low, high = ota.margins(frequencies)
        record[kind] = dict(margin_low_pct=100 * low, margin_high_pct=100 * high,
                            spread=max(frequencies) / min(frequencies),
                            balanced=abs(low - high) <= ota.BALANCE)
        if kind == "simulated":
            record[kind]["shortfall"] = ota.judge_balance(low, high) or ""
        else:
            # silicon is not centred on, so only the aim is judged
            record[kind]["shortfall"] = ("" if min(low, high) >= ota.MARGIN_AIM else
                                         f"least margin {100 * min(low, high):.2f} %, short of "
                                         f"the {100 * ota.MARGIN_AIM:g} % aim")
    ota_corners = {item.corner: item for item in sized["figures"]}
    record["allowed_spread"] = ota.FREQUENCY_HIGH / ota.FREQUENCY_LOW
    # the spread's parts from the slowest corner to the fastest, as the stage sees them
    record["parts"] = dict(
        resistor=units[lowest].r_unit / units[highest].r_unit,
        capacitor=units[lowest].c_unit / units[highest].c_unit,
        gm=ota_corners[highest].gm_large / ota_corners[lowest].gm_large)
    record["counts_tried"] = f"{counts[0]} to {counts[-1]}"
    record["rounds"] = [dict(cap_units=count, ota_tail_ua=tail, ota_degeneration_units=degeneration,
                             ota_pair_fingers=fingers, margin_low_pct=100 * low,
                             margin_high_pct=100 * high)
                        for count, tail, degeneration, fingers, low, high in sized["rounds"]]
    return record


def centring_report(centring, sized):
    lines = [f"centring: {sized['count']} MiM units a stage (tried {centring['counts_tried']}), "
             f"OTA tail {sized['chosen'].tail_ua:g} uA, in {len(centring['rounds'])} rounds"]
    for kind in ("simulated", "silicon"):
        item = centring[kind]
        lines.append(f"centring: {kind:9s} margins {item['margin_low_pct']:.2f} % to "
                     f"{ota.FREQUENCY_LOW / 1e6:g} MHz and {item['margin_high_pct']:.2f} % to "
                     f"{ota.FREQUENCY_HIGH / 1e6:g} MHz, spread {item['spread']:.3f}:1 of "
                     f"{centring['allowed_spread']:.3f}:1 allowed")
        if item["shortfall"]:
            lines.append(f"centring: shortfall ({kind}): {item['shortfall']}")
    parts = centring["parts"]
    lines.append(f"centring: spread parts resistor {parts['resistor']:.3f}, capacitor "
                 f"{parts['capacitor']:.3f}, gm {parts['gm']:.3f}")
    return lines


def reference_report(sized, at_reference, own_current):
    """Threshold and frequency with the buffers at the reference's own current, beside
    those at the design's, and a shortfall line where the threshold leaves its window."""
    lines = [f"{'corner':8s} {'ref uA':>7s} {'(R1/R2)th':>10s} {'own ref':>8s} {'f MHz':>7s} "
             f"{'own ref':>8s}"]
    for name in CORNERS:
        simulated, own = sized["predictions"][name], at_reference[name]
        lines.append(f"{name:8s} {own_current[name]:7.3f} {simulated.threshold:10.4f} "
                     f"{own.threshold:8.4f} {simulated.frequency / 1e6:7.3f} "
                     f"{own.frequency / 1e6:8.3f}")
    lines.append("reference: the buffers at mso3_bias's reference current of each corner, "
                 "which the block runs them at")
    for name in SIGNOFF_CORNERS:
        value = at_reference[name].threshold
        if outside(value, buffer.THRESHOLD_LOW, buffer.THRESHOLD_HIGH):
            lines.append(f"threshold: shortfall (reference's own current) {value:.4f} at {name}")
    return lines


def threshold_report(sized, silicon):
    """Margins of the threshold to its low edge and to the swapped ratio's edge."""
    swapped = sized["buffer_target"].swapped_ratio + buffer.FAULT_MARGIN
    lines = [f"threshold margins with the wiring, to {buffer.THRESHOLD_LOW:g} and to "
             f"{swapped:.3f} (the swapped ratio and {buffer.FAULT_MARGIN:g})",
             f"{'corner':8s} {'(R1/R2)th':>10s} {'to low':>8s} {'to swap':>8s} {'silicon':>8s} "
             f"{'to low':>8s} {'to swap':>8s}"]
    for name in SIGNOFF_CORNERS:
        simulated, measured = sized["predictions"][name].threshold, silicon[name].threshold
        lines.append(f"{name:8s} {simulated:10.4f} {simulated - buffer.THRESHOLD_LOW:+8.4f} "
                     f"{simulated - swapped:+8.4f} {measured:8.4f} "
                     f"{measured - buffer.THRESHOLD_LOW:+8.4f} {measured - swapped:+8.4f}")
        for value, kind in ((simulated, "simulated"), (measured, "silicon")):
            if value < max(buffer.THRESHOLD_LOW, swapped):
                lines.append(f"threshold: shortfall ({kind}) {value:.4f} at {name}")
    return lines

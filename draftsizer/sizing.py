# ---------------------------------------------------------------------------
# sizing.py: the size step, from targets and tables to design.json
# ---------------------------------------------------------------------------
import json
import math
from pathlib import Path

from draftsizer import DesignError, buffer, ota, passives, theory
from draftsizer import design as design_file
from draftsizer.corners import CORNERS, SIGNOFF_CORNERS
from draftsizer.gmid import DEVICES, WIDTH_UM
from draftsizer.spice import run_all

ROUNDS = 4                 # OTA and buffer sized in turn until the buffer stays put
MISMATCH_RUNS = 48         # distinct device sizes whose mismatch is simulated


def target_of(design, targets):
    res = design.res
    return ota.Target(phases=design.phases, frequency=targets.frequency_hz,
                      amplitude_peak=targets.amplitude_mvpp / 2000,
                      vcm_fraction=targets.vcm_fraction, cap_units=design.cap.units,
                      r1_units=res.r1a_units + res.r1b_units, r2_units=res.r2_units,
                      z_parasitic=targets.z_wiring_f, ref_ua=targets.ref_ua)


def buffer_target_of(design, targets, ota_figures):
    res = design.res
    return buffer.BufferTarget(
        phases=design.phases, amplitude_peak=targets.amplitude_mvpp / 2000,
        vcm_fraction=targets.vcm_fraction, r1_units=res.r1a_units + res.r1b_units,
        r2_units=res.r2_units, cap_units=design.cap.units, ref_ua=targets.ref_ua,
        ota_out_f=targets.ota_out_f,
        unit_sigma=buffer.XPOLY_MISMATCH / math.sqrt(res.width_um * res.length_um), kit=design.kit,
        next_gate_f={item.corner: item.c_in for item in ota_figures})


def mismatch_runner(tables, runs):
    """Kit mismatch of a device size at a current, one ngspice run each, cached."""
    cache = {}

    def spread(device, length, fingers, current):
        key = (device, length, fingers, round(current, 12))
        if key not in cache:
            if len(cache) >= MISMATCH_RUNS:
                raise DesignError(f"more than {MISMATCH_RUNS} mismatch runs in one sizing")
            table = tables[device, "tt"]
            vgs = table.vgs_for(length, current / (fingers * WIDTH_UM), 0.5)
            folder = Path(runs) / f"mismatch_{device}_l{length:g}_f{fingers}_{current * 1e6:g}ua"
            model, sign = DEVICES[device]
            cache[key] = buffer.current_spread(model, length, fingers, vgs, folder, sign=sign)
        return cache[key]

    return spread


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
    corner, part, margin = ota.worst_margin(figures)
    lines.append(f"ota: least headroom {margin * 1000:.0f} mV ({part}) at {corner}; frequency "
                 f"with the sized buffer")
    lines.append(least_vdsat("ota", figures))
    return lines


def least_vdsat(cell, figures):
    """The least VDS - VDSAT by the model's own VDSAT, beside the binding test."""
    worst = min(figures, key=lambda item: min(item.vdsat_margins.values()))
    part = min(worst.vdsat_margins, key=worst.vdsat_margins.get)
    return (f"{cell}: least VDS - VDSAT {worst.vdsat_margins[part] * 1000:.0f} mV ({part}) at "
            f"{worst.corner}")


def buffer_report(chosen, figures):
    lines = [f"buffer: pairs {ota.PAIR} L {chosen.pair_l:g} um, {chosen.pair_fingers} fingers; "
             f"tails {chosen.tail_fingers} fingers at {chosen.tail_ua:g} uA a side; degeneration "
             f"{chosen.degeneration_units} units a side; mirror {chosen.mirror_fingers}, output "
             f"{chosen.output_fingers}, sink {chosen.sink_fingers} fingers; Cc {chosen.cc_side_um:g} "
             f"um MiM",
             f"buffer: {chosen.supply_ua:.1f} uA with the reference (output stage "
             f"{chosen.output_ua:.1f} uA)",
             f"{'corner':8s} {'gain':>7s} {'|H| 1MHz':>9s} {'lag deg':>8s} {'BW MHz':>7s} "
             f"{'(R1/R2)th':>10s} {'f MHz':>7s} {'margin mV':>10s}  part"]
    for item in figures:
        one = item.response(1e6)
        lag = -math.degrees(math.atan2(one.imag, one.real))
        threshold = "--" if math.isnan(item.threshold) else f"{item.threshold:.3f}"
        frequency = "--" if math.isnan(item.frequency) else f"{item.frequency / 1e6:.3f}"
        lines.append(f"{item.corner:8s} {item.gain:7.4f} {abs(one):9.4f} {lag:8.2f} "
                     f"{item.bandwidth / 1e6:7.1f} {threshold:>10s} {frequency:>7s} "
                     f"{min(item.margins.values()) * 1000:10.0f}  "
                     f"{min(item.margins, key=item.margins.get)}")
    lines.append(least_vdsat("buffer", figures))
    typical = figures[0]
    lines.append(f"buffer: gain spread {typical.spread:.2f} % (one sigma) at the regulated "
                 f"amplitude, offset {typical.offset * 1000:.2f} mV (one sigma), at tt")
    return lines


def run(design_path, kit_name, wiring, tables_folder, out, runs):
    design = design_file.load(design_path, kit_name)
    targets = design_file.load_targets(design_path, wiring)
    names = list(CORNERS)
    measured = run_all([(passives.measure, (design, name, Path(runs) / f"units_{name}"))
                        for name in names])
    units = dict(zip(names, measured))
    tables = ota.load_tables(tables_folder)
    target = target_of(design, targets)
    mismatch = mismatch_runner(tables, runs)

    # OTA with an ideal buffer, then OTA and buffer in turn
    chosen, figures = ota.size(target, units, tables)
    previous = None
    for _ in range(ROUNDS):
        buffer_target = buffer_target_of(design, targets, figures)
        ota_corners = {item.corner: item for item in figures}
        sized_buffer, buffer_figures = buffer.size(buffer_target, units, tables, ota_corners,
                                                   mismatch, targets.z_wiring_f)
        if sized_buffer == previous:
            break
        previous = sized_buffer
        stage_of = stage_maker(buffer_figures, buffer_target, targets.z_wiring_f)
        chosen, figures = ota.size(target, units, tables, stage_of)
    else:
        raise DesignError(f"OTA and buffer sizes still move after {ROUNDS} rounds")

    # the sized buffer's own small-signal run replaces the model in every prediction
    record_buffer = buffer.as_dict(sized_buffer, buffer_figures)
    load_ohm = {name: (target.r1_units + target.r2_units) * units[name].r_unit for name in names}
    ota_corners = {item.corner: item for item in figures}
    jobs = [(buffer.characterise,
             (design, {"buffer": record_buffer}, item.corner, load_ohm[item.corner],
              buffer.LOAD_F + ota_corners[item.corner].c_in + buffer.WIRING_W_F,
              targets.vcm_fraction, targets.ref_ua, Path(runs) / f"buffer_{item.corner}"))
            for item in buffer_figures]
    for item, measured in zip(buffer_figures, run_all(jobs)):
        buffer.take_run(item, measured)
    by_corner = {item.corner: item for item in buffer_figures}
    stage_of = stage_maker(buffer_figures, buffer_target, targets.z_wiring_f)
    for item in figures:
        prediction = theory.predict(stage_of(item), target.phases)
        item.frequency = prediction.frequency
        if item.corner in SIGNOFF_CORNERS:
            by_corner[item.corner].threshold = prediction.threshold
            by_corner[item.corner].frequency = prediction.frequency
            why = buffer.judge_threshold(prediction.threshold, buffer_target.swapped_ratio)
            if why:
                raise DesignError(f"the sized buffer's small-signal run puts the {why} at "
                                  f"{item.corner}")
            why = ota.judge_frequency(prediction.frequency, item.corner)
            if why:
                raise DesignError(f"the sized buffer's small-signal run puts the frequency at {why}")

    print("\n".join(report(chosen, figures, target)))
    print("\n".join(buffer_report(sized_buffer, buffer_figures)))

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    record = dict(design=str(design_path), wiring=str(wiring),
                  target=dict(frequency_mhz=targets.frequency_hz / 1e6,
                              amplitude_mvpp=targets.amplitude_mvpp,
                              vcm_fraction=targets.vcm_fraction),
                  units={name: dict(r_unit_ohm=float(f"{value.r_unit:.6g}"),
                                    c_unit_ff=float(f"{value.c_unit * 1e15:.6g}"))
                         for name, value in units.items()},
                  ota=ota.as_dict(chosen, figures),
                  buffer=buffer.as_dict(sized_buffer, buffer_figures))
    out.write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")
    print(f"wrote {out}")

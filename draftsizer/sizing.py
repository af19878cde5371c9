# ---------------------------------------------------------------------------
# sizing.py: the size step, from targets and tables to design.json
# ---------------------------------------------------------------------------
import json
from pathlib import Path

from draftsizer import ota, passives
from draftsizer import design as design_file
from draftsizer.corners import CORNERS
from draftsizer.spice import run_all


def target_of(design, targets):
    res = design.res
    return ota.Target(phases=design.phases, frequency=targets.frequency_hz,
                      amplitude_peak=targets.amplitude_mvpp / 2000,
                      vcm_fraction=targets.vcm_fraction, cap_units=design.cap.units,
                      r1_units=res.r1a_units + res.r1b_units, r2_units=res.r2_units,
                      z_parasitic=targets.z_wiring_f, ref_ua=targets.ref_ua)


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
                 f"with an ideal buffer")
    return lines


def run(design_path, kit_name, wiring, tables_folder, out, runs):
    design = design_file.load(design_path, kit_name)
    targets = design_file.load_targets(design_path, wiring)
    names = list(CORNERS)
    measured = run_all([(passives.measure, (design, name, Path(runs) / f"units_{name}"))
                        for name in names])
    units = dict(zip(names, measured))
    target = target_of(design, targets)
    chosen, figures = ota.size(target, units, ota.load_tables(tables_folder))
    print("\n".join(report(chosen, figures, target)))

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    record = dict(design=str(design_path), wiring=str(wiring),
                  target=dict(frequency_mhz=targets.frequency_hz / 1e6,
                              amplitude_mvpp=targets.amplitude_mvpp,
                              vcm_fraction=targets.vcm_fraction),
                  units={name: dict(r_unit_ohm=float(f"{value.r_unit:.6g}"),
                                    c_unit_ff=float(f"{value.c_unit * 1e15:.6g}"))
                         for name, value in units.items()},
                  ota=ota.as_dict(chosen, figures))
    out.write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")
    print(f"wrote {out}")

# ---------------------------------------------------------------------------
# __main__.py: command line of draftsizer
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from draftsizer import DesignError
from draftsizer import design as design_file


def netlist(arguments):
    from draftsizer.netlist import instance_counts, nominal, write_all
    design = design_file.load(arguments.design, arguments.kit)
    sized = design_file.load_sized(arguments.sized, arguments.design)
    written = write_all(design, arguments.cells, sized)
    for path in written:
        print(f"wrote {path}")
    counts = instance_counts([path.read_text() for path in written], "mso3")
    print(f"mso3: {counts['mos']} MOS, {counts['xhigh_po']} res_xhigh_po and "
          f"{counts['resistor']} other resistor units, {counts['mim']} MiM units")
    for name, value in nominal(design, sized).items():
        print(f"{name} = {value:.4g}")


def layout(arguments):
    from draftsizer.layout import buf, mim, ota, xpoly
    from draftsizer.layout.shapes import write
    design = design_file.load(arguments.design, arguments.kit)
    def sized():
        return design_file.load_sized(arguments.sized, arguments.design)

    makers = {"mso3_cap": lambda: mim.build(design, sized())[0],
              "mso3_res": lambda: xpoly.build(design, sized())[0],
              "mso3_ota": lambda: ota.build(design, sized()),
              "mso3_buf": lambda: buf.build(design, sized())}
    chosen = arguments.only.split(",") if arguments.only else list(makers)
    unknown = [name for name in chosen if name not in makers]
    if unknown:
        raise DesignError(f"no layout generator for {', '.join(unknown)} "
                          f"(cells: {', '.join(makers)})")
    cells = [makers[name]() for name in chosen]
    for cell in cells:
        path = f"{arguments.gds}/{cell.name}.gds"
        write(cell, path)
        print(f"wrote {path}")


def gmid(arguments):
    from draftsizer.gmid import build
    from draftsizer.kit import get_kit
    get_kit(arguments.kit or "sky130A")
    seconds = build(arguments.tables, arguments.runs, arguments.jobs)
    print(f"gmid: all tables in {seconds:.1f} s")


def size(arguments):
    from draftsizer import sizing
    sizing.run(arguments.design, arguments.kit, arguments.wiring, arguments.tables,
               arguments.out, arguments.runs)


def ring(arguments):
    from draftsizer import pending
    from draftsizer import ring as ring_study
    # pending list ahead of the runs, to avoid learning of a broken list minutes later
    listed = pending.keys()
    rows = ring_study.study(arguments.design, arguments.wiring, arguments.sized, arguments.tables,
                            arguments.cells, arguments.runs, arguments.jobs,
                            tuple(arguments.points.split(",")) if arguments.points
                            else ring_study.POINTS, arguments.extracted, arguments.silicon)
    note = (" The cells are the extracted mso3_ota, mso3_buf and mso3_cap, and the tool counts "
            "the wiring file's capacitances at every node." if arguments.extracted else "")
    if arguments.silicon:
        note += (" Every res_xhigh_po and the bench's R1 and R2 take their silicon values, in "
                 "the ring and in the tool.")
    suffix = "_extracted" * arguments.extracted + "_silicon" * arguments.silicon
    ring_study.write(rows, arguments.csv, arguments.out, note)
    lines, ok = ring_study.report(rows, listed, suffix)
    print("\n".join(lines))
    print(f"wrote {arguments.csv} and {arguments.out}")
    return 0 if ok else 1


def wiring(arguments):
    from draftsizer import wiring as wiring_step
    if arguments.compare:
        result = wiring_step.comparison(
            arguments.compare, arguments.out,
            1.0 if arguments.tolerance_pct is None else arguments.tolerance_pct,
            0.5 if arguments.floor_ff is None else arguments.floor_ff, arguments.choices_only)
        for difference in result.differences:
            print(f"draftsizer: wiring: {difference}", file=sys.stderr)
        if result.differences:
            return 1
        if arguments.choices_only:
            print(f"wiring: {result.count} choices of {arguments.out} equal to {arguments.compare}")
        else:
            at = f" at {result.largest_key}" if result.largest_ff > 0 else ""
            print(f"wiring: {result.count} values of {arguments.out} compared with "
                  f"{arguments.compare}, the largest difference {result.largest_ff:.2f} fF{at}")
        return 0
    if arguments.choices_only or arguments.tolerance_pct is not None \
            or arguments.floor_ff is not None:
        raise DesignError("--choices-only, --tolerance-pct and --floor-ff need --compare")
    design = design_file.load(arguments.design, arguments.kit)
    sized = design_file.load_sized(arguments.sized, arguments.design)
    stages, inner = wiring_step.write(design, sized, arguments.netlists, arguments.out)
    for index, parts in enumerate(stages, start=1):
        totals = ", ".join(f"{node} {sum(value for *_, value in items) / 1e-15:.1f} fF"
                           for node, items in parts.items())
        print(f"stage {index}: {totals}")
    print(f"wrote {arguments.out}")


def machine(arguments):
    from draftsizer.machine import TOOLS, check, kit_root
    check()
    print(f"kit {kit_root()}, tools {', '.join(TOOLS)}")


def board(arguments):
    from draftsizer.board import check, report
    lines, ok = report(check())
    print("\n".join(lines))
    return 0 if ok else 1


def nonideal(arguments):
    from draftsizer import study
    rows = study.study(arguments.runs, arguments.jobs)
    study.write_csv(rows, arguments.csv)
    study.write_tables(rows, arguments.tables)
    lines, ok = study.report(rows)
    print("\n".join(lines))
    print(f"wrote {arguments.csv} and {arguments.tables}")
    return 0 if ok else 1


def loop(arguments):
    from draftsizer import loop as bench
    bounds = bench.limits()
    if arguments.tables:
        return loop_tables(arguments, bench, bounds)
    points = tuple(arguments.points.split(",")) if arguments.points else bench.POINTS
    results = bench.run(arguments.cells, arguments.runs, points, arguments.silicon,
                        arguments.jobs, bench.BENCHES[arguments.bench])
    bench.write_csv(results, arguments.csv, bench.BENCHES[arguments.bench])
    case = "silicon" if arguments.silicon else "simulated"
    for point, (figures, seconds) in results.items():
        found = bench.misses(figures, bounds)
        print(f"{point} {case}: " + ", ".join(f"{key} {' '.join(f'{value:g}' for value in values)}"
                                               for key, values in figures.items())
              + f"; {seconds:.0f} s")
        for miss in found:
            print(f"{point} {case}: miss: {miss}")
    print(f"wrote {arguments.csv}")
    return 0


def gates(arguments):
    """The control gates' ripple in loop.sp's runs against the size step's."""
    import json

    from draftsizer import loop as bench
    from draftsizer import read_printed
    points = json.loads(Path(arguments.sized).read_text())["agc"]["points"]
    for folder in arguments.folders:
        folder = Path(folder)
        figures = read_printed(folder / "post.log", bench.PRINTED_FREQUENCY, "post log")
        found = bench.gate_harmonics(folder / "loop_gate.out", 1e6 * figures["freq_mhz"])
        point = points[arguments.point]
        slope = abs(point["slope_per_v"])
        print(f"{folder}: gates " + ", ".join(f"{1000 * value:.2f}" for value in found)
              + f" mV at f, 2f, 3f; R1/R2 {slope * sum(found):.5f} at {slope:.3f}/V against the "
              f"size step's {point['ripple']:.5f} at {arguments.point}")
    return 0


def loop_tables(arguments, bench, bounds):
    design = design_file.load(arguments.design, arguments.kit)
    targets = design_file.load_targets(arguments.design, arguments.wiring)
    record = design_file.load_sized(arguments.sized, arguments.design)
    from draftsizer.cells.ota import load_tables
    tables = load_tables(arguments.gmid)
    folders = arguments.signoff.split(",")
    kind = bench.BENCHES[arguments.bench]
    silicon = bench.read_csv(arguments.csv, kind)
    points, tools = {}, {}
    for corner in bench.POINTS:
        runs = bench.point_logs(folders, corner, kind)
        if len(runs) != 1:
            raise DesignError(f"{corner}: {len(runs)} {kind.name}.sp runs, not one")
        if corner not in silicon:
            raise DesignError(f"{arguments.csv}: no {corner} run")
        points[corner, "simulated"] = next(iter(runs.values()))
        points[corner, "silicon"] = silicon[corner][0]
        for case in ("simulated", "silicon"):
            tools[corner, case] = bench.predicted(record, design, targets, tables, corner,
                                                  case == "silicon")
    samples = bench.point_logs(folders, "samples", kind)
    command = bench.COMMAND if kind is bench.LOOP else f"{bench.COMMAND} --bench {kind.name}"
    made = ("make loop" if kind is bench.LOOP else
            "make signoff, or make osc, with make osc-cold for ss, -40 C, 1.62 V")
    note = (f"The simulated points and the {len(samples)} samples are signoff's runs of "
            f"{kind.name}.sp on the committed schematics ({made}); the silicon points "
            f"are {command}'s runs of the same deck with every res_xhigh_po at its silicon value "
            f"(make {kind.name}-silicon). "
            f"The tool's figures are the size step's, from build/mso3/design.json.")
    bench.write_tables(points, samples, tools, [seconds for _, seconds in silicon.values()],
                       bounds, arguments.tables, note, kind)
    for (corner, case), figures in points.items():
        for miss in bench.misses(figures, bounds):
            print(f"{corner} {case}: miss: {miss}")
    for name, figures in samples.items():
        for miss in bench.misses(figures, bounds):
            print(f"sample {name}: miss: {miss}")
    print(f"wrote {arguments.tables}")
    return 0


def block(arguments):
    from draftsizer import block as block_points
    on, tuning, off = block_points.run(arguments.cells, arguments.runs)
    lines = block_points.report(on, tuning, off)
    print("\n".join(lines))
    if arguments.out:
        from pathlib import Path
        Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.out).write_text("\n".join(lines) + "\n")


def convergence(arguments):
    from draftsizer import convergence as check
    names = tuple(arguments.names.split(","))
    if len(names) != 2:
        raise DesignError(f"--names takes two names, not '{arguments.names}'")
    lines, alike = check.main(arguments.coarse, arguments.fine, arguments.limits, names)
    print("\n".join(lines))
    return 0 if alike else 1


def crossings(arguments):
    from draftsizer import crossings as runs
    print("\n".join(runs.main(arguments.folder, arguments.tables, arguments.limits)))
    if arguments.tables:
        print(f"wrote {arguments.tables}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m draftsizer")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("netlist", help="write the cell schematics")
    step.add_argument("--cells", default="cells")
    step.add_argument("--sized", default="build/mso3/design.json")
    step.set_defaults(run=netlist)

    step = commands.add_parser("layout", help="write the cell layouts")
    step.add_argument("--gds", default="build/gds")
    step.add_argument("--sized", default="build/mso3/design.json")
    step.add_argument("--only", default="", help="comma-separated cells, all by default")
    step.set_defaults(run=layout)

    step = commands.add_parser("gmid", help="device tables from kit sweeps")
    step.add_argument("--tables", default="build/gmid")
    step.add_argument("--runs", default="build/gmid/runs")
    step.add_argument("--jobs", type=int, default=None, help="workers, one ngspice each")
    step.set_defaults(run=gmid)

    step = commands.add_parser("size", help="size the OTA from the device tables")
    step.add_argument("--wiring", default="designs/mso3_wiring.toml")
    step.add_argument("--tables", default="build/gmid")
    step.add_argument("--runs", default="build/mso3/runs")
    step.add_argument("--out", default="build/mso3/design.json")
    step.set_defaults(run=size)

    step = commands.add_parser("board", help="the anchor paper's cases against the equations")
    step.set_defaults(run=board)

    step = commands.add_parser("nonideal", help="non-ideal forms against the behavioural ring")
    step.add_argument("--runs", default="build/study/runs")
    step.add_argument("--csv", default="build/study/nonideal.csv")
    step.add_argument("--tables", default="build/study/nonideal_tables.rst")
    step.add_argument("--jobs", type=int, default=None, help="workers, one ngspice each")
    step.set_defaults(run=nonideal)

    step = commands.add_parser("ring", help="the transistor-level ring against the tool")
    step.add_argument("--wiring", default="designs/mso3_wiring.toml")
    step.add_argument("--sized", default="build/mso3/design.json")
    step.add_argument("--tables", default="build/gmid")
    step.add_argument("--cells", default="cells")
    step.add_argument("--runs", default="build/ring/runs")
    step.add_argument("--csv", default="build/ring/ring.csv")
    step.add_argument("--out", default="build/ring/ring_tables.rst")
    step.add_argument("--points", default="", help="comma-separated corners, all four by default")
    step.add_argument("--extracted", action="store_true",
                      help="the cells are extracted: the tool counts the wiring file's wiring, "
                           "and misses are listed with the suffix _extracted")
    step.add_argument("--silicon", action="store_true",
                      help="every res_xhigh_po at its silicon value, in the ring and the tool; "
                           "misses are listed with the suffix _silicon")
    step.add_argument("--jobs", type=int, default=None, help="workers, one ngspice each")
    step.set_defaults(run=ring)

    step = commands.add_parser("wiring", help="stage-node wiring from the extracted cells")
    step.add_argument("--netlists", default="build/signoff/mso3/netlists")
    step.add_argument("--sized", default="build/mso3/design.json")
    step.add_argument("--out", default="build/wiring/mso3_wiring.toml")
    step.add_argument("--compare", default=None, metavar="COMMITTED",
                      help="compare the file at --out with COMMITTED, extracting nothing")
    step.add_argument("--tolerance-pct", type=float, default=None,
                      help="capacitance tolerance in %% of the committed value, 1.0 by default")
    step.add_argument("--floor-ff", type=float, default=None,
                      help="smallest capacitance tolerance in fF, 0.5 by default")
    step.add_argument("--choices-only", action="store_true",
                      help="compare the [choices] tables alone")
    step.set_defaults(run=wiring)

    step = commands.add_parser("loop", help="loop.sp or osc.sp at the four points, or its tables")
    step.add_argument("--bench", default="loop", choices=("loop", "osc"))
    step.add_argument("--cells", default="cells")
    step.add_argument("--runs", default="build/loop/silicon")
    step.add_argument("--csv", default="build/loop/loop_silicon.csv")
    step.add_argument("--points", default="", help="comma-separated corners, all four by default")
    step.add_argument("--silicon", action="store_true",
                      help="every res_xhigh_po at its silicon value")
    step.add_argument("--tables", default="",
                      help="write the tables from signoff sim's runs and the csv, running nothing")
    step.add_argument("--signoff", default="build/loop",
                      help="folders of signoff's runs, comma-separated and searched in turn: "
                           "signoff sim's, one folder a point and samples/, or a signoff run's")
    step.add_argument("--sized", default="build/mso3/design.json")
    step.add_argument("--wiring", default="designs/mso3_wiring.toml")
    step.add_argument("--gmid", default="build/gmid")
    step.add_argument("--jobs", type=int, default=None, help="workers, one ngspice each")
    step.set_defaults(run=loop)

    step = commands.add_parser("gates", help="the control gates' ripple in loop.sp's runs")
    step.add_argument("folders", nargs="+", help="run folders holding loop_gate.out and post.log")
    step.add_argument("--point", default="tt_simulated", help="the size step's point to compare")
    step.add_argument("--sized", default="build/mso3/design.json")
    step.set_defaults(run=gates)

    step = commands.add_parser("block", help="supply and leakage of the mso3 schematic")
    step.add_argument("--cells", default="cells")
    step.add_argument("--runs", default="build/block/runs")
    step.add_argument("--out", default="build/block/block.txt")
    step.set_defaults(run=block)

    step = commands.add_parser("convergence",
                               help="osc.sp and tuning.sp at two step limits, run against run")
    step.add_argument("coarse", help="signoff's folder of the runs at the step limit")
    step.add_argument("fine", help="signoff's folder of the runs at a quarter of it")
    step.add_argument("--limits", default="signoff/mso3.limits.toml")
    step.add_argument("--names", default="coarse step,fine step",
                      help="the two sets' names in the report, comma-separated")
    step.set_defaults(run=convergence)

    step = commands.add_parser("crossings", help="osc.sp and powerdown.sp at every crossing")
    step.add_argument("folder", nargs="?", default="build/crossings",
                      help="signoff sim's folder of the runs")
    step.add_argument("--tables", default="", help="write the table to this file")
    step.add_argument("--limits", default="signoff/mso3.limits.toml")
    step.set_defaults(run=crossings)

    step = commands.add_parser("machine", help="check the kit and the tools")
    step.set_defaults(run=machine)

    for step in commands.choices.values():
        step.add_argument("--design", default="designs/mso3.toml")
        step.add_argument("--kit", default=None, help="overrides the design file's kit")

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except DesignError as error:
        print(f"draftsizer: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

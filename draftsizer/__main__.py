# ---------------------------------------------------------------------------
# __main__.py: command line of draftsizer
# ---------------------------------------------------------------------------
import argparse
import sys

from draftsizer import DesignError
from draftsizer import design as design_file


def netlist(arguments):
    from draftsizer.netlist import nominal, write_all
    design = design_file.load(arguments.design, arguments.kit)
    for path in write_all(design, arguments.cells):
        print(f"wrote {path}")
    for name, value in nominal(design).items():
        print(f"{name} = {value:.4g}")


def layout(arguments):
    from draftsizer.layout import mim, xpoly
    from draftsizer.layout.shapes import write
    design = design_file.load(arguments.design, arguments.kit)
    cells = [mim.build(design)[0], xpoly.build(design)[0]]
    for cell in cells:
        path = f"{arguments.gds}/{cell.name}.gds"
        write(cell, path)
        print(f"wrote {path}")


def machine(arguments):
    from draftsizer.machine import TOOLS, check, kit_root
    check()
    print(f"kit {kit_root()}, tools {', '.join(TOOLS)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m draftsizer")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("netlist", help="write the cell schematics")
    step.add_argument("--cells", default="cells")
    step.set_defaults(run=netlist)

    step = commands.add_parser("layout", help="write the cell layouts")
    step.add_argument("--gds", default="build/gds")
    step.set_defaults(run=layout)

    step = commands.add_parser("machine", help="check the kit and the tools")
    step.set_defaults(run=machine)

    for step in commands.choices.values():
        step.add_argument("--design", default="designs/mso3.toml")
        step.add_argument("--kit", default=None, help="overrides the design file's kit")

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except DesignError as error:
        print(f"draftsizer: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

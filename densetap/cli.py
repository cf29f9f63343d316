"""densetap command line"""

import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="densetap", description="Sizing, drawing and sign-off of one canceller tap")
    commands = parser.add_subparsers(dest="command", required=True)
    study = commands.add_parser("study", help="first-order all-pass delay beside the dissertation's figure")
    study.add_argument("--report", default="build/signoff/tap/spec/values.csv", help="values table of a signoff run, with the extracted delay figures")
    study.add_argument("--loaded", default="build/signoff/tap.sim.delay/spec/values.csv", help="values table of the delay bench on the schematic netlist")
    study.add_argument("--netlist", default="build/signoff/tap/netlists/tap.spice", help="extracted netlist whose wiring the model takes")
    study.add_argument("--require", action="store_true", help="fail when a values table is missing")
    study.add_argument("--jobs", type=int, default=None, help="kit decks run at once, one per core by default")
    netlist = commands.add_parser("netlist", help="print the tap as a plain SPICE subcircuit")
    netlist.add_argument("--design", default=None)
    args = parser.parse_args(argv)

    if args.command == "study":
        from . import study as study_module
        return study_module.main(args)
    if args.command == "netlist":
        from . import design
        point = design.load(args.design) if args.design else design.load()
        sys.stdout.write(design.spice(point))
        return 0
    return 2


if __name__ == "__main__":
    sys.exit(main())

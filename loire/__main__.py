"""Command line of Loire."""

import argparse
import sys

from . import ROOT, benches, budget, equations, schematic, simulate, sizing, spec
from .budget import BudgetError
from .sizing import SizingError
from .spec import SpecError


def netlist(arguments):
    schematic.build()
    benches.build()


def dc(arguments):
    figures = simulate.typical_dc()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def receiver_budget(arguments):
    lines, margins = budget.budget(budget.load(arguments.receiver), budget.specification(arguments.limits))
    print(budget.report(lines), end="")
    missed = [margin.label for margin in margins if not margin.met]
    if missed:
        raise BudgetError(f"Loire's rows miss the receiver target: {', '.join(missed)}")


def hand_equations(arguments):
    corner = spec.corner(arguments.corner, arguments.limits)
    chosen = sizing.load(arguments.sizing)
    hand = equations.hand_design(chosen, corner, ROOT / f"build/sim/equations/{corner.name}", arguments.limits)
    print(equations.report(hand), end="")
    print()
    print(equations.sizing_iip3_report(hand, equations.sizing_network(chosen)), end="")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loire", description="Size RF blocks on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlist", help="render the xschem schematics from the sizing file and netlist them").set_defaults(run=netlist)
    command = commands.add_parser("budget", help="print the receiver budget and the LNA's place in the chain")
    command.add_argument("--receiver", default=budget.RECEIVER, help="receiver file (default: %(default)s)")
    command.add_argument("--limits", default=spec.LIMITS, help="LNA limits file (default: %(default)s)")
    command.set_defaults(run=receiver_budget)
    command = commands.add_parser("equations", help="print the hand design of Q1 and its networks at the band centre")
    command.add_argument("--corner", default="typical", help="corner of the limits file (default: %(default)s)")
    command.add_argument("--sizing", default=sizing.SIZING, help="sizing file (default: %(default)s)")
    command.add_argument("--limits", default=spec.LIMITS, help="LNA limits file (default: %(default)s)")
    command.set_defaults(run=hand_equations)
    commands.add_parser("dc", help="run the dc bench at the typical corner on the schematic netlists").set_defaults(run=dc)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (BudgetError, SizingError, SpecError, equations.EquationsError, simulate.SimulationError, RuntimeError) as error:
        print(f"loire {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

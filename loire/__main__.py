"""Command line of Loire."""

import argparse
import os
import sys
from pathlib import Path

from . import ROOT, benches, budget, equations, schematic, search, simulate, sizing, spec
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
    match = sizing.load_hand(arguments.hand)
    sized = equations.sized_design(chosen, corner, ROOT / f"build/sim/equations/{corner.name}", arguments.limits)
    print(equations.report(sized), end="")
    print()
    print(equations.report(equations.starting_point(sized, match)), end="")


def size(arguments):
    if arguments.trials < 1 or arguments.jobs < 1 or arguments.verify < 0 or arguments.rounds < 1:
        raise search.SearchError("--trials, --jobs and --rounds must be at least 1 and --verify at least 0")
    study, chosen = search.study.run_study(arguments.trials, arguments.jobs, arguments.seed, arguments.storage,
                                       arguments.work, arguments.verify, arguments.rounds, arguments.sampler,
                                       arguments.starts, arguments.sizing, arguments.limits,
                                       None if str(arguments.screening) == "none" else arguments.screening)
    text = search.study.report(study, chosen, arguments.limits)
    report = Path(arguments.work) / "report.md"
    report.write_text(text)
    print(text, end="")
    print(f"size: report written to {report}")
    command = " ".join(["loire size", *(argv_of(arguments))])
    path = search.study.write_sizing(study, chosen, arguments.out, command)
    screening = search.margins.write_screening(study, Path(arguments.out).with_name("screening.toml"), command)
    table = search.study.write_trials(study, Path(arguments.out).with_name("trials.csv"), command, arguments.limits)
    print(f"size: trial {chosen.number} written to {path}, the errors its verified runs saw to {screening}, and "
          f"every trial to {table}")


def argv_of(arguments):
    """The options of a size run that decide its trials, as they would be typed."""
    words = [f"--trials {arguments.trials}", f"--seed {arguments.seed}", f"--rounds {arguments.rounds}",
             f"--verify {arguments.verify}"]
    if str(arguments.screening) == "none":
        words.append("--screening none")
    if arguments.sampler != "local":
        words.append(f"--sampler {arguments.sampler}")
    if not arguments.starts:
        words.append("--no-starts")
    return words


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
    command.add_argument("--hand", default=sizing.HAND, help="hand design's first choices (default: %(default)s)")
    command.add_argument("--limits", default=spec.LIMITS, help="LNA limits file (default: %(default)s)")
    command.set_defaults(run=hand_equations)
    commands.add_parser("dc", help="run the dc bench at the typical corner on the schematic netlists").set_defaults(run=dc)
    command = commands.add_parser("size", help="search the smallest sizing that holds every binding row at every corner")
    command.add_argument("--trials", type=int, default=200, help="trial count (default: %(default)s)")
    command.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                         help="worker processes, one ngspice run each (default: the cores this process may use)")
    command.add_argument("--seed", type=int, default=1, help="seed (default: %(default)s)")
    command.add_argument("--rounds", type=int, default=2, help="rounds, each ended by verification (default: %(default)s)")
    command.add_argument("--verify", type=int, default=3,
                         help="designs verified by the large-signal benches after each round (default: %(default)s)")
    command.add_argument("--sampler", choices=("local", "tpe"), default="local",
                         help="local moves from the starting points, or plain TPE (default: %(default)s)")
    command.add_argument("--no-starts", dest="starts", action="store_false",
                         help="enqueue neither the hand design nor the base sizing")
    command.add_argument("--storage", help="database URL shared by workers (default: sqlite in the work folder)")
    command.add_argument("--work", type=Path, default=ROOT / "build/size", help="work folder (default: %(default)s)")
    command.add_argument("--sizing", type=Path, default=sizing.SIZING, help="base sizing (default: %(default)s)")
    command.add_argument("--out", type=Path, default=sizing.SIZING, help="sizing file written (default: %(default)s)")
    command.add_argument("--screening", type=Path, default=search.margins.SCREENING,
                         help="errors seen by the study that wrote the base sizing, or none (default: %(default)s)")
    command.add_argument("--limits", default=spec.LIMITS, help="LNA limits file (default: %(default)s)")
    command.set_defaults(run=size)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (BudgetError, SizingError, SpecError, equations.EquationsError, simulate.SimulationError, RuntimeError,
            OSError) as error:
        print(f"loire {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

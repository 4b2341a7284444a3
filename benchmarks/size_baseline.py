"""Search against plain TPE from a random start."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from loire import ROOT, search  # noqa: E402


def study(kind, starts, trials, jobs, seed, folder):
    """Run one study with no verification and return its first feasible trial and what it cost."""
    if folder.exists():
        raise SystemExit(f"size_baseline: {folder} exists; remove it to start a new run")
    print(f"size_baseline: {kind} sampler, {'from the starting points of loire size' if starts else 'from a random start'}, "
          f"{trials} trials on {jobs} workers", flush=True)
    result, _ = search.study.run_study(trials, jobs, seed, None, folder, verified=0, rounds=1, kind=kind, starts=starts,
                                   screening=None)
    number, count, runs = search.study.first_feasible(result)
    total = sum(search.study.stage_counts(result)[1].values())
    return number, count, runs, total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benchmarks/size_baseline.py",
                                     description="Trials and simulations to the first feasible design, loire size "
                                                 "against plain TPE from a random start.")
    parser.add_argument("--trials", type=int, default=100, help="trial budget of each study (default: %(default)s)")
    parser.add_argument("--jobs", type=int, default=8, help="workers of each study (default: %(default)s)")
    parser.add_argument("--seed", type=int, default=1, help="seed of both studies (default: %(default)s)")
    parser.add_argument("--out", type=Path, default=ROOT / "build/benchmarks/size", help="work folder")
    arguments = parser.parse_args(argv)

    found = {}
    for name, kind, starts in (("loire size", "local", True), ("plain TPE", "tpe", False)):
        found[name] = study(kind, starts, arguments.trials, arguments.jobs, arguments.seed,
                            arguments.out / kind)

    # Report trials and simulations to the first feasible design
    print(f"\n| Search | First feasible trial | Trials to it | Simulations to it | Simulations, all {arguments.trials} trials |")
    print("| --- | --- | --- | --- | --- |")
    for name, (number, count, runs, total) in found.items():
        first = "none" if number is None else str(number)
        print(f"| {name} | {first} | {count if number is not None else f'over {count}'} | "
              f"{runs if number is not None else f'over {runs}'} | {total} |")
    local, tpe = found["loire size"], found["plain TPE"]
    if local[0] is None:
        print("\nloire size found no feasible design, so no ratio is given")
        return 1
    above = "" if tpe[0] is not None else "more than "
    print(f"\nPlain TPE took {above}{tpe[1] / local[1]:.1f} times the trials and {above}{tpe[2] / local[2]:.1f} times "
          f"the simulations of loire size to its first feasible design.")
    return 0


if __name__ == "__main__":
    sys.exit(main())

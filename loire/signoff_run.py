"""Figures and run folders of a finished sign-off run."""

import csv
import re
from pathlib import Path

from . import ROOT, simulate

FOLDER = ROOT / "build/signoff/lna"
HEADER = ["row", "where", "value", "unit", "netlist"]


class SignoffRunError(RuntimeError):
    pass


def values(folder=FOLDER):
    """Each figure of the run's spec/values.csv by (row, where), with the netlist it was measured on."""
    path = Path(folder) / "spec/values.csv"
    if not path.is_file():
        raise SignoffRunError(f"{path} is missing: run signoff run signoff/lna.toml first")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise SignoffRunError(f"{path}: the first line is not {','.join(HEADER)}")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER):
            raise SignoffRunError(f"{path}, line {number}: {len(line)} fields, not {len(HEADER)}")
        row, where, value, _, netlist = line
        try:
            found[(row, where)] = (float(value), netlist)
        except ValueError:
            raise SignoffRunError(f"{path}, line {number}: {value!r} is not a number") from None
    return found


def run_folder(folder, bench, where, row, figures, netlist="schematic"):
    """The folder of one run of a bench, refused unless the row was measured there on the given netlist.

    A comparison made against the schematic is no comparison with a run of
    another netlist, so the netlist column of the row decides."""
    found = figures.get((row, where))
    if found is None:
        raise SignoffRunError(f"{folder}: the sign-off run gives no {row} at {where}")
    if found[1] != netlist:
        raise SignoffRunError(f"{folder}: {row} at {where} was measured on the {found[1]} netlist, "
                              f"and the comparison is made on the {netlist}")
    path = Path(folder) / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)
    if not (path / "run.log").is_file():
        raise SignoffRunError(f"{path}: no run of bench {bench} at {where}")
    return path


def printed(path):
    """The figures that a run's deck printed, from its run.log."""
    try:
        return simulate.parse((Path(path) / "run.log").read_text(), path)
    except (OSError, UnicodeDecodeError) as error:
        raise SignoffRunError(f"{path}: can't read run.log ({error})") from None
    except simulate.SimulationError as error:
        raise SignoffRunError(str(error)) from None

"""Wide-metal space check."""

# The kit's KLayout deck checks these rules as a separation between a metal and its own wide
# part, and reports no space between two wide lines. Sign-off's drc runs that deck, so this
# check compares the edges of the wide part with every edge of the metal instead.

import argparse
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import gds

# SG13G2 metals as layer and datatype, with the kit's rule names
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
PREFIX = {"Metal1": "M1", "Metal2": "Mn", "Metal3": "Mn", "Metal4": "Mn", "Metal5": "Mn"}
RULES = ("e", "f")
RULE_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class WideSpaceError(Exception):
    """An input that the check cannot read or judge."""


@dataclass(frozen=True)
class Rule:
    name: str
    layer: str
    space: float
    width: float
    run: float


@dataclass(frozen=True)
class Miss:
    rule: Rule
    place: tuple
    space: float
    run: float

    def __str__(self):
        x, y = (round(value, 3) + 0.0 for value in self.place)
        return (f"MISS {self.rule.name} at ({x:.3f}, {y:.3f}) um: space {self.space:.3f} um over "
                f"{self.run:.3f} um, under {self.rule.space:g} um")


def default_rule_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WideSpaceError("PDK_ROOT is not set, so the kit's rule values cannot be read")
    return Path(root) / RULE_FILE


def rules(path=None):
    """The kit's wide-space rules for Metal1 to Metal5."""
    path = Path(path) if path is not None else default_rule_file()
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except FileNotFoundError:
        raise WideSpaceError(f"{path}: no such file") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise WideSpaceError(f"{path}: no drc_rules table ({error})") from None
    found = []
    for layer, prefix in PREFIX.items():
        for rule in RULES:
            keys = (f"{prefix}_{rule}", f"{prefix}_{rule}_w", f"{prefix}_{rule}_cr")
            try:
                space, width, run = (float(values[key]) for key in keys)
            except KeyError as error:
                raise WideSpaceError(f"{path}: no value for {error.args[0]}") from None
            except (TypeError, ValueError):
                raise WideSpaceError(f"{path}: {', '.join(keys)} are not all numbers") from None
            if min(space, width, run) <= 0:
                raise WideSpaceError(f"{path}: {', '.join(keys)} must all be above zero")
            found.append(Rule(f"M{layer.removeprefix('Metal')}.{rule}", layer, space, width, run))
    return found


def projected_run(pair):
    """Length of the second edge's projection on the first, in database units."""
    first, second = pair.first, pair.second
    along = [(point - first.p1).sprod(first.d()) / first.length() for point in (second.p1, second.p2)]
    return min(first.length(), max(along)) - max(0, min(along))


def check_region(metal, rule, dbu):
    """Misses of one rule in a merged metal region, one for each pair of edges."""
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # Edges of the wide part against every edge of the metal
    edges = metal.edges()
    pairs = (edges & wide.edges()).separation_check(
        edges, round(rule.space / dbu), False, db.Metrics.Projection, None, round(rule.run / dbu) + 1, None)

    # Count each pair once, whichever edge was the wide one
    seen = {frozenset((pair.first, pair.second)): pair for pair in pairs.each()}
    misses = []
    for pair in seen.values():
        centre = pair.bbox().center()
        misses.append(Miss(rule, (centre.x * dbu, centre.y * dbu), pair.distance() * dbu, projected_run(pair) * dbu))
    return sorted(misses, key=lambda miss: (miss.place[1], miss.place[0]))


def check(path, rule_file=None):
    """Misses of every wide-space rule in a GDS, and the rules judged."""
    judged = rules(rule_file)
    try:
        layout, top = gds.read_top(path, flatten=True)
    except gds.GdsError as error:
        raise WideSpaceError(str(error)) from None
    regions = {}
    for layer, (number, datatype) in METALS.items():
        index = layout.find_layer(number, datatype)
        if index is not None:
            regions[layer] = db.Region(top.begin_shapes_rec(index)).merged()
    if all(region.is_empty() for region in regions.values()):
        raise WideSpaceError(f"{path}: no shapes on {', '.join(METALS)} in {top.name}")
    misses = []
    for rule in judged:
        if rule.layer in regions:
            misses += check_region(regions[rule.layer], rule, layout.dbu)
    return top.name, misses, judged


def report(cell, misses, judged):
    """Printed lines of one cell: each miss, then the verdict."""
    return [f"{cell}: {miss}" for miss in misses] + [summary(cell, misses, judged)]


def summary(cell, misses, judged):
    if not misses:
        return f"wide_space: pass, {cell}, {len(judged)} rules, 0 misses"
    least = min(misses, key=lambda miss: miss.space)
    return (f"wide_space: FAIL, {cell}, {len(misses)} miss{'es' if len(misses) != 1 else ''}; least space "
            f"{least.space:.3f} um ({least.rule.name} at ({least.place[0]:.3f}, {least.place[1]:.3f}) um)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m loire.wide_space",
                                     description="Wide-metal space rules (M1.e, M1.f, Mn.e, Mn.f) of GDS cells.")
    parser.add_argument("gds", type=Path, nargs="+")
    parser.add_argument("--rules", type=Path, help="the kit's rule values (default: the kit's own JSON)")
    arguments = parser.parse_args(argv)
    status = 0
    for path in arguments.gds:
        try:
            cell, misses, judged = check(path, arguments.rules)
        except WideSpaceError as error:
            print(f"wide_space: {error}")
            status = 2
            continue
        print("\n".join(report(cell, misses, judged)))
        if misses and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

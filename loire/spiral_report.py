"""Figures of the drawn spiral cell against its model."""

import argparse
import sys
from pathlib import Path

from . import inductance, spiral, spiral_gds, spiral_netlist

SHEETS = {"TopMetal2": spiral.TOPMETAL2_SHEET, "TopMetal1": spiral.TOPMETAL1_SHEET}


def figures(gds, folder):
    drawn = spiral_gds.read(gds)
    if len(drawn) != 1:
        raise spiral_netlist.NetlistError(f"{gds}: {len(drawn)} spirals, not one")
    drawn = drawn[0]
    if drawn.s is None:
        raise spiral_netlist.NetlistError(f"{gds}: a one-turn spiral has no s to model it with")
    coil = spiral.Spiral(drawn.w * 1e-6, drawn.s * 1e-6, drawn.d * 1e-6, drawn.turns)
    path = sum(SHEETS[layer] * drawn.squares(layer) for layer in SHEETS)
    path += spiral.TOPVIA2_OHMS * sum(1 / cuts for cuts in drawn.cuts)
    return {
        "geometry": (drawn.w, drawn.s, drawn.d, drawn.turns),
        "L": (spiral.inductance(coil), inductance.spiral_inductance(drawn.segments)),
        "R dc": (spiral.dc_resistance(coil), path),
        "R at 2.14 GHz": (spiral.series_resistance(coil), None),
        "C to the shield": (spiral.shield_capacitance(coil), spiral_netlist.whole_capacitance(gds, folder)),
    }


def table(found):
    w, s, d, turns = found["geometry"]
    rows = [f"Read from the GDS: w {w:.4g} um, s {s:.4g} um, d {d:.5g} um, {turns} turns.", "",
            "| Figure | Model | Second calculation or extraction | Ratio |", "| --- | --- | --- | --- |"]
    units = {"L": (1e9, "nH", "filament sum"), "R dc": (1, "ohm", "drawn path"),
             "R at 2.14 GHz": (1, "ohm", ""), "C to the shield": (1e15, "fF", "Magic")}
    for name, (model, other) in ((key, found[key]) for key in units):
        scale, unit, source = units[name]
        if other is None:
            rows.append(f"| {name} | {model * scale:.4g} {unit} | none | |")
        else:
            rows.append(f"| {name} | {model * scale:.4g} {unit} | {other * scale:.4g} {unit} ({source}) "
                        f"| {model / other:.3f} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m loire.spiral_report",
                                     description="Print L, R and C of the drawn spiral: the model against the "
                                                 "filament sum, the drawn path and Magic's extraction.")
    parser.add_argument("gds", nargs="?", default=spiral_netlist.GDS, type=Path)
    parser.add_argument("--folder", default=spiral_netlist.FOLDER, type=Path, help="for the extraction's copy")
    arguments = parser.parse_args(argv)
    try:
        print(table(figures(arguments.gds, arguments.folder)))
    except (spiral_netlist.NetlistError, spiral_gds.SpiralGdsError, spiral.SpiralError, OSError) as error:
        print(f"loire.spiral_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

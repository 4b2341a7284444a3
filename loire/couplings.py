"""Couplings of the extracted gain cell."""

import argparse
import re
import sys
from pathlib import Path

# Net pairs of lna_gain by the name they print under
PAIRS = {"b_e": ("B", "E"), "col_e": ("COL", "E"), "b_col": ("B", "COL")}

# Twice the couplings of the drawn Q1 array of 24 emitters, in fF. The stability study kept mu
# above 1 with them at every corner, the optimiser adds them beside every trial, and the drawn
# cell must stay at or below them.
ASSUMED_FF = {"b_e": 31.1, "col_e": 30.0, "b_col": 0.85}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# A SPICE number: mantissa, then an optional scale and unit letters that SPICE ignores
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)


class CouplingError(ValueError):
    pass


def spice_value(text):
    """A SPICE number such as 1.5e-15, 2.3f or 4fF in SI units; None if it is no number."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    mantissa, scale = match.groups()
    return float(mantissa) * SCALE.get((scale or "").lower(), 1.0)


def cards(path):
    """The netlist's cards as (line number, text), with continuation lines joined and comments dropped."""
    joined = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = re.split(r"\s[$;]", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {line[1:].strip()}")
        else:
            joined.append((number, line))
    return joined


def read(path):
    """Every node of a flat netlist and its capacitors as (node, node, farads)."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: no such netlist")
    nodes, capacitors = set(), []
    for number, card in cards(path):
        fields = [field for field in card.split() if "=" not in field]
        if not fields:
            continue
        kind = fields[0][0].lower()

        # Collect the ports of the subcircuit
        if fields[0].lower() == ".subckt":
            nodes.update(fields[2:])
            continue
        if kind == ".":
            continue

        # Read a capacitor's two ends and value
        if kind == "c":
            value = spice_value(fields[3]) if len(fields) == 4 else None
            if value is None:
                raise CouplingError(f"{path}:{number}: cannot read the capacitor {card!r}")
            capacitors.append((fields[1], fields[2], value))

        # Count every other field as a node; a model name among them does no harm
        nodes.update(fields[1:])
    return nodes, capacitors


def net_of(node, nets):
    """The net among nets that node lies on, as itself or as one of signoff's pieces NET__N."""
    for net in nets:
        if node.upper() == net.upper() or node.upper().startswith(net.upper() + "__"):
            return net
    return None


def couplings(path, pairs=PAIRS):
    """Coupling capacitance in fF between each pair of nets, summed over all of their pieces."""
    nodes, capacitors = read(path)
    nets = sorted({net for pair in pairs.values() for net in pair}, key=len, reverse=True)
    for net in nets:
        if not any(net_of(node, [net]) for node in nodes):
            raise CouplingError(f"{path}: has no net {net}")

    # Sum each capacitor whose ends lie on the two nets of a pair
    found = dict.fromkeys(pairs, 0.0)
    for first, second, farads in capacitors:
        ends = {net_of(first, nets), net_of(second, nets)}
        for name, pair in pairs.items():
            if ends == set(pair):
                found[name] += farads * 1e15
    return found


def spice_lines(found, base, emitter, collector):
    """Three ngspice capacitor lines that put the couplings between the bench's base, emitter and collector nodes."""
    nodes = {"b_e": (base, emitter), "col_e": (collector, emitter), "b_col": (base, collector)}
    return "".join(f"Ccoupling_{name} {nodes[name][0]} {nodes[name][1]} {found[name]:.4g}f\n" for name in PAIRS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m loire.couplings",
                                     description="Print the B-E, COL-E and B-COL couplings of an extracted lna_gain.")
    parser.add_argument("netlist", help="flat extracted netlist, such as build/extracted/lna_gain.spice")
    arguments = parser.parse_args(argv)
    try:
        found = couplings(arguments.netlist)
    except CouplingError as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"coupling_{name}_ff = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

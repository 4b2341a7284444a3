"""Spiral inductance from its drawn centre lines (Greenhouse's method)."""

import argparse
import math
import sys

import numpy as np

from .spiral_gds import SpiralGdsError, read

MU0 = 4e-7 * math.pi

# Trace thickness by layer: SG13G2 Process Specification, section 2.16
THICKNESS = {"TopMetal2": 3.0e-6, "TopMetal1": 2.0e-6}

# Greenhouse's constant of the self inductance of a straight bar of rectangular section
BAR_CONSTANT = 0.50049

# Gauss-Legendre points per panel of the outer integral
ORDER = 8

# Panel breaks along the outer filament, graded towards both ends, where the inner filament can
# touch it at a corner and the integrand has a logarithmic singularity
BREAKS = np.array([0.0, 1e-6, 1e-5, 1e-4, 1e-3, 1e-2, 0.05, 0.2, 0.5, 0.8, 0.95, 0.99, 0.999, 0.9999, 0.99999,
                   0.999999, 1.0])


def bar_self_inductance(length, width, thickness):
    """Partial self inductance of a straight bar, in H from lengths in m:
    mu0 l / (2 pi) (ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l)).

    Greenhouse, "Design of Planar Rectangular Microelectronic Inductors", after Grover.
    """
    size = width + thickness
    return MU0 / (2 * math.pi) * length * (math.log(2 * length / size) + BAR_CONSTANT + size / (3 * length))


def _nodes(order=ORDER, breaks=BREAKS):
    points, weights = np.polynomial.legendre.leggauss(order)
    low, high = breaks[:-1, None], breaks[1:, None]
    fractions = (low + (high - low) * (points + 1) / 2).ravel()
    scaled = ((high - low) / 2 * weights).ravel()
    return fractions, scaled


def _line_integral(t0, t1, h):
    """Integral of 1 / sqrt(t^2 + h^2) dt from t0 to t1, for arrays, in the form that avoids
    cancellation on either side of the foot of the perpendicular."""
    r0, r1 = np.hypot(t0, h), np.hypot(t1, h)
    with np.errstate(divide="ignore", invalid="ignore"):
        return _line_branches(t0, t1, h, r0, r1)


def _line_branches(t0, t1, h, r0, r1):
    ahead = np.log((t1 + r1) / np.where(t0 + r0 > 0, t0 + r0, np.nan))
    behind = np.log((-t0 + r0) / np.where(-t1 + r1 > 0, -t1 + r1, np.nan))
    across = np.arcsinh(t1 / np.where(h > 0, h, np.nan)) - np.arcsinh(t0 / np.where(h > 0, h, np.nan))
    return np.where(t0 >= 0, ahead, np.where(t1 <= 0, behind, across))


def filament_mutual(first, second, order=ORDER, breaks=BREAKS):
    """Partial mutual inductance of two straight filaments ((x0, y0), (x1, y1)) in m, each
    carrying its current from its first point to its second, in H.

    Neumann's double integral mu0 / (4 pi) (u1 . u2) integral integral ds1 ds2 / r. The integral
    along the second filament is taken in closed form and the one along the first by
    Gauss-Legendre panels graded towards its ends.
    """
    a0, a1 = np.asarray(first[0], float), np.asarray(first[1], float)
    b0, b1 = np.asarray(second[0], float), np.asarray(second[1], float)
    length_a, length_b = np.linalg.norm(a1 - a0), np.linalg.norm(b1 - b0)
    unit_a, unit_b = (a1 - a0) / length_a, (b1 - b0) / length_b
    cosine = float(unit_a @ unit_b)
    if abs(cosine) < 1e-12:
        return 0.0
    fractions, weights = _nodes(order, breaks)
    points = a0 + np.outer(fractions, a1 - a0)
    offset = b0 - points
    t0 = offset @ unit_b
    t1 = t0 + length_b
    h = np.abs(offset[:, 0] * unit_b[1] - offset[:, 1] * unit_b[0])
    inner = _line_integral(t0, t1, h)
    if not np.all(np.isfinite(inner)):
        raise ValueError(f"filaments {first} and {second} cross or overlap")
    return MU0 / (4 * math.pi) * cosine * length_a * float(weights @ inner)


def spiral_inductance(segments):
    """Sum of the partial self inductances of the segments (loire.spiral_gds.Segment, in um) and
    the partial mutual inductances of every pair, in H.

    Every filament lies in one plane, so the height of TopMetal1 under TopMetal2 is left out; the
    bridges cross the turns at right angles, where the mutual term is zero at any height.
    """
    bars = [(((segment.x0 * 1e-6, segment.y0 * 1e-6), (segment.x1 * 1e-6, segment.y1 * 1e-6)),
             segment.length * 1e-6, segment.width * 1e-6, THICKNESS[segment.layer]) for segment in segments]
    total = sum(bar_self_inductance(length, width, thickness) for _, length, width, thickness in bars)
    for index, (line, *_) in enumerate(bars):
        for other, *_ in bars[index + 1:]:
            total += 2 * filament_mutual(line, other)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m loire.inductance",
                                     description="Inductance of every spiral of a GDS by Greenhouse's method.")
    parser.add_argument("path", help="GDS file")
    arguments = parser.parse_args(argv)
    try:
        spirals = read(arguments.path)
    except SpiralGdsError as error:
        print(f"loire.inductance: {error}", file=sys.stderr)
        return 1
    for spiral in spirals:
        print(f"spiral at ({spiral.centre[0]:g}, {spiral.centre[1]:g}) um, {spiral.turns} turns: "
              f"{spiral_inductance(spiral.segments) * 1e9:.4f} nH")
    return 0


if __name__ == "__main__":
    sys.exit(main())

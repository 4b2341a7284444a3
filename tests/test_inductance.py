"""Greenhouse's sum over the drawn centre lines against closed forms and the modified Wheeler figure."""

import math

import pytest

from loire import spiral
from loire.inductance import MU0, bar_self_inductance, filament_mutual, spiral_inductance
from loire.spiral_gds import Segment, read
from test_spiral_gds import built, sized

# Asked agreement of the modified Wheeler expression with the filament sum
AGREEMENT = 0.10


def test_bar_self_inductance_by_hand():
    # A TopMetal2 bar 100 um long, 3.255 um wide and 3 um thick, by Grover's expression:
    # 2 l / (w + t) = 200 / 6.255 = 31.974, ln = 3.46494; (w + t) / (3 l) = 6.255 / 300 = 0.02085
    # L = 2e-7 H/m * 100e-6 m * (3.46494 + 0.50049 + 0.02085) = 2e-11 * 3.98628 = 79.726 pH
    value = bar_self_inductance(100e-6, 3.255e-6, 3.0e-6)
    print(f"inductance: bar 100 x 3.255 x 3 um, {value * 1e12:.3f} pH against 79.726 pH by hand")
    assert value == pytest.approx(79.726e-12, rel=1e-4)


def test_parallel_filaments_against_grover():
    # Grover: M = mu0 l / (2 pi) (ln(l / d + sqrt(1 + l^2 / d^2)) - sqrt(1 + d^2 / l^2) + d / l)
    length, distance = 100e-6, 5.46e-6
    ratio = length / distance
    closed = MU0 / (2 * math.pi) * length * (math.log(ratio + math.sqrt(1 + ratio ** 2))
                                             - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)
    along = filament_mutual(((0, 0), (length, 0)), ((0, distance), (length, distance)))
    against = filament_mutual(((0, 0), (length, 0)), ((length, distance), (0, distance)))
    print(f"inductance: parallel filaments 100 um long, 5.46 um apart: {along * 1e12:.4f} pH, "
          f"closed form {closed * 1e12:.4f} pH")
    assert along == pytest.approx(closed, rel=1e-6)
    assert against == pytest.approx(-closed, rel=1e-6)


@pytest.mark.parametrize("bend", [45.0, 90.0, 0.0])
def test_corner_pair_converges_to_the_closed_form(bend):
    # Filaments l and m in series, meeting at a corner where the current turns by bend degrees.
    # With the angle phi between them at the corner and R the third side of their triangle,
    # M = mu0 / (4 pi) 2 cos(bend) (l atanh(m / (l + R)) + m atanh(l / (m + R)))
    first, second = 30e-6, 20e-6
    turn = math.radians(bend)
    corner = (first, 0.0)
    end = (first + second * math.cos(turn), second * math.sin(turn))
    phi = math.pi - turn
    third = math.sqrt(first ** 2 + second ** 2 - 2 * first * second * math.cos(phi))
    closed = MU0 / (4 * math.pi) * 2 * math.cos(turn) * (first * math.atanh(second / (first + third))
                                                         + second * math.atanh(first / (second + third)))
    value = filament_mutual(((0.0, 0.0), corner), (corner, end))
    print(f"inductance: corner pair turning {bend:g} degrees: {value * 1e12:.5f} pH, closed form {closed * 1e12:.5f} pH")
    assert value == pytest.approx(closed, rel=1e-6, abs=1e-18)


def test_hairpin_subtracts_its_mutual_inductance():
    # Out along one bar and back along the other: L = 2 L_bar - 2 M
    length, distance, width = 100e-6, 5.46e-6, 3.255e-6
    um = 1e6
    out = Segment(0, 0, length * um, 0, width * um, "TopMetal2")
    back = Segment(length * um, distance * um, 0, distance * um, width * um, "TopMetal2")
    mutual = filament_mutual(((0, 0), (length, 0)), ((0, distance), (length, distance)))
    expected = 2 * bar_self_inductance(length, width, 3.0e-6) - 2 * mutual
    assert spiral_inductance([out, back]) == pytest.approx(expected, rel=1e-9)
    assert spiral_inductance([back, out]) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("name", ["one turn", "committed", "turns"])
def test_wheeler_against_the_filament_sum(name, tmp_path_factory):
    w, s, d, turns = sized(name)
    wheeler = spiral.inductance(spiral.Spiral(w * 1e-6, s * 1e-6, d * 1e-6, turns))
    drawn = read(built(tmp_path_factory, name))[0]
    filaments = spiral_inductance(drawn.segments)
    ratio = wheeler / filaments
    print(f"inductance: {turns} turns, modified Wheeler {wheeler * 1e9:.4f} nH, filament sum over "
          f"{len(drawn.segments)} segments {filaments * 1e9:.4f} nH, ratio {ratio:.4f}")
    assert abs(ratio - 1) <= AGREEMENT

"""Lumped model of the degeneration spiral against hand figures and ngspice."""

import math
import os

import jinja2
import pytest

from conftest import CASES
from loire import simulate, spiral
from loire.spiral import MU0, Spiral, SpiralError

# The layout probe's geometry
PROBE = {"w": 6e-6, "s": 3e-6, "d": 150e-6, "nr_r": 2}

# The paper gives typical errors of 2 to 3 % for either expression against
# field solutions; at the probe they differ by 1.5 %
EXPRESSION_TOLERANCE = 0.03

# Agreement asked of the subcircuit in ngspice with the same pi network in Python
NGSPICE_TOLERANCE = 0.01


@pytest.fixture
def probe():
    return Spiral(**PROBE)


# Inductance


def test_inductance_by_hand(probe):
    # d_out = d_in + 2 n w + 2 (n - 1) s = 150 + 24 + 6 = 180 um
    d_out = 150e-6 + 2 * 2 * 6e-6 + 2 * 1 * 3e-6
    assert probe.d_out == pytest.approx(180e-6, rel=1e-12)

    # d_avg = 165 um, rho = 30 / 330 = 1 / 11
    d_avg = (180e-6 + 150e-6) / 2
    fill = (180e-6 - 150e-6) / (180e-6 + 150e-6)
    assert fill == pytest.approx(1 / 11, rel=1e-12)

    # L = 2.25 mu0 4 d_avg / (1 + 3.55 / 11)
    hand = 2.25 * 4e-7 * math.pi * 2 ** 2 * d_avg / (1 + 3.55 * fill)
    found = spiral.inductance(probe)
    print(f"d_out {d_out * 1e6:.1f} um, d_avg {d_avg * 1e6:.1f} um, rho {fill:.4f}, L {found * 1e9:.4f} nH")
    assert found == pytest.approx(hand, rel=1e-12)
    assert found == pytest.approx(1.4108e-9, rel=1e-4)


def test_wheeler_agrees_with_current_sheet_and_wrong_variants_do_not(probe):
    wheeler = spiral.wheeler_inductance(2, probe.d_out, probe.d)
    sheet = spiral.current_sheet_inductance(2, probe.d_out, probe.d)
    print(f"Wheeler {wheeler * 1e9:.4f} nH, current sheet {sheet * 1e9:.4f} nH, "
          f"apart {abs(wheeler / sheet - 1) * 100:.2f} %")
    assert abs(wheeler / sheet - 1) < EXPRESSION_TOLERANCE

    # Current sheet by hand: mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c4 rho^2)
    fill = 1 / 11
    hand = MU0 * 4 * 165e-6 * 1.07 / 2 * (math.log(2.29 / fill) + 0.19 * fill ** 2)
    assert sheet == pytest.approx(hand, rel=1e-12)

    # d_in and d_out swapped, the turn count doubled, and the current sheet's
    # c1 taken for the Wheeler K1 (with K2 = 3.29) all land outside
    d_avg = 165e-6
    wrong = {"swapped": spiral.wheeler_inductance(2, probe.d, probe.d_out),
             "doubled": spiral.wheeler_inductance(4, probe.d_out, probe.d),
             "c1 for K1": 1.07 * MU0 * 4 * d_avg / (1 + 3.29 * fill)}
    for name, value in wrong.items():
        print(f"{name}: {value * 1e9:.4f} nH, {abs(value / sheet - 1) * 100:.0f} % from the current sheet")
        assert abs(value / sheet - 1) > 5 * EXPRESSION_TOLERANCE


# Series resistance


def test_series_resistance_by_hand(probe):
    # Turns on mean diameters 156 and 174 um, octagon perimeter 8 D tan(22.5 deg)
    length = 8 * math.tan(math.radians(22.5)) * (156e-6 + 174e-6)
    assert probe.length == pytest.approx(length, rel=1e-12)

    # TopMetal2: 11 mohm per square over 1093.5 um / 6 um squares
    topmetal2 = 11e-3 * length / 6e-6
    assert topmetal2 == pytest.approx(2.0048, rel=1e-4)

    # TopMetal1 at 18 mohm per square. The crossing opens a gap of half width
    # 6 / sqrt 2 + 3 (sqrt 2 - 0.5) = 6.9853 um, and its bridge runs 2 (6.9853 - 4.5)
    # + 9 sqrt 2 = 17.699 um at 6 um. Each feed runs 9 + 3 + 30 = 42 um from the inner
    # turn's middle to IND, at twice the trace width, 12 um.
    gap = 6 / math.sqrt(2) + 3 * (math.sqrt(2) - 0.5)
    bridge = 2 * (gap - 4.5) + 9 * math.sqrt(2)
    assert bridge == pytest.approx(17.699, abs=1e-3)
    topmetal1 = 18e-3 * (bridge / 6 + 2 * 42 / 12)
    assert topmetal1 == pytest.approx(0.17910, rel=1e-4)

    # TopVia2 at 1.1 ohm a cut. A pad from x0 along the top of a turn of apothem a
    # holds (a tan 22.5 - x0 - 1.0 + 1.06) / 1.96 cuts on the straight side and
    # (2 a tan 22.5 - 1.0) / (0.9 sqrt 2 + 1.06) down the diagonal: 41.32 cuts at
    # each feed (a 75 um, x0 1.5 um), 38.52 and 43.62 at the bridge's ends (a 75 and
    # 84 um, x0 the gap)
    side = math.tan(math.radians(22.5))

    def cuts(apothem, start):
        return (apothem * side - start - 1.0 + 1.06) / 1.96 + (2 * apothem * side - 1.0) / (0.9 * math.sqrt(2) + 1.06)

    assert cuts(75, 1.5) == pytest.approx(41.32, abs=0.01)
    assert cuts(75, gap) == pytest.approx(38.52, abs=0.01)
    assert cuts(84, gap) == pytest.approx(43.62, abs=0.01)
    vias = 1.1 * (2 / cuts(75, 1.5) + 1 / cuts(75, gap) + 1 / cuts(84, gap))
    assert vias == pytest.approx(0.10702, rel=1e-3)

    parts = spiral.resistance_parts(probe)
    print(f"dc: TopMetal2 {parts['TopMetal2']:.4f}, TopMetal1 {parts['TopMetal1']:.4f}, "
          f"TopVia2 {parts['TopVia2']:.4f} ohm")
    assert parts["TopMetal2"] == pytest.approx(topmetal2, rel=1e-12)
    assert parts["TopMetal1"] == pytest.approx(topmetal1, rel=1e-9)
    assert parts["TopVia2"] == pytest.approx(vias, rel=1e-9)

    # Skin effect of each metal: delta = sqrt(rho / (pi f mu0)), rho = sheet x thickness
    def factor(sheet, thickness):
        delta = math.sqrt(sheet * thickness / (math.pi * 2.14e9 * 4e-7 * math.pi))
        return thickness / delta / (1 - math.exp(-thickness / delta))

    found = spiral.series_resistance(probe)
    hand = topmetal2 * factor(11e-3, 3e-6) + topmetal1 * factor(18e-3, 2e-6) + vias
    print(f"skin factors {factor(11e-3, 3e-6):.4f} and {factor(18e-3, 2e-6):.4f}, R at 2.14 GHz {found:.4f} ohm")
    assert found == pytest.approx(hand, rel=1e-9)
    assert found == pytest.approx(4.2839, rel=1e-4)


def test_skin_factor_closed_form():
    # Where delta equals t the factor is 1 / (1 - 1/e)
    sheet = 11e-3
    frequency = sheet * 3e-6 / (math.pi * MU0 * 3e-6 ** 2)
    assert spiral.skin_depth(sheet, frequency) == pytest.approx(3e-6, rel=1e-12)
    found = spiral.skin_factor(sheet, frequency)
    print(f"delta = t at {frequency / 1e9:.3f} GHz: factor {found:.5f}")
    assert found == pytest.approx(1 / (1 - math.exp(-1)), rel=1e-12)

    # Towards dc the factor goes to 1, far above it to t / delta
    assert spiral.skin_factor(sheet, 1e3) == pytest.approx(1.0, abs=1e-3)
    high = 1e13
    assert spiral.skin_factor(sheet, high) == pytest.approx(3e-6 / spiral.skin_depth(sheet, high), rel=1e-9)


def test_sheet_resistance_follows_the_res_corner_and_temperature():
    assert spiral.sheet_resistance(234.0) == pytest.approx(spiral.TOPMETAL2_SHEET_BEST, rel=1e-12)
    assert spiral.sheet_resistance(260.0) == pytest.approx(11e-3, rel=1e-12)
    assert spiral.sheet_resistance(286.0) == pytest.approx(spiral.TOPMETAL2_SHEET_WORST, rel=1e-12)
    assert spiral.sheet_resistance(260.0, 127.0) == pytest.approx(11e-3 * 1.38, rel=1e-12)


# Capacitance to the substrate


def test_port_capacitance_by_hand(probe):
    # Sakurai and Tamaru's line over a plane, eps (1.15 w / h + 2.80 (t / h)^0.222),
    # in oxide of 4.1: TopMetal2 (t 3 um) 9.77 um over the shield, TopMetal1 (t 2 um)
    # 4.97 um over it
    eps = 8.8541878128e-12 * 4.1
    length = 8 * math.tan(math.pi / 8) * 330e-6
    topmetal2 = eps * (1.15 * 6 / 9.77 + 2.80 * (3 / 9.77) ** 0.222) * length
    gap = 6 / math.sqrt(2) + 3 * (math.sqrt(2) - 0.5)
    bridge = (2 * (gap - 4.5) + 9 * math.sqrt(2)) * 1e-6
    bridges = eps * (1.15 * 6 / 4.97 + 2.80 * (2 / 4.97) ** 0.222) * bridge
    feeds = eps * (1.15 * 12 / 4.97 + 2.80 * (2 / 4.97) ** 0.222) * 2 * 42e-6
    total = topmetal2 + bridges + feeds
    found = spiral.port_capacitance(probe)
    print(f"to the shield: TopMetal2 {topmetal2 * 1e15:.2f} fF, bridge {bridges * 1e15:.2f} fF, "
          f"feeds {feeds * 1e15:.2f} fF; on each port {found * 1e15:.2f} fF")
    assert found == pytest.approx(total / 2, rel=1e-9)

    # One line's area term by hand: 4.1 eps0 / 9.77 um is 3.716 aF/um2
    assert eps / 9.77e-6 * 1e-12 == pytest.approx(3.716e-18, rel=1e-3)


# Subcircuit in ngspice


def deck(res="typ", temp=27.0, geometry=PROBE):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined)
    return environment.get_template("spiral_ac.sp.j2").render(
        res=res, temp=f"{temp:g}", frequency=f"{spiral.BAND_CENTRE:.12g}", pdk_root=os.environ["PDK_ROOT"],
        subcircuit=spiral.subcircuit(), **{name: f"{value:.12g}" for name, value in geometry.items()})


def test_subcircuit_gives_the_model_l_and_q(tmp_path, probe):
    figures = simulate.run(deck(), tmp_path / "typ")
    omega = 2 * math.pi * spiral.BAND_CENTRE
    expected = spiral.model(probe).input_impedance(spiral.BAND_CENTRE)
    found = complex(figures["single_re"], figures["single_im"])
    print(f"L {expected.imag / omega * 1e9:.4f} nH, Q {expected.imag / expected.real:.3f} in Python; "
          f"L {found.imag / omega * 1e9:.4f} nH, Q {found.imag / found.real:.3f} in ngspice")
    assert found.imag / omega == pytest.approx(expected.imag / omega, rel=NGSPICE_TOLERANCE)
    assert found.imag / found.real == pytest.approx(expected.imag / expected.real, rel=NGSPICE_TOLERANCE)

    # The bias sees the dc resistance, and the band centre the skin effect's
    series = spiral.model(probe).series_impedance(spiral.BAND_CENTRE)
    assert series.real == pytest.approx(spiral.series_resistance(probe), rel=1e-9)
    assert figures["single_r"] == pytest.approx(spiral.model(probe).dc_resistance, rel=NGSPICE_TOLERANCE)

    # m = 2 is two spirals in parallel
    double = complex(figures["double_re"], figures["double_im"])
    assert double == pytest.approx(found / 2, rel=NGSPICE_TOLERANCE)


def test_subcircuit_takes_the_worst_case_sheet(tmp_path, probe):
    figures = simulate.run(deck("wcs"), tmp_path / "wcs")
    typical = spiral.resistance_parts(probe)
    hand = typical["TopMetal2"] * 14.5 / 11 + typical["TopMetal1"] * 21 / 18 + typical["TopVia2"]
    print(f"dc R at res_wcs: {figures['single_r']:.4f} ohm in ngspice, {hand:.4f} ohm by hand")
    assert figures["single_r"] == pytest.approx(hand, rel=NGSPICE_TOLERANCE)
    parts = spiral.resistance_parts(probe, rsh_rppd=286.0)
    skin = (parts["TopMetal2"] * spiral.skin_factor(14.5e-3, 2.14e9)
            + parts["TopMetal1"] * spiral.skin_factor(21e-3, 2.14e9, 2e-6) + parts["TopVia2"])
    assert spiral.series_resistance(probe, rsh_rppd=286.0) == pytest.approx(skin, rel=1e-12)


def test_subcircuit_follows_the_temperature(tmp_path, probe):
    figures = simulate.run(deck(temp=85.0), tmp_path / "hot")
    expected = spiral.model(probe, temp_c=85.0).dc_resistance
    print(f"dc R at 85 C: {figures['single_r']:.4f} ohm in ngspice, {expected:.4f} ohm in Python")
    assert figures["single_r"] == pytest.approx(expected, rel=NGSPICE_TOLERANCE)
    assert expected > spiral.model(probe).dc_resistance * 1.1


def test_subcircuit_without_the_res_corner_fails(tmp_path):
    with pytest.raises(simulate.SimulationError, match="(?i)undefined parameter"):
        simulate.run(deck(res=None), tmp_path / "none")


def test_subcircuit_text():
    text = spiral.subcircuit()
    lines = text.splitlines()
    assert "Generated by loire/spiral.py" in lines[0] and "do not edit" in lines[0]
    assert ".subckt inductor LA LB SUB w=1e-05 s=1e-05 d=0.000222 nr_r=2 shield=1" in lines
    assert lines[-1] == ".ends inductor"

    # ngspice takes |x|^y for a negative x
    assert "^" not in text and "**" not in text


def test_command_writes_the_subcircuit(tmp_path, capsys):
    path = tmp_path / "spice/inductor.spice"
    assert spiral.main([str(path)]) == 0
    assert path.read_text() == spiral.subcircuit()
    assert str(path) in capsys.readouterr().out


def test_command_fails_on_an_unwritable_path(tmp_path, capsys):
    (tmp_path / "file").write_text("")
    assert spiral.main([str(tmp_path / "file/inductor.spice")]) == 1
    assert "loire.spiral:" in capsys.readouterr().err


# Kit's minimum inner diameter


def test_minimum_inner_diameter_by_hand():
    # w / sqrt(2) + s / 2 = 5.7426 -> 5.74 and 0.4143 s = 1.2429 -> 1.24 on the
    # 0.005 um grid; (5.74 + 1.24 + 0.02 + 6) 2 (1 + sqrt(2)) + 0.01 = 62.7796 -> 62.775
    found = spiral.minimum_inner_diameter(6e-6, 3e-6, 2)
    print(f"minimum d at 6/3 um: {spiral.minimum_inner_diameter(6e-6, 3e-6, 1) * 1e6:.3f} um for one turn, "
          f"{found * 1e6:.3f} um for two, {spiral.minimum_inner_diameter(6e-6, 3e-6, 3) * 1e6:.3f} um for three")
    assert found == pytest.approx(62.775e-6, abs=1e-12)

    # One turn: (3 + 12) (1 + sqrt(2)) / 2 + 0.02 = 18.1266 -> 18.125, doubled
    assert spiral.minimum_inner_diameter(6e-6, 3e-6, 1) == pytest.approx(36.25e-6, abs=1e-12)

    # Three turns: ((5.74 + 1.24) 2 + 6 + 24) (1 + sqrt(2)) = 106.1271 -> 106.125
    assert spiral.minimum_inner_diameter(6e-6, 3e-6, 3) == pytest.approx(106.125e-6, abs=1e-12)


@pytest.mark.parametrize("turns, below_um, at_um", [(1, 36.24, 36.25), (2, 62.77, 62.78), (3, 106.12, 106.13)])
def test_diameter_just_below_the_minimum_fails(turns, below_um, at_um):
    with pytest.raises(SpiralError, match=r"^d = .* below the kit's minimum inner diameter"):
        Spiral(6e-6, 3e-6, below_um * 1e-6, turns)


@pytest.mark.parametrize("turns, at_um", [(1, 36.25), (2, 62.78)])
def test_diameter_at_the_minimum_passes(turns, at_um):
    assert Spiral(6e-6, 3e-6, at_um * 1e-6, turns).d == pytest.approx(at_um * 1e-6)


def test_three_turns_need_room_for_the_feeds_beyond_the_kit_minimum():
    # The feeds pass beside the bottom bridge: half gap 6 / sqrt 2 + 3 (sqrt 2 - 0.5) = 6.99
    # um, its pad 6 um, a space of 3 um and a feed 6 um wide need 22.0 um of the inner turn's
    # straight side, (sqrt 2 - 1) d / 2 = 21.98 um at the kit's 106.13 um
    with pytest.raises(SpiralError, match="no room for a feed 6 um wide"):
        Spiral(6e-6, 3e-6, 106.13e-6, 3)
    assert Spiral(6e-6, 3e-6, 106.3e-6, 3).nr_r == 3


# Faulty parameters


@pytest.mark.parametrize("name", spiral.PARAMETERS)
def test_missing_parameter_fails(name):
    params = {key: value for key, value in PROBE.items() if key != name}
    with pytest.raises(SpiralError, match=f"the spiral has no {name}$"):
        Spiral.of(params)


@pytest.mark.parametrize("params", [None, "w=6e-6 s=3e-6 d=150e-6 nr_r=2", [6e-6, 3e-6, 150e-6, 2]])
def test_parameters_not_a_table_fail(params):
    with pytest.raises(SpiralError, match="are not a table of w, s, d and nr_r"):
        Spiral.of(params)


@pytest.mark.parametrize("value", ["6u", "", None, "abc", True, float("nan"), float("inf")])
@pytest.mark.parametrize("name", spiral.PARAMETERS)
def test_non_number_fails(name, value):
    with pytest.raises(SpiralError, match=f"^{name} = .* not a (finite )?number"):
        Spiral.of({**PROBE, name: value})


@pytest.mark.parametrize("name", ["w", "s", "d"])
@pytest.mark.parametrize("value", [0.0, -1e-6])
def test_non_positive_size_fails(name, value):
    with pytest.raises(SpiralError, match=f"^{name} = .* must be above zero"):
        Spiral.of({**PROBE, name: value})


@pytest.mark.parametrize("turns", [0, -2, 0.999, 2.5, 5])
def test_turn_count_out_of_range_or_not_whole_fails(turns):
    with pytest.raises(SpiralError, match="^nr_r = .* whole number of turns from 1 to 4"):
        Spiral.of({**PROBE, "d": 400e-6, "nr_r": turns})


def test_four_turns_are_the_most():
    assert Spiral.of({**PROBE, "d": 400e-6, "nr_r": 4}).nr_r == 4


def test_parameters_as_the_netlist_gives_them():
    found = Spiral.of({"w": "6e-6", "s": "3e-6", "d": "150e-6", "nr_r": "2.0", "m": "1"})
    assert found == Spiral(**PROBE) and isinstance(found.nr_r, int)

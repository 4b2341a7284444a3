"""dc bench against the hand figures."""

import math

import pytest

from conftest import CASES, ROOT
from loire import devices, equations, schematic, simulate, spec
from loire.sizing import load

SIZING = ROOT / "designs/lna/sizing.toml"

# Agreement asked of the simulated reference current. The emission
# coefficient of npn13G2 (1.018) and the base currents account for about 3 %;
# a factor of 2 in Rptat or an area ratio of 4 in place of 8 lies far outside.
TOLERANCE = 0.10

PRINT_REFERENCE = """alter vbyp dc = 0
op
let reference_current_ua = n.xlna.xbias.xrptat.nr1#flow(b_re1) * 1e6
echo "reference_current_ua = $&reference_current_ua"
"""


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dc")
    schematic.build(out=folder)
    return simulate.typical_dc(folder=folder / "run", extra=PRINT_REFERENCE, netlist_folder=folder / "netlist")


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dc_cells")
    schematic.build(out=folder)
    return simulate.typical_dc(folder=folder / "run", netlist_folder=folder / "netlist", bench=CASES / "dc_cells.sp",
                               cells=("lna_bias", "lna_gain"))


# Listed miss: the spiral's dc resistance in Q1's emitter, which the mirror does not see
SPIRAL_REASON = "the spiral's dc resistance in Q1's emitter lowers the mirrored current"


@pytest.mark.xfail(strict=True, reason=SPIRAL_REASON)
def test_block_draws_the_current_of_the_landed_cells(figures, cells):
    # The RF devices carry no dc current, so the block should draw what the cells drew with ideal stand-ins
    print(f"supply current: {figures['supply_current_ma']:.4f} mA on the block, "
          f"{cells['supply_current_ma']:.4f} mA on the cells with stand-ins")
    assert figures["supply_current_ma"] == pytest.approx(cells["supply_current_ma"], rel=0.01)


def test_rppd_hand_value():
    # 1 um by 10 um: 260 * 10 / 1.006 + 70 ohm
    assert devices.rppd_ohms(1.0, 10.0) == pytest.approx(2654.5, abs=0.1)


def test_thermal_voltage_at_27_c():
    assert equations.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)


def test_reference_current_matches_hand_figure(figures):
    hand = equations.ptat_current(load(SIZING)) * 1e6
    measured = figures["reference_current_ua"]
    print(f"reference current: {measured:.3f} uA simulated, {hand:.3f} uA by hand")
    assert abs(measured / hand - 1) < TOLERANCE


def test_tolerance_catches_factor_of_two_and_wrong_ratio(figures):
    sizing = load(SIZING)
    hand = equations.ptat_current(sizing) * 1e6
    measured = figures["reference_current_ua"]
    halved_ratio = hand * math.log(sizing.ptat.nx_b / sizing.ptat.nx_a / 2) / math.log(sizing.ptat.nx_b / sizing.ptat.nx_a)
    for wrong in (hand / 2, hand * 2, halved_ratio):
        assert abs(measured / wrong - 1) > TOLERANCE


def test_ptat_voltage_is_vt_ln_ratio(figures):
    sizing = load(SIZING)
    hand = equations.thermal_voltage(27.0) * math.log(sizing.ptat.nx_b / sizing.ptat.nx_a) * 1e3
    assert abs(figures["ptat_voltage_mv"] / hand - 1) < TOLERANCE


def test_bench_prints_both_modes(figures):
    assert {"supply_current_ma", "bypass_current_ua", "ptat_voltage_mv", "bias_voltage_v"} <= figures.keys()

    # BYP high leaves leakage alone, well inside the bypass_current row
    assert 0 <= figures["bypass_current_ua"] < spec.row("bypass_current")["max"]

"""Bias start-up at every corner, on the schematic."""

import pytest

from conftest import ROOT
from loire import schematic, simulate, spec

DECK = ROOT / "tests/cases/startup.sp"
CASES = [(corner.name, None) for corner in spec.corners()] + [("typical", (-20, 1.14)), ("typical", (85, 1.26))]


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    schematic.build(out=folder)
    return [folder / "netlist/lna_bias.spice", folder / "netlist/lna_gain.spice"]


@pytest.mark.parametrize("name, grid", CASES, ids=[f"{name}-{grid}" if grid else name for name, grid in CASES])
def test_bias_starts_and_restarts(name, grid, netlists, tmp_path):
    corner = spec.corner(name)
    if grid:
        corner = spec.Corner(**{**corner.__dict__, "temp": grid[0], "vdd": grid[1]})
    figures = simulate.run(simulate.deck("start-up", corner, netlists, DECK), tmp_path / "run")
    print(f"{name} {grid or ''}: {figures}")

    # The ramp and the return from bypass must both reach the operating point
    settled = figures["settled_ma"]
    assert figures["powerup_ma"] == pytest.approx(settled, rel=0.01)
    assert figures["restart_ma"] == pytest.approx(settled, rel=0.01)
    assert figures["bypass_ma"] < 1e-3 * settled

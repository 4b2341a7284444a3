"""Bias start-up at every corner, on the schematic and the extracted netlists."""

import dataclasses
import subprocess

import pytest

from conftest import ROOT
from loire import schematic, simulate, spec

DECK = ROOT / "tests/cases/startup.sp"
CELLS = ["lna_bias", "lna_gain"]
CASES = [(corner.name, None) for corner in spec.corners()] + [("typical", (-20, 1.14)), ("typical", (85, 1.26))]


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    schematic.build(out=folder)

    # Extract the drawn cells with Magic through signoff
    missing = [cell for cell in CELLS if not (ROOT / f"build/gds/{cell}.gds").is_file()]
    assert not missing, f"no layout of {', '.join(missing)}: run make layout first"
    done = subprocess.run(["signoff", "extract", "signoff/lna.toml", *CELLS], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return {"schematic": [folder / f"netlist/{cell}.spice" for cell in CELLS],
            "extracted": [ROOT / f"build/extracted/{cell}.spice" for cell in CELLS]}


@pytest.mark.parametrize("view", ["schematic", "extracted"])
@pytest.mark.parametrize("name, grid", CASES, ids=[f"{name}-{grid}" if grid else name for name, grid in CASES])
def test_bias_starts_and_restarts(name, grid, view, netlists, tmp_path):
    corner = spec.corner(name)
    if grid:
        corner = dataclasses.replace(corner, temp=grid[0], vdd=grid[1])
    figures = simulate.run(simulate.deck("start-up", corner, netlists[view], DECK), tmp_path / "run")
    print(f"{view} {name} {grid or ''}: {figures}")

    # The ramp and the return from bypass must both reach the operating point
    settled = figures["settled_ma"]
    assert figures["powerup_ma"] == pytest.approx(settled, rel=0.01)
    assert figures["restart_ma"] == pytest.approx(settled, rel=0.01)
    assert figures["bypass_ma"] < 1e-3 * settled

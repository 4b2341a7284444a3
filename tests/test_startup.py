"""Bias start-up at every corner, on the schematic and the extracted netlists."""

import concurrent.futures
import dataclasses
import os
import subprocess

import pytest

from conftest import ROOT
from loire import schematic, simulate, spec
from loire.optimise import startup_problems

DECK = ROOT / "benches/startup.sp"
CELLS = ["lna_bias", "lna_gain"]
EXTREMES = [(-20, 1.14), (-20, 1.26), (85, 1.14), (85, 1.26)]
CASES = [(corner.name, grid) for corner in spec.corners() for grid in (None, *EXTREMES)]
WINDOW = (spec.bound("supply_current", "min", "mA"), spec.bound("supply_current", "max", "mA"))

# Listed misses: the PTAT current leaves the window at the fast corners when hot
# (the supply_current_temperature stretch row); the wiring resistance of the
# extracted cells keeps it at 3.93 mA at 1.14 V
HOT_FAST = {(view, name, (85, vdd)) for name in ("fast_cap_high", "fast_cap_low")
            for view, vdd in (("schematic", 1.14), ("schematic", 1.26), ("extracted", 1.26))}
HOT_REASON = "supply_current_temperature stretch row: the PTAT current leaves the window when hot"


@pytest.fixture(scope="module")
def schematic_netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    schematic.build(out=folder)
    return [folder / f"netlist/{cell}.spice" for cell in CELLS]


@pytest.fixture(scope="module")
def extracted_netlists():
    # Extract the drawn cells with Magic through signoff
    missing = [cell for cell in CELLS if not (ROOT / f"build/gds/{cell}.gds").is_file()]
    assert not missing, f"no layout of {', '.join(missing)}: run make layout first"
    done = subprocess.run(["signoff", "extract", "signoff/lna.toml", *CELLS], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return [ROOT / f"build/extracted/{cell}.spice" for cell in CELLS]


VIEWS = ("schematic", "extracted")


@pytest.fixture(scope="module")
def startup_runs(schematic_netlists, extracted_netlists, tmp_path_factory):
    """Every start-up run of both views, one ngspice thread and one folder each, on every core."""
    folder = tmp_path_factory.mktemp("startup_runs")
    netlists = {"schematic": schematic_netlists, "extracted": extracted_netlists}
    cases = [(view, name, grid) for view in VIEWS for name, grid in CASES]

    def start(case):
        view, name, grid = case
        corner = spec.corner(name)
        if grid:
            corner = dataclasses.replace(corner, temp=grid[0], vdd=grid[1])
        tag = f"{view}_{name}" + (f"_{grid[0]}_{grid[1]}" if grid else "")
        try:
            figures = simulate.run(simulate.deck("start-up", corner, netlists[view], DECK), folder / tag)
        except simulate.SimulationError as error:
            figures = error
        print(f"start-up: {view} {name} {grid or ''}: {figures}", flush=True)
        return figures

    with concurrent.futures.ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        return dict(zip(cases, pool.map(start, cases)))


@pytest.mark.parametrize("view, name, grid", [
    pytest.param(view, name, grid, id=f"{name}-{grid}-{view}" if grid else f"{name}-{view}",
                 marks=[pytest.mark.xfail(strict=True, reason=HOT_REASON)]
                 if (view, name, grid) in HOT_FAST else [])
    for view in VIEWS for name, grid in CASES])
def test_bias_starts_and_restarts(name, grid, view, startup_runs):
    figures = startup_runs[(view, name, grid)]
    if isinstance(figures, Exception):
        raise figures
    print(f"{view} {name} {grid or ''}: {figures}")

    problems = failures(figures)
    assert not problems, problems


def failures(figures):
    """What the start-up run got wrong: a current outside the window, a ramp or
    restart that did not reach the operating point, or a bypass that draws current."""
    problems = [f"{name} = {figures[name]:.4g} mA is outside {WINDOW[0]:g} to {WINDOW[1]:g} mA"
                for name in ("powerup_ma", "restart_ma") if not WINDOW[0] <= figures[name] <= WINDOW[1]]
    return problems + startup_problems(figures)


def test_bias_without_startup_switch_is_caught(schematic_netlists, tmp_path):
    # Planted case: the start-up switch into the mirror gate is removed, so the
    # loop can stay at zero current after the ramp and after bypass
    bias = schematic_netlists[0].read_text()
    assert bias.count("\nXMSW ") == 1
    stuck = tmp_path / "lna_bias.spice"
    stuck.write_text("\n".join(line for line in bias.splitlines() if not line.startswith("XMSW ")) + "\n")
    figures = simulate.run(simulate.deck("start-up", spec.corner("slow_cap_high"), [stuck, schematic_netlists[1]], DECK),
                           tmp_path / "run")
    print(f"without the start-up switch: {figures}")
    assert failures(figures)

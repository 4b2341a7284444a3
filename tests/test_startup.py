"""Bias start-up at every corner, on the netlist that sign-off judges the block on."""

import concurrent.futures
import dataclasses
import os
import subprocess
import tomllib

import pytest

from conftest import ROOT
from loire import schematic, simulate, spec
from loire.search.stages import startup_problems

DECK = ROOT / "benches/startup.sp"
CELLS = ["lna_bias", "lna_gain"]
EXTREMES = [(-20, 1.14), (-20, 1.26), (85, 1.14), (85, 1.26)]
CASES = [(corner.name, grid) for corner in spec.corners() for grid in (None, *EXTREMES)]
WINDOW = (spec.bound("supply_current", "min", "mA"), spec.bound("supply_current", "max", "mA"))


def signed_off_view():
    """The netlist that sign-off runs the block's benches on: the schematic until the top cell has a layout."""
    config = tomllib.loads((ROOT / "signoff/lna.toml").read_text())
    top = next(cell for cell in config["cell"] if cell["name"] == "lna")
    return "schematic" if top.get("layout") == "" else "extracted"


VIEW = signed_off_view()

# Listed misses: at the fast corners when hot the cells, which carry no spiral
# in Q1's emitter, draw more than the window; the extracted cells hold 1.14 V
HOT_FAST = {(name, (85, vdd)) for name in ("fast_cap_high", "fast_cap_low")
            for vdd in ((1.14, 1.26) if VIEW == "schematic" else (1.26,))}
HOT_REASON = "the cells without the spiral draw more than the window at the fast corners when hot"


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


@pytest.fixture(scope="module")
def startup_runs(request, tmp_path_factory):
    """Every start-up run on the signed-off netlist, one ngspice thread and one folder each, on every core."""
    folder = tmp_path_factory.mktemp("startup_runs")
    netlists = request.getfixturevalue(f"{VIEW}_netlists")
    print(f"start-up: {len(CASES)} cases on the {VIEW} netlists", flush=True)

    def start(case):
        name, grid = case
        corner = spec.corner(name)
        if grid:
            corner = dataclasses.replace(corner, temp=grid[0], vdd=grid[1])
        tag = name + (f"_{grid[0]}_{grid[1]}" if grid else "")
        try:
            figures = simulate.run(simulate.deck("start-up", corner, netlists, DECK), folder / tag)
        except simulate.SimulationError as error:
            figures = error
        print(f"start-up: {name} {grid or ''}: {figures}", flush=True)
        return figures

    with concurrent.futures.ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        return dict(zip(CASES, pool.map(start, CASES)))


@pytest.mark.parametrize("name, grid", [
    pytest.param(name, grid, id=f"{name}-{grid}" if grid else name,
                 marks=[pytest.mark.xfail(strict=True, reason=HOT_REASON)] if (name, grid) in HOT_FAST else [])
    for name, grid in CASES])
def test_bias_starts_and_restarts(name, grid, startup_runs):
    figures = startup_runs[(name, grid)]
    if isinstance(figures, Exception):
        raise figures
    print(f"{name} {grid or ''}: {figures}")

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

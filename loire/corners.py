"""Small-signal figures of a sizing at every corner and over mismatch."""

import concurrent.futures
import dataclasses
import math
import os
import shutil
from pathlib import Path

from . import benches, schematic, simulate, spec
from .sizing import dump

BENCHES = ("dc", "sp", "noise")
SAMPLES = 40


@dataclasses.dataclass(frozen=True)
class Target:
    """A bound on a figure; scale turns its margin into a comparable number."""
    figure: str
    bound: float
    least: bool
    scale: float

    def margin(self, value):
        if value is None or not math.isfinite(value):
            return -math.inf
        return ((value - self.bound) if self.least else (self.bound - value)) / self.scale


def build(sizing_path, folder):
    """Netlists and benches of a sizing in folder."""
    folder = Path(folder)
    schematic.build(out=folder, sizing_path=Path(sizing_path))
    benches.build(out=folder, sizing_path=Path(sizing_path))
    return folder


def build_fresh(sizing, folder, header):
    """An emptied folder holding the sizing file, under header, and its netlists and benches."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    path = folder / "sizing.toml"
    path.write_text(dump(sizing, header))
    return build(path, folder)


def _run(job):
    folder, bench, corner, seed = job
    where = folder / "run" / (f"{bench}_{corner.name}" + (f"_sample_{seed}" if seed is not None else ""))
    try:
        figures = simulate.block(folder / "benches" / f"{bench}.sp", corner, where, netlist_folder=folder / "netlist",
                                 seed=seed)
    except simulate.SimulationError as error:
        figures = {"error": str(error)}
    return corner.name, seed, bench, figures


def run(folder, corners=None, seeds=(None,), names=BENCHES, jobs=None):
    """Figures by (corner name, seed) of the benches built in folder, one ngspice run a worker.

    The figures of a bench outside BENCHES carry its name as a prefix. A run that fails leaves
    its message under the key error, so the caller sees it beside the figures."""
    folder = Path(folder).resolve()
    corners = corners or spec.corners()
    tasks = [(folder, bench, corner, seed) for corner in corners for seed in seeds for bench in names]
    found = {}
    with concurrent.futures.ProcessPoolExecutor(jobs or len(os.sched_getaffinity(0))) as pool:
        for corner, seed, bench, figures in pool.map(_run, tasks):
            entry = found.setdefault((corner, seed), {})
            if "error" in figures:
                entry.setdefault("error", []).append(f"{bench}: {figures['error']}")
            else:
                prefix = "" if bench in BENCHES else f"{bench}_"
                entry.update({prefix + name: value for name, value in figures.items()})
    return found


def worst(results, target):
    """The least margin of a target over the results, and where it falls."""
    margins = [(target.margin(figures.get(target.figure)), where) for where, figures in results.items()]
    if not margins:
        raise ValueError(f"no results to judge {target.figure} on")
    return min(margins, key=lambda pair: pair[0])

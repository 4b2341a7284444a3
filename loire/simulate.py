"""ngspice runs, one thread and one folder each."""

import os
import re
import shutil
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import ROOT

# Plain ngspice: the kit's models are written for its own parser, not a compatibility mode
NGspiceSimulator.set_compatibility_mode(None)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|undefined parameter|"
                   r"unable to open|could not find a valid modelname", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def spiceinit():
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    models = sorted(folder.glob("*.osdi"))
    if not models:
        raise SimulationError(f"no compiled models in {folder}")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in models)]) + "\n"


def deck(title, corner, netlists, bench, seed=None, extra="", params=None):
    """A whole deck: title, corner header, bench parameters, cell netlists, the bench's body and extra control lines."""
    lines = [title, corner.header(seed)]
    lines += [f".param {name}={value:.12g}" for name, value in (params or {}).items()]
    lines += [Path(path).read_text() for path in netlists]
    body = Path(bench).read_text().split("\n", 1)[1]
    if extra:
        body = body.replace("\n.endc", "\n" + extra.rstrip() + "\n.endc", 1)
    lines.append(body)
    return "\n".join(lines)


def run(text, folder):
    """Run one deck in folder and return the figures it printed as name = value."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / "run.sp"
    path.write_text(text)

    # Start in the run folder, where ngspice finds its .spiceinit
    with open(folder / "run.out", "w") as out:
        code = NGspiceSimulator.run(path, stdout=out, stderr=out, cwd=folder)
    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    log += (folder / "run.out").read_text()
    if code != 0 or ERROR.search(log):
        found = ERROR.search(log)
        raise SimulationError(f"ngspice failed in {folder} (exit {code}): {found[0].strip() if found else 'see run.log'}")
    return parse(log, folder)


def parse(log, where="the log"):
    figures = {}
    for line in log.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        try:
            figures[found[1]] = float(found[2])
        except ValueError:
            raise SimulationError(f"{where}: {found[1]} = {found[2]} is not a number") from None
    return figures


CELLS = ("lna_bias", "lna_gain", "lna")


def block_netlists(netlist_folder=ROOT / "build/netlist", cells=CELLS, replaced=None):
    """The cells' schematic netlists, any of them replaced by another file, and the spiral's subcircuit."""
    netlists = [Path((replaced or {}).get(cell, Path(netlist_folder, f"{cell}.spice"))) for cell in cells]
    netlists.append(Path(netlist_folder).parent / "spice/inductor.spice")
    for path in netlists:
        if not path.is_file():
            raise SimulationError(f"{path} is missing: run make netlist first")
    return netlists


def block(bench, corner, folder, netlist_folder=ROOT / "build/netlist", seed=None, extra="", cells=CELLS):
    """A bench of the block at a corner on the schematic netlists, with the spiral's subcircuit beside them."""
    netlists = block_netlists(netlist_folder, cells)
    title = f"LNA {Path(bench).stem} bench at {corner.name}"
    return run(deck(title, corner, netlists, bench, seed=seed, extra=extra), folder)


def typical_dc(folder=ROOT / "build/sim/dc_typical", extra="", netlist_folder=ROOT / "build/netlist",
               bench=ROOT / "benches/dc.sp", cells=CELLS):
    """The dc bench at the typical corner on the schematic netlists."""
    from .spec import corner

    return block(bench, corner("typical"), folder, netlist_folder, extra=extra, cells=cells)

"""Area model against the drawn cells."""

import math
import os
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import CASES, ROOT
from loire import area
from loire import klayout as kit_klayout
from loire.devices import cmim_side_um
from loire.sizing import SizingError, dump, load

SIZING = ROOT / "designs/lna/sizing.toml"
CELLS = ("lna_bias", "lna_gain")

# Agreement asked of the model with the drawn bounding box
TOLERANCE = 0.10

# Sizings an optimiser may pick, against the committed one
CHANGES = {
    "committed": {},
    "larger_q1": {("q1", "units"): 32, ("q1", "nx"): 2, ("qref", "units"): 4, ("ptat", "nx_b"): 10,
                  ("rb1", "l_um"): 20.0, ("rbal", "l_um"): 40.0},
    "smaller_q1": {("q1", "units"): 12, ("qref", "units"): 2, ("ptat", "nx_b"): 4, ("rptat", "l_um"): 4.0,
                   ("rb1", "l_um"): 8.0, ("rbal", "l_um"): 18.0, ("cdec", "w_um"): 24.0, ("cdec", "l_um"): 24.0},
    "wide_mirror": {("mirror", "ratio"): 24, ("rptat", "l_um"): 16.0, ("cdec", "w_um"): 50.0, ("cdec", "l_um"): 50.0},
    "large_cdec": {("q1", "units"): 15, ("q1", "nx"): 3, ("ptat", "nx_b"): 6, ("mirror", "ratio"): 8,
                   ("cdec", "w_um"): 62.0, ("cdec", "l_um"): 62.0},
}


def klayout(*arguments):
    done = kit_klayout.run(*arguments)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("area")
    committed = load(SIZING)

    # Write each changed sizing
    paths = {}
    for case, values in CHANGES.items():
        paths[case] = folder / f"{case}.toml"
        paths[case].write_text(dump(committed.changed(values), f"Area test sizing: {case}"))

    # Draw both cells of every sizing, two at a time
    jobs = [(case, cell) for case in CHANGES for cell in CELLS]

    def draw(job):
        case, cell = job
        out = folder / f"{case}_{cell}.gds"
        klayout("-r", f"loire/layout/{cell}.py", "-rd", f"out={out}", "-rd", f"sizing={paths[case]}")
        print(f"area: drew {cell} for {case}")
        return out

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=2) as pool:
        files = dict(zip(jobs, pool.map(draw, jobs)))
    print(f"area: drew {len(jobs)} cells in {time.monotonic() - started:.1f} s")

    # Read every outline in one run
    lines = klayout("-r", "tests/layout_bbox.py", "-rd", f"gds={os.pathsep.join(str(path) for path in files.values())}")
    boxes = {}
    for line in lines.splitlines():
        if line.startswith("bbox "):
            _, top, width, height, path = line.split(maxsplit=4)
            boxes[path] = (top, float(width), float(height))
    assert len(boxes) == len(files), lines
    return {job: (load(paths[job[0]]), boxes[str(path)]) for job, path in files.items()}


@pytest.mark.parametrize("case", CHANGES)
@pytest.mark.parametrize("cell", CELLS)
def test_cell_model_within_tolerance_of_drawing(drawn, case, cell):
    sizing, (top, width, height) = drawn[case, cell]
    assert top == cell
    model_w, model_h = {"lna_bias": area.bias_box, "lna_gain": area.gain_box}[cell](sizing)
    model = area.cell_um2(sizing)[cell]
    found = width * height
    error = model / found - 1
    print(f"area: {cell} {case}: model {model:.0f} um2 ({model_w:.2f} x {model_h:.2f} um), "
          f"drawn {found:.0f} um2 ({width:.2f} x {height:.2f} um), {100 * error:+.1f} %")
    assert model == pytest.approx(found, rel=TOLERANCE)


def test_cmim_part_by_hand():
    sizing = load(SIZING).changed({("capacitors", "cin_pf"): 6.691})

    # Solve 1.5 fF/um2 s^2 + 4 x 0.04 fF/um s = Cin in fF for the side, then add MIM.c twice and M5.f once
    cin = sizing.capacitors.cin_pf * 1e3
    side = (-0.16 + math.sqrt(0.16 ** 2 + 4 * 1.5 * cin)) / (2 * 1.5)
    assert side == pytest.approx(cmim_side_um(sizing.capacitors.cin_pf * 1e-12), abs=0.005)
    hand = (side + 2 * 0.6 + 0.6) ** 2
    found = area.parts_um2(sizing)["cin"]
    print(f"area: Cin of {sizing.capacitors.cin_pf} pF, side {side:.3f} um, hand {hand:.1f} um2, model {found:.1f} um2")
    assert found == pytest.approx(hand, rel=0.01)
    assert found == pytest.approx(4697, rel=0.01)


def test_rppd_part_by_hand():
    sizing = load(SIZING).changed({("resistors", "rfb_ohm"): 1400.0, ("resistors", "w_um"): 2.0})

    # Take Rfb's length from 260 ohm/sq over 2.006 um less 35 ohm um per end, then heads of 0.61 um and Sal.b
    length = (1400 - 2 * 35 / 2.0) * 2.006 / 260
    hand = (2.0 + 0.4 + 0.42) * (length + 2 * 0.61 + 0.42)
    found = area.parts_um2(sizing)["rfb"]
    print(f"area: Rfb of 1400 ohm, length {length:.3f} um, hand {hand:.2f} um2, model {found:.2f} um2")
    assert found == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("fault", ["garbled", "missing"])
@pytest.mark.parametrize("model", [area.cell_um2, area.parts_um2, area.block_um2])
def test_bad_sizing_file_is_refused(fault, model, tmp_path):
    path = CASES / "sizing_garbled.toml" if fault == "garbled" else tmp_path / "sizing.toml"
    with pytest.raises(SizingError, match="garbled TOML" if fault == "garbled" else "can't read"):
        model(path)


@pytest.mark.parametrize("section", ["q1", "qref", "ptat"])
def test_single_unit_array_is_refused(section):
    sizing = load(SIZING).changed({(section, "units"): 1})
    with pytest.raises(SizingError, match=f"{section}.units = 1"):
        area.cell_um2(sizing)


@pytest.mark.parametrize("section, key, factor, part", [
    ("capacitors", "cin_pf", 1.15, "cin"),
    ("capacitors", "cfb_pf", 2, "cfb"),
    ("resistors", "rg_ohm", 2, "rg"),
    ("spiral", "d_um", 1.2, "spiral"),
    ("bypass", "w_um", 2, "mbyp"),
    ("q1", "units", 2, "lna_gain"),
    ("mirror", "ratio", 2, "lna_bias"),
])
def test_growing_part_grows_block(section, key, factor, part):
    sizing = load(SIZING)
    value = sizing[section, key] * factor
    grown = sizing.changed({(section, key): round(value) if isinstance(sizing[section, key], int) else value})
    before, after = area.parts_um2(sizing), area.parts_um2(grown)
    print(f"area: {section}.{key} x {factor}: {part} {before[part]:.0f} -> {after[part]:.0f} um2, "
          f"block {area.block_um2(sizing):.0f} -> {area.block_um2(grown):.0f} um2")
    assert after[part] > before[part]
    assert area.block_um2(grown) > area.block_um2(sizing)
    assert all(after[name] == before[name] for name in before if name not in (part, "routing"))


def test_doubled_cin_is_refused():
    # Doubling Cin passes the 8 pF that one cap_cmim holds, so the model refuses it rather than guess
    sizing = load(SIZING)
    doubled = sizing.changed({("capacitors", "cin_pf"): 2 * sizing.capacitors.cin_pf})
    with pytest.raises(SizingError, match="cin_pf"):
        area.block_um2(doubled)


def test_model_is_fast():
    sizing = load(SIZING)
    count = 1000
    started = time.perf_counter()
    for _ in range(count):
        area.block_um2(sizing)
    each = (time.perf_counter() - started) / count
    print(f"area: block_um2 takes {each * 1e3:.3f} ms")
    assert each < 0.01

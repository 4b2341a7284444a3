import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT))


def pytest_addoption(parser):
    parser.addoption("--signoff-run", default=str(ROOT / "build/signoff/lna"),
                     help="folder of a finished signoff run, for the tests marked signoff_run")


# Spiral cells drawn by loire/layout/spiral.py, once per test session: the committed sizing, or it
# with one change. The tests of the shield check, the GDS reader, the inductance and the cell share
# them, since each drawing takes seconds.
def _committed_d_um():
    from loire.sizing import load

    return load(ROOT / "designs/lna/sizing.toml").spiral.d_um


SPIRAL_CHANGES = {"committed": {}, "d": {("spiral", "d_um"): round(_committed_d_um() + 1.0, 3)},
                  "turns": {("spiral", "turns"): 3}, "one turn": {("spiral", "turns"): 1}}
_spiral_cells = {}


def spiral_cell(factory, name="committed"):
    from loire import klayout
    from loire.sizing import dump, load

    if name not in _spiral_cells:
        folder = factory.mktemp(f"spiral_{name.replace(' ', '_')}")
        sizing = folder / "sizing.toml"
        changes = SPIRAL_CHANGES[name]
        sizing.write_text(dump(load(ROOT / "designs/lna/sizing.toml").changed(changes), f"Spiral cell of the tests, {name}"))
        out = folder / "inductor2_le.gds"
        done = klayout.run("-r", "loire/layout/spiral.py", "-rd", f"out={out}", "-rd", f"sizing={sizing}")
        assert done.returncode == 0, done.stdout + done.stderr
        print(f"spiral cell: drew the {name} cell in {out}")
        _spiral_cells[name] = out
    return _spiral_cells[name]

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT))


def pytest_addoption(parser):
    parser.addoption("--signoff-run", default=str(ROOT / "build/signoff/lna"),
                     help="folder of a finished signoff run, for the tests marked signoff_run")

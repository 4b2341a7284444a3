"""KLayout batch runs, each with a temporary folder of its own."""

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import ROOT

KIT = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout")
SCRATCH = ROOT / "build/tmp"


def run(*arguments, cwd=ROOT, scratch=SCRATCH):
    """Run klayout -zz with the kit's KLAYOUT_PATH and return the finished process.

    The kit's PCell library writes preprocessed modules under fixed names in the
    temporary folder and deletes them again, so two runs sharing a folder can
    lose each other's files. Each run therefore gets a fresh TMPDIR under build/.
    """
    if shutil.which("klayout") is None:
        raise FileNotFoundError("klayout is not on PATH")
    Path(scratch).mkdir(parents=True, exist_ok=True)
    folder = tempfile.mkdtemp(prefix="klayout.", dir=scratch)
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT), TMPDIR=folder)
    try:
        return subprocess.run(["klayout", "-zz", *map(str, arguments)], capture_output=True, text=True,
                              env=environment, cwd=cwd)
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def main(argv=None):
    done = run(*(sys.argv[1:] if argv is None else argv), cwd=Path.cwd())
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())

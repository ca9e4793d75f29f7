"""A copy of the lock detector with a deliberate test bug applied, for the benches' own tests."""

import shutil
import subprocess
import tempfile
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@contextmanager
def patched_detector(name):
    """Path of rtl/nutrec_lockdet.sv in a temporary copy with tests/cases/lockdet_NAME.patch applied."""
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / "rtl" / "nutrec_lockdet.sv"
        copy.parent.mkdir()
        shutil.copy(ROOT / "rtl" / "nutrec_lockdet.sv", copy)
        with open(CASES / f"lockdet_{name}.patch") as patch:
            subprocess.run(["patch", "-s", "-p1", "-d", folder], stdin=patch, check=True)
        yield copy

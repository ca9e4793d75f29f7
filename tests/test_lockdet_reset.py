import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

from tests.lockdet_copy import patched_detector

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def reset_bench(rtl):
    """Compile and run the reset bench as its command bench does, on the given detector."""
    with tempfile.TemporaryDirectory() as folder:
        image = os.path.join(folder, "reset.vvp")
        command = (
            f"iverilog -g2012 -o {image} benches/lockdet_reset.sv {rtl} && vvp -n {image}"
        )
        result = subprocess.run(
            ["sh", "-c", command], cwd=ROOT, capture_output=True, text=True, timeout=120
        )
    match = re.search(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    return result.returncode, int(match.group(1)) if match else None


class ResetBench(unittest.TestCase):
    def test_detector_leaves_nothing_unknown(self):
        self.assertEqual(reset_bench("rtl/nutrec_lockdet.sv"), (0, 0))

    def test_missing_clear_is_caught(self):
        with patched_detector("noclear") as rtl:
            status, unknown = reset_bench(rtl)
        self.assertEqual(status, 0)
        self.assertEqual(unknown, 6)

    def test_floating_output_is_caught(self):
        with patched_detector("float") as rtl:
            status, unknown = reset_bench(rtl)
        self.assertEqual(status, 0)
        self.assertEqual(unknown, 5)

    def test_missing_detector_fails_the_run(self):
        status, unknown = reset_bench(CASES / "lockdet_absent.sv")
        self.assertNotEqual(status, 0)
        self.assertIsNone(unknown)


if __name__ == "__main__":
    unittest.main()

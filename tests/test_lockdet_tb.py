import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

from tests.lockdet_copy import patched_detector

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PARAMS = CASES / "model_params_tt.txt"


def lock_bench(rtl, params=PARAMS):
    """Compile and run the self-checking bench as its command bench does, on the given detector."""
    with tempfile.TemporaryDirectory() as folder:
        image = os.path.join(folder, "tb.vvp")
        command = (
            f"iverilog -g2012 -o {image} benches/lockdet_tb.sv model/nutrec_loop.sv {rtl}"
            f" && vvp -n {image} +params={params}"
        )
        result = subprocess.run(
            ["sh", "-c", command], cwd=ROOT, capture_output=True, text=True, timeout=600
        )
    match = re.search(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    names = re.findall(r"^failed: (.*)$", result.stdout, re.MULTILINE)
    return result.returncode, int(match.group(1)) if match else None, names


class LockBench(unittest.TestCase):
    def test_detector_passes(self):
        self.assertEqual(lock_bench("rtl/nutrec_lockdet.sv"), (0, 0, []))

    def test_flag_after_33_is_late(self):
        with patched_detector("late") as rtl:
            status, failures, names = lock_bench(rtl)
        self.assertEqual((status, failures), (0, 5))
        self.assertTrue(all(name.startswith("flag rises after 32 quiet symbols") for name in names))

    def test_flag_left_up_on_a_request(self):
        with patched_detector("sticky") as rtl:
            status, failures, names = lock_bench(rtl)
        self.assertEqual(status, 0)
        self.assertIn("flag falls on the first request (phase step)", names)
        self.assertIn("flag falls (idle line)", names)
        self.assertEqual(failures, len(names))

    def test_rising_edge_sampling_never_locks(self):
        with patched_detector("posedge") as rtl:
            status, failures, names = lock_bench(rtl)
        self.assertEqual((status, failures), (0, 10))
        self.assertIn("flag rises (first lock)", names)

    def test_missing_parameters_fail_the_run(self):
        status, failures, _ = lock_bench("rtl/nutrec_lockdet.sv", CASES / "lockdet_absent.txt")
        self.assertNotEqual(status, 0)
        self.assertIsNone(failures)


if __name__ == "__main__":
    unittest.main()

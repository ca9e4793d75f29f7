import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import model_lock  # noqa: E402
from run_model import ModelError  # noqa: E402


def run(argv, environment):
    errors = io.StringIO()
    with mock.patch.dict(os.environ, environment, clear=True), contextlib.redirect_stderr(errors), \
            contextlib.redirect_stdout(io.StringIO()):
        status = model_lock.main(argv)
    return status, errors.getvalue()


class LockError(unittest.TestCase):
    def test_model_slower(self):
        self.assertAlmostEqual(model_lock.lock_error(50.0, 40.0), 25.0, places=9)

    def test_model_faster(self):
        self.assertAlmostEqual(model_lock.lock_error(30.0, 40.0), 25.0, places=9)

    def test_against_the_transistors_not_the_model(self):
        self.assertAlmostEqual(model_lock.lock_error(40.0, 20.0), 100.0, places=9)
        self.assertAlmostEqual(model_lock.lock_error(20.0, 40.0), 50.0, places=9)

    def test_no_transistor_lock_time_fails(self):
        for value in (0.0, -3.0, float("nan")):
            with self.assertRaises(ModelError):
                model_lock.lock_error(40.0, value)


class SimulatorLog(unittest.TestCase):
    def test_stops_and_errors_are_failures(self):
        for text in ("doAnalyses: TRAN:  Timestep too small; trouble with node xtop.vctrl\n",
                     "Error: no such vector lock\n", "run simulation(s) aborted\n"):
            self.assertTrue(model_lock.SIMULATOR_FAILURE.search("Circuit: cdr16_lock\n" + text), text)

    def test_the_flag_stop_is_no_failure(self):
        text = ("8 : condition met: stop  when v(lock) > 0.5\ndoAnalyses: Too many iterations without convergence\n"
                "\ntran simulation interrupted\n")
        self.assertIsNone(model_lock.SIMULATOR_FAILURE.search(text))


class Environment(unittest.TestCase):
    def test_outside_a_command_bench_fails(self):
        status, errors = run(["--params", str(ROOT / "tests/cases/model_params_tt.txt")], {"PATH": os.environ["PATH"]})
        self.assertEqual(status, 1)
        self.assertIn("SIGNOFF_DIR", errors)

    def test_missing_parameter_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, _ = run(["--params", str(ROOT / "tests/cases/model_params_none.txt")],
                            {"PATH": os.environ["PATH"], "SIGNOFF_DIR": folder})
            self.assertEqual(status, 1)
            self.assertEqual(os.listdir(folder), [])


if __name__ == "__main__":
    unittest.main()

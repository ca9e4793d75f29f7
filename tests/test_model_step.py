import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import run_model  # noqa: E402
from loop_margin import Loop  # noqa: E402

CASES = ROOT / "tests" / "cases"
PLAN = dict(t0=250e-9, td=3.2e-9, icp=2e-6, r=80e3, c1=30e-12, c2=0.85e-12)

# Agreement asked of the model's phase step: overshoot within 2 points of the closed loop's, and every
# symbol of the response within 2% of the step.
OVERSHOOT_POINTS = 2.0
RESPONSE_SHARE = 0.02
STEP_UI = 0.02


def spectral_step(loop, period, count, points=1 << 16):
    """Step response of L/(1+L) from its values on the unit circle, by an inverse DFT of the impulse response."""
    omega = 2 * np.pi * np.arange(points) / points
    z = np.exp(1j * omega)
    z[0] = np.exp(1j * np.pi / points)
    response = loop.open_loop(z, period)
    closed = response / (1 + response)
    closed[0] = 1.0
    impulse = np.fft.ifft(closed).real
    return np.cumsum(impulse[:count])


class ClosedLoop(unittest.TestCase):
    def test_matches_the_spectral_step_response(self):
        for rate in (8e6, 16e6):
            loop = Loop(**PLAN)
            direct = run_model.closed_loop_step(loop, 1 / rate, 80)
            self.assertTrue(np.allclose(direct, spectral_step(loop, 1 / rate, 80), atol=1e-3), rate)

    def test_starts_at_zero_and_settles_to_the_step(self):
        response = run_model.closed_loop_step(Loop(**PLAN), 1 / 16e6, 2000)
        self.assertEqual(response[0], 0.0)
        self.assertAlmostEqual(response[-1], 1.0, places=4)

    def test_first_symbol_moves_by_the_first_term_of_the_open_loop(self):
        # y1 is the z^-1 coefficient of L, the limit of z L(z), and is linear in the pump current
        single = run_model.closed_loop_step(Loop(**PLAN), 1 / 16e6, 3)
        double = run_model.closed_loop_step(Loop(**dict(PLAN, icp=4e-6)), 1 / 16e6, 3)
        first = (Loop(**PLAN).open_loop(np.array([1e9]), 1 / 16e6)[0] * 1e9).real
        self.assertAlmostEqual(single[1], first, places=6)
        self.assertAlmostEqual(double[1], 2 * first, places=6)

    def test_less_margin_gives_more_overshoot(self):
        thin = Loop(**dict(PLAN, c2=6.5e-12))
        plan = Loop(**PLAN)
        self.assertLess(thin.margin(1 / 16e6), plan.margin(1 / 16e6))
        self.assertGreater(run_model.closed_loop_step(thin, 1 / 16e6, 200).max(),
                           run_model.closed_loop_step(plan, 1 / 16e6, 200).max() + 0.1)


class PhaseStep(unittest.TestCase):
    """The model's phase step after lock against the sampled-data closed loop of the margin analysis."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.binary = run_model.compile_model(cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def check(self, corner, rate, step):
        params = CASES / f"model_params_{corner}.txt"
        values = run_model.read_params(params)
        model = run_model.phase_step(self.binary, params, self.folder.name, rate, step)
        loop = run_model.closed_loop_step(run_model.loop_at(values, rate, "dn" if step > 0 else "up"), 1 / rate,
                                          len(model))
        self.assertAlmostEqual((model.max() - 1) * 100, (loop.max() - 1) * 100, delta=OVERSHOOT_POINTS)
        self.assertLess(np.max(np.abs(model - loop)), RESPONSE_SHARE)

    def test_typical_8_megabit_late(self):
        self.check("tt", 8e6, STEP_UI)

    def test_typical_8_megabit_early(self):
        self.check("tt", 8e6, -STEP_UI)

    def test_typical_16_megabit_late(self):
        self.check("tt", 16e6, STEP_UI)

    def test_typical_16_megabit_early(self):
        self.check("tt", 16e6, -STEP_UI)

    def test_slow_8_megabit(self):
        self.check("ss", 8e6, STEP_UI)

    def test_slow_16_megabit(self):
        self.check("ss", 16e6, STEP_UI)

    def test_fast_8_megabit(self):
        self.check("ff", 8e6, STEP_UI)

    def test_fast_16_megabit(self):
        self.check("ff", 16e6, STEP_UI)

    # the pump following VDD - VCTRL, so the gain grows with the period; beyond the two points the VCO
    # runs on the nearer point's line, as in the margin analysis
    def test_law_typical_16_megabit_late(self):
        self.check("law_tt", 16e6, STEP_UI)

    def test_law_typical_16_megabit_early(self):
        self.check("law_tt", 16e6, -STEP_UI)

    def test_law_typical_8_megabit(self):
        self.check("law_tt", 8e6, STEP_UI)

    def test_law_typical_20_megabit(self):
        self.check("law_tt", 20e6, STEP_UI)

    def test_law_typical_6_4_megabit(self):
        self.check("law_tt", 6.4e6, STEP_UI)

    def test_law_slow_16_megabit(self):
        self.check("law_ss", 16e6, STEP_UI)

    def test_law_slow_8_megabit(self):
        self.check("law_ss", 8e6, STEP_UI)

    def test_law_fast_16_megabit(self):
        self.check("law_ff", 16e6, STEP_UI)

    def test_law_fast_8_megabit(self):
        self.check("law_ff", 8e6, STEP_UI)

    def test_law_gain_is_the_rate_s_own(self):
        # the gain taken at the other point's VCTRL must be told from the rate's own
        params = CASES / "model_params_law_tt.txt"
        values = run_model.read_params(params)
        model = run_model.phase_step(self.binary, params, self.folder.name, 16e6, STEP_UI)
        other = run_model.loop_at(values, 16e6, "dn")
        other.icp = run_model.loop_at(values, 8e6, "dn").icp
        loop = run_model.closed_loop_step(other, 1 / 16e6, len(model))
        self.assertGreater(np.max(np.abs(model - loop)), RESPONSE_SHARE)

    def test_halved_pump_current_is_seen(self):
        # the comparison must tell a loop with the pump halved from the one it models
        params = CASES / "model_params_tt.txt"
        values = run_model.read_params(params)
        model = run_model.phase_step(self.binary, params, self.folder.name, 16e6, STEP_UI)
        halved = run_model.loop_at(values, 16e6, "dn")
        halved.icp /= 2
        loop = run_model.closed_loop_step(halved, 1 / 16e6, len(model))
        self.assertGreater(np.max(np.abs(model - loop)), RESPONSE_SHARE)


if __name__ == "__main__":
    unittest.main()

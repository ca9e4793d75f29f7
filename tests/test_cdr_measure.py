import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import cdr_measure  # noqa: E402
from synthetic import Receiver, prbs7  # noqa: E402
from waveform import MeasurementError  # noqa: E402


def figures(receiver):
    return cdr_measure.measure(receiver.columns(), receiver.rate, receiver.vdd)


class BitErrors(unittest.TestCase):
    def test_prbs7_has_64_transitions_per_period(self):
        bits = prbs7(254)
        self.assertEqual(int(np.sum(bits[127:] != bits[126:-1])), 64)

    def test_perfect_receiver_has_no_errors(self):
        self.assertEqual(figures(Receiver())["bit_errors"], 0)

    def test_one_symbol_late_gives_64(self):
        receiver = Receiver()
        receiver.rdata_shift = 1
        self.assertEqual(figures(receiver)["bit_errors"], 64)

    def test_one_symbol_early_gives_64(self):
        receiver = Receiver()
        receiver.rdata_shift = -1
        self.assertEqual(figures(receiver)["bit_errors"], 64)

    def test_inverted_data_fails_every_bit(self):
        receiver = Receiver()
        receiver.rdata_invert = True
        self.assertEqual(figures(receiver)["bit_errors"], 127)

    def test_eight_megabit(self):
        receiver = Receiver(rate=8e6)
        result = figures(receiver)
        self.assertEqual(result["bit_errors"], 0)
        self.assertAlmostEqual(result["lock_symbols"], 40.3, places=3)

    def test_run_that_ends_inside_the_window_counts_missing_symbols(self):
        # 24 symbols precede EN and the flag comes 40.3 symbols later, so the window starts at symbol 97;
        # a run of 205 symbols receives 108 of the window's 127
        receiver = Receiver(symbols=205, lock_after=40.3)
        self.assertEqual(figures(receiver)["bit_errors"], 19)

    def test_clock_stopped_in_window_counts_errors(self):
        receiver = Receiver()
        stop = receiver.lock_time + 60 * receiver.unit
        receiver.rclk_rises = receiver.rclk_rises[receiver.rclk_rises < stop]
        receiver.rclk_falls = receiver.rclk_falls[receiver.rclk_falls < stop]
        self.assertGreater(figures(receiver)["bit_errors"], 60)


class Timing(unittest.TestCase):
    def test_lock_symbols_counts_from_enable(self):
        result = figures(Receiver(lock_after=40.3))
        self.assertAlmostEqual(result["lock_symbols"], 40.3, places=3)

    def test_lock_symbols_from_a_second_enable(self):
        receiver = Receiver(enable=2e-6, lock_after=40.3)
        receiver.en_edges = [0.2e-6, 1.0e-6, 2e-6]
        receiver.lock_edges = [0.6e-6, 1.0e-6, receiver.lock_time]
        second = cdr_measure.measure(receiver.columns(), receiver.rate, receiver.vdd, enable_rise=2)
        self.assertAlmostEqual(second["lock_symbols"], 40.3, places=3)
        first = cdr_measure.measure(receiver.columns(), receiver.rate, receiver.vdd, enable_rise=1)
        self.assertAlmostEqual(first["lock_symbols"], 6.4, places=3)

    def test_enable_rise_that_never_comes_fails(self):
        receiver = Receiver()
        with self.assertRaises(MeasurementError):
            cdr_measure.measure(receiver.columns(), receiver.rate, receiver.vdd, enable_rise=2)

    def test_wrong_rate_is_refused(self):
        receiver = Receiver()
        with self.assertRaises(MeasurementError):
            cdr_measure.measure(receiver.columns(), 8e6, receiver.vdd)

    def test_sampling_position_at_mid_symbol(self):
        self.assertAlmostEqual(figures(Receiver())["sample_pos_ui"], 0.5, places=3)

    def test_sampling_position_follows_the_falling_edge(self):
        receiver = Receiver()
        receiver.rclk_falls = receiver.boundaries + 0.6 * receiver.unit
        self.assertAlmostEqual(figures(receiver)["sample_pos_ui"], 0.6, places=3)

    def test_sampling_position_at_the_window_end(self):
        self.assertAlmostEqual(figures(Receiver())["sample_pos_end_ui"], 0.5, places=3)

    def test_settling_tail_moves_the_start_and_not_the_end(self):
        # the falling edge lags 0.1 UI at the window's first symbol and has settled by its last
        receiver = Receiver()
        first = int(np.searchsorted(receiver.boundaries, receiver.lock_time, side="right")) + 32
        receiver.rclk_falls = receiver.rclk_falls.copy()
        receiver.rclk_falls[first] += 0.1 * receiver.unit
        result = figures(receiver)
        self.assertAlmostEqual(result["sample_pos_ui"], 0.6, places=3)
        self.assertAlmostEqual(result["sample_pos_end_ui"], 0.5, places=3)

    def test_late_end_with_an_early_start(self):
        receiver = Receiver()
        last = int(np.searchsorted(receiver.boundaries, receiver.lock_time, side="right")) + 32 + 126
        receiver.rclk_falls = receiver.rclk_falls.copy()
        receiver.rclk_falls[last] -= 0.2 * receiver.unit
        result = figures(receiver)
        self.assertAlmostEqual(result["sample_pos_ui"], 0.5, places=3)
        self.assertAlmostEqual(result["sample_pos_end_ui"], 0.3, places=3)

    def test_run_that_ends_inside_the_window_has_no_end_position(self):
        self.assertNotIn("sample_pos_end_ui", figures(Receiver(symbols=205, lock_after=40.3)))

    def test_swapped_clock_edges_move_the_sampling_position(self):
        receiver = Receiver()
        receiver.rclk_rises, receiver.rclk_falls = receiver.rclk_falls, receiver.rclk_rises.copy()
        result = figures(receiver)
        self.assertLess(result["sample_pos_ui"], 0.05)
        self.assertGreater(result["bit_errors"], 0)

    def test_period_spread_long_then_short(self):
        self.check_spread(long_first=True)

    def test_period_spread_short_then_long(self):
        self.check_spread(long_first=False)

    def check_spread(self, long_first):
        receiver = Receiver()
        base = int(np.searchsorted(receiver.boundaries, receiver.lock_time)) + 40
        late, early = (base + 10, base + 50) if long_first else (base + 50, base + 10)
        receiver.rclk_rises = receiver.rclk_rises.copy()
        receiver.rclk_falls = receiver.rclk_falls.copy()
        # a 1 ns step in phase makes one period 1 ns long, a -0.5 ns step one period 0.5 ns short
        for edges in (receiver.rclk_rises, receiver.rclk_falls):
            edges[late:] += 1e-9
            edges[early:] -= 0.5e-9
        expected = 1.5e-9 / receiver.unit * 100
        self.assertAlmostEqual(figures(receiver)["period_pp_pct"], expected, places=2)

    def test_power_from_supply_current(self):
        result = figures(Receiver(idd=25e-6, vdd=1.2))
        self.assertAlmostEqual(result["power_uw"], 30.0, places=6)


class SupplyStep(unittest.TestCase):
    """A phase kick of the given size at the step, decaying by exp(-n / 10) symbols; the kick is first crossed
    by the band 0.01 UI after 10 ln(|kick| / 0.01) symbols."""

    def kicked(self, kicks):
        receiver = Receiver(symbols=400)
        receiver.rclk_rises = receiver.rclk_rises.copy()
        receiver.rclk_falls = receiver.rclk_falls.copy()
        for index, kick in kicks:
            n = np.arange(len(receiver.boundaries) - index)
            shift = kick * receiver.unit * np.exp(-n / 10)
            receiver.rclk_rises[index:] += shift
            receiver.rclk_falls[index:] += shift
        return receiver

    def step(self, receiver, index):
        step_at = receiver.boundaries[index] - 0.3 * receiver.unit
        return step_at, cdr_measure.step_figures(receiver.columns(), receiver.rate, receiver.vdd, step_at)

    def test_late_kick(self):
        receiver = self.kicked([(300, 0.05)])
        step_at, result = self.step(receiver, 300)
        self.assertAlmostEqual(result["step_sample_ui"], 0.05, places=3)
        self.assertAlmostEqual(result["step_period_pct"], 5.0, places=1)
        self.assertAlmostEqual(result["step_reference_ui"], 0.5, places=3)
        self.assertAlmostEqual(result["step_recovery_us"], (receiver.boundaries[317] - step_at) * 1e6, places=4)

    def test_early_kick_is_as_large(self):
        receiver = self.kicked([(300, -0.05)])
        _, result = self.step(receiver, 300)
        self.assertAlmostEqual(result["step_sample_ui"], 0.05, places=3)
        self.assertAlmostEqual(result["step_period_pct"], 5.0, places=1)

    def test_larger_kick_second(self):
        receiver = self.kicked([(300, 0.02), (330, -0.08)])
        _, result = self.step(receiver, 300)
        self.assertAlmostEqual(result["step_sample_ui"], 0.08 - 0.02 * np.exp(-3), places=3)

    def test_larger_kick_first(self):
        receiver = self.kicked([(300, -0.08), (330, 0.02)])
        _, result = self.step(receiver, 300)
        self.assertAlmostEqual(result["step_sample_ui"], 0.08, places=3)

    def test_no_kick_recovers_at_once(self):
        receiver = Receiver(symbols=400)
        _, result = self.step(receiver, 300)
        self.assertEqual(result["step_recovery_us"], 0.0)
        self.assertAlmostEqual(result["step_period_pct"], 0.0, places=3)

    def test_bit_flipped_after_the_step_is_counted(self):
        receiver = Receiver(symbols=400)
        receiver.rdata_flips = (310, 340)
        _, result = self.step(receiver, 300)
        self.assertEqual(result["step_bit_errors"], 2)

    def test_bit_flipped_before_the_step_is_not_counted(self):
        receiver = Receiver(symbols=400)
        receiver.rdata_flips = (290,)
        _, result = self.step(receiver, 300)
        self.assertEqual(result["step_bit_errors"], 0)

    def test_late_receiver_fails_the_bits_after_the_step(self):
        # one symbol late gives an error at each transition: 64 in each 127 of PRBS7
        receiver = Receiver(symbols=400)
        receiver.rdata_shift = 1
        _, result = self.step(receiver, 300)
        self.assertGreater(result["step_bit_errors"], 30)

    def test_step_too_near_the_end_fails(self):
        receiver = Receiver(symbols=400)
        with self.assertRaises(MeasurementError):
            self.step(receiver, 390)

    def test_no_recovery_by_the_end_fails(self):
        receiver = self.kicked([(380, 0.5)])
        with self.assertRaises(MeasurementError):
            self.step(receiver, 370)


class Failures(unittest.TestCase):
    def test_clock_that_never_toggles_fails(self):
        receiver = Receiver()
        receiver.rclk_rises = receiver.rclk_rises[:2]
        receiver.rclk_falls = receiver.rclk_falls[:2]
        with self.assertRaises(MeasurementError):
            figures(receiver)

    def test_flag_that_never_rises_gives_the_whole_window_and_no_lock_time(self):
        receiver = Receiver()
        receiver.lock_time = receiver.stop + 1e-6
        result = figures(receiver)
        self.assertEqual(result["bit_errors"], 127)
        self.assertNotIn("lock_symbols", result)

    def test_missing_file_fails(self):
        self.assertEqual(cdr_measure.main(["--rate", "16e6", "--vdd", "1.2", "--data", "/nonexistent/cdr.txt"]), 1)

    def test_garbled_file_fails(self):
        garbled = ROOT / "tests/cases/garbled_cdr.txt"
        self.assertEqual(cdr_measure.main(["--rate", "16e6", "--vdd", "1.2", "--data", str(garbled)]), 1)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cdr.txt")
            Receiver().write(path, cdr_measure.COLUMNS[:-1])
            self.assertEqual(cdr_measure.main(["--rate", "16e6", "--vdd", "1.2", "--data", path]), 1)

    def test_missing_supply_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cdr.txt")
            Receiver().write(path, cdr_measure.COLUMNS)
            environment = dict(os.environ)
            os.environ.pop("SIGNOFF_VDD", None)
            try:
                self.assertEqual(cdr_measure.main(["--rate", "16e6", "--data", path]), 1)
            finally:
                os.environ.clear()
                os.environ.update(environment)

    def test_whole_file_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cdr.txt")
            Receiver().write(path, cdr_measure.COLUMNS)
            self.assertEqual(cdr_measure.main(["--rate", "16e6", "--vdd", "1.2", "--data", path]), 0)


if __name__ == "__main__":
    unittest.main()

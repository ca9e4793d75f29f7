import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import pump_law  # noqa: E402
import run_model  # noqa: E402
from run_model import ModelError, cem  # noqa: E402
from synthetic import Receiver  # noqa: E402
from waveform import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases"
TYPICAL = CASES / "model_params_tt.txt"
LAW = CASES / "model_params_law_tt.txt"
ENABLE = run_model.ENABLE_PS * 1e-12


def steady_pump(values, current_ua):
    """The pump table's currents all set to one value, and no leakage."""
    changes = {name: current_ua for name in values if name.startswith("pump_") and name.endswith(("_up_ua", "_dn_ua"))}
    changes.update(shunt_ns=0.0, idle_16m_na=0.0)
    return changes


def straight_vco(values):
    """The 8 MHz point moved onto the 16 MHz point's line, so that the period is that line everywhere."""
    t0, td = values["t0_16m_ns_per_v"], values["td_16m_ns"]
    return dict(t0_8m_ns_per_v=t0, td_8m_ns=td, vctrl_8m_v=values["vdd_v"] - (125 - 2 * td) / t0)


def filter_response(values, start, times, current):
    """VCTRL at times from VCTRL = VFILT = start, with current(VCTRL) into VCTRL, by fourth-order Runge-Kutta."""
    r, c1, c2 = values["r_kohm"] * 1e3, values["c1_pf"] * 1e-12, values["c2_pf"] * 1e-12

    def slope(state):
        vctrl, vfilt = state
        across = (vctrl - vfilt) / r
        return np.array([(current(vctrl) - across) / c2, across / c1])

    state, now, step, result = np.array([start, start]), times[0], 0.2e-9, []
    for time in times:
        while now < time - 1e-15:
            h = min(step, time - now)
            k1 = slope(state)
            k2 = slope(state + h / 2 * k1)
            k3 = slope(state + h / 2 * k2)
            k4 = slope(state + h * k3)
            state = state + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            now += h
        result.append(state[0])
    return np.array(result)


class Model:
    """One compiled model and a scratch folder for the tests of a class."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.path = Path(cls.folder.name)
        cls.binary = run_model.compile_model(cls.path)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def params(self, base=TYPICAL, **changes):
        values = run_model.read_params(base)
        values.update(changes)
        path = self.path / f"params_{len(list(self.path.glob('params_*')))}.txt"
        path.write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))
        return path, values

    def simulate(self, params, bits=None, rate=16e6, stop=None):
        edges = self.path / "line.txt"
        if bits is None:
            edges.write_text("# no edges: the line stays low\n")
        else:
            run_model.write_edges(edges, rate, bits)
        return run_model.simulate(self.binary, params, edges, self.path / "trace.txt", stop=stop)


def rises(trace, name="rclk"):
    times, levels = trace[name]
    return times[levels > 0.5]


def falls(trace, name="rclk"):
    times, levels = trace[name]
    return times[(levels < 0.5) & (times > 0)]


class FreeRunning(Model, unittest.TestCase):
    """A pump of 1 pA leaves VCTRL at the preset, so the VCO runs at T = T0 (VDD - VCTRL) + 2 td."""

    def test_period_and_first_edge_at_the_preset(self):
        values = run_model.read_params(TYPICAL)
        params, values = self.params(**steady_pump(values, 1e-6), **straight_vco(values))
        trace = self.simulate(params, stop=4e-6)
        period = (values["t0_16m_ns_per_v"] * (1.2 - values["vpreset_v"]) + 2 * values["td_16m_ns"]) * 1e-9
        up, down = rises(trace), falls(trace)
        # ramp B runs first after EN, so CK rises half a period after it
        self.assertAlmostEqual(up[0] - ENABLE, period / 2, delta=2e-12)
        self.assertTrue(np.allclose(np.diff(up), period, atol=2e-12))
        self.assertTrue(np.allclose(down[:len(up)] - up[:len(down)], period / 2, atol=2e-12))

    def check_point(self, key):
        # the 8 MHz point gets its own slope and delay, and the period at each point is its own line's
        values = run_model.read_params(TYPICAL)
        changes = dict(t0_8m_ns_per_v=300.0, td_8m_ns=4.0, vctrl_8m_v=1.2 - (125 - 8.0) / 300.0,
                       **steady_pump(values, 1e-6))
        values.update(changes)
        vctrl = values[f"vctrl_{key}_v"]
        params, _ = self.params(vpreset_v=vctrl, **changes)
        trace = self.simulate(params, stop=4e-6)
        period = (values[f"t0_{key}_ns_per_v"] * (1.2 - vctrl) + 2 * values[f"td_{key}_ns"]) * 1e-9
        self.assertAlmostEqual(period, 62.5e-9 if key == "16m" else 125e-9, delta=5e-12)
        self.assertTrue(np.allclose(np.diff(rises(trace)), period, atol=2e-12))

    def test_period_at_the_16_megahertz_point(self):
        self.check_point("16m")

    def test_period_at_the_8_megahertz_point(self):
        self.check_point("8m")

    def test_no_clock_while_enable_is_low(self):
        params, _ = self.params()
        trace = self.simulate(params, stop=1.9e-6)
        self.assertEqual(len(rises(trace)), 0)


class Filter(Model, unittest.TestCase):
    """With the line low the first CK edge leaves DN on, so VCTRL follows the filter's step response."""

    def test_vctrl_under_a_constant_down_current(self):
        params, values = self.params(**steady_pump(run_model.read_params(TYPICAL), 2.029))
        trace = self.simulate(params, stop=3e-6)
        current = -2.029e-6
        r, c1, c2 = values["r_kohm"] * 1e3, values["c1_pf"] * 1e-12, values["c2_pf"] * 1e-12
        tau = r * c1 * c2 / (c1 + c2)
        times, vctrl = trace["vctrl"]
        start = rises(trace)[0]
        self.assertAlmostEqual(times[0], start, delta=1e-15)
        elapsed = times - start
        across = current * r * c1 / (c1 + c2) * (1 - np.exp(-elapsed / tau))
        expected = values["vpreset_v"] + (current * elapsed + c1 * across) / (c1 + c2)
        self.assertGreater(values["vpreset_v"] - vctrl[-1], 0.1)
        self.assertTrue(np.allclose(vctrl, expected, atol=2e-6), np.max(np.abs(vctrl - expected)))
        up_times, up_levels = trace["up"]
        self.assertFalse(np.any(up_levels > 0.5))


class Pump(Model, unittest.TestCase):
    """With the line low DN stays on from the first CK edge, and the current follows the pump table."""

    def expected(self, values, times):
        law = run_model.loop_margin.values_from(values)["pump"]
        shunt, idle = values["shunt_ns"] * 1e-9, values["idle_16m_na"] * 1e-9

        def current(level):
            leak = idle - shunt * (level - values["vctrl_16m_v"])
            return -law.current("dn", values["vdd_v"] - level) + leak

        return filter_response(values, values["vpreset_v"], times, current)

    def test_current_following_the_depth(self):
        params, values = self.params(LAW)
        times, vctrl = self.simulate(params, stop=3.5e-6)["vctrl"]
        expected = self.expected(values, times)
        free = expected > values["floor_v"] + 0.01
        self.assertGreater(values["vpreset_v"] - vctrl[free][-1], 0.3)
        self.assertLess(np.max(np.abs(vctrl - expected)[free]), 5e-4, np.max(np.abs(vctrl - expected)[free]))

    def test_doubled_current_is_seen(self):
        values = run_model.read_params(LAW)
        doubled = {name: 2 * value for name, value in values.items() if name.endswith(("_up_ua", "_dn_ua"))}
        params, _ = self.params(LAW, **doubled)
        times, vctrl = self.simulate(params, stop=3.5e-6)["vctrl"]
        self.assertGreater(np.max(np.abs(vctrl - self.expected(values, times))), 0.02)

    def test_leakage(self):
        # a pump of 1 pA, and a shunt large enough to move VCTRL towards the 16 MHz point
        values = run_model.read_params(TYPICAL)
        changes = steady_pump(values, 1e-6)
        changes.update(shunt_ns=2000.0, idle_16m_na=80.0, vpreset_v=values["vctrl_16m_v"] - 0.2)
        params, values = self.params(**changes)
        trace = self.simulate(params, stop=6e-6)
        times, vctrl = trace["vctrl"]
        target = values["vctrl_16m_v"] + 80e-9 / 2000e-9
        # from EN, where the preset lets go of VCTRL and VFILT
        expected = filter_response(values, values["vpreset_v"], np.concatenate([[ENABLE], times]),
                                   lambda level: 80e-9 - 2000e-9 * (level - values["vctrl_16m_v"]) - 1e-12)[1:]
        self.assertGreater(vctrl[-1] - vctrl[0], 0.03)
        self.assertLess(vctrl[-1], target)
        self.assertLess(np.max(np.abs(vctrl - expected)), 1e-5)


class Clamps(Model, unittest.TestCase):
    def test_floor_holds_vctrl_on_an_idle_line(self):
        params, values = self.params()
        trace = self.simulate(params, stop=24e-6)
        _, vctrl = trace["vctrl"]
        floor = values["floor_v"]
        self.assertGreaterEqual(vctrl.min(), floor - 1e-12)
        self.assertTrue(np.allclose(vctrl[-20:], floor, rtol=0, atol=1e-12), vctrl[-20:])
        self.assertGreater(vctrl[0] - floor, 0.4)

    def test_ceiling_holds_vctrl_on_a_fast_line(self):
        params, values = self.params(LAW)
        trace = self.simulate(params, bits=cem.prbs7(600), rate=40e6, stop=12e-6)
        _, vctrl = trace["vctrl"]
        ceiling = values["ceiling_v"]
        self.assertLessEqual(vctrl.max(), ceiling + 1e-12)
        self.assertTrue(np.allclose(vctrl[-20:], ceiling, rtol=0, atol=1e-12), vctrl[-20:])

    def test_floor_lets_go_when_the_line_returns(self):
        params, values = self.params()
        bits = cem.prbs7(1000)
        edges = self.path / "line.txt"
        idle = [(time, level) for time, level in cem.edges(16e6, bits) if not 3e-6 < time < 23e-6]
        edges.write_text("".join(f"{round(time * 1e12)} {level}\n" for time, level in idle))
        trace = run_model.simulate(self.binary, params, edges, self.path / "trace.txt", stop=40e-6)
        times, vctrl = trace["vctrl"]
        self.assertTrue(np.any(np.abs(vctrl[times < 23e-6] - values["floor_v"]) < 1e-12))
        late = times > 38e-6
        self.assertAlmostEqual(np.mean(vctrl[late]), values["vctrl_16m_v"], delta=0.01)


class Detector(Model, unittest.TestCase):
    def overlaps(self, trace):
        up_on, up_off = rises(trace, "up"), falls(trace, "up")
        dn_on, dn_off = rises(trace, "dn"), falls(trace, "dn")
        both = []
        for start, stop in zip(up_on, up_off):
            inside = (dn_on <= stop) & (dn_off >= start)
            if np.any(inside):
                index = np.flatnonzero(inside)[0]
                both.append(min(stop, dn_off[index]) - max(start, dn_on[index]))
        return np.array(both)

    def test_both_requests_last_the_reset_delay(self):
        for delay in (0.625, 1.5):
            params, _ = self.params(pfd_reset_ns=delay)
            trace = self.simulate(params, bits=cem.prbs7(150), stop=9e-6)
            both = self.overlaps(trace)
            self.assertGreater(len(both), 50)
            self.assertTrue(np.allclose(both, delay * 1e-9, atol=1.5e-12), (delay, both.min(), both.max()))


class Lock(Model, unittest.TestCase):
    def check(self, rate):
        params, values = self.params()
        symbols = math.ceil((ENABLE - cem.START_S) * rate) + run_model.LOCK_SYMBOLS
        trace = self.simulate(params, bits=cem.prbs7(symbols), rate=rate)
        figures = run_model.lock_figures(trace, rate, values["vdd_v"])
        self.assertEqual(figures["bit_errors"], 0)
        self.assertGreater(figures["lock_symbols"], 32)
        self.assertLess(figures["lock_symbols"], 80)
        self.assertAlmostEqual(figures["sample_pos_end_ui"], 0.5, delta=0.02)
        self.assertAlmostEqual(figures["rclk_mhz"], rate / 1e6, delta=0.02)

    def test_sixteen_megabit(self):
        self.check(16e6)

    def test_eight_megabit(self):
        self.check(8e6)


class Parameters(Model, unittest.TestCase):
    def test_typical_file_reads(self):
        values = run_model.read_params(TYPICAL)
        self.assertEqual(values["c1_pf"], 30.1021)
        rows = [name for name in values if name.startswith("pump_")]
        self.assertEqual(len(values), len(run_model.NAMES) - 1 + len(rows))  # no run enable delay in this file
        self.assertEqual(len(rows) % 3, 0)
        self.assertGreater(len(rows), 3 * 10)

    def test_law_cases_follow_their_generator(self):
        typical = pump_law.read(TYPICAL)
        for corner in pump_law.CORNERS:
            figures = pump_law.read(CASES / f"model_params_{corner}.txt")
            rg = pump_law.resistance(typical, figures)
            self.assertEqual((CASES / f"model_params_law_{corner}.txt").read_text(),
                             pump_law.text(corner, pump_law.with_law(figures, rg), rg), corner)

    def test_missing_pump_row_fails(self):
        params, values = self.params()
        text = params.read_text().replace("pump_3_dn_ua", "pump_3_dx_ua")
        params.write_text(text)
        with self.assertRaises(ModelError):
            run_model.read_params(params)
        with self.assertRaises(ModelError):
            self.simulate(params, stop=3e-6)

    def test_falling_pump_table_fails(self):
        values = run_model.read_params(TYPICAL)
        params, _ = self.params(pump_4_vctrl_v=values["pump_2_vctrl_v"])
        with self.assertRaises(ModelError):
            run_model.read_params(params)
        with self.assertRaises(ModelError):
            self.simulate(params, stop=3e-6)

    def test_crossed_clamps_fail(self):
        params, _ = self.params(ceiling_v=0.3)
        with self.assertRaises(ModelError):
            self.simulate(params, stop=3e-6)

    def test_missing_name_fails(self):
        with self.assertRaises(ModelError):
            run_model.read_params(CASES / "model_params_missing.txt")
        with self.assertRaises(ModelError):
            self.simulate(CASES / "model_params_missing.txt", stop=3e-6)

    def test_garbled_value_fails(self):
        with self.assertRaises(ModelError):
            run_model.read_params(CASES / "model_params_garbled.txt")
        with self.assertRaises(ModelError):
            self.simulate(CASES / "model_params_garbled.txt", stop=3e-6)

    def test_missing_file_fails(self):
        with self.assertRaises(ModelError):
            run_model.read_params(CASES / "model_params_none.txt")
        with self.assertRaises(ModelError):
            self.simulate(CASES / "model_params_none.txt", stop=3e-6)

    def test_zero_capacitance_fails(self):
        params, _ = self.params(c2_pf=0.0)
        with self.assertRaises(ModelError):
            self.simulate(params, stop=3e-6)

    def test_garbled_edge_list_fails(self):
        edges = self.path / "garbled_line.txt"
        edges.write_text("100000 1\n115625 x\n")
        with self.assertRaises(ModelError):
            run_model.simulate(self.binary, TYPICAL, edges, self.path / "trace.txt", stop=3e-6)

    def test_garbled_trace_fails(self):
        with self.assertRaises(ModelError):
            run_model.read_trace(CASES / "model_trace_garbled.txt")


def synthetic_trace(receiver):
    """The synthetic receiver of the measurement tests as a model trace."""
    def signal(edges, first):
        levels = (np.arange(len(edges)) + first) % 2
        return np.concatenate([[0.0], edges]), np.concatenate([[0.0], levels]).astype(float)

    din = []
    for k, bit in enumerate(receiver.bits):
        din += [receiver.boundaries[k], receiver.boundaries[k] + (0.75 if bit else 0.25) * receiver.unit]
    din.append(receiver.boundaries[-1])
    clock = np.sort(np.concatenate([receiver.rclk_rises, receiver.rclk_falls]))
    levels = np.roll(receiver.bits, receiver.rdata_shift)
    data = [receiver.middles[k] + 0.3e-9 for k in range(len(levels)) if levels[k] != (levels[k - 1] if k else 0)]
    trace = {
        "din": signal(np.array(din), 1),
        "en": signal(np.array([receiver.enable]), 1),
        "rclk": signal(clock, 1),
        "rdata": signal(np.array(data), 1),
        "lock": signal(np.array([receiver.lock_time]), 1),
        "up": (np.array([0.0]), np.array([0.0])),
        "dn": (np.array([0.0]), np.array([0.0])),
        "vctrl": (np.array([]), np.array([])),
    }
    trace["end"] = receiver.stop
    return trace


class Record(unittest.TestCase):
    def test_perfect_receiver(self):
        receiver = Receiver(symbols=400)
        figures = run_model.record_figures(synthetic_trace(receiver), receiver.rate, receiver.vdd)
        self.assertEqual(figures["bit_errors"], 0)
        self.assertAlmostEqual(figures["lock_symbols"], 40.3, places=3)
        self.assertAlmostEqual(figures["sample_min_ui"], 0.5, places=3)
        self.assertAlmostEqual(figures["sample_max_ui"], 0.5, places=3)
        first = int(np.searchsorted(receiver.boundaries, receiver.lock_time, side="right")) + 32
        self.assertEqual(figures["symbols"], 400 - 1 - first)

    def test_one_symbol_late_counts_every_transition(self):
        receiver = Receiver(symbols=400)
        receiver.rdata_shift = 1
        figures = run_model.record_figures(synthetic_trace(receiver), receiver.rate, receiver.vdd)
        first = int(np.searchsorted(receiver.boundaries, receiver.lock_time, side="right")) + 32
        bits = receiver.bits
        transitions = int(np.sum(bits[first:399] != bits[first - 1:398]))
        self.assertEqual(figures["bit_errors"], transitions)

    def check_spread(self, early_first):
        receiver = Receiver(symbols=400)
        receiver.rclk_falls = receiver.rclk_falls.copy()
        first = int(np.searchsorted(receiver.boundaries, receiver.lock_time, side="right")) + 32
        early, late = (first + 10, first + 200) if early_first else (first + 200, first + 10)
        receiver.rclk_falls[early] -= 0.1 * receiver.unit
        receiver.rclk_falls[late] += 0.15 * receiver.unit
        figures = run_model.record_figures(synthetic_trace(receiver), receiver.rate, receiver.vdd)
        self.assertAlmostEqual(figures["sample_min_ui"], 0.4, places=3)
        self.assertAlmostEqual(figures["sample_max_ui"], 0.65, places=3)

    def test_tail_spread_leaves_out_the_settling(self):
        receiver = Receiver(symbols=400)
        receiver.rclk_falls = receiver.rclk_falls.copy()
        first = int(np.searchsorted(receiver.boundaries, receiver.lock_time, side="right")) + 32
        receiver.rclk_falls[first + 2] += 0.1 * receiver.unit
        receiver.rclk_falls[first + 300] -= 0.05 * receiver.unit
        figures = run_model.record_figures(synthetic_trace(receiver), receiver.rate, receiver.vdd, tail=127)
        self.assertAlmostEqual(figures["sample_max_ui"], 0.6, places=3)
        self.assertAlmostEqual(figures["sample_tail_max_ui"], 0.5, places=3)
        self.assertAlmostEqual(figures["sample_tail_min_ui"], 0.45, places=3)
        with self.assertRaises(MeasurementError):
            run_model.record_figures(synthetic_trace(receiver), receiver.rate, receiver.vdd, tail=1000)

    def test_spread_early_then_late(self):
        self.check_spread(True)

    def test_spread_late_then_early(self):
        self.check_spread(False)

    def test_no_flag_fails(self):
        receiver = Receiver(symbols=400)
        receiver.lock_time = receiver.stop + 1e-6
        with self.assertRaises(MeasurementError):
            run_model.record_figures(synthetic_trace(receiver), receiver.rate, receiver.vdd)

    def test_short_record_fails(self):
        receiver = Receiver(symbols=200)
        with self.assertRaises(MeasurementError):
            run_model.record_figures(synthetic_trace(receiver), receiver.rate, receiver.vdd)


if __name__ == "__main__":
    unittest.main()


class Sweep(unittest.TestCase):
    def setUp(self):
        self.values = run_model.read_params(TYPICAL)
        self.t0 = self.values["t0_16m_ns_per_v"]
        self.values.update(t0_8m_ns_per_v=300.0)
        self.x16 = 1.2 - self.values["vctrl_16m_v"]
        self.x8 = 1.2 - self.values["vctrl_8m_v"]

    def test_between_the_points(self):
        middle = (self.x16 + self.x8) / 2
        self.assertAlmostEqual(run_model.between(self.values, "t0_{}_ns_per_v", self.x16), self.t0, places=9)
        self.assertAlmostEqual(run_model.between(self.values, "t0_{}_ns_per_v", self.x8), 300.0, places=9)
        self.assertAlmostEqual(run_model.between(self.values, "t0_{}_ns_per_v", middle), (self.t0 + 300) / 2,
                               places=9)

    def test_held_beyond_the_points(self):
        self.assertAlmostEqual(run_model.between(self.values, "t0_{}_ns_per_v", 0.0), self.t0, places=9)
        self.assertAlmostEqual(run_model.between(self.values, "t0_{}_ns_per_v", 1.0), 300.0, places=9)

    def test_margin_takes_the_lower_pump_current(self):
        # the up current halved, in both orders
        from loop_margin import Loop
        for halved in ("up", "dn"):
            values = dict(self.values)
            for name in values:
                if name.startswith("pump_") and name.endswith(f"_{halved}_ua"):
                    values[name] /= 2
            law = run_model.loop_margin.values_from(values)["pump"]
            margins = [Loop(300e-9, values["td_8m_ns"] * 1e-9, law.current(pump, self.x8), values["r_kohm"] * 1e3,
                            values["c1_pf"] * 1e-12, values["c2_pf"] * 1e-12).margin(1 / 8e6) for pump in ("up", "dn")]
            self.assertNotAlmostEqual(margins[0], margins[1], places=1)
            result = run_model.sweep_margin(values, values["vctrl_8m_v"], 8e6)
            self.assertAlmostEqual(result, min(margins), places=6)


class Step(unittest.TestCase):
    def test_edges_after_the_step_move(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "line.txt"
            run_model.write_edges(path, 16e6, cem.prbs7(10), step_at=4, step_ui=0.1)
            times = [int(line.split()[0]) for line in path.read_text().splitlines()[1:]]
        plain = [round(time * 1e12) for time, _ in cem.edges(16e6, cem.prbs7(10))]
        self.assertEqual(times[:8], plain[:8])
        self.assertEqual([a - b for a, b in zip(times[8:], plain[8:])], [6250] * (len(plain) - 8))

    def test_edge_phase_against_nominal_boundaries(self):
        rate = 16e6
        boundaries = cem.START_S + np.arange(20) / rate
        rises = boundaries + np.where(np.arange(20) < 10, 1e-9, -2e-9)
        times = np.sort(np.concatenate([rises, rises + 30e-9]))
        levels = np.tile([1.0, 0.0], 20)
        phase = run_model.edge_phase({"rclk": (times, levels)}, rate, 5, 10)
        expected = np.where(np.arange(5, 15) < 10, 1e-9, -2e-9) * rate
        self.assertTrue(np.allclose(phase, expected, atol=1e-9))

    def test_missing_edge_fails(self):
        rate = 16e6
        rises = cem.START_S + np.arange(5) / rate
        with self.assertRaises(MeasurementError):
            run_model.edge_phase({"rclk": (rises, np.ones(5))}, rate, 0, 20)

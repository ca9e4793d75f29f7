import contextlib
import io
import os
import stat
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import params  # noqa: E402
from params import ParamsError  # noqa: E402


def square_wave(edges, stop, vdd=1.2, rise=0.1e-9, step=0.05e-9):
    """A clock that rises at each edge, falls half-way to the next, and is sampled every step."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    edges = list(edges)
    for first, second in zip(edges, edges[1:] + [edges[-1] + (edges[-1] - edges[-2])]):
        middle = (first + second) / 2
        value += vdd * (np.clip((time - first) / rise, 0, 1) - np.clip((time - middle) / rise, 0, 1))
    return time, value


def vco_clock(t0, td, vdd=1.2):
    """Edges of a VCO with T = T0 x + 2 td at the four levels of the run, each step disturbing one period."""
    levels = params.LEVELS["16m"] + params.LEVELS["8m"]
    starts, stop = params.level_plan(levels)
    t0 = t0 if isinstance(t0, tuple) else (t0, t0, t0, t0)
    td = td if isinstance(td, tuple) else (td, td, td, td)
    edges, now = [], starts[0] + 7e-9
    for index, level in enumerate(levels):
        end = stop if index == len(levels) - 1 else starts[index + 1]
        period = t0[index] * level + 2 * td[index]
        first = True
        while now < end:
            edges.append(now)
            # the step lands part-way down a ramp, so the period across it is off
            now += period * (0.8 if first and index else 1.0)
            first = False
    return square_wave(edges, stop + 1e-9, vdd)


class Crossings(unittest.TestCase):
    def test_linear_ramp_is_exact(self):
        time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        value = np.array([0.0, 0.4, 1.2, 0.2, 0.0])
        np.testing.assert_allclose(params.crossings(time, value, 0.6), [1.25])
        np.testing.assert_allclose(params.crossings(time, value, 0.6, rising=False), [2.6])

    def test_edges_of_a_clock(self):
        time, value = square_wave([10e-9, 30e-9, 50e-9], 80e-9)
        np.testing.assert_allclose(params.crossings(time, value, 0.6), [10.05e-9, 30.05e-9, 50.05e-9], atol=1e-13)
        np.testing.assert_allclose(params.crossings(time, value, 0.6, rising=False), [20.05e-9, 40.05e-9, 60.05e-9],
                                   atol=1e-13)


class Periods(unittest.TestCase):
    def test_disturbed_edges_are_dropped(self):
        edges = [10e-9, 60e-9, 100e-9, 150e-9, 200e-9, 250e-9]
        self.assertAlmostEqual(params.mean_period(edges, 5e-9, 300e-9), 50e-9, delta=1e-15)

    def test_too_few_periods_fail(self):
        with self.assertRaises(ParamsError):
            params.mean_period([10e-9, 60e-9, 110e-9, 160e-9], 5e-9, 300e-9)

    def test_line_through_two_points(self):
        t0, td = params.line_through((0.2, 0.3), (250e-9 * 0.2 + 7e-9, 250e-9 * 0.3 + 7e-9))
        self.assertAlmostEqual(t0 * 1e9, 250, places=9)
        self.assertAlmostEqual(td * 1e9, 3.5, places=9)

    def test_period_that_falls_with_the_level_fails(self):
        with self.assertRaises(ParamsError):
            params.line_through((0.2, 0.3), (80e-9, 60e-9))

    def test_level_for_a_rate(self):
        level = params.level_for(16e6, 250e-9, 3.5e-9, (0.17, 0.26))
        self.assertAlmostEqual(level, (62.5 - 7) / 250, places=12)

    def test_level_far_outside_fails(self):
        with self.assertRaises(ParamsError):
            params.level_for(16e6, 125e-9, 3.5e-9, (0.17, 0.26))


class VcoRun(unittest.TestCase):
    def test_known_line(self):
        time, clock = vco_clock(265e-9, 3.5e-9)
        figures = params.vco_figures(time, clock, 1.2)
        self.assertAlmostEqual(figures["t0_16m_ns_per_v"], 265, delta=0.05)
        self.assertAlmostEqual(figures["t0_8m_ns_per_v"], 265, delta=0.05)
        self.assertAlmostEqual(figures["td_16m_ns"], 3.5, delta=0.01)
        self.assertAlmostEqual(figures["td_8m_ns"], 3.5, delta=0.01)
        self.assertAlmostEqual(figures["vctrl_16m_v"], 1.2 - (62.5 - 7) / 265, delta=1e-4)
        self.assertAlmostEqual(figures["vctrl_8m_v"], 1.2 - (125 - 7) / 265, delta=1e-4)

    def test_each_rate_keeps_its_own_line(self):
        for slopes, delays in (((250e-9, 250e-9, 290e-9, 290e-9), (3e-9, 3e-9, 4e-9, 4e-9)),
                               ((290e-9, 290e-9, 250e-9, 250e-9), (4e-9, 4e-9, 3e-9, 3e-9))):
            figures = params.vco_figures(*vco_clock(slopes, delays), 1.2)
            self.assertAlmostEqual(figures["t0_16m_ns_per_v"], slopes[0] * 1e9, delta=0.05)
            self.assertAlmostEqual(figures["t0_8m_ns_per_v"], slopes[2] * 1e9, delta=0.05)
            self.assertAlmostEqual(figures["td_16m_ns"], delays[0] * 1e9, delta=0.01)
            self.assertAlmostEqual(figures["td_8m_ns"], delays[2] * 1e9, delta=0.01)

    def test_supply_enters_vctrl(self):
        figures = params.vco_figures(*vco_clock(265e-9, 3.5e-9, vdd=1.08), 1.08)
        self.assertAlmostEqual(figures["vctrl_16m_v"], 1.08 - (62.5 - 7) / 265, delta=1e-4)

    def test_short_run_fails(self):
        time, clock = vco_clock(265e-9, 3.5e-9)
        keep = time < time[-1] / 2
        with self.assertRaises(ParamsError):
            params.vco_figures(time[keep], clock[keep], 1.2)

    def test_stopped_clock_fails(self):
        time, clock = vco_clock(265e-9, 3.5e-9)
        clock[time > time[-1] * 0.8] = 0
        with self.assertRaises(ParamsError):
            params.vco_figures(time, clock, 1.2)

    def test_step_source(self):
        levels = params.LEVELS["16m"] + params.LEVELS["8m"]
        starts, stop = params.level_plan(levels)
        self.assertAlmostEqual(starts[1] - starts[0], 5 * (320 * 0.17 + 10) * 1e-9, delta=1e-15)
        points = params.step_source(levels, starts).split()
        self.assertEqual(points[:2], ["0", "-0.1700"])
        self.assertEqual(points[-1], "-0.5200")
        self.assertEqual(len(points), 2 + 4 * 3)


def pulses(up_edges, down_edges, stop=100e-9):
    """UP and DN as pulses between (rise, fall) pairs."""
    time = np.arange(0, stop, 5e-12)

    def wave(edges):
        value = np.zeros_like(time)
        for rise, fall in edges:
            value += 1.2 * (np.clip((time - rise) / 20e-12, 0, 1) - np.clip((time - fall) / 20e-12, 0, 1))
        return value

    return time, wave(up_edges), wave(down_edges)


class PfdReset(unittest.TestCase):
    def test_known_overlap_in_both_orders(self):
        early = [(10e-9, 10.7e-9), (30e-9, 30.7e-9), (50e-9, 50.7e-9)]
        late = [(10.2e-9, 10.72e-9), (30.2e-9, 30.72e-9), (50.2e-9, 50.72e-9)]
        for up, down in ((early, late), (late, early)):
            figures = params.pfd_figures(*pulses(up, down), 1.2)
            self.assertAlmostEqual(figures["pfd_reset_ns"], 0.5, delta=1e-3)

    def test_mean_of_the_events(self):
        up = [(10e-9, 10.6e-9), (30e-9, 30.8e-9), (50e-9, 51.0e-9)]
        figures = params.pfd_figures(*pulses(up, up), 1.2)
        self.assertAlmostEqual(figures["pfd_reset_ns"], 0.8, delta=1e-3)
        self.assertAlmostEqual(figures["pfd_reset_1_ns"], 0.6, delta=1e-3)

    def test_missing_pulse_fails(self):
        up = [(10e-9, 10.6e-9), (30e-9, 30.6e-9), (50e-9, 50.6e-9)]
        with self.assertRaises(ParamsError):
            params.pfd_figures(*pulses(up, up[:2]), 1.2)

    def test_no_overlap_fails(self):
        up = [(10e-9, 10.6e-9), (30e-9, 30.6e-9), (50e-9, 50.6e-9)]
        down = [(11e-9, 11.6e-9), (31e-9, 31.6e-9), (51e-9, 51.6e-9)]
        with self.assertRaises(ParamsError):
            params.pfd_figures(*pulses(up, down), 1.2)


class Inputs(unittest.TestCase):
    def test_waveform_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "ck.txt"
            np.savetxt(path, np.column_stack([[0, 1, 2], [0, 1, 0], [0, 1, 2], [1, 1, 1]]))
            time, (first, second) = params.read_waveform(path, 2)
            np.testing.assert_array_equal(second, [1, 1, 1])
            with self.assertRaises(ParamsError):
                params.read_waveform(path, 1)

    def test_missing_waveform_fails(self):
        with self.assertRaises(ParamsError):
            params.read_waveform("/nonexistent/vco_ck.txt", 1)

    def test_garbled_waveform_fails(self):
        with self.assertRaises(ParamsError):
            params.read_waveform(CASES / "params_garbled_ck.txt", 1)

    def test_figures_in_a_log(self):
        found = params.figures_in("note: x\nicp_up_16m_ua = 2.013\nvpreset_v = 0.898\n")
        self.assertEqual(found, {"icp_up_16m_ua": 2.013, "vpreset_v": 0.898})

    def test_garbled_figure_fails(self):
        with self.assertRaises(params.loop_margin.MarginError):
            params.figures_in("icp_up_16m_ua = 2.0l3\n")

    def test_missing_figure_fails(self):
        report = {name: 1.0 for name in params.NAMES}
        params.check(report)
        del report["pfd_reset_ns"]
        with self.assertRaisesRegex(ParamsError, "pfd_reset_ns"):
            params.check(report)
        report["pfd_reset_ns"] = float("nan")
        with self.assertRaises(ParamsError):
            params.check(report)

    def test_missing_corner_fails(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": "/tmp"}, clear=True):
            with self.assertRaisesRegex(ParamsError, "SIGNOFF_HEADER"):
                params.corner_inputs()
        errors = io.StringIO()
        with mock.patch.dict(os.environ, {}, clear=True), contextlib.redirect_stderr(errors):
            self.assertEqual(params.main([]), 1)
        self.assertIn("SIGNOFF_NETLIST", errors.getvalue())


def fake_simulator(folder, status, text):
    path = Path(folder) / "ngspice"
    path.write_text(f"#!/bin/sh\necho '{text}'\nexit {status}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return {"PATH": f"{folder}:{os.environ.get('PATH', '')}"}


class Simulation(unittest.TestCase):
    def run_fake(self, status, text):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.dict(os.environ, fake_simulator(folder, status, text)):
                return params.simulate("pfd", folder, header="/nonexistent/header.spice")

    def test_clean_run_returns_its_log(self):
        self.assertIn("pfd_reset", self.run_fake(0, "pfd_reset = 1"))

    def test_failed_run_fails(self):
        with self.assertRaises(ParamsError):
            self.run_fake(1, "done")

    def test_stopped_transient_fails(self):
        with self.assertRaisesRegex(ParamsError, "(?i)timestep too small"):
            self.run_fake(0, "doAnalyses: TRAN:  Timestep too small; time = 2.2e-06")

    def test_missing_output_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "pfd_up_dn.txt").write_text("0 0 0 0\n1 1 1 1\n")
            with mock.patch.dict(os.environ, fake_simulator(folder, 0, "done")):
                with self.assertRaisesRegex(ParamsError, "pfd_up_dn.txt"):
                    params.simulate("pfd", folder, outputs=["pfd_up_dn.txt"], header="/nonexistent/header.spice")

    def test_missing_simulator_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.dict(os.environ, {"PATH": folder}), self.assertRaises(OSError):
                params.simulate("pfd", folder, header="/nonexistent/header.spice")


if __name__ == "__main__":
    unittest.main()

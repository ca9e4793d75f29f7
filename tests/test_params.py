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


class RunEnable(unittest.TestCase):
    def levels(self, en_rise, enr_rise):
        time = np.linspace(0, 400e-9, 4001)
        step = lambda at: 1.2 * np.clip((time - at) / 2e-9, 0, 1)
        return time, step(en_rise), step(enr_rise)

    def test_known_delay(self):
        figures = params.enable_figures(*self.levels(20e-9, 150e-9), 1.2)
        self.assertAlmostEqual(figures["enr_delay_ns"], 130.0, delta=0.01)

    def test_en_that_never_rises_fails(self):
        time, enable, run = self.levels(20e-9, 150e-9)
        with self.assertRaises(ParamsError):
            params.enable_figures(time, run * 0, enable, 1.2)

    def test_run_enable_that_never_rises_fails(self):
        time, enable, run = self.levels(20e-9, 150e-9)
        with self.assertRaises(ParamsError):
            params.enable_figures(time, enable, run * 0, 1.2)

    def test_run_enable_before_en_fails(self):
        with self.assertRaises(ParamsError):
            params.enable_figures(*self.levels(150e-9, 20e-9), 1.2)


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
        with self.assertRaisesRegex(ParamsError, "pump table"):
            params.check(report)
        report.update(pump_1_vctrl_v=0.4, pump_1_up_ua=2, pump_1_dn_ua=2,
                      pump_2_vctrl_v=1.1, pump_2_up_ua=2, pump_2_dn_ua=2)
        params.check(report)
        report["idle_16m_na"] = -0.7
        params.check(report)
        del report["pump_2_up_ua"]
        with self.assertRaisesRegex(ParamsError, "pump_2_up_ua"):
            params.check(report)
        report["pump_2_up_ua"] = 2.0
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


# clamps that pull linearly once past their level, so that a balance between grid points is exact
CLAMP_SLOPE = 100e-6
RG = 160e3


def law_pump(vctrl, vdd=1.2, ceiling=1.10, floor=0.40, leak=-1e-9):
    """Net currents into VCTRL of a pump following (VDD - VCTRL) / Rg with both clamps."""
    idle = CLAMP_SLOPE * (np.maximum(floor - vctrl, 0) - np.maximum(vctrl - ceiling, 0)) + leak
    current = (vdd - vctrl) / RG
    return idle, idle + current, idle - current


def fixed_pump(vctrl, vdd=1.2, floor=0.40, leak=-1e-9, up=2e-6, down=2.1e-6):
    """A fixed pump with no ceiling clamp, whose up source runs out of headroom in the last 50 mV."""
    idle = CLAMP_SLOPE * np.maximum(floor - vctrl, 0) + leak
    source = up * np.minimum(1, (vdd - vctrl) / 0.05)
    return idle, idle + source, idle - down


class Pump(unittest.TestCase):
    def grid(self, vdd=1.2):
        start, stop, step = params.sweep_plan(vdd)
        return np.arange(start, stop, step)

    def test_grid_ends_at_the_supply(self):
        for vdd in (1.08, 1.2, 1.32):
            grid = self.grid(vdd)
            self.assertAlmostEqual(grid[-1], vdd, places=9)
            self.assertLess(grid[0], 0.15 + 0.02 + 1e-9)
            self.assertGreaterEqual(grid[0], 0.15 - 1e-9)
            self.assertAlmostEqual(grid[1] - grid[0], 0.02, places=12)

    def figures(self, currents, vdd=1.2):
        vctrl = self.grid(vdd)
        return params.pump_figures(vctrl, *currents(vctrl), vdd, {"16m": vdd - 0.21, "8m": vdd - 0.45})

    def test_law_and_its_clamps(self):
        found = self.figures(law_pump)
        # (1.2 - V) / Rg + leak = slope (V - 1.10), and slope (0.40 - V) + leak = (1.2 - V) / Rg
        leak = -1e-9
        self.assertAlmostEqual(found["ceiling_v"], (1.2 / RG + 1.10 * CLAMP_SLOPE + leak) / (1 / RG + CLAMP_SLOPE),
                               places=9)
        self.assertAlmostEqual(found["floor_v"], (0.40 * CLAMP_SLOPE + leak - 1.2 / RG) / (CLAMP_SLOPE - 1 / RG),
                               places=9)
        self.assertAlmostEqual(found["icp_up_16m_ua"], 0.21 / RG * 1e6, places=6)
        self.assertAlmostEqual(found["icp_dn_8m_ua"], 0.45 / RG * 1e6, places=6)
        self.assertAlmostEqual(found["idle_16m_na"], -1, places=6)

    def test_table_spans_the_clamps(self):
        found = self.figures(law_pump)
        table = params.loop_margin.pump_table(found)
        vctrl, up, down = table
        self.assertAlmostEqual(vctrl[0], 0.34, places=9)
        self.assertAlmostEqual(vctrl[-1], 1.12, places=9)
        np.testing.assert_allclose(up, (1.2 - vctrl) / RG, atol=1e-15)
        np.testing.assert_allclose(down, (1.2 - vctrl) / RG, atol=1e-15)

    def test_fixed_pump_reaches_the_supply(self):
        found = self.figures(fixed_pump)
        self.assertAlmostEqual(found["ceiling_v"], 1.2 - 0.05 * 1e-9 / 2e-6, places=9)
        self.assertAlmostEqual(found["floor_v"], 0.40 - (2.1e-6 + 1e-9) / CLAMP_SLOPE, places=9)
        self.assertAlmostEqual(found["icp_up_16m_ua"], 2.0, places=6)
        self.assertAlmostEqual(found["icp_dn_16m_ua"], 2.1, places=6)
        # within 10% down to 1.8 uA, 45 mV below VDD
        self.assertAlmostEqual(found["pump_high_v"], 1.14, places=9)
        self.assertAlmostEqual(found["pump_low_v"], self.grid()[0], places=9)

    def test_sourcing_leak_leaves_the_ceiling_at_the_supply(self):
        found = self.figures(lambda vctrl: fixed_pump(vctrl, leak=1e-9))
        self.assertEqual(found["ceiling_v"], self.grid()[-1])

    def test_law_keeps_its_compliance(self):
        found = self.figures(law_pump)
        self.assertLess(found["pump_low_v"], 0.45)
        self.assertGreater(found["pump_high_v"], 1.2 - 0.12)

    def test_no_floor_clamp_fails(self):
        with self.assertRaisesRegex(ParamsError, "floor"):
            self.figures(lambda vctrl: fixed_pump(vctrl, floor=0.0))

    def test_pump_that_does_not_pull_fails(self):
        with self.assertRaisesRegex(ParamsError, "both ways"):
            self.figures(lambda vctrl: fixed_pump(vctrl, down=-1e-6))

    def write(self, folder, currents, grids=None):
        vctrl = self.grid()
        for name, current, grid in zip(params.PUMP_SWEEPS, currents(vctrl), grids or [vctrl] * 3):
            np.savetxt(Path(folder) / name, np.column_stack([grid, current]))

    def test_sweep_files(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, law_pump)
            vctrl, (idle, up, down) = params.read_sweeps(folder)
            np.testing.assert_allclose(up - idle, (1.2 - vctrl) / RG, atol=1e-15)
            np.testing.assert_allclose(idle - down, (1.2 - vctrl) / RG, atol=1e-15)

    def test_sweeps_on_other_grids_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            vctrl = self.grid()
            self.write(folder, law_pump, [vctrl, vctrl, vctrl + 0.001])
            with self.assertRaisesRegex(ParamsError, "pump_dn.txt"):
                params.read_sweeps(folder)

    def test_missing_sweep_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, law_pump)
            (Path(folder) / "pump_up.txt").unlink()
            with self.assertRaisesRegex(ParamsError, "pump_up.txt"):
                params.read_sweeps(folder)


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

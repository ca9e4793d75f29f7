import contextlib
import io
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import loop_margin  # noqa: E402
import loop_pm  # noqa: E402
import params  # noqa: E402
from loop_margin import Loop, MarginError  # noqa: E402

CASES = ROOT / "tests" / "cases"

PLAN = {"t0": 250e-9, "td": 3.2e-9, "icp_up": 2e-6, "icp_dn": 2e-6, "r": 80e3, "c1": 30e-12, "c2": 0.85e-12,
        "load": 0.0}


def plan_loop(**changes):
    values = dict(t0=250e-9, td=3.2e-9, icp=2e-6, r=80e3, c1=30e-12, c2=0.85e-12)
    values.update(changes)
    return Loop(**values)


def run(argv):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        try:
            status = loop_margin.main(argv)
        except SystemExit as stop:
            status = stop.code
    return status, output.getvalue(), errors.getvalue()


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


PLAN_ARGUMENTS = ["margin", "--t0-ns-per-v", "250", "--td-ns", "3.2", "--icp-up-ua", "2", "--icp-dn-ua", "2",
                  "--r-kohm", "80", "--c1-pf", "30", "--c2-pf", "0.85"]


class KnownMargins(unittest.TestCase):
    def test_plan_start_values(self):
        self.assertAlmostEqual(plan_loop().margin(1 / 16e6), 57.7, delta=0.5)
        self.assertAlmostEqual(plan_loop().margin(1 / 8e6), 61.3, delta=0.5)

    def test_first_cut_receiver_at_tt(self):
        loop = plan_loop(t0=244e-9, td=3.16e-9, icp=2.04e-6, c2=1.05e-12)
        self.assertAlmostEqual(loop.margin(1 / 16e6), 53.6, delta=0.5)

    def test_command_line_prints_plan_margins(self):
        status, output, _ = run(PLAN_ARGUMENTS)
        self.assertEqual(status, 0)
        printed = figures(output)
        self.assertAlmostEqual(printed["pm_16m_deg"], 57.7, delta=0.5)
        self.assertAlmostEqual(printed["pm_8m_deg"], 61.3, delta=0.5)

    def test_load_is_added_to_c2(self):
        _, output, _ = run(PLAN_ARGUMENTS[:-1] + ["0.55", "--load-pf", "0.3"])
        self.assertAlmostEqual(figures(output)["pm_16m_deg"], plan_loop().margin(1 / 16e6), delta=0.01)

    def test_load_lowers_the_margin_at_16m(self):
        self.assertLess(plan_loop(c2=1.15e-12).margin(1 / 16e6), plan_loop().margin(1 / 16e6) - 3)


class FastSampling(unittest.TestCase):
    """With T far below tau_p and the crossover far below 1/T the sampled loop is the continuous one."""

    def check(self, r, c1, c2):
        period = 0.2e-9
        # the plan's gain scaled so that the crossover stays where a 62.5 ns symbol puts it
        loop = Loop(t0=250e-9, td=0.0, icp=2e-6 * (period / 62.5e-9) ** 2, r=r, c1=c1, c2=c2)
        self.assertLess(period, loop.tau_p / 100)
        self.assertLess(loop.crossover(period) * period, 0.01)
        self.assertAlmostEqual(loop.margin(period), loop.continuous_margin(period), delta=1.0)

    def test_plan_filter(self):
        self.check(80e3, 30e-12, 0.85e-12)

    def test_wide_filter(self):
        self.check(40e3, 60e-12, 1.0e-12)

    def test_narrow_filter(self):
        self.check(150e3, 15e-12, 1.5e-12)


class Crossover(unittest.TestCase):
    def test_doubled_current_crosses_where_the_old_gain_is_one_half(self):
        period = 1 / 16e6
        single, double = plan_loop(), plan_loop(icp=4e-6)
        omega = double.crossover(period)
        gain = abs(single.open_loop(np.exp(1j * omega * period), period))
        self.assertAlmostEqual(gain, 0.5, places=6)
        self.assertGreater(omega, single.crossover(period))

    def test_doubled_current_doubles_a_crossover_between_zero_and_pole(self):
        period = 0.2e-9
        # zero at 1/(10 us), pole near 1/(8 ns): the gain falls 20 dB a decade between them
        base = Loop(t0=250e-9, td=0.0, icp=6e-13, r=1e6, c1=10e-12, c2=8e-15)
        doubled = Loop(**{**base.__dict__, "icp": 12e-13})
        self.assertGreater(base.crossover(period) * base.r * base.c1, 10)
        self.assertLess(doubled.crossover(period) * doubled.tau_p, 0.1)
        self.assertAlmostEqual(doubled.crossover(period) / base.crossover(period), 2, delta=0.05)
        self.assertAlmostEqual(doubled.continuous_crossover(period) / base.continuous_crossover(period), 2,
                               delta=0.05)

    def test_no_crossing_fails(self):
        loop = plan_loop(icp=1e-3)
        with self.assertRaises(MarginError):
            loop.margin(1 / 16e6)


class Equation(unittest.TestCase):
    def test_read_delay_raises_the_proportional_step(self):
        loop, late = plan_loop(td=0.0), plan_loop(td=plan_loop().tau_p)
        self.assertAlmostEqual(late.b_prime(62.5e-9) / loop.b_prime(62.5e-9), math.e, places=9)

    def test_sum_of_the_symbol_responses(self):
        # a unit phase error at symbol 0 moves symbol k by the integral ramp plus the proportional sum of
        # 2k reads; the open loop must be the z-transform of that, taken where it converges (|z| > 1)
        loop, period = plan_loop(), 1 / 8e6
        k = np.arange(1, 400)
        rho = loop.rho(period)
        response = loop.t0 * loop.icp / 2 * (2 * loop.a * k + loop.b_prime(period) * (1 - rho ** (2 * k)))
        z = 1.5 * np.exp(1j * np.linspace(0.3, 3.0, 5))
        series = [np.sum(response * each ** -k) for each in z]
        np.testing.assert_allclose(loop.open_loop(z, period), series, rtol=1e-9)

    def test_unequal_pump_currents_in_both_orders(self):
        low = dict(PLAN, icp_up=1.5e-6, icp_dn=2.5e-6)
        high = dict(PLAN, icp_up=2.5e-6, icp_dn=1.5e-6)
        for rate in (8e6, 16e6):
            margins = [plan_loop(icp=current).margin(1 / rate) for current in (1.5e-6, 2.5e-6)]
            self.assertNotAlmostEqual(margins[0], margins[1], places=1)
            self.assertAlmostEqual(loop_margin.worst_margin(low, rate)[0], min(margins), places=9)
            self.assertAlmostEqual(loop_margin.worst_margin(high, rate)[0], min(margins), places=9)


class Inputs(unittest.TestCase):
    def test_missing_parameter_fails(self):
        arguments = [item for item in PLAN_ARGUMENTS if item not in ("--c1-pf", "30")]
        status, output, errors = run(arguments)
        self.assertEqual(status, 1)
        self.assertIn("c1_pf is missing", errors)
        self.assertNotIn("pm_", output)

    def test_garbled_parameter_fails(self):
        for text in ("3O", "nan", "-30", "0", ""):
            arguments = list(PLAN_ARGUMENTS)
            arguments[arguments.index("--c1-pf") + 1] = text
            status, output, _ = run(arguments)
            self.assertEqual(status, 1, text)
            self.assertNotIn("pm_", output)

    def test_figures_from_logs(self):
        with tempfile.TemporaryDirectory() as folder:
            tune = os.path.join(folder, "vco_tune.log")
            load = os.path.join(folder, "vctrl_load.log")
            Path(tune).write_text("t0_ns_per_v = 250\ntd_ns = 3.2\nicp_up_ua = 2\nicp_dn_ua = 2\nfmin_mhz = 5\n")
            Path(load).write_text("r_kohm = 80\nc1_pf = 30\nc2_pf = 0.85\n")
            status, output, _ = run(["margin", "--figures", tune, load])
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures(output)["pm_16m_deg"], 57.7, delta=0.5)

            Path(load).write_text("r_kohm = 80\nc1_pf = 30\nc2_pf = 0.8S\n")
            status, _, errors = run(["margin", "--figures", tune, load])
            self.assertEqual(status, 1)
            self.assertIn("c2_pf", errors)

    def test_figures_from_a_summary_line(self):
        with tempfile.TemporaryDirectory() as folder:
            log = os.path.join(folder, "vco_tune.log")
            Path(log).write_text("vco_tune tt_1v20_27C: ta=3.06e-07..1.0e-06, t0_ns_per_v=250, td_ns=3.2, "
                                 "icp_up_ua=2, icp_dn_ua=2\nrow vco_fmin, met on the schematic: 4.9 MHz\n")
            status, output, _ = run(["margin", "--figures", log, "--r-kohm", "80", "--c1-pf", "30", "--c2-pf", "0.85"])
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures(output)["pm_8m_deg"], 61.3, delta=0.5)

    def test_missing_log_fails(self):
        status, _, _ = run(["margin", "--figures", "/nonexistent/vco_tune.log"])
        self.assertEqual(status, 1)


def rate_figures(**changes):
    given = {"r_kohm": "80", "c1_pf": "30", "c2_pf": "0.85"}
    for key in ("16m", "8m"):
        given.update({f"t0_{key}_ns_per_v": "250", f"td_{key}_ns": "3.2", f"icp_up_{key}_ua": "2",
                      f"icp_dn_{key}_ua": "2"})
    given.update(changes)
    return given


class RateInputs(unittest.TestCase):
    """Each rate has its own T0, td and pump currents, measured at its own VCTRL."""

    def test_parameter_file_gives_the_plan_margins(self):
        status, output, errors = run(["margin", "--figures", str(CASES / "loop_params_plan.txt")])
        self.assertEqual(status, 0, errors)
        self.assertAlmostEqual(figures(output)["pm_16m_deg"], 57.7, delta=0.5)
        self.assertAlmostEqual(figures(output)["pm_8m_deg"], 61.3, delta=0.5)

    def test_each_rate_takes_its_own_slope_in_both_orders(self):
        for slow, fast in ((250, 500), (500, 250)):
            values = loop_margin.values_from(rate_figures(t0_8m_ns_per_v=str(slow), t0_16m_ns_per_v=str(fast)))
            self.assertAlmostEqual(loop_margin.worst_margin(values, 8e6)[0],
                                   plan_loop(t0=slow * 1e-9).margin(1 / 8e6), places=9)
            self.assertAlmostEqual(loop_margin.worst_margin(values, 16e6)[0],
                                   plan_loop(t0=fast * 1e-9).margin(1 / 16e6), places=9)
        self.assertGreater(abs(plan_loop(t0=500e-9).margin(1 / 16e6) - plan_loop().margin(1 / 16e6)), 5)

    def test_each_rate_takes_its_own_delay_and_current(self):
        values = loop_margin.values_from(rate_figures(td_16m_ns="6", icp_dn_16m_ua="1.5", icp_up_8m_ua="2.5"))
        self.assertAlmostEqual(loop_margin.worst_margin(values, 16e6)[0],
                               min(plan_loop(td=6e-9, icp=current).margin(1 / 16e6) for current in (2e-6, 1.5e-6)),
                               places=9)
        self.assertAlmostEqual(loop_margin.worst_margin(values, 8e6)[0],
                               min(plan_loop(icp=current).margin(1 / 8e6) for current in (2e-6, 2.5e-6)), places=9)

    def test_report_names_the_gain_of_each_rate(self):
        values = loop_margin.values_from(rate_figures(t0_8m_ns_per_v="300"))
        printed = figures("\n".join(loop_margin.margin_report(values)))
        self.assertAlmostEqual(printed["kvco_8m_mhz_per_v"], 8e6 ** 2 * 300e-9 / 1e6, places=3)
        self.assertAlmostEqual(printed["kvco_16m_mhz_per_v"], 16e6 ** 2 * 250e-9 / 1e6, places=3)
        self.assertAlmostEqual(printed["integral_gain_8m"], 300e-9 * 2e-6 / 30.85e-12, places=5)

    def test_command_line_replaces_both_rates(self):
        status, output, _ = run(["margin", "--figures", str(CASES / "loop_params_plan.txt"), "--t0-ns-per-v", "500"])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures(output)["pm_16m_deg"], plan_loop(t0=500e-9).margin(1 / 16e6), delta=0.01)
        self.assertAlmostEqual(figures(output)["pm_8m_deg"], plan_loop(t0=500e-9).margin(1 / 8e6), delta=0.01)

    def test_missing_rate_figure_fails(self):
        given = rate_figures()
        del given["icp_dn_8m_ua"]
        with self.assertRaisesRegex(MarginError, "icp_dn_8m_ua"):
            loop_margin.values_from(given)

    def test_garbled_rate_figure_fails(self):
        status, output, errors = run(["margin", "--figures", str(CASES / "loop_params_garbled.txt")])
        self.assertEqual(status, 1)
        self.assertIn("t0_8m_ns_per_v", errors)
        self.assertNotIn("pm_", output)


class LoopPm(unittest.TestCase):
    def run_bench(self, outcome):
        output, errors = io.StringIO(), io.StringIO()
        with mock.patch.object(params, "run", outcome), contextlib.redirect_stdout(output), \
                contextlib.redirect_stderr(errors):
            status = loop_pm.main()
        return status, output.getvalue(), errors.getvalue()

    def test_margins_from_the_parameters(self):
        report = {name: float(value) for name, value in rate_figures(t0_8m_ns_per_v="300").items()}
        status, output, errors = self.run_bench(lambda: report)
        self.assertEqual(status, 0, errors)
        self.assertAlmostEqual(figures(output)["pm_8m_deg"], plan_loop(t0=300e-9).margin(1 / 8e6), delta=0.01)
        self.assertAlmostEqual(figures(output)["pm_16m_deg"], plan_loop().margin(1 / 16e6), delta=0.01)

    def test_failed_parameter_run_fails(self):
        def failing():
            raise params.ParamsError("params_vco failed (Timestep too small)")

        status, output, errors = self.run_bench(failing)
        self.assertEqual(status, 1)
        self.assertNotIn("pm_", output)
        self.assertIn("params_vco", errors)

    def test_missing_parameter_fails(self):
        report = {name: float(value) for name, value in rate_figures().items()}
        del report["c2_pf"]
        status, output, errors = self.run_bench(lambda: report)
        self.assertEqual(status, 1)
        self.assertIn("c2_pf", errors)


def admittance(frequency, r, c1, c2, shunt=0.0):
    s = 2j * np.pi * frequency
    return shunt + s * c2 + s * c1 / (1 + s * r * c1)


def write_admittance(path, frequency, values):
    np.savetxt(path, np.column_stack([frequency, values.real, frequency, values.imag]))


class FilterFit(unittest.TestCase):
    frequency = np.logspace(2, 8, 121)

    def test_known_filter(self):
        inside = (self.frequency >= 1e3) & (self.frequency <= 20e6)
        fit = loop_margin.fit_filter(self.frequency[inside],
                                     admittance(self.frequency[inside], 88e3, 33e-12, 1.2e-12, 4e-9))
        self.assertAlmostEqual(fit["r"] / 88e3, 1, delta=1e-4)
        self.assertAlmostEqual(fit["c1"] / 33e-12, 1, delta=1e-4)
        self.assertAlmostEqual(fit["c2"] / 1.2e-12, 1, delta=1e-4)
        self.assertAlmostEqual(fit["shunt"] / 4e-9, 1, delta=1e-2)

    def test_plain_capacitor_fails(self):
        s = 2j * np.pi * self.frequency
        with self.assertRaises(MarginError):
            loop_margin.fit_filter(self.frequency, s * 31e-12 * (1 + 0.3 * np.sin(np.log(self.frequency))))

    def report(self, held):
        with tempfile.TemporaryDirectory() as folder:
            write_admittance(os.path.join(folder, "filter_alone.txt"), self.frequency,
                             admittance(self.frequency, 80e3, 30e-12, 0.875e-12))
            for name, c2 in held.items():
                write_admittance(os.path.join(folder, f"held_{name}.txt"), self.frequency,
                                 admittance(self.frequency, 80e3, 30e-12, c2, 3e-9))
            status, output, errors = run(["filter", folder])
        self.assertEqual(status, 0, errors)
        return figures(output)

    def test_largest_load_in_both_orders(self):
        for held in ({"cross_16m": 1.05e-12, "mid_16m": 1.02e-12}, {"cross_16m": 1.02e-12, "mid_16m": 1.05e-12}):
            printed = self.report(held)
            self.assertAlmostEqual(printed["c2_pf"], 1.05, places=3)
            self.assertAlmostEqual(printed["vctrl_load_pf"], 1.05 - 0.875, places=3)
            self.assertAlmostEqual(printed["r_kohm"], 80, places=2)
            self.assertAlmostEqual(printed["c1_pf"], 30, places=2)

    def test_missing_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            status, output, _ = run(["filter", folder])
            self.assertEqual(status, 1)
            self.assertEqual(output, "")
            write_admittance(os.path.join(folder, "held_mid_16m.txt"), self.frequency,
                             admittance(self.frequency, 80e3, 30e-12, 1e-12))
            status, _, errors = run(["filter", folder])
            self.assertEqual(status, 1)
            self.assertIn("filter_alone.txt", errors)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            values = admittance(self.frequency, 80e3, 30e-12, 1e-12)
            write_admittance(os.path.join(folder, "filter_alone.txt"), self.frequency, values)
            path = os.path.join(folder, "held_mid_16m.txt")
            write_admittance(path, self.frequency, values)
            lines = Path(path).read_text().splitlines()
            lines[40] = lines[40].replace("e", "x", 1)
            Path(path).write_text("\n".join(lines) + "\n")
            status, output, _ = run(["filter", folder])
            self.assertEqual(status, 1)
            self.assertEqual(output, "")

            np.savetxt(path, np.column_stack([self.frequency, values.real, values.imag]))
            status, _, _ = run(["filter", folder])
            self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()

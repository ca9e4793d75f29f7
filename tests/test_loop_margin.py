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
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import loop_margin  # noqa: E402
import loop_pm  # noqa: E402
import params  # noqa: E402
import pump_law  # noqa: E402
from loop_margin import Loop, MarginError  # noqa: E402

CASES = ROOT / "tests" / "cases"

PLAN_FIGURES = {"t0_ns_per_v": "250", "td_ns": "3.2", "icp_up_ua": "2", "icp_dn_ua": "2", "r_kohm": "80",
                "c1_pf": "30", "c2_pf": "0.85"}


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
        low = loop_margin.values_from(dict(PLAN_FIGURES, icp_up_ua="1.5", icp_dn_ua="2.5"))
        high = loop_margin.values_from(dict(PLAN_FIGURES, icp_up_ua="2.5", icp_dn_ua="1.5"))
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

    def test_rates_and_lowest_from_a_pump_table(self):
        report = with_law("ss")
        status, output, errors = self.run_bench(lambda: report)
        self.assertEqual(status, 0, errors)
        printed = figures(output)
        for key, margin in zip(PLAN_RATES, PLAN_LAW["ss"]):
            self.assertAlmostEqual(printed[f"pm_{key}_deg"], margin, delta=PLAN_DELTA)
        self.assertAlmostEqual(printed["pm_min_deg"], 58.6, delta=PLAN_DELTA)
        self.assertEqual(printed["pm_min_rate_mbps"], 20)

    def test_missing_parameter_fails(self):
        report = {name: float(value) for name, value in rate_figures().items()}
        del report["c2_pf"]
        status, output, errors = self.run_bench(lambda: report)
        self.assertEqual(status, 1)
        self.assertIn("c2_pf", errors)


# pm_8m and pm_16m of the loop_pm runs of 7b99f6e (Loop phase margin, section Margins)
PRESENT = {"tt": (62.11, 56.46), "ss": (65.55, 51.83), "ff": (55.36, 60.83)}

# NUTREC architecture, section Loop gain that follows the rate: margins at 6.4, 8, 16 and 20 Mbit/s,
# at tt, ss and ff, with today's pump, with the pump following VDD - VCTRL, and that with 0.1 pF more on VCTRL
PLAN_FIXED = {"tt": (51.8, 62.1, 56.5, 47.8), "ss": (59.1, 65.6, 51.9, 43.1), "ff": (42.3, 55.4, 60.8, 53.1)}
PLAN_LAW = {"tt": (58.8, 63.8, 63.7, 61.1), "ss": (62.9, 65.6, 61.7, 58.6), "ff": (52.3, 60.0, 65.0, 63.1)}
PLAN_LAW_LOADED = {"tt": (59.8, 63.7, 61.8, 59.0), "ss": (63.1, 64.9, 59.7, 56.5), "ff": (54.5, 60.8, 63.3, 61.1)}
PLAN_RATES = ("6m4", "8m", "16m", "20m")

# the plan's figures are given to a tenth of a degree, from rounded parameters
PLAN_DELTA = 0.15


def seventh(corner):
    return pump_law.read(CASES / f"loop_params_7b99f6e_{corner}.txt")


def with_law(corner, **changes):
    """The 7b99f6e parameters at a corner with the pump following VDD - VCTRL, 1.3 uA at 16 Mbit/s at tt."""
    figures = seventh(corner)
    figures.update(changes)
    return pump_law.with_law(figures, pump_law.resistance(seventh("tt"), figures), floor=0.37)


def margins(given):
    values = loop_margin.values_from(given)
    return {key: loop_margin.worst_margin(values, rate)[0] for key, rate in loop_margin.RATES.items()}


class PlanTable(unittest.TestCase):
    def check(self, given, expected, corner):
        found = margins(given)
        for key, margin in zip(PLAN_RATES, expected):
            self.assertAlmostEqual(found[key], margin, delta=PLAN_DELTA, msg=f"{corner} {key}")

    def test_fixed_current_gives_the_present_rows(self):
        for corner, (at_8m, at_16m) in PRESENT.items():
            found = margins(seventh(corner))
            self.assertAlmostEqual(found["8m"], at_8m, delta=0.02, msg=corner)
            self.assertAlmostEqual(found["16m"], at_16m, delta=0.02, msg=corner)

    def test_fixed_current_over_the_rates(self):
        for corner, expected in PLAN_FIXED.items():
            self.check(seventh(corner), expected, corner)

    def test_current_following_the_depth(self):
        for corner, expected in PLAN_LAW.items():
            self.check(with_law(corner), expected, corner)

    def test_current_following_the_depth_with_more_load(self):
        for corner, expected in PLAN_LAW_LOADED.items():
            self.check(with_law(corner, load_pf=0.1), expected, corner)

    def test_resistance_at_tt(self):
        self.assertAlmostEqual(pump_law.resistance(seventh("tt"), seventh("tt")), 160e3, delta=0.5e3)
        self.assertAlmostEqual(pump_law.resistance(seventh("tt"), seventh("ss")) / 160e3, 87.41 / 80.24, delta=0.005)

    def test_doubled_resistance_is_seen(self):
        # a factor of 2 in Rg must move the margin well past the tolerance
        given = with_law("ss")
        doubled = {name: value / 2 if name.endswith(("_up_ua", "_dn_ua")) else value for name, value in given.items()}
        self.assertGreater(abs(margins(doubled)["16m"] - margins(given)["16m"]), 10 * PLAN_DELTA)


class PumpTable(unittest.TestCase):
    def law(self, **changes):
        given = with_law("tt")
        given.update(changes)
        return given

    def test_current_follows_the_table(self):
        values = loop_margin.values_from(self.law())
        rg = pump_law.resistance(seventh("tt"), seventh("tt"))
        for depth in (0.15, 0.2083, 0.4):
            self.assertAlmostEqual(values["pump"].current("up", depth), depth / rg, delta=1e-12)
            self.assertAlmostEqual(values["pump"].current("dn", depth), depth / rg, delta=1e-12)

    def test_current_is_held_at_the_clamps(self):
        values = loop_margin.values_from(self.law(ceiling_v=1.2 - 0.3, floor_v=1.2 - 0.35))
        law = values["pump"]
        self.assertAlmostEqual(law.current("up", 0.1), law.current("up", 0.3), delta=1e-15)
        self.assertAlmostEqual(law.current("up", 0.6), law.current("up", 0.35), delta=1e-15)
        self.assertLess(law.current("up", 0.3), law.current("up", 0.35) * 0.9)
        # 20 Mbit/s lies above the ceiling, so its current is the one at the ceiling
        twenty = loop_margin.worst_margin(values, 20e6)[1]
        self.assertAlmostEqual(twenty.icp, law.current("up", 0.3), delta=1e-15)

    def test_unequal_directions_in_both_orders(self):
        for up, down in ((1.0, 0.5), (0.5, 1.0)):
            given = self.law()
            for name in list(given):
                if name.endswith("_up_ua"):
                    given[name] *= up
                if name.endswith("_dn_ua"):
                    given[name] *= down
            values = loop_margin.values_from(given)
            each = [loop.margin(1 / 16e6) for loop in loop_margin.loops(values, 16e6)]
            self.assertGreater(abs(each[0] - each[1]), 1)
            self.assertEqual(loop_margin.worst_margin(values, 16e6)[0], min(each))
            self.assertAlmostEqual(loop_margin.worst_margin(values, 16e6)[1].icp,
                                   loop_margin.loops(values, 16e6)[int(np.argmin(each))].icp, delta=1e-15)

    def test_table_replaces_the_point_currents(self):
        given = self.law(icp_up_16m_ua=9.0)
        self.assertAlmostEqual(margins(given)["16m"], margins(self.law())["16m"], places=9)

    def test_missing_row_fails(self):
        given = self.law()
        del given["pump_5_dn_ua"]
        with self.assertRaisesRegex(MarginError, "pump_5_dn_ua"):
            loop_margin.values_from(given)
        given = self.law()
        for field in ("vctrl_v", "up_ua", "dn_ua"):
            del given[f"pump_3_{field}"]
        with self.assertRaisesRegex(MarginError, "numbered"):
            loop_margin.values_from(given)

    def test_garbled_row_fails(self):
        for text in ("1.3x", "nan", ""):
            with self.assertRaisesRegex(MarginError, "pump_4_up_ua"):
                loop_margin.values_from(self.law(pump_4_up_ua=text))

    def test_falling_vctrl_fails(self):
        given = self.law()
        given["pump_4_vctrl_v"], given["pump_5_vctrl_v"] = given["pump_5_vctrl_v"], given["pump_4_vctrl_v"]
        with self.assertRaisesRegex(MarginError, "rising"):
            loop_margin.values_from(given)

    def test_missing_clamp_fails(self):
        for name in ("ceiling_v", "floor_v", "vdd_v"):
            given = self.law()
            del given[name]
            with self.assertRaisesRegex(MarginError, name):
                loop_margin.values_from(given)

    def test_crossed_clamps_fail(self):
        with self.assertRaises(MarginError):
            loop_margin.values_from(self.law(ceiling_v=0.3, floor_v=0.4))

    def test_command_line_current_replaces_the_table(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.txt")
            Path(path).write_text("".join(f"{name} = {value}\n" for name, value in self.law().items()))
            status, output, errors = run(["margin", "--figures", path, "--icp-up-ua", "2", "--icp-dn-ua", "2"])
        self.assertEqual(status, 0, errors)
        fixed = {name: value for name, value in seventh("tt").items() if not name.startswith("icp_")}
        fixed.update(icp_up_ua=2.0, icp_dn_ua=2.0)
        self.assertAlmostEqual(figures(output)["pm_16m_deg"], margins(fixed)["16m"], delta=0.01)
        self.assertEqual(figures(output)["pump_up_slope_ua_per_v"], 0)


class LowestMargin(unittest.TestCase):
    def test_lowest_in_both_orders(self):
        self.assertEqual(loop_margin.lowest({"6m4": 48.0, "20m": 52.0}), (48.0, "6m4"))
        self.assertEqual(loop_margin.lowest({"6m4": 52.0, "20m": 48.0}), (48.0, "20m"))

    def test_report_gives_the_lowest_and_its_rate(self):
        for corner, rate in (("ff", 6.4), ("ss", 20)):
            printed = figures("\n".join(loop_margin.margin_report(loop_margin.values_from(seventh(corner)))))
            each = {key: printed[f"pm_{key}_deg"] for key in loop_margin.RATES}
            self.assertEqual(set(each), {"6m4", "8m", "10m", "12m", "16m", "20m"})
            self.assertEqual(printed["pm_min_deg"], min(each.values()))
            self.assertEqual(printed["pm_min_rate_mbps"], rate)

    def test_nearer_point(self):
        self.assertEqual([loop_margin.nearer_point(rate) for rate in (6.4e6, 10e6, 12e6, 20e6)],
                         ["8m", "8m", "16m", "16m"])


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

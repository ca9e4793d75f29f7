import tempfile
import unittest
from pathlib import Path

from model.loop_margin import read_figures, values_from, worst_margin
from tools.plots import PlotError, main, margin_at_rate, printed_margins, tuning_curve

CASES = Path(__file__).parent / "cases"


class TuningCurve(unittest.TestCase):
    def test_steps_that_oscillate(self):
        curve = tuning_curve(CASES / "plots_vco_tune.log")
        self.assertEqual(curve.shape, (4, 2))
        self.assertEqual(list(curve[:, 0]), [0.3, 0.4, 0.7, 1.2])
        self.assertAlmostEqual(curve[2, 1], 7.16908)

    def test_too_few_steps_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            log.write_text("step vctrl 0.3 f_mhz 4.0 td_ns 4.0\nstep vctrl 0.4 f_mhz 0 td_ns 1\n")
            with self.assertRaises(PlotError):
                tuning_curve(log)

    def test_figures(self):
        self.assertEqual(read_figures([CASES / "plots_vco_tune.log"]), {"fmin_mhz": "4.54991"})


class MarginAtRate(unittest.TestCase):
    given = {"t0_16m_ns_per_v": "263.35", "td_16m_ns": "3.865", "t0_8m_ns_per_v": "280", "td_8m_ns": "3.2",
             "icp_up_16m_ua": "2.013", "icp_dn_16m_ua": "2.4", "icp_up_8m_ua": "1.7", "icp_dn_8m_ua": "2.027",
             "r_kohm": "80.24", "c1_pf": "30.10", "c2_pf": "0.839"}

    def test_each_rate_uses_its_own_figures(self):
        values = values_from(self.given)
        for rate in (8e6, 16e6):
            self.assertAlmostEqual(margin_at_rate(values, rate), worst_margin(values, rate)[0], places=6)

    def test_current_from_the_pump_table_at_the_rate_s_own_vctrl(self):
        # the rows below 0.95 V halved: 6.4 Mbit/s locks near 0.64 V and 16 Mbit/s near 0.99 V
        figures = read_figures([CASES / "plots_loop_pm_tt.log"])
        deep = {name[:-len("vctrl_v")] for name, text in figures.items()
                if name.startswith("pump_") and name.endswith("_vctrl_v") and float(text) < 0.95}
        halved = {**figures, **{stem + side: str(float(figures[stem + side]) / 2)
                                for stem in deep for side in ("up_ua", "dn_ua")}}
        measured, changed = values_from(figures), values_from(halved)
        self.assertAlmostEqual(margin_at_rate(changed, 16e6), margin_at_rate(measured, 16e6), places=9)
        self.assertGreater(abs(margin_at_rate(changed, 6.4e6) - margin_at_rate(measured, 6.4e6)), 1)


class PrintedMargins(unittest.TestCase):
    log = CASES / "plots_loop_pm_tt.log"

    def test_curve_passes_through_loop_pm_s_figures(self):
        figures = read_figures([self.log])
        printed = printed_margins(values_from(figures), figures, self.log)
        self.assertEqual(sorted(printed), [6.4e6, 8e6, 10e6, 12e6, 16e6, 20e6])
        self.assertEqual(printed[6.4e6], 58.73)
        for rate, margin in printed.items():
            self.assertAlmostEqual(margin_at_rate(values_from(figures), rate), margin, delta=0.005)

    def test_figure_off_the_curve_fails(self):
        figures = {**read_figures([self.log]), "pm_12m_deg": "66.00"}
        with self.assertRaises(PlotError):
            printed_margins(values_from(figures), figures, self.log)

    def test_missing_figure_fails(self):
        figures = read_figures([self.log])
        del figures["pm_20m_deg"]
        with self.assertRaises(PlotError):
            printed_margins(values_from(figures), figures, self.log)


class Command(unittest.TestCase):
    def test_every_plot_by_default(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(main(["--spec", str(Path(folder) / "none"), "--out", folder]), 1)

    def test_unknown_plot_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(main(["--spec", folder, "--out", folder, "tuning", "noise"]), 1)

    def test_missing_run_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(main(["--spec", str(Path(folder) / "none"), "--out", folder, "tuning"]), 1)


if __name__ == "__main__":
    unittest.main()

import os
import sys
import tempfile
import unittest
from unittest import mock
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import lockdet_flow  # noqa: E402
from lockdet_flow import FlowError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


class Timing(unittest.TestCase):
    def test_worst_of_each_check(self):
        self.assertEqual(lockdet_flow.parse_timing(case("lockdet_timing.log")),
                         {"setup": 0.718214, "hold": 0.139241})

    def test_worst_corner_in_either_order(self):
        swapped = case("lockdet_timing.log").replace("slow", "other").replace("fast", "slow")
        swapped = swapped.replace("other", "fast")
        self.assertEqual(lockdet_flow.parse_timing(swapped), {"setup": 0.718214, "hold": 0.139241})

    def test_negative_slack_keeps_its_sign(self):
        text = case("lockdet_timing.log").replace("slack hold fast 0.139241", "slack hold fast -0.2")
        self.assertEqual(lockdet_flow.parse_timing(text)["hold"], -0.2)

    def test_missing_corner_fails(self):
        text = "\n".join(line for line in case("lockdet_timing.log").splitlines()
                         if "setup fast" not in line)
        with self.assertRaises(FlowError):
            lockdet_flow.parse_timing(text)

    def test_untimed_corner_fails(self):
        text = case("lockdet_timing.log").replace("paths hold slow 12", "paths hold slow 0")
        with self.assertRaises(FlowError):
            lockdet_flow.parse_timing(text)

    def test_infinite_slack_fails(self):
        text = case("lockdet_timing.log").replace("slack setup slow 0.718214", "slack setup slow 1e+30")
        with self.assertRaises(FlowError):
            lockdet_flow.parse_timing(text)

    def test_garbled_slack_fails(self):
        text = case("lockdet_timing.log").replace("slack setup slow 0.718214", "slack setup slow INF")
        with self.assertRaises(FlowError):
            lockdet_flow.parse_timing(text)

    def test_empty_log_fails(self):
        with self.assertRaises(FlowError):
            lockdet_flow.parse_timing("")


class Violations(unittest.TestCase):
    def test_route_takes_the_last_count(self):
        self.assertEqual(lockdet_flow.parse_route(case("lockdet_route.log")), 0)
        text = case("lockdet_route.log").replace("Number of violations = 0.", "Number of violations = 5.")
        self.assertEqual(lockdet_flow.parse_route(text), 5)

    def test_antenna_adds_nets_and_pins_of_the_last_check(self):
        self.assertEqual(lockdet_flow.parse_antenna(case("lockdet_route.log")), 0)
        lines = case("lockdet_route.log").splitlines()
        lines[-2] = "[INFO ANT-0002] Found 2 net violations."
        lines[-1] = "[INFO ANT-0001] Found 3 pin violations."
        self.assertEqual(lockdet_flow.parse_antenna("\n".join(lines)), 5)

    def test_route_log_without_counts_fails(self):
        with self.assertRaises(FlowError):
            lockdet_flow.parse_route("[INFO DRT-0180] Post processing.")
        with self.assertRaises(FlowError):
            lockdet_flow.parse_antenna("[INFO DRT-0199]   Number of violations = 0.")

    def test_drc_splits_block_and_chip_rules(self):
        self.assertEqual(lockdet_flow.parse_drc(case("lockdet_drc.lyrdb")), (2, 2))

    def test_truncated_drc_report_fails(self):
        text = case("lockdet_drc.lyrdb")
        with self.assertRaises(FlowError):
            lockdet_flow.parse_drc(text[: len(text) // 2])

    def test_marker_of_unknown_rule_fails(self):
        text = case("lockdet_drc.lyrdb").replace("<category>'M2.b'</category>", "<category>'M9.z'</category>", 1)
        with self.assertRaises(FlowError):
            lockdet_flow.parse_drc(text)


class Power(unittest.TestCase):
    def test_total_in_microwatts(self):
        self.assertAlmostEqual(lockdet_flow.parse_power(case("lockdet_power.log")), 16.684025, places=5)

    def test_other_units_fail(self):
        text = case("lockdet_power.log").replace("(Watts)", "(mW)")
        with self.assertRaises(FlowError):
            lockdet_flow.parse_power(text)

    def test_missing_total_fails(self):
        text = "\n".join(line for line in case("lockdet_power.log").splitlines()
                         if not line.startswith("Total"))
        with self.assertRaises(FlowError):
            lockdet_flow.parse_power(text)


class Flow(unittest.TestCase):
    def test_missing_flow_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.dict(os.environ, {"FLOW_HOME": folder}):
                with self.assertRaises(FlowError):
                    lockdet_flow.flow(Path(folder) / "work")


if __name__ == "__main__":
    unittest.main()

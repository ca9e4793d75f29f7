import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import device_stress  # noqa: E402
from waveform import MeasurementError  # noqa: E402

CASES = ROOT / "tests/cases"
CELL = CASES / "stress_cell.spice"
FAULTS = CASES / "stress_faults.spice"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PORTS = ["VDD=vdd", "VSS=0", "A=a", "B=b", "Y=y"]
POINTS = 101
STOP = 1e-6


def steady():
    """Every net of the test cell at a level that puts at most 1.2 V on any of its devices."""
    return {"v(vdd)": 1.2, "v(a)": 0.0, "v(b)": 0.0, "v(y)": 1.2, "v(xdut.dn)": 0.0, "v(xdut.dp)": 1.2,
            "v(xdut.mid)": 0.6, "v(xdut.xnor.net1)": 1.2}


def pulse(base, value, rows):
    wave = np.full(POINTS, base)
    wave[rows] = value
    return wave


def write(path, waves, header=None, time=None):
    time = np.linspace(0, STOP, POINTS) if time is None else time
    table = np.column_stack([time] + [np.broadcast_to(wave, time.shape) for wave in waves.values()])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(header or ["time", *waves]) + "\n")
        np.savetxt(handle, table, fmt="% .10e")


def arguments(data, cell=CELL, subckt="stress_cell", ports=PORTS, library=LIBRARY):
    ports = [word for port in ports for word in ("--port", port)]
    return ["--cell", str(cell), "--subckt", subckt, "--path", "xdut", *ports, "--library", str(library),
            "--data", str(data)]


class Case(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.data = os.path.join(self.folder.name, "nets.txt")

    def tearDown(self):
        self.folder.cleanup()

    def measure(self, waves):
        write(self.data, waves)
        return device_stress.measure(CELL, "stress_cell", "xdut", PORTS, [LIBRARY], self.data)

    def run_main(self, **options):
        stdout, stderr = io.StringIO(), io.StringIO()
        with redirect_stdout(stdout), redirect_stderr(stderr):
            code = device_stress.main(arguments(self.data, **options))
        return code, stdout.getvalue(), stderr.getvalue()

    def assertFails(self, **options):
        code, stdout, stderr = self.run_main(**options)
        self.assertEqual(code, 1)
        self.assertNotIn("=", stdout)
        self.assertTrue(stderr.startswith("device_stress:"), stderr)
        return stderr


class Figures(Case):
    def test_node_below_ground_against_vdd_gives_their_difference(self):
        waves = steady()
        waves["v(xdut.dp)"] = pulse(1.2, -0.9, slice(30, 61))
        worst = self.measure(waves)[0]
        self.assertEqual((worst.device, worst.low, worst.high), ("XMp", "dp", "VDD"))
        self.assertAlmostEqual(worst.volts, 2.1, delta=1e-9)
        self.assertAlmostEqual(worst.time, 0.3e-6, delta=1e-15)

        code, stdout, _ = self.run_main()
        self.assertEqual(code, 0)
        lines = stdout.splitlines()
        self.assertEqual(lines[0], "largest_v = 2.1")
        self.assertEqual(lines[1], "worst: XMp 2.1 V between dp and VDD at 0.3 us")
        self.assertEqual(len(lines), 4)
        self.assertEqual(sum("=" in line for line in lines), 1)

    def test_larger_of_two_is_the_worst_in_either_order(self):
        for (drain, source), order in (((1.9, -0.4), ["XMn", "XMp"]), ((1.6, -0.7), ["XMp", "XMn"])):
            with self.subTest(order=order):
                waves = steady()
                waves["v(xdut.dn)"] = pulse(0.0, drain, 20)
                waves["v(xdut.dp)"] = pulse(1.2, source, 70)
                stresses = self.measure(waves)
                self.assertEqual([stress.device for stress in stresses[:2]], order)
                self.assertAlmostEqual(stresses[0].volts, 1.9, delta=1e-9)
                self.assertAlmostEqual(stresses[1].volts, 1.6, delta=1e-9)

                code, stdout, _ = self.run_main()
                self.assertEqual(code, 0)
                self.assertIn("largest_v = 1.9\n", stdout)
                self.assertTrue(stdout.splitlines()[1].startswith(f"worst: {order[0]} 1.9 V"), stdout)

    def test_stress_of_one_time_point_is_found(self):
        waves = steady()
        waves["v(xdut.dp)"] = pulse(1.2, -0.9, 57)
        worst = self.measure(waves)[0]
        self.assertEqual(worst.device, "XMp")
        self.assertAlmostEqual(worst.volts, 2.1, delta=1e-9)
        self.assertAlmostEqual(worst.time, 0.57e-6, delta=1e-15)

    def test_inner_net_of_a_standard_cell_is_read(self):
        waves = steady()
        waves["v(xdut.xnor.net1)"] = pulse(1.2, -0.5, 50)
        stresses = self.measure(waves)
        self.assertEqual({stress.device for stress in stresses[:2]}, {"Xnor.XP0", "Xnor.XP1"})
        for stress in stresses[:2]:
            self.assertAlmostEqual(stress.volts, 1.7, delta=1e-9)
            self.assertEqual(stress.low, "xnor.net1")
            # y sits at vdd, so either may be named
            self.assertIn(stress.high, ("VDD", "Y"))

        code, stdout, _ = self.run_main()
        self.assertEqual(code, 0)
        self.assertIn("largest_v = 1.7\n", stdout)
        self.assertIn("between xnor.net1 and VDD", stdout)

    def test_ground_port_is_zero_volts(self):
        waves = {name: 0.7 for name in steady()}
        stresses = self.measure(waves)
        grounded = {"XMn", "XR", "Xnor.XN0", "Xnor.XN1"}
        for stress in stresses:
            with self.subTest(device=stress.device):
                if stress.device in grounded:
                    self.assertAlmostEqual(stress.volts, 0.7, delta=1e-9)
                    self.assertEqual(stress.low, "VSS")
                else:
                    self.assertEqual(stress.volts, 0.0)
        self.assertEqual(len(stresses), 8)

    def test_library_path_takes_variables_from_the_environment(self):
        write(self.data, steady())
        with mock.patch.dict(os.environ, {"STRESS_KIT": str(LIBRARY.parent)}):
            code, stdout, _ = self.run_main(library=f"$STRESS_KIT/{LIBRARY.name}")
        self.assertEqual(code, 0)
        self.assertIn("largest_v = 1.2\n", stdout)


class Failures(Case):
    def test_missing_data_file_fails(self):
        self.assertIn("cannot read", self.assertFails())

    def test_garbled_row_fails(self):
        write(self.data, steady())
        with open(self.data) as handle:
            lines = handle.read().splitlines()
        fields = lines[6].split()
        for row in (" ".join(fields[:3] + ["1.2.3"] + fields[4:]), " ".join(fields[:-1])):
            with self.subTest(row=row):
                with open(self.data, "w") as handle:
                    handle.write("\n".join(lines[:6] + [row] + lines[7:]) + "\n")
                self.assertFails()

    def test_header_of_another_width_fails(self):
        names = ["time", *steady()]
        write(self.data, steady(), header=names[:-1])
        self.assertIn("header", self.assertFails())

    def test_net_with_no_column_fails(self):
        waves = steady()
        del waves["v(xdut.mid)"]
        write(self.data, waves)
        self.assertIn("v(xdut.mid)", self.assertFails())

    def test_pin_with_no_port_fails(self):
        write(self.data, steady())
        self.assertIn("pin Y", self.assertFails(ports=PORTS[:-1]))

    def test_unknown_model_fails(self):
        write(self.data, {"v(vdd)": 1.2, "v(a)": 0.0, "v(xdut.y)": 0.0})
        self.assertIn("sg13_hv_nmos", self.assertFails(cell=FAULTS, subckt="stress_unknown", ports=PORTS[:3]))

    def test_bad_netlist_lines_fail(self):
        write(self.data, {"v(vdd)": 1.2, "v(a)": 0.0, "v(xdut.y)": 0.0})
        for subckt in ("stress_short", "stress_element", "stress_garbled"):
            with self.subTest(subckt=subckt):
                self.assertIn("stress_faults.spice:", self.assertFails(cell=FAULTS, subckt=subckt, ports=PORTS[:3]))

    def test_missing_subckt_fails(self):
        write(self.data, steady())
        self.assertIn("stress_missing", self.assertFails(subckt="stress_missing"))

    def test_values_that_are_not_finite_fail(self):
        waves = steady()
        waves["v(xdut.dp)"] = pulse(1.2, np.nan, 40)
        write(self.data, waves)
        self.assertIn("finite", self.assertFails())

    def test_time_running_backwards_fails(self):
        time = np.linspace(0, STOP, POINTS)
        time[[40, 41]] = time[[41, 40]]
        write(self.data, steady(), time=time)
        self.assertIn("backwards", self.assertFails())

    def test_single_row_fails(self):
        write(self.data, steady())
        with open(self.data) as handle:
            lines = handle.read().splitlines()
        with open(self.data, "w") as handle:
            handle.write("\n".join(lines[:2]) + "\n")
        self.assertIn("rows", self.assertFails())

    def test_unset_variable_in_library_path_fails(self):
        write(self.data, steady())
        with mock.patch.dict(os.environ):
            os.environ.pop("STRESS_CASES", None)
            self.assertIn("STRESS_CASES", self.assertFails(library="$STRESS_CASES/sg13g2_stdcell.spice"))

    def test_measure_raises_on_a_missing_net(self):
        waves = steady()
        del waves["v(xdut.xnor.net1)"]
        write(self.data, waves)
        with self.assertRaises(MeasurementError):
            device_stress.measure(CELL, "stress_cell", "xdut", PORTS, [LIBRARY], self.data)


if __name__ == "__main__":
    unittest.main()

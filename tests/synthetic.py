"""Synthetic whole-receiver waveforms with known figures, for the measurement tests."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import cem  # noqa: E402

EDGE = 2e-9


def prbs7(count):
    return np.array(cem.prbs7(count))


def ramp_wave(edges, vdd, start_level, step=EDGE):
    """(time, value) points of a two-level signal that crosses mid-level at each given time, with linear edges."""
    times, values, level = [0.0], [start_level * vdd], start_level
    for edge in edges:
        times += [edge - step / 2, edge + step / 2]
        values += [level * vdd, (1 - level) * vdd]
        level = 1 - level
    return np.array(times), np.array(values)


class Receiver:
    """A receiver that locks at a given symbol and recovers every bit with a fixed one-symbol latency."""

    def __init__(self, rate=16e6, vdd=1.2, symbols=300, enable=2e-6, lock_after=40.3, idd=25e-6):
        self.rate, self.vdd, self.enable, self.idd = rate, vdd, enable, idd
        self.unit = 1 / rate
        self.bits = prbs7(symbols)
        self.start = 0.5e-6
        self.boundaries = self.start + self.unit * np.arange(symbols + 1)
        self.lock_time = enable + lock_after * self.unit
        self.stop = self.boundaries[-1] + self.unit / 2
        self.rclk_rises = self.boundaries + 0.2e-9
        self.middles = self.boundaries + self.unit / 2
        self.rclk_falls = self.middles.copy()
        self.rdata_shift = 0
        self.rdata_invert = False
        self.rdata_flips = ()
        self.en_edges = None
        self.lock_edges = None

    def din(self):
        edges = []
        for k, bit in enumerate(self.bits):
            edges += [self.boundaries[k], self.boundaries[k] + (0.75 if bit else 0.25) * self.unit]
        edges.append(self.boundaries[-1])
        return ramp_wave(edges, self.vdd, 0)

    def rclk(self):
        edges = np.sort(np.concatenate([self.rclk_rises, self.rclk_falls]))
        first_is_rise = self.rclk_rises[0] < self.rclk_falls[0]
        return ramp_wave(edges, self.vdd, 0 if first_is_rise else 1, step=0.1e-9)

    def rdata(self):
        """RDATA takes bit k 0.3 ns after the falling edge in mid-symbol k (shifted by rdata_shift symbols,
        inverted in the symbols of rdata_flips)."""
        levels = np.roll(self.bits, self.rdata_shift)
        if self.rdata_invert:
            levels = 1 - levels
        for k in self.rdata_flips:
            levels[k] = 1 - levels[k]
        edges, level = [], 0
        for k, bit in enumerate(levels):
            if bit != level:
                edges.append(self.middles[k] + 0.3e-9)
                level = bit
        return ramp_wave(edges, self.vdd, 0, step=0.1e-9)

    def columns(self):
        grid = np.union1d(np.linspace(0, self.stop, 200001), [])
        waves = {
            "din": self.din(),
            "en": ramp_wave(self.en_edges or [self.enable], self.vdd, 0),
            "rclk": self.rclk(),
            "rdata": self.rdata(),
            "lock": ramp_wave(self.lock_edges or [self.lock_time], self.vdd, 0, step=0.1e-9),
        }
        points = np.unique(np.concatenate([grid] + [wave[0] for wave in waves.values()]))
        points = points[points <= self.stop]
        columns = {"time": points}
        for name, (times, values) in waves.items():
            columns[name] = np.interp(points, times, values)
        columns["idd"] = np.full_like(points, self.idd)
        return columns

    def write(self, path, names):
        columns = self.columns()
        table = []
        for name in names:
            table += [columns["time"], columns[name]]
        np.savetxt(path, np.column_stack(table))

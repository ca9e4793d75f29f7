"""Figures of a whole-receiver run: bit errors, lock time, period spread, power and sampling position.

The deck writes, with wrdata, the columns named in COLUMNS: the line at the bench source (before its 1 kOhm),
EN, RCLK, RDATA and LOCK at the pins, and the current drawn from VDD (the 5 uA bias is fed from VDD too).
"""

import argparse
import os
import sys

import numpy as np

from waveform import MeasurementError, crossings, load, mean_over, value_at

COLUMNS = ["din", "en", "rclk", "rdata", "lock", "idd"]
WINDOW_SYMBOLS = 127
SETTLE_SYMBOLS = 32
LEAST_EDGES = 4

# supply step: the reference is taken over the symbols just before it, and the receiver has recovered once the
# sampling point stays within the band of that reference
REFERENCE_SYMBOLS = 20
RECOVERY_BAND_UI = 0.01


def symbols(time, din, level, rate):
    """Boundary times (rising edges) and the bit of each whole symbol (falling edge past mid-symbol is a 1)."""
    boundaries = crossings(time, din, level, rising=True)
    falls = crossings(time, din, level, rising=False)
    if len(boundaries) < 2:
        raise MeasurementError("the data line has no symbols")
    spacing = np.diff(boundaries)
    if abs(np.median(spacing) * rate - 1) > 0.01:
        raise MeasurementError(f"symbol period {np.median(spacing) * 1e9:.2f} ns does not match {rate / 1e6:g} Mbit/s")
    bits = []
    for start, stop in zip(boundaries[:-1], boundaries[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasurementError(f"symbol at {start * 1e6:.4f} us has {len(inside)} falling edges")
        bits.append(int(inside[0] - start > (stop - start) / 2))
    return boundaries, np.array(bits)


def bit_errors(indices, columns, boundaries, bits, rises, level, unit):
    """Symbols among indices whose bit RDATA does not hold at the RCLK rise that ends the next symbol; a symbol
    that the run does not reach, or with no RCLK rise within half a symbol of that boundary, is an error."""
    time = columns["time"]
    errors = 0
    for k in indices:
        if k + 1 >= len(boundaries) or k >= len(bits) or boundaries[k + 1] > time[-1]:
            errors += 1
            continue
        nearest = rises[np.argmin(np.abs(rises - boundaries[k + 1]))]
        if abs(nearest - boundaries[k + 1]) > unit / 2:
            errors += 1
            continue
        received = int(value_at(time, columns["rdata"], nearest) > level)
        errors += received != bits[k]
    return errors


def measure(columns, rate, vdd, enable_rise=1):
    time = columns["time"]
    level = vdd / 2
    unit = 1 / rate
    boundaries, bits = symbols(time, columns["din"], level, rate)

    enable = crossings(time, columns["en"], level, rising=True)
    if len(enable) < enable_rise:
        raise MeasurementError(f"EN rises {len(enable)} times, not {enable_rise}")
    enable = enable[enable_rise - 1]

    rises = crossings(time, columns["rclk"], level, rising=True)
    rises = rises[rises > enable]
    falls = crossings(time, columns["rclk"], level, rising=False)
    if len(rises) < LEAST_EDGES:
        raise MeasurementError(f"RCLK has {len(rises)} rising edges after EN rises: it does not run")

    figures = {"rclk_edges": len(rises)}
    flag = crossings(time, columns["lock"], level, rising=True)
    flag = flag[flag > enable]
    if not len(flag):
        figures["bit_errors"] = WINDOW_SYMBOLS
        return figures
    flag = flag[0]
    figures["lock_symbols"] = (flag - enable) * rate

    first = int(np.searchsorted(boundaries, flag, side="right")) + SETTLE_SYMBOLS
    window = range(first, first + WINDOW_SYMBOLS)

    figures["bit_errors"] = bit_errors(window, columns, boundaries, bits, rises, level, unit)

    if first + WINDOW_SYMBOLS < len(boundaries) and boundaries[first + WINDOW_SYMBOLS] <= time[-1]:
        start, stop = boundaries[first], boundaries[first + WINDOW_SYMBOLS]
        inside = rises[(rises >= start) & (rises <= stop)]
        periods = np.diff(inside)
        if len(periods) >= 2:
            figures["period_pp_pct"] = (periods.max() - periods.min()) / unit * 100
            figures["rclk_mhz"] = len(periods) / (inside[-1] - inside[0]) / 1e6
        figures["power_uw"] = mean_over(time, columns["idd"], start, stop) * vdd * 1e6
        lock_low = crossings(time, columns["lock"], level, rising=False)
        figures["lock_drops"] = int(np.sum((lock_low > flag) & (lock_low < stop)))

    for name, k in (("sample_pos_ui", first), ("sample_pos_end_ui", first + WINDOW_SYMBOLS - 1)):
        position = sample_position(falls, boundaries, k, time[-1])
        if position is not None:
            figures[name] = position
    return figures


def sample_position(falls, boundaries, k, end):
    """Where the first RCLK falling edge of symbol k lies within it, in UI, or None if the run misses it."""
    if k + 1 >= len(boundaries) or boundaries[k + 1] > end:
        return None
    start, stop = boundaries[k], boundaries[k + 1]
    inside = falls[(falls > start) & (falls < stop)]
    return (inside[0] - start) / (stop - start) if len(inside) else None


def step_figures(columns, rate, vdd, step_at):
    """Largest excursions of the RCLK period and of the sampling point after a supply step at step_at, against
    their means over the symbols before it, the time the sampling point takes to stay within the band, and the
    bit errors from the step to the run's end."""
    time = columns["time"]
    level = vdd / 2
    unit = 1 / rate
    boundaries, bits = symbols(time, columns["din"], level, rate)
    rises = crossings(time, columns["rclk"], level, rising=True)
    falls = crossings(time, columns["rclk"], level, rising=False)

    before = np.flatnonzero(boundaries[:-1] < step_at)[-REFERENCE_SYMBOLS:]
    after = np.flatnonzero((boundaries[:-1] >= step_at) & (boundaries[1:] <= time[-1]))
    if len(before) < REFERENCE_SYMBOLS or len(after) < REFERENCE_SYMBOLS:
        raise MeasurementError(f"the step at {step_at * 1e6:.3f} us needs {REFERENCE_SYMBOLS} whole symbols "
                               "on each side of it")

    def positions(indices):
        found = [sample_position(falls, boundaries, k, time[-1]) for k in indices]
        if any(position is None for position in found):
            raise MeasurementError("RCLK does not fall in every symbol around the step")
        return np.array(found)

    reference_position = float(np.mean(positions(before)))
    reference_rises = rises[(rises >= boundaries[before[0]]) & (rises < step_at)]
    if len(reference_rises) < REFERENCE_SYMBOLS // 2:
        raise MeasurementError("RCLK does not run before the step")
    reference_period = float(np.mean(np.diff(reference_rises)))
    periods = np.diff(rises[rises >= reference_rises[-1]])

    moved = np.abs(positions(after) - reference_position)
    outside = np.flatnonzero(moved > RECOVERY_BAND_UI)
    figures = {
        "step_period_pct": float(np.max(np.abs(periods - reference_period))) / unit * 100,
        "step_sample_ui": float(np.max(moved)),
        "step_reference_ui": reference_position,
        "step_bit_errors": bit_errors(after[:-1], columns, boundaries, bits, rises, level, unit),
    }
    if not len(outside):
        figures["step_recovery_us"] = 0.0
    elif outside[-1] + 1 < len(after):
        figures["step_recovery_us"] = (boundaries[after[outside[-1] + 1]] - step_at) * 1e6
    else:
        raise MeasurementError("the sampling point has not come back within "
                               f"{RECOVERY_BAND_UI} UI by the end of the run")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rate", type=float, required=True, help="bit rate in bit/s")
    parser.add_argument("--data", help="wrdata file (default: cdr.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--enable-rise", type=int, default=1, help="rising edge of EN that starts the lock time")
    parser.add_argument("--step-at", type=float, help="time in seconds of a supply step to measure the receiver across")
    arguments = parser.parse_args(argv)
    data = arguments.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cdr.txt")
    vdd = arguments.vdd or float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if not np.isfinite(vdd) or vdd <= 0:
            raise MeasurementError("no supply voltage given (--vdd or SIGNOFF_VDD)")
        if arguments.enable_rise < 1:
            raise MeasurementError("--enable-rise counts from 1")
        columns = load(data, COLUMNS)
        figures = measure(columns, arguments.rate, vdd, arguments.enable_rise)
        if arguments.step_at is not None:
            figures.update(step_figures(columns, arguments.rate, vdd, arguments.step_at))
    except MeasurementError as error:
        print(f"cdr_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

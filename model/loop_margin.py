import argparse
import glob
import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

# the VCO's two measured points, and the rates at which the margin is given
POINTS = {"8m": 8e6, "16m": 16e6}
RATES = {"6m4": 6.4e6, "8m": 8e6, "10m": 10e6, "12m": 12e6, "16m": 16e6, "20m": 20e6}

# figure, attribute, scale to SI
PARAMETERS = [
    ("t0_ns_per_v", "t0", 1e-9),
    ("td_ns", "td", 1e-9),
    ("icp_up_ua", "icp_up", 1e-6),
    ("icp_dn_ua", "icp_dn", 1e-6),
    ("r_kohm", "r", 1e3),
    ("c1_pf", "c1", 1e-12),
    ("c2_pf", "c2", 1e-12),
    ("load_pf", "load", 1e-12),
]

# measured at each point's own VCTRL
PER_POINT = ("t0", "td", "icp_up", "icp_dn")
CURRENTS = ("icp_up", "icp_dn")

# a row of the pump table, in rising VCTRL
PUMP_ROW = re.compile(r"^pump_(\d+)_(vctrl_v|up_ua|dn_ua)$")


def rate_figure(figure, key):
    """t0_ns_per_v becomes t0_16m_ns_per_v, icp_up_ua becomes icp_up_16m_ua."""
    stem, unit = {"t0_ns_per_v": ("t0", "ns_per_v"), "td_ns": ("td", "ns"),
                  "icp_up_ua": ("icp_up", "ua"), "icp_dn_ua": ("icp_dn", "ua")}[figure]
    return f"{stem}_{key}_{unit}"


GRID_POINTS = 4000

# filter fit band and the largest misfit accepted
FIT_BAND_HZ = (1e3, 20e6)
FIT_ERROR_LIMIT = 0.05
FIT_ITERATIONS = 30


class MarginError(Exception):
    pass


@dataclass
class Loop:
    t0: float
    td: float
    icp: float
    r: float
    c1: float
    c2: float

    # filter

    @property
    def a(self):
        return 1 / (self.c1 + self.c2)

    @property
    def tau_p(self):
        return self.r * self.c1 * self.c2 / (self.c1 + self.c2)

    def rho(self, period):
        return math.exp(-period / (2 * self.tau_p))

    def b_prime(self, period):
        rho = self.rho(period)
        return (1 / self.c2 - self.a) * math.exp(self.td / self.tau_p) * rho / (1 - rho)

    # per-symbol open loop

    def open_loop(self, z, period):
        zi = 1 / np.asarray(z, dtype=complex)
        rho2 = self.rho(period) ** 2
        integral = 2 * self.a * zi / (1 - zi) ** 2
        proportional = self.b_prime(period) * (zi / (1 - zi) - rho2 * zi / (1 - rho2 * zi))
        return self.t0 * self.icp / 2 * (integral + proportional)

    def crossover(self, period):
        def gain(omega):
            return np.abs(self.open_loop(np.exp(1j * omega * period), period))

        return unity_crossing(gain, math.pi / period)

    def margin(self, period):
        omega = self.crossover(period)
        return math.degrees(np.angle(-self.open_loop(np.exp(1j * omega * period), period)))

    # continuous-time type II, for comparison

    def continuous_loop(self, s, period):
        s = np.asarray(s, dtype=complex)
        gain = self.icp * self.t0 / period ** 2
        return gain * self.a * (1 + s * self.r * self.c1) / (s ** 2 * (1 + s * self.tau_p))

    def continuous_crossover(self, period):
        def gain(omega):
            return np.abs(self.continuous_loop(1j * omega, period))

        return unity_crossing(gain, 1e3 / self.tau_p)

    def continuous_margin(self, period):
        omega = self.continuous_crossover(period)
        return math.degrees(math.atan(omega * self.r * self.c1) - math.atan(omega * self.tau_p))


@dataclass
class PumpLaw:
    """Pump currents against x = VDD - VCTRL, through measured points and held beyond the outer ones.
    x is first held between the ceiling clamp (shallow) and the floor clamp (deep)."""
    depth: np.ndarray
    up: np.ndarray
    dn: np.ndarray
    shallow: float = -math.inf
    deep: float = math.inf

    def current(self, direction, depth):
        depth = min(max(depth, self.shallow), self.deep)
        return float(np.interp(depth, self.depth, getattr(self, direction)))


def unity_crossing(gain, top):
    """Lowest frequency in rad/s, below top, where the gain falls through 1."""
    omega = np.geomspace(top * 1e-7, top, GRID_POINTS)
    above = gain(omega) >= 1
    if not above[0]:
        raise MarginError("the loop gain is below 1 at the lowest frequency")
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if not len(falls):
        raise MarginError("the loop gain does not fall to 1 below half the symbol rate")
    low, high = omega[falls[0]], omega[falls[0] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if gain(middle) >= 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def nearer_point(rate):
    """The measured point whose period lies nearer the rate's."""
    return min(POINTS, key=lambda key: abs(1 / rate - 1 / POINTS[key]))


def depth_at(values, rate):
    """VDD - VCTRL at which the VCO runs at the rate, on the line of the nearer point."""
    point = values[nearer_point(rate)]
    return (1 / rate - 2 * point["td"]) / point["t0"]


def loops(values, rate):
    """One loop for each pump current, at the rate's own VCTRL: a small phase error turns on only one of them."""
    point = values[nearer_point(rate)]
    depth = depth_at(values, rate)
    return [Loop(point["t0"], point["td"], values["pump"].current(direction, depth), values["r"], values["c1"],
                 values["c2"] + values["load"]) for direction in ("up", "dn")]


def worst_margin(values, rate):
    period = 1 / rate
    return min(((loop.margin(period), loop) for loop in loops(values, rate)), key=lambda item: item[0])


def lowest(margins):
    """The lowest margin and its rate's key; the first of equal ones."""
    key = min(margins, key=lambda each: margins[each])
    return margins[key], key


def margin_report(values):
    lines, margins = [], {}
    for key, rate in RATES.items():
        period = 1 / rate
        margin, loop = worst_margin(values, rate)
        margins[key] = margin
        crossover = loop.crossover(period)
        lines += [
            f"pm_{key}_deg = {margin:.2f}",
            f"pm_{key}_icp_ua = {loop.icp * 1e6:.4f}",
            f"depth_{key}_v = {depth_at(values, rate):.4f}",
            f"kvco_{key}_mhz_per_v = {rate ** 2 * loop.t0 / 1e6:.4f}",
            f"crossover_{key}_mhz = {crossover / (2 * math.pi) / 1e6:.4f}",
            f"crossover_{key}_rad_per_symbol = {crossover * period:.4f}",
            f"integral_gain_{key} = {loop.t0 * loop.icp * loop.a:.5f}",
            f"proportional_gain_{key} = {loop.t0 * loop.icp / 2 * loop.b_prime(period):.5f}",
            f"rho_{key} = {loop.rho(period):.5f}",
            f"pm_ct_{key}_deg = {min(each.continuous_margin(period) for each in loops(values, rate)):.2f}",
        ]
    margin, key = lowest(margins)
    lines += [f"pm_min_deg = {margin:.2f}", f"pm_min_rate_mbps = {RATES[key] / 1e6:g}"]
    slow, fast = depth_at(values, min(RATES.values())), depth_at(values, max(RATES.values()))
    for direction in ("up", "dn"):
        change = values["pump"].current(direction, slow) - values["pump"].current(direction, fast)
        lines.append(f"pump_{direction}_slope_ua_per_v = {change / (slow - fast) * 1e6:.4f}")
    loop = loops(values, RATES["16m"])[0]
    lines += [
        f"tau_p_ns = {loop.tau_p * 1e9:.2f}",
        f"r_c1_us = {loop.r * loop.c1 * 1e6:.3f}",
        f"c2_total_pf = {loop.c2 * 1e12:.4f}",
    ]
    return lines


# filter as seen at VCTRL

def fit_filter(frequency, admittance):
    """R, C1, C2 and a shunt conductance G of Y = G + s C2 + s C1 / (1 + s R C1), with the largest relative misfit.

    The model is linear in its unknowns once multiplied by 1 + s R C1, so it is solved by least squares and then
    reweighted with the previous denominator until R C1 settles (Sanathanan and Koerner's iteration).
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if len(frequency) < 8 or len(frequency) != len(admittance):
        raise MarginError("too few admittance points to fit the filter")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise MarginError("the admittance holds a value that is not finite")
    s = 2j * np.pi * frequency
    tau = 0.0
    for _ in range(FIT_ITERATIONS):
        weight = 1 / (np.abs(admittance) * np.abs(1 + s * tau))
        columns = np.stack([-s * admittance, np.ones_like(s), s, s * s], axis=1) * weight[:, None]
        target = admittance * weight
        matrix = np.vstack([columns.real, columns.imag])
        scale = np.linalg.norm(matrix, axis=0)
        solution = np.linalg.lstsq(matrix / scale, np.concatenate([target.real, target.imag]), rcond=None)[0]
        tau, shunt, first, second = solution / scale
    if tau <= 0:
        raise MarginError("the admittance has no zero: it is not the loop filter")
    c2 = second / tau
    c1 = first - shunt * tau - c2
    if c1 <= 0 or c2 <= 0:
        raise MarginError(f"the fit gives C1 = {c1 * 1e12:.4g} pF and C2 = {c2 * 1e12:.4g} pF")
    r = tau / c1
    model = shunt + s * c2 + s * c1 / (1 + s * r * c1)
    error = float(np.max(np.abs(model / admittance - 1)))
    if error > FIT_ERROR_LIMIT:
        raise MarginError(f"the fit misses the admittance by {error * 100:.1f}%")
    return {"r": r, "c1": c1, "c2": c2, "shunt": shunt, "error": error}


def read_admittance(path):
    """A wrdata file of two real vectors, Re(Y) and Im(Y), each after its own frequency column."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MarginError(f"{path} is garbled: {error}") from None
    if data.shape[1] != 4 or not np.allclose(data[:, 0], data[:, 2]):
        raise MarginError(f"{path} does not hold frequency, Re(Y), frequency, Im(Y)")
    low, high = FIT_BAND_HZ
    inside = (data[:, 0] >= low * (1 - 1e-9)) & (data[:, 0] <= high * (1 + 1e-9))
    return data[inside, 0], data[inside, 1] + 1j * data[inside, 3]


def filter_report(folder):
    held = sorted(glob.glob(os.path.join(folder, "held_*.txt")))
    alone = os.path.join(folder, "filter_alone.txt")
    if not held:
        raise MarginError(f"no held_*.txt admittance in {folder}")
    if not os.path.exists(alone):
        raise MarginError(f"{alone} is missing")
    fits = {os.path.basename(path)[5:-4]: fit_filter(*read_admittance(path)) for path in held}
    own = fit_filter(*read_admittance(alone))

    # the held state with the most capacitance on VCTRL
    state = max(fits, key=lambda name: fits[name]["c2"])
    worst = fits[state]
    lines = [
        f"r_kohm = {worst['r'] / 1e3:.4f}",
        f"c1_pf = {worst['c1'] * 1e12:.4f}",
        f"c2_pf = {worst['c2'] * 1e12:.4f}",
    ]
    lines += [f"c2_{name}_pf = {fits[name]['c2'] * 1e12:.4f}" for name in fits]
    lines += [
        f"shunt_ns = {worst['shunt'] * 1e9:.4f}",
        f"r_alone_kohm = {own['r'] / 1e3:.4f}",
        f"c1_alone_pf = {own['c1'] * 1e12:.4f}",
        f"c2_alone_pf = {own['c2'] * 1e12:.4f}",
        f"vctrl_load_pf = {(worst['c2'] - own['c2']) * 1e12:.4f}",
        f"fit_error_pct = {max(fit['error'] for fit in [own, *fits.values()]) * 100:.3f}",
    ]
    return lines


# inputs

FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")
SUMMARY = re.compile(r"^\S+ \S+: (.*)$")
PAIR = re.compile(r"([a-z0-9_]+)=([^,\s]+)")


def read_figures(paths):
    """Figures from a deck's run.log ('name = number' lines) or from signoff sim's summary line; a later file wins."""
    found = {}
    for path in paths:
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match:
                    found[match.group(1)] = match.group(2)
                    continue
                match = SUMMARY.match(line)
                if match:
                    found.update(PAIR.findall(match.group(1)))
    return found


def number(text, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MarginError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MarginError(f"{name} is not finite: {text!r}")
    return value


def parameter(text, figure, scale):
    value = number(text, figure)
    if value < 0 or (value == 0 and not figure.startswith("td_") and figure != "load_pf"):
        raise MarginError(f"{figure} must be positive: {text}")
    return value * scale


def pump_table(given):
    """VCTRL and the up and down currents of the pump table (pump_K_vctrl_v, pump_K_up_ua, pump_K_dn_ua for
    K = 1, 2, ...) in V and A, or None when it holds no row. The rows must be complete and in rising VCTRL.
    A current may fall to zero or below beyond a clamp, as an up source does at VDD."""
    rows = {}
    for name, text in given.items():
        match = PUMP_ROW.match(name)
        if match:
            rows.setdefault(int(match.group(1)), {})[match.group(2)] = number(text, name)
    if not rows:
        return None
    if sorted(rows) != list(range(1, len(rows) + 1)):
        raise MarginError(f"the pump table's rows are not numbered 1 to {len(rows)}")
    for row, fields in sorted(rows.items()):
        for field in ("vctrl_v", "up_ua", "dn_ua"):
            if field not in fields:
                raise MarginError(f"pump_{row}_{field} is missing")
    vctrl = np.array([rows[row]["vctrl_v"] for row in sorted(rows)])
    if len(vctrl) < 2 or np.any(np.diff(vctrl) <= 0):
        raise MarginError("the pump table needs two or more rows in rising VCTRL")
    up = np.array([rows[row]["up_ua"] for row in sorted(rows)]) * 1e-6
    down = np.array([rows[row]["dn_ua"] for row in sorted(rows)]) * 1e-6
    return vctrl, up, down


def pump_law(given, values):
    """The pump law from the table and its clamps, or else from each point's currents at its own depth."""
    table = pump_table(given)
    if table is not None:
        supply = number(given.get("vdd_v"), "vdd_v")
        ceiling = number(given.get("ceiling_v"), "ceiling_v")
        floor = number(given.get("floor_v"), "floor_v")
        if not 0 < floor < ceiling <= supply:
            raise MarginError(f"the clamps must lie in 0 < floor_v < ceiling_v <= vdd_v: {floor}, {ceiling}, {supply}")
        vctrl, up, down = table
        return PumpLaw(supply - vctrl[::-1], up[::-1], down[::-1], supply - ceiling, supply - floor)
    depth = {key: (1 / rate - 2 * values[key]["td"]) / values[key]["t0"] for key, rate in POINTS.items()}
    keys = sorted(POINTS, key=lambda key: depth[key])
    return PumpLaw(np.array([depth[key] for key in keys]),
                   np.array([values[key]["icp_up"] for key in keys]),
                   np.array([values[key]["icp_dn"] for key in keys]))


def values_from(given):
    """Loop values in SI units from figures by name. A point's own T0, td and pump currents
    (t0_16m_ns_per_v and so on) take the place of the common ones, which may then be left out.
    A pump table, with vdd_v, ceiling_v and floor_v, takes the place of the pump currents."""
    values = {key: {} for key in POINTS}
    table = any(PUMP_ROW.match(name) for name in given)
    for figure, attribute, scale in PARAMETERS:
        text = given.get(figure)
        if text is None and figure == "load_pf":
            text = "0"
        if attribute in PER_POINT:
            if table and attribute in CURRENTS:
                continue
            for key in POINTS:
                own = rate_figure(figure, key)
                if given.get(own) is not None:
                    values[key][attribute] = parameter(given[own], own, scale)
                elif text is not None:
                    values[key][attribute] = parameter(text, figure, scale)
                else:
                    raise MarginError(f"{figure} is missing (or {own})")
            continue
        if text is None:
            raise MarginError(f"{figure} is missing")
        values[attribute] = parameter(text, figure, scale)
    values["pump"] = pump_law(given, values)
    return values


def collect(arguments):
    given = read_figures(arguments.figures or [])
    for figure, attribute, _ in PARAMETERS:
        text = getattr(arguments, figure)
        if text is None:
            continue
        given[figure] = text
        if attribute in PER_POINT:
            for key in POINTS:
                given.pop(rate_figure(figure, key), None)
        if attribute in CURRENTS:
            # a current given here replaces the pump table for both directions
            for name in [name for name in given if PUMP_ROW.match(name)]:
                given.pop(name)
    return values_from(given)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin of the per-symbol loop from 6.4 to 20 Mbit/s.")
    commands = parser.add_subparsers(dest="command", required=True)

    margin = commands.add_parser("margin", help="margins from T0, td, the pump currents and the filter")
    for figure, _, _ in PARAMETERS:
        margin.add_argument("--" + figure.replace("_", "-"), dest=figure)
    margin.add_argument("--figures", nargs="+", metavar="LOG",
                        help="bench logs whose 'name = number' lines give the figures not set above; "
                             "load_pf is added to c2_pf")

    fit = commands.add_parser("filter", help="R, C1 and C2 at VCTRL from the vctrl_load bench's admittances")
    fit.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "margin":
            lines = margin_report(collect(arguments))
        else:
            if not arguments.folder:
                raise MarginError("no folder given and SIGNOFF_DIR is not set")
            lines = filter_report(arguments.folder)
    except (MarginError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import loop_margin  # noqa: E402
from waveform import crossings  # noqa: E402

RATES = {"16m": 16e6, "8m": 8e6}

# VDD - VCTRL on each side of the 16 and 8 MHz points, which lie 0.19 to 0.24 V and
# 0.40 to 0.50 V below VDD on the extracted VCO over the corners
LEVELS = {"16m": (0.17, 0.26), "8m": (0.38, 0.52)}

# each level runs five periods of this generous estimate, and the first two edges after a
# step are dropped because the step lands part-way down a ramp
ESTIMATE_NS_PER_V = 320
ESTIMATE_NS = 10
PERIODS_PER_LEVEL = 5
DROPPED_EDGES = 2
LEAST_PERIODS = 2
START_NS = 100

# the point may lie this far outside its two levels, as a share of their spacing
REACH = 0.5

PFD_EVENTS = 3

# pump sweep: VCTRL on a 20 mV grid that ends at VDD exactly, from near the floor clamp's lowest level
SWEEP_STEP = 0.02
SWEEP_FROM = 0.15
PUMP_SWEEPS = ["pump_idle.txt", "pump_up.txt", "pump_dn.txt"]

# the pump is compliant where both currents lie within 10% of a straight line through the middle half
# of the planned window, 0.45 V to VDD - 0.12 V
WINDOW_FLOOR = 0.45
WINDOW_TOP_BELOW_VDD = 0.12
COMPLIANCE = 0.1

ADMITTANCES = ["filter_alone.txt", "held_mid_16m.txt", "held_cross_16m.txt", "held_mid_8m.txt", "held_cross_8m.txt"]

# with the pump table (pump_K_vctrl_v, pump_K_up_ua, pump_K_dn_ua), what params.txt holds
NAMES = [
    "vdd_v",
    "vctrl_16m_v", "vctrl_8m_v",
    "t0_16m_ns_per_v", "td_16m_ns",
    "t0_8m_ns_per_v", "td_8m_ns",
    "ceiling_v", "floor_v",
    "r_kohm", "c1_pf", "c2_pf",
    "shunt_ns", "idle_16m_na",
    "vpreset_v",
    "pfd_reset_ns",
    "enr_delay_ns",
]

# leakage may take either sign
SIGNED = ("shunt_ns", "idle_16m_na")

FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")
# a singular matrix or a failed gmin step that a later step recovers from is no failure
SIMULATOR_FAILURE = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*error\b", re.IGNORECASE | re.MULTILINE)


class ParamsError(Exception):
    pass


class DeckTemplate(Template):
    delimiter = "%"


# waveforms

def read_waveform(path, signals):
    """Time and each signal from a wrdata file, which repeats the time column before every signal."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError:
        raise ParamsError(f"{path} is missing") from None
    except ValueError as error:
        raise ParamsError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * signals:
        raise ParamsError(f"{path} does not hold {signals} signal(s) against time")
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise ParamsError(f"{path} has time columns that disagree")
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) <= 0):
        raise ParamsError(f"{path} has a time column that does not rise or a value that is not finite")
    return time, [data[:, column] for column in range(1, data.shape[1], 2)]


# VCO

def level_plan(levels):
    """Start time of each level and the stop time, in seconds, for the VCTRL steps of the VCO run."""
    starts, now = [], START_NS * 1e-9
    for level in levels:
        starts.append(now)
        now += PERIODS_PER_LEVEL * (ESTIMATE_NS_PER_V * level + ESTIMATE_NS) * 1e-9
    return starts, now


def step_source(levels, starts):
    """PWL points of the source that sets VCTRL - VDD, stepping 1 ns after each level's start."""
    points = [f"0 {-levels[0]:.4f}"]
    for previous, level, start in zip(levels, levels[1:], starts[1:]):
        points.append(f"{start:.6g} {-previous:.4f} {start + 1e-9:.6g} {-level:.4f}")
    return " ".join(points)


def mean_period(edges, start, stop):
    """Mean period of the rising edges between start and stop, after the edges that the step disturbs."""
    inside = np.asarray(edges)[(np.asarray(edges) > start) & (np.asarray(edges) <= stop)][DROPPED_EDGES:]
    if len(inside) < LEAST_PERIODS + 1:
        raise ParamsError(f"the VCO gave {max(len(inside) - 1, 0)} settled periods between "
                          f"{start * 1e9:.1f} and {stop * 1e9:.1f} ns, not {LEAST_PERIODS}")
    return (inside[-1] - inside[0]) / (len(inside) - 1)


def line_through(levels, periods):
    """T0 and td of T = T0 (VDD - VCTRL) + 2 td through two measured points."""
    (low, high), (short, long) = levels, periods
    if not high > low:
        raise ParamsError("the two levels must rise")
    t0 = (long - short) / (high - low)
    if not t0 > 0:
        raise ParamsError(f"the period does not grow as VCTRL falls ({short * 1e9:.3f} ns at {low} V, "
                          f"{long * 1e9:.3f} ns at {high} V below VDD)")
    return t0, (short - t0 * low) / 2


def level_for(rate, t0, td, levels):
    """VDD - VCTRL at which the line gives a period of 1/rate, within reach of the two levels."""
    level = (1 / rate - 2 * td) / t0
    low, high = levels
    margin = REACH * (high - low)
    if not low - margin <= level <= high + margin:
        raise ParamsError(f"{rate / 1e6:g} MHz lies {level:.3f} V below VDD, too far outside the levels "
                          f"{low} and {high} V at which the VCO was run")
    return level


def vco_figures(time, clock, vdd):
    levels = LEVELS["16m"] + LEVELS["8m"]
    starts, stop = level_plan(levels)
    if time[-1] < stop * (1 - 1e-6):
        raise ParamsError(f"the VCO run ends at {time[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    edges = crossings(time, clock, vdd / 2)
    bounds = list(starts[1:]) + [stop]
    periods = [mean_period(edges, start, end) for start, end in zip(starts, bounds)]
    figures = {}
    for index, level in enumerate(levels):
        figures[f"period_{index + 1}_ns"] = periods[index] * 1e9
        figures[f"level_{index + 1}_v"] = level
    for pair, (key, rate) in enumerate(RATES.items()):
        t0, td = line_through(LEVELS[key], periods[2 * pair:2 * pair + 2])
        level = level_for(rate, t0, td, LEVELS[key])
        figures[f"vctrl_{key}_v"] = vdd - level
        figures[f"t0_{key}_ns_per_v"] = t0 * 1e9
        figures[f"td_{key}_ns"] = td * 1e9
    return figures


def enable_figures(time, enable, run, vdd):
    """Delay from EN's first rise to the bias's run enable ENR, both at VDD / 2."""
    rises = crossings(time, enable, vdd / 2)
    if not len(rises):
        raise ParamsError("EN does not rise in the VCO run")
    runs = crossings(time, run, vdd / 2)
    runs = runs[runs > rises[0]]
    if not len(runs):
        raise ParamsError("ENR does not rise after EN in the VCO run")
    return {"enr_delay_ns": (runs[0] - rises[0]) * 1e9}


# pump

def sweep_plan(vdd):
    """Start, stop and step of the dc sweep, so that the grid ends at VDD."""
    count = math.floor((vdd - SWEEP_FROM) / SWEEP_STEP + 1e-9)
    return vdd - count * SWEEP_STEP, vdd + SWEEP_STEP / 4, SWEEP_STEP


def read_sweeps(folder):
    """VCTRL and the current into its source with neither request, with UP held and with DN held."""
    vctrl, currents = None, []
    for name in PUMP_SWEEPS:
        level, (current,) = read_waveform(Path(folder) / name, 1)
        if vctrl is not None and not np.allclose(level, vctrl, rtol=0, atol=1e-9):
            raise ParamsError(f"{name} is not on the grid of {PUMP_SWEEPS[0]}")
        vctrl = level
        currents.append(current)
    return vctrl, currents


def balance(vctrl, net, start, rising):
    """VCTRL where the net current into a free VCTRL falls to zero, searched from start towards VDD
    (rising) or VSS; None when it never does within the sweep."""
    order = np.arange(start, len(vctrl)) if rising else np.arange(start, -1, -1)
    sign = 1 if rising else -1
    for previous, index in zip(order, order[1:]):
        if sign * net[index] <= 0:
            low, high = net[previous], net[index]
            return float(vctrl[previous] + (vctrl[index] - vctrl[previous]) * low / (low - high))
    return None


def straight_line(vctrl, current, inside):
    slope, offset = np.polyfit(vctrl[inside], current[inside], 1)
    return offset + slope * vctrl


def compliant_run(vctrl, up, down, vdd, middle):
    """Lowest and highest VCTRL of the run of grid points around middle where both currents lie within
    COMPLIANCE of their straight lines."""
    low, high = WINDOW_FLOOR, vdd - WINDOW_TOP_BELOW_VDD
    quarter = (high - low) / 4
    inside = np.abs(vctrl - (low + high) / 2) <= quarter + 1e-9
    if np.count_nonzero(inside) < 2:
        raise ParamsError("fewer than two sweep points in the middle of the pump's window")
    good = np.ones(len(vctrl), dtype=bool)
    for current in (up, down):
        line = straight_line(vctrl, current, inside)
        good &= (line > 0) & (np.abs(current / np.where(line > 0, line, 1) - 1) <= COMPLIANCE)
    if not good[middle]:
        raise ParamsError(f"the pump is not within {COMPLIANCE:.0%} of its law at {vctrl[middle]:.3f} V")
    first = middle
    while first > 0 and good[first - 1]:
        first -= 1
    last = middle
    while last < len(vctrl) - 1 and good[last + 1]:
        last += 1
    return float(vctrl[first]), float(vctrl[last])


def pump_figures(vctrl, idle, up_held, down_held, vdd, points):
    """The pump's currents against VCTRL, its clamps, its compliance and the idle current at each
    point of points ({key: VCTRL}).

    UP and DN add to the idle current, which holds the clamps and the leakage, so each request's own
    current is its difference from the idle one. With a request held, a free VCTRL settles where the
    net current is zero: that is the level of the clamp that the request drives it into, or VDD for a
    pump with no ceiling clamp, whose up current falls to zero there.
    """
    up, down = up_held - idle, idle - down_held
    start = int(np.argmin(np.abs(vctrl - points["16m"])))
    if not (up_held[start] > 0 and down_held[start] < 0):
        raise ParamsError(f"the pump does not drive VCTRL both ways at {vctrl[start]:.3f} V")
    ceiling = balance(vctrl, up_held, start, rising=True)
    ceiling = float(vctrl[-1]) if ceiling is None else ceiling
    floor = balance(vctrl, down_held, start, rising=False)
    if floor is None:
        raise ParamsError(f"with DN held VCTRL falls below {vctrl[0]:.3f} V: no floor clamp")
    low, high = compliant_run(vctrl, up, down, vdd, start)

    # table from the grid point below the floor to the one above the ceiling
    first = max(int(np.searchsorted(vctrl, floor)) - 1, 0)
    last = min(int(np.searchsorted(vctrl, ceiling - 1e-9)), len(vctrl) - 1)
    figures = {"ceiling_v": ceiling, "floor_v": floor, "pump_low_v": low, "pump_high_v": high}
    for key, level in points.items():
        figures[f"icp_up_{key}_ua"] = float(np.interp(level, vctrl, up)) * 1e6
        figures[f"icp_dn_{key}_ua"] = float(np.interp(level, vctrl, down)) * 1e6
        figures[f"idle_{key}_na"] = float(np.interp(level, vctrl, idle)) * 1e9
    for number, index in enumerate(range(first, last + 1), 1):
        figures[f"pump_{number}_vctrl_v"] = float(vctrl[index])
        figures[f"pump_{number}_up_ua"] = float(up[index]) * 1e6
        figures[f"pump_{number}_dn_ua"] = float(down[index]) * 1e6
    return figures


# pfd

def reset_overlaps(time, up, down, vdd):
    """How long UP and DN are both high after each rising edge of the later one."""
    threshold = vdd / 2
    up_rise, up_fall = crossings(time, up, threshold), crossings(time, up, threshold, rising=False)
    down_rise, down_fall = crossings(time, down, threshold), crossings(time, down, threshold, rising=False)
    if len(up_rise) != len(down_rise):
        raise ParamsError(f"UP rose {len(up_rise)} times and DN {len(down_rise)} times")
    overlaps = []
    for up_edge, down_edge in zip(up_rise, down_rise):
        both = max(up_edge, down_edge)
        up_end, down_end = up_fall[up_fall > up_edge][:1], down_fall[down_fall > down_edge][:1]
        if not len(up_end) or not len(down_end):
            raise ParamsError(f"UP or DN never falls after {both * 1e9:.2f} ns")
        overlaps.append(min(up_end[0], down_end[0]) - both)
    return np.array(overlaps)


def pfd_figures(time, up, down, vdd):
    overlaps = reset_overlaps(time, up, down, vdd)
    if len(overlaps) != PFD_EVENTS:
        raise ParamsError(f"UP and DN were both high {len(overlaps)} times, not {PFD_EVENTS}")
    if np.any(overlaps <= 0):
        raise ParamsError("UP and DN did not overlap on every edge pair")
    figures = {f"pfd_reset_{index + 1}_ns": value * 1e9 for index, value in enumerate(overlaps)}
    figures["pfd_reset_ns"] = float(np.mean(overlaps)) * 1e9
    return figures


# simulation

def figures_in(text):
    """'name = number' lines, each a finite number; a later line wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = loop_margin.number(match.group(2), match.group(1))
    return found


def write_spiceinit(folder):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise ParamsError("PDK_ROOT is not set")
    osdi = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / name).exists():
            raise ParamsError(f"{osdi / name} is missing")
        lines.append(f"osdi {osdi / name}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(name, folder, outputs=(), **fields):
    """Writes model/params_NAME.sp into folder with its fields filled in, runs it and returns its log.

    The files the deck writes are removed first, so a run that writes none of them cannot leave an
    older copy behind to be read.
    """
    template = DeckTemplate((ROOT / "model" / f"params_{name}.sp").read_text())
    deck = Path(folder) / f"params_{name}.sp"
    log = Path(folder) / f"params_{name}.log"
    for output in outputs:
        (Path(folder) / output).unlink(missing_ok=True)
    deck.write_text(template.substitute(root=ROOT, **fields))
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    failure = SIMULATOR_FAILURE.search(text)
    if status != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {status}"
        raise ParamsError(f"params_{name} failed ({reason}), see {log}")
    missing = [output for output in outputs if not (Path(folder) / output).is_file()]
    if missing:
        raise ParamsError(f"params_{name} wrote no {', '.join(missing)}, see {log}")
    return text


def latch_node(netlist):
    """The VCO latch's output inside Xvco: flattened by extraction, hierarchical in the schematic."""
    return "xvco.xlatch_q" if re.search(r"\bxlatch_q\b", Path(netlist).read_text()) else "xvco.xlatch.q"


def measure(folder, header, netlist, vdd):
    write_spiceinit(folder)
    report = {"vdd_v": vdd}

    # VCO at four levels
    levels = LEVELS["16m"] + LEVELS["8m"]
    starts, stop = level_plan(levels)
    simulate("vco", folder, outputs=["vco_ck.txt", "enr.txt"], header=header, netlist=netlist,
             steps=step_source(levels, starts), stop=f"{stop:.6g}")
    time, (clock,) = read_waveform(Path(folder) / "vco_ck.txt", 1)
    vco = vco_figures(time, clock, vdd)
    time, (enable, run) = read_waveform(Path(folder) / "enr.txt", 2)
    vco.update(enable_figures(time, enable, run, vdd))
    print_figures(vco)
    report.update(vco)

    # pump sweep, then the filter and preset at the two points
    start, stop, step = sweep_plan(vdd)
    text = simulate("load", folder, outputs=ADMITTANCES + PUMP_SWEEPS, header=header, netlist=netlist,
                    latch=latch_node(netlist), vdd=f"{vdd:.6g}", level_16m=f"{vco['vctrl_16m_v']:.5f}",
                    level_8m=f"{vco['vctrl_8m_v']:.5f}", sweep_start=f"{start:.6g}", sweep_stop=f"{stop:.6g}",
                    sweep_step=f"{step:.6g}")
    load = figures_in(text)
    load.update(figures_in("\n".join(loop_margin.filter_report(folder))))
    vctrl, (idle, up_held, down_held) = read_sweeps(folder)
    load.update(pump_figures(vctrl, idle, up_held, down_held, vdd,
                             {key: vco[f"vctrl_{key}_v"] for key in RATES}))
    print_figures(load)
    report.update(load)

    # pfd reset
    simulate("pfd", folder, outputs=["pfd_up_dn.txt"], header=header)
    time, (up, down) = read_waveform(Path(folder) / "pfd_up_dn.txt", 2)
    pfd = pfd_figures(time, up, down, vdd)
    print_figures(pfd)
    report.update(pfd)

    check(report)
    return report


def check(report):
    missing = [name for name in NAMES if name not in report]
    if missing:
        raise ParamsError("missing: " + ", ".join(missing))
    for name in NAMES:
        value = report[name]
        if not math.isfinite(value) or (value <= 0 and name not in SIGNED):
            raise ParamsError(f"{name} = {value} is not a {'finite' if name in SIGNED else 'positive'} number")
    try:
        table = loop_margin.pump_table(report)
    except loop_margin.MarginError as error:
        raise ParamsError(str(error)) from None
    if table is None:
        raise ParamsError("missing: the pump table (pump_1_vctrl_v and on)")


def kept(report):
    """The names that params.txt holds, in order: NAMES and then the pump table."""
    table = sorted((name for name in report if loop_margin.PUMP_ROW.match(name)),
                   key=lambda name: int(loop_margin.PUMP_ROW.match(name).group(1)))
    return NAMES + table


def print_figures(figures):
    """A run's own figures; those of params.txt are printed once, at the end."""
    lines = format_figures({name: value for name, value in figures.items()
                            if name not in NAMES and not loop_margin.PUMP_ROW.match(name)})
    print("\n".join(lines), flush=True)


def format_figures(figures):
    return [f"{name} = {float(value):.6g}" for name, value in figures.items()]


def corner_inputs():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ParamsError("not set: " + ", ".join(missing))
    folder, header, netlist = (os.environ[name] for name in names[:3])
    for path in (header, netlist):
        if not Path(path).is_file():
            raise ParamsError(f"{path} is missing")
    return folder, header, netlist, loop_margin.number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")


def run():
    """Measures the loop's parameters at the corner and writes params.txt; returns them."""
    folder, header, netlist, vdd = corner_inputs()
    report = measure(folder, header, netlist, vdd)
    lines = format_figures({name: report[name] for name in kept(report)})
    (Path(folder) / "params.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="The loop's parameters from block runs at the corner that signoff sets.")
    parser.parse_args(argv)
    try:
        run()
    except (ParamsError, loop_margin.MarginError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

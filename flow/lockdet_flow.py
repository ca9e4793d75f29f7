#!/usr/bin/env python3
"""Takes the lock detector through the kit's stock OpenROAD flow and prints its slack and violations."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "nutrec_lockdet"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")

# power in lock at the receiver's top rate: the requests are short pulses once a symbol
# and the registers hold
POWER_PERIOD_NS = 62.5
REQUEST_ACTIVITY = 2.0
REQUEST_DUTY = 0.02

# the deck's global density and coverage rules judge a whole chip with its fill
CHIP_LEVEL_RULE = re.compile(r"density|coverage ratio", re.IGNORECASE)

TIMING_TCL = """\
read_db {odb}
define_corners slow fast
read_liberty -corner slow {slow_lib}
read_liberty -corner fast {fast_lib}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
foreach corner {{slow fast}} {{
  foreach {{check kind}} {{setup max hold min}} {{
    set ends [find_timing_paths -corner $corner -path_delay $kind -group_path_count 1000]
    set worst inf
    foreach end $ends {{
      set slack [get_property $end slack]
      if {{$worst == "inf" || $slack < $worst}} {{ set worst $slack }}
    }}
    puts "paths $check $corner [llength $ends]"
    puts "slack $check $corner $worst"
  }}
}}
report_checks -path_delay min_max -corner slow -format end -group_path_count 20
report_checks -unconstrained -format end
"""

POWER_TCL = """\
read_db {odb}
read_liberty {typ_lib}
read_sdc {sdc}
read_spef {spef}
create_clock -name RCLK -period {period} [get_ports clk]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.0
set_power_activity -input_ports {{up dn}} -activity {activity} -duty {duty}
set_power_activity -pins [get_pins -of_objects [all_registers] -filter "direction == output"] -activity 0.0
report_power -digits 9
"""


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def parse_timing(text):
    """Worst setup and hold slack in ns over both corners, from TIMING_TCL's output."""
    slack = {}
    paths = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] in ("slack", "paths"):
            key = (fields[1], fields[2])
            if fields[0] == "paths":
                paths[key] = int(fields[3])
                continue
            try:
                value = float(fields[3])
            except ValueError as error:
                raise FlowError(f"unreadable slack: {line}") from error
            if abs(value) > 1e6:
                raise FlowError(f"no timed path: {line}")
            slack[key] = value
    result = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in slack:
                raise FlowError(f"no {check} slack at the {corner} corner")
            if paths.get((check, corner), 0) == 0:
                raise FlowError(f"no {check} path timed at the {corner} corner")
        result[check] = min(slack[(check, corner)] for corner in CORNERS)
    return result


def parse_route(text):
    """Violations left by the detailed router, from its log: the last count it gives."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    return int(counts[-1])


def parse_antenna(text):
    """Antenna nets and pins from the last check in the detailed route log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if not nets or not pins:
        raise FlowError("the detailed route log gives no antenna check")
    return int(nets[-1]) + int(pins[-1])


def parse_drc(text):
    """Markers of the KLayout report, split into block rules and chip-level density rules."""
    if "<report-database>" not in text or "</report-database>" not in text:
        raise FlowError("the DRC report is not a whole KLayout report database")
    described = {}
    for category in re.findall(r"<category>(.*?)</category>", text, re.DOTALL):
        name = re.search(r"<name>(.*?)</name>", category, re.DOTALL)
        about = re.search(r"<description>(.*?)</description>", category, re.DOTALL)
        if name:
            described[name.group(1).strip().strip("'")] = about.group(1) if about else ""
    block = chip = 0
    for item in re.findall(r"<item>(.*?)</item>", text, re.DOTALL):
        rule = re.search(r"<category>(.*?)</category>", item, re.DOTALL)
        if not rule:
            raise FlowError("a DRC marker names no rule")
        rule = rule.group(1).strip().strip("'")
        if rule not in described:
            raise FlowError(f"a DRC marker names an unknown rule {rule}")
        if CHIP_LEVEL_RULE.search(described[rule]):
            chip += 1
        else:
            block += 1
    return block, chip


def parse_power(text):
    """Total power in uW from OpenSTA's report_power."""
    if "Power (Watts)" not in text:
        raise FlowError("report_power is not in watts")
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise FlowError("report_power gives no total")
    try:
        return float(match.group(4)) * 1e6
    except ValueError as error:
        raise FlowError(f"unreadable power total: {match.group(0)}") from error


def run(command, log, env):
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        raise FlowError(f"{' '.join(map(str, command[:4]))} ... failed with status {status}, see {log}")


def flow(work):
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    # a fresh run every time, so that no stale step is reused
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    env = dict(os.environ, TMPDIR="/tmp", NUTREC_ROOT=str(ROOT))
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={work}"]

    start = time.monotonic()
    run(make + ["finish"], work / "finish.log", env)
    run(make + ["drc"], work / "drc.log", env)
    took = time.monotonic() - start

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    platform = Path(flow_home) / "platforms" / PLATFORM
    files = {
        "odb": results / "6_final.odb",
        "spef": results / "6_final.spef",
        "sdc": ROOT / "flow" / "constraint.sdc",
        "slow_lib": platform / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
        "fast_lib": platform / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
        "typ_lib": platform / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
    }
    for path in files.values():
        if not path.is_file():
            raise FlowError(f"missing {path}")

    (work / "timing.tcl").write_text(TIMING_TCL.format(**files))
    run(["openroad", "-no_init", "-exit", str(work / "timing.tcl")], work / "timing.log", env)
    timing = parse_timing(read(work / "timing.log"))

    (work / "power.tcl").write_text(POWER_TCL.format(
        period=POWER_PERIOD_NS, activity=REQUEST_ACTIVITY, duty=REQUEST_DUTY, **files))
    run(["openroad", "-no_init", "-exit", str(work / "power.tcl")], work / "power.log", env)
    power = parse_power(read(work / "power.log"))

    route_log = read(logs / "5_2_route.log")
    route = parse_route(route_log)
    antenna = parse_antenna(route_log)
    drc, chip_level = parse_drc(read(reports / "6_drc.lyrdb"))

    print(f"flow wall time {took:.0f} s, work folder {work}")
    print(f"routing {route}, antenna {antenna}, drc {drc}; chip-level density markers left out: {chip_level}")
    print(f"setup_slack_ns = {timing['setup']:.4f}")
    print(f"hold_slack_ns = {timing['hold']:.4f}")
    print(f"violations = {route + antenna + drc}")
    print(f"density_markers = {chip_level}")
    print(f"power_typ_uw = {power:.4f}")
    print(f"flow_seconds = {took:.0f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")) / "orfs")
    args = parser.parse_args()
    try:
        flow(args.work)
    except FlowError as error:
        print(f"lockdet_flow: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

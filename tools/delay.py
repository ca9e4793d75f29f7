"""Delay tables against bias current: a current-starved inverter and a comparator first stage on the VCO's ramp."""

import argparse
from pathlib import Path

import numpy as np

import kit

CURRENTS_UA = [0.5, 1, 2, 4, 8, 16]
RAMP_V_PER_NS = 0.008
LOAD_FF = 5
COMMON_MODE = 0.6


def mos(name, d, g, s, b, kind, w, l):
    area, perimeter = w * 0.34, 2 * (w + 0.34)
    return (f"{name} {d} {g} {s} {b} sg13_lv_{kind} w={w}u l={l}u "
            f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u")


def inverter_deck(current_ua):
    return "\n".join([
        f"starved inverter {current_ua} uA",
        kit.header("tt_1v20_27C"),
        "VDD vdd 0 {vdd}",
        "VIN in 0 pulse(0 {vdd} 2n 0.2n 0.2n 40n 80n)",
        f"IN vdd nb {current_ua}u",
        mos("XNB", "nb", "nb", "0", "0", "nmos", 1, 1),
        mos("XNM", "pb", "nb", "0", "0", "nmos", 1, 1),
        mos("XPB", "pb", "pb", "vdd", "vdd", "pmos", 2, 1),
        mos("XPS", "ps", "pb", "vdd", "vdd", "pmos", 2, 1),
        mos("XNS", "ns", "nb", "0", "0", "nmos", 1, 1),
        mos("XP", "out", "in", "ps", "vdd", "pmos", 1, 0.13),
        mos("XN", "out", "in", "ns", "0", "nmos", 0.5, 0.13),
        f"CL out 0 {LOAD_FF}f",
        ".tran 20p 80n",
        ".meas tran fall trig v(in) val={vdd/2} rise=1 targ v(out) val={vdd/2} fall=1",
        ".meas tran rise trig v(in) val={vdd/2} fall=1 targ v(out) val={vdd/2} rise=1",
        ".end",
    ])


def comparator_deck(current_ua):
    """NMOS pair (10u/1u, long enough to match) with a mirror load; one input ramps down through the other."""
    start = COMMON_MODE + 0.1
    span_ns = 0.2 / RAMP_V_PER_NS
    return "\n".join([
        f"comparator first stage {current_ua} uA",
        kit.header("tt_1v20_27C"),
        "VDD vdd 0 {vdd}",
        f"VREF ref 0 {COMMON_MODE}",
        f"VRAMP ramp 0 pwl(0 {start} 5n {start} {5 + span_ns}n {start - 0.2})",
        f"IT tail 0 {current_ua}u",
        mos("XA", "da", "ramp", "tail", "0", "nmos", 10, 1),
        mos("XB", "out", "ref", "tail", "0", "nmos", 10, 1),
        mos("XPA", "da", "da", "vdd", "vdd", "pmos", 2, 0.5),
        mos("XPB", "out", "da", "vdd", "vdd", "pmos", 2, 0.5),
        f"CL out 0 {LOAD_FF}f",
        f".tran 20p {10 + span_ns}n",
        ".control",
        "run",
        f"wrdata cmp_{current_ua}.txt v(ramp) v(out)",
        ".endc",
        ".end",
    ])


def first_crossing(time, signal, level):
    above = signal > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if not len(index):
        raise RuntimeError(f"signal never crosses {level:.3f} V")
    i = index[0]
    return time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])


def value(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise RuntimeError(f"measure {name} missing")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/tables")
    out = Path(parser.parse_args().out)
    work = out / "runs" / "delay"
    out.mkdir(parents=True, exist_ok=True)

    with open(out / "delay_inverter.csv", "w") as handle:
        handle.write("current_ua,load_ff,fall_ns,rise_ns\n")
        for current in CURRENTS_UA:
            log = kit.run(inverter_deck(current), work, f"inv_{current}")
            handle.write(f"{current},{LOAD_FF},{value(log, 'fall') * 1e9:.3f},{value(log, 'rise') * 1e9:.3f}\n")

    with open(out / "delay_comparator.csv", "w") as handle:
        handle.write("tail_ua,ramp_v_per_ns,load_ff,to_100mv_ns,to_mid_swing_ns\n")
        for current in CURRENTS_UA:
            kit.run(comparator_deck(current), work, f"cmp_{current}")
            time, ramp, output = kit.columns(work / f"cmp_{current}.txt").T
            cross = first_crossing(time, ramp, COMMON_MODE)
            start, end = np.interp(4e-9, time, output), output[-1]
            to_100mv = first_crossing(time, output, start - 0.1) - cross
            to_mid = first_crossing(time, output, (start + end) / 2) - cross
            handle.write(f"{current},{RAMP_V_PER_NS},{LOAD_FF},{to_100mv * 1e9:.3f},{to_mid * 1e9:.3f}\n")
    print(f"delay tables written to {out}")


if __name__ == "__main__":
    main()

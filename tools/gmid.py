"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, and threshold voltages at the three corners."""

import argparse
from pathlib import Path

import numpy as np

import kit

LENGTHS_UM = [0.13, 0.26, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 2.0
VDS = 0.6
DELTA_VDS = 0.01
STEP = 0.005


def device(kind, length, width=WIDTH_UM):
    area, perimeter = width * 0.34, 2 * (width + 0.34)
    return (f"XM d g s b sg13_lv_{kind} w={width}u l={length}u "
            f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u")


def sweep(kind, length, corner, folder):
    """Drain current against |VGS| at |VDS| and |VDS| + 10 mV."""
    vdd = kit.CORNERS[corner][1]
    if kind == "nmos":
        text = "VS s 0 0\nVB b 0 0\nVG g 0 0\nVD d 0 {vds}\n"
    else:
        text = f"VS s 0 {vdd}\nVB b 0 {vdd}\nVG g 0 0\nVD d 0 {{{vdd}-vds}}\n"
    gate = "0 1.2" if kind == "nmos" else f"{vdd} {vdd - 1.2:.3f}"
    step = STEP if kind == "nmos" else -STEP
    results = []
    for index, vds in enumerate((VDS, VDS + DELTA_VDS)):
        deck = "\n".join([
            f"gm/ID sweep {kind} L={length}u",
            kit.header(corner),
            f".param vds={vds}",
            text,
            device(kind, length),
            ".control",
            f"dc VG {gate} {step}",
            f"wrdata {kind}_{index}.txt i(VD)",
            ".endc",
            ".end",
        ])
        kit.run(deck, folder, f"{kind}_{length}_{index}")
        data = kit.columns(Path(folder) / f"{kind}_{index}.txt")
        vgs = data[:, 0] if kind == "nmos" else vdd - data[:, 0]
        results.append((vgs, np.abs(data[:, 1])))
    return results


def table(kind, corner, folder):
    rows = []
    for length in LENGTHS_UM:
        (vgs, current), (_, current_far) = sweep(kind, length, corner, folder)
        gm = np.gradient(current, vgs)
        gds = (current_far - current) / DELTA_VDS
        for v, i, g, o in zip(vgs, current, gm, gds):
            if i > 1e-12:
                rows.append((length, v, i / WIDTH_UM, g / i, g / o if o > 0 else np.nan))
    return rows


def threshold(kind, corner, folder, length):
    """|VGS| at which ID = 100 nA x W/L, |VDS| = 0.6 V."""
    (vgs, current), _ = sweep(kind, length, corner, folder)
    return float(np.interp(100e-9 * WIDTH_UM / length, current, vgs))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/tables")
    out = Path(parser.parse_args().out)
    out.mkdir(parents=True, exist_ok=True)
    work = out / "runs"

    for kind in ("nmos", "pmos"):
        rows = table(kind, "tt_1v20_27C", work / f"gmid_{kind}")
        with open(out / f"gmid_{kind}.csv", "w") as handle:
            handle.write("l_um,vgs_v,id_per_um_a,gm_id_per_v,gm_gds\n")
            for row in rows:
                handle.write(",".join(f"{value:.5g}" for value in row) + "\n")

    with open(out / "vth.csv", "w") as handle:
        handle.write("corner,device,l_um,vth_v\n")
        for corner in kit.CORNERS:
            for kind in ("nmos", "pmos"):
                for length in (0.13, 0.5, 2.0):
                    value = threshold(kind, corner, work / f"vth_{corner}_{kind}", length)
                    handle.write(f"{corner},{kind},{length},{value:.4f}\n")
    print(f"tables written to {out}")


if __name__ == "__main__":
    main()

"""Look up the gm/ID table: python3 tools/lookup.py nmos 1.0 15 prints VGS, ID per um and gm/gds at gm/ID = 15 for L = 1 um."""

import argparse
import csv

import numpy as np


def load(kind, length, folder="build/tables"):
    with open(f"{folder}/gmid_{kind}.csv") as handle:
        rows = [row for row in csv.DictReader(handle) if float(row["l_um"]) == length]
    if not rows:
        raise SystemExit(f"no rows for {kind} L = {length} um")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def at_gm_id(table, gm_id):
    """Interpolated row at a gm/ID on the falling (strong-inversion) side of the curve."""
    order = np.argsort(table["gm_id_per_v"])
    peak = int(np.argmax(table["gm_id_per_v"]))
    side = {key: values[peak:] for key, values in table.items()}
    order = np.argsort(side["gm_id_per_v"])
    return {key: float(np.interp(gm_id, side["gm_id_per_v"][order], values[order])) for key, values in side.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["nmos", "pmos"])
    parser.add_argument("length", type=float)
    parser.add_argument("gm_id", type=float, nargs="+")
    arguments = parser.parse_args()
    table = load(arguments.kind, arguments.length)
    print("gm_id  vgs_v  id_per_um_ua  gm_gds")
    for gm_id in arguments.gm_id:
        row = at_gm_id(table, gm_id)
        print(f"{gm_id:5.1f}  {row['vgs_v']:.3f}  {row['id_per_um_a'] * 1e6:10.4f}  {row['gm_gds']:6.1f}")


if __name__ == "__main__":
    main()

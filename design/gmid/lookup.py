#!/usr/bin/env python3
"""Look up a device in the gm/ID tables: python3 lookup.py nmos L gm_id [current_ua]."""
import sys
from pathlib import Path

import numpy as np


def load(device):
    path = Path(__file__).resolve().parent / "tables" / f"sg13_hv_{device}.csv"
    data = np.genfromtxt(path, delimiter=",", skip_header=1, names=True)
    return data


def at_gm_id(device, length_um, gm_id):
    data = load(device)
    rows = data[np.isclose(data["l_um"], length_um)]
    if rows.size == 0:
        raise ValueError(f"no sweep at L = {length_um} um for {device}")
    order = np.argsort(rows["gm_id"])
    pick = lambda name: float(np.interp(gm_id, rows["gm_id"][order], rows[name][order]))
    return {"vgs": pick("vgs"), "id_per_um": pick("id_per_um"), "gm_gds": pick("gm_gds")}


def main():
    device, length, gm_id = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
    point = at_gm_id(device, length, gm_id)
    line = f"{device} L={length}u gm/ID={gm_id}: vgs={point['vgs']:.3f} V, id/W={point['id_per_um'] * 1e6:.3f} uA/um, gm/gds={point['gm_gds']:.0f}"
    if len(sys.argv) > 4:
        current = float(sys.argv[4]) * 1e-6
        line += f", W={current / point['id_per_um']:.2f} um for {sys.argv[4]} uA"
    print(line)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# gm/ID tables for nfet_01v8 and pfet_01v8

import math
import os
import sys
import tempfile
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from corners import (CORNERS, LIBRARY, mos, probe, read_wrdata, run_corners,
                     run_deck, write_csv)

DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = (0.15, 0.5, 1.0, 2.0)
WIDTH = 5.0
STEP = 0.025
PARAMETERS = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vth")
HEADER = ("l_um", "vgs", "gm_id", "id_w", "gm_gds", "ft_hz", "vth")


def instance(device, index):
    return f"x{device[0]}{index}"


def build_deck(corner):
    settings = CORNERS[corner]
    vdd = settings["vdd"]
    lines = [f"gm/ID sweep at {corner}",
             f".lib {LIBRARY} {settings['process']}",
             f".temp {settings['temp']}",
             "vgate gn 0 0",
             f"vdrainn dn 0 {vdd / 2:g}",
             f"vdrainp dp 0 {-vdd / 2:g}"]

    # mirror the PMOS to negative voltages so one source sweeps both
    lines.append("egatep gp 0 gn 0 -1")
    for index, length in enumerate(LENGTHS):
        lines.append(mos(instance("nfet", index), "dn", "gn", "0", "0",
                         "nfet_01v8", WIDTH, length))
        lines.append(mos(instance("pfet", index), "dp", "gp", "0", "0",
                         "pfet_01v8", WIDTH, length))

    vectors = [probe(instance(device, index), device, parameter)
               for device in DEVICES for index in range(len(LENGTHS))
               for parameter in PARAMETERS]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(vectors),
              f"dc vgate 0 {vdd + STEP / 2:g} {STEP:g}",
              "wrdata gmid.txt " + " ".join(vectors),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def tabulate(data, device, vdd):
    vgs = np.array(data["v-sweep"])
    keep = vgs <= vdd + 1e-9
    rows = []
    for index, length in enumerate(LENGTHS):
        column = {parameter: np.abs(np.array(
            data[probe(instance(device, index), device, parameter)]))
            for parameter in PARAMETERS}
        cgg = column["cgg"] + column["cgso"] + column["cgdo"] + column["cgbo"]
        gm_id = column["gm"] / column["id"]
        id_w = column["id"] / WIDTH
        gm_gds = column["gm"] / column["gds"]
        ft = column["gm"] / (2 * math.pi * cgg)
        for point in np.flatnonzero(keep):
            rows.append((f"{length:g}", f"{vgs[point]:.3f}",
                         f"{gm_id[point]:.4g}", f"{id_w[point]:.4e}",
                         f"{gm_gds[point]:.4g}", f"{ft[point]:.4e}",
                         f"{column['vth'][point]:.4f}"))
    return rows


def sweep(corner, folder):
    print(f"gmid: {corner} started", flush=True)
    workspace = os.path.join(folder, corner)
    os.makedirs(workspace)
    run_deck(workspace, "gmid", build_deck(corner))
    data = read_wrdata(os.path.join(workspace, "gmid.txt"))
    vdd = CORNERS[corner]["vdd"]
    for device in DEVICES:
        rows = tabulate(data, device, vdd)
        path = write_csv(f"gmid_{device}_{corner}.csv", "gmid.py", HEADER,
                         rows)
        print(f"gmid: wrote {os.path.relpath(path)} ({len(rows)} rows)",
              flush=True)


def main():
    start = time.time()
    with tempfile.TemporaryDirectory(prefix="gmid_") as folder:
        print(f"gmid: decks in {folder}", flush=True)
        run_corners(lambda corner: sweep(corner, folder), "gmid")
    print(f"gmid: finished in {time.time() - start:.1f} s", flush=True)


if __name__ == "__main__":
    main()

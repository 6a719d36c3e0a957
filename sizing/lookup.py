#!/usr/bin/env python3
# Sizing table lookup

import argparse
import csv
import functools
import os

import numpy as np

TABLES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tables")
CORNERS = ("tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot")
DEVICES = ("nfet_01v8", "pfet_01v8")
COLUMNS = ("vgs", "gm_id", "id_w", "gm_gds", "ft_hz", "vth")
LOGARITHMIC = ("id_w", "ft_hz")


def read_rows(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


@functools.lru_cache(maxsize=None)
def gmid_table(device, corner):
    """Return {l_um: {column: array}} for one device and corner."""
    rows = read_rows(os.path.join(TABLES, f"gmid_{device}_{corner}.csv"))
    table = {}
    for row in rows:
        entry = table.setdefault(float(row["l_um"]),
                                 {column: [] for column in COLUMNS})
        for column in COLUMNS:
            entry[column].append(float(row[column]))
    return {length: {column: np.array(values)
                     for column, values in entry.items()}
            for length, entry in table.items()}


def _along(entry, axis, value, column):
    # interpolate one tabulated length along gm/ID or overdrive
    if axis == "gm_id":
        # keep the first VGS that reaches each gm/ID, because the pfet
        # curve has a shoulder just below threshold
        x = entry["gm_id"]
        lowest = np.minimum.accumulate(x)
        falling = np.concatenate(([True], x[1:] < lowest[:-1]))
        x, y = x[falling][::-1], entry[column][falling][::-1]
    else:
        x = entry["vgs"] - entry["vth"]
        y = entry[column]
    if not x[0] <= value <= x[-1]:
        raise ValueError(f"{axis} {value:g} is outside {x[0]:.3g} to "
                         f"{x[-1]:.3g}")
    if column in LOGARITHMIC:
        return float(np.exp(np.interp(value, x, np.log(y))))
    return float(np.interp(value, x, y))


def at(device, corner, l_um, column, gm_id=None, overdrive=None):
    """Interpolate a column at a given gm/ID (1/V) or VGS - VTH (V).

    Lengths between the tabulated ones are interpolated linearly in L.
    """
    if (gm_id is None) == (overdrive is None):
        raise ValueError("give exactly one of gm_id and overdrive")
    axis, value = ("gm_id", gm_id) if gm_id is not None else (
        "overdrive", overdrive)
    table = gmid_table(device, corner)
    lengths = sorted(table)
    if not lengths[0] <= l_um <= lengths[-1]:
        raise ValueError(f"L {l_um:g} um is outside the tabulated lengths")
    upper = min(length for length in lengths if length >= l_um)
    lower = max(length for length in lengths if length <= l_um)
    high = _along(table[upper], axis, value, column)
    if upper == lower:
        return high
    low = _along(table[lower], axis, value, column)
    weight = (l_um - lower) / (upper - lower)
    if column in LOGARITHMIC:
        return float(np.exp((1 - weight) * np.log(low)
                            + weight * np.log(high)))
    return (1 - weight) * low + weight * high


def delay(corner, circuit, metric, wn_um=None):
    """Return one figure of delay_<corner>.csv, in seconds or volts."""
    for row in read_rows(os.path.join(TABLES, f"delay_{corner}.csv")):
        if row["circuit"] != circuit or row["metric"] != metric:
            continue
        if wn_um is None or float(row["wn_um"]) == wn_um:
            return float(row["value"])
    raise KeyError(f"{circuit} {metric} not in delay_{corner}.csv")


def print_point(device, corner, l_um, gm_id, overdrive):
    values = [at(device, corner, l_um, column, gm_id, overdrive)
              for column in COLUMNS]
    print(f"{device:10s} {corner:8s} L {l_um:<5g} " + "  ".join(
        f"{column} {value:.4g}" for column, value in zip(COLUMNS, values)))


def print_summary(corners):
    print(f"{'corner':8s} {'n gm/id':>8s} {'p gm/id':>8s} "
          f"{'n id/w':>10s} {'n id/w':>10s} {'p id/w':>10s} {'p id/w':>10s} "
          f"{'fo4':>7s} {'tau':>7s}")
    print(f"{'':8s} {'vov 0.2':>8s} {'vov 0.2':>8s} "
          f"{'15, L0.5':>10s} {'15, L1':>10s} {'15, L0.5':>10s} "
          f"{'15, L1':>10s} {'ps':>7s} {'ps':>7s}")
    for corner in corners:
        figures = [at(device, corner, 0.5, "gm_id", overdrive=0.2)
                   for device in DEVICES]
        figures += [at(device, corner, length, "id_w", gm_id=15)
                    for device in DEVICES for length in (0.5, 1.0)]
        fo4 = delay(corner, "fo4_inverter", "mean_s", 0.42) * 1e12
        tau = delay(corner, "latch_pair", "tau_s") * 1e12
        print(f"{corner:8s} {figures[0]:8.2f} {figures[1]:8.2f} "
              + " ".join(f"{value:10.3e}" for value in figures[2:])
              + f" {fo4:7.1f} {tau:7.1f}")


def main():
    parser = argparse.ArgumentParser(
        description="Read the gm/ID and delay tables in sizing/tables")
    parser.add_argument("--device", choices=DEVICES, action="append")
    parser.add_argument("--corner", choices=CORNERS, action="append")
    parser.add_argument("--l", type=float, help="channel length in um")
    group = parser.add_mutually_exclusive_group()
    group.add_argument("--gm-id", type=float, help="gm/ID in 1/V")
    group.add_argument("--vov", type=float, help="VGS - VTH in V")
    arguments = parser.parse_args()

    corners = arguments.corner or list(CORNERS)
    if arguments.l is None:
        print_summary(corners)
        return
    if arguments.gm_id is None and arguments.vov is None:
        parser.error("--l needs --gm-id or --vov")
    for corner in corners:
        for device in arguments.device or DEVICES:
            print_point(device, corner, arguments.l, arguments.gm_id,
                        arguments.vov)


if __name__ == "__main__":
    main()

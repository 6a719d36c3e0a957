#!/usr/bin/env python3
# FO4 delay and latch regeneration tables

import os
import sys
import tempfile
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from corners import (CORNERS, LIBRARY, mos, read_wrdata, run_corners,
                     run_deck, write_csv)

LENGTH = 0.15
INVERTERS = {"1x": (0.42, 0.84), "2x": (0.84, 1.68)}
STAGES = 4
FANOUT = 4
LATCH = (1.0, 2.0)
LATCH_LOAD = 5e-15
FIT_WINDOW = (2e-3, 40e-3)
HEADER = ("circuit", "wn_um", "wp_um", "l_um", "load", "metric", "value")


def inverter(name, source, target, scale, wn, wp):
    return [mos(f"xn{name}", target, source, "0", "0", "nfet_01v8",
                wn * scale, LENGTH),
            mos(f"xp{name}", target, source, "vdd", "vdd", "pfet_01v8",
                wp * scale, LENGTH)]


def build_deck(corner):
    settings = CORNERS[corner]
    vdd = settings["vdd"]
    lines = [f"FO4 delay and latch regeneration at {corner}",
             f".lib {LIBRARY} {settings['process']}",
             f".temp {settings['temp']}",
             ".options reltol=1e-5 vntol=1e-9 abstol=1e-15",
             f"vsupply vdd 0 {vdd:g}",
             f"vin in 0 pulse(0 {vdd:g} 100p 50p 50p 1n 2n)"]

    # chains scaled by four, the second stage is measured
    for size, (wn, wp) in INVERTERS.items():
        for stage in range(STAGES):
            source = "in" if stage == 0 else f"c{size}_{stage}"
            lines += inverter(f"{size}_{stage}", source,
                              f"c{size}_{stage + 1}", FANOUT ** stage, wn, wp)

    # cross-coupled pair, kicked by a 2 ps differential charge
    wn, wp = LATCH
    lines += inverter("la", "lb", "la", 1, wn, wp)
    lines += inverter("lb", "la", "lb", 1, wn, wp)
    lines += [f"cla la 0 {LATCH_LOAD:g}",
              f"clb lb 0 {LATCH_LOAD:g}",
              "ikick la lb pulse(0 1u 20p 1p 1p 1p 10n)",
              f".nodeset v(la)={vdd / 2:g} v(lb)={vdd / 2:g}"]

    nodes = ["v(in)"] + [f"v(c{size}_{stage})" for size in INVERTERS
                         for stage in (1, 2)] + ["v(la)", "v(lb)"]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(nodes),
              "tran 0.2p 2.2n 0 0.2p",
              "wrdata delay.txt " + " ".join(nodes),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def crossing(time_axis, wave, level, rising, after=0.0):
    sign = 1 if rising else -1
    above = sign * (wave - level) > 0
    for index in np.flatnonzero(~above[:-1] & above[1:]):
        if time_axis[index + 1] <= after:
            continue
        fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
        return time_axis[index] + fraction * (time_axis[index + 1]
                                              - time_axis[index])
    raise RuntimeError("waveform never crosses %.3f V" % level)


def inverter_delays(time_axis, data, size, vdd):
    stage_in = np.array(data[f"v(c{size}_1)"])
    stage_out = np.array(data[f"v(c{size}_2)"])
    half = vdd / 2

    # output rises on the first input edge and falls on the second
    input_fall = crossing(time_axis, stage_in, half, False)
    rise = crossing(time_axis, stage_out, half, True, input_fall) - input_fall
    input_rise = crossing(time_axis, stage_in, half, True, input_fall)
    fall = crossing(time_axis, stage_out, half, False, input_rise) - input_rise
    return rise, fall


def latch_tau(time_axis, data, vdd):
    split = np.abs(np.array(data["v(la)"]) - np.array(data["v(lb)"]))
    if split[0] > 1e-6:
        raise RuntimeError("latch did not start at its balance point "
                           f"(split {split[0]:.3g} V)")
    low, high = FIT_WINDOW
    start = crossing(time_axis, split, low, True)
    stop = crossing(time_axis, split, high, True, start)

    # fit ln(split) against time over the growth window
    window = (time_axis >= start) & (time_axis <= stop)
    slope, _ = np.polyfit(time_axis[window], np.log(split[window]), 1)
    resolve = crossing(time_axis, split, vdd / 2, True, stop)
    middle = 0.5 * (np.array(data["v(la)"])[0] + np.array(data["v(lb)"])[0])
    return 1.0 / slope, middle, resolve


def characterize(corner, folder):
    print(f"delay: {corner} started", flush=True)
    workspace = os.path.join(folder, corner)
    os.makedirs(workspace)
    run_deck(workspace, "delay", build_deck(corner))
    data = read_wrdata(os.path.join(workspace, "delay.txt"))
    time_axis = np.array(data["time"])
    vdd = CORNERS[corner]["vdd"]

    rows = []
    for size, (wn, wp) in INVERTERS.items():
        rise, fall = inverter_delays(time_axis, data, size, vdd)
        for metric, value in (("rise_s", rise), ("fall_s", fall),
                              ("mean_s", 0.5 * (rise + fall))):
            rows.append(("fo4_inverter", f"{wn:g}", f"{wp:g}", f"{LENGTH:g}",
                         "fo4", metric, f"{value:.4e}"))

    tau, middle, resolve = latch_tau(time_axis, data, vdd)
    load = f"{LATCH_LOAD * 1e15:g}ff"
    for metric, value in (("tau_s", f"{tau:.4e}"),
                          ("balance_v", f"{middle:.4f}"),
                          ("kick_to_half_vdd_s", f"{resolve - 20e-12:.4e}")):
        rows.append(("latch_pair", f"{LATCH[0]:g}", f"{LATCH[1]:g}",
                     f"{LENGTH:g}", load, metric, value))

    path = write_csv(f"delay_{corner}.csv", "delay.py", HEADER, rows)
    fo4 = float(rows[2][6])
    print(f"delay: wrote {os.path.relpath(path)} (FO4 {fo4 * 1e12:.1f} ps, "
          f"tau {tau * 1e12:.1f} ps)", flush=True)


def main():
    start = time.time()
    with tempfile.TemporaryDirectory(prefix="delay_") as folder:
        print(f"delay: decks in {folder}", flush=True)
        run_corners(lambda corner: characterize(corner, folder), "delay")
    print(f"delay: finished in {time.time() - start:.1f} s", flush=True)


if __name__ == "__main__":
    main()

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
SENSE_N = 0.42
SENSE_P = 1.0
RAIL_DRIVER = (0.5, 1.0)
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

    # second pair with the comparator's split sense on both sides
    # Each side is an inverter whose PMOS source is the other output, loaded by a rail driver.
    lines += inverter("sa", "sb", "sa", 1, wn, wp)
    lines += inverter("sb", "sa", "sb", 1, wn, wp)
    lines += [mos("xsna", "ssa", "sa", "0", "0", "nfet_01v8", SENSE_N, LENGTH),
              mos("xspa", "ssa", "sa", "sb", "vdd", "pfet_01v8", SENSE_P, LENGTH),
              mos("xsnb", "ssb", "sb", "0", "0", "nfet_01v8", SENSE_N, LENGTH),
              mos("xspb", "ssb", "sb", "sa", "vdd", "pfet_01v8", SENSE_P, LENGTH)]
    lines += inverter("ra", "ssa", "rta", 1, *RAIL_DRIVER)
    lines += inverter("rb", "ssb", "rtb", 1, *RAIL_DRIVER)
    lines += [f"csa sa 0 {LATCH_LOAD:g}",
              f"csb sb 0 {LATCH_LOAD:g}",
              "iksense sa sb pulse(0 1u 20p 1p 1p 1p 10n)",
              f".nodeset v(sa)={vdd / 2:g} v(sb)={vdd / 2:g}"]

    nodes = ["v(in)"] + [f"v(c{size}_{stage})" for size in INVERTERS
                         for stage in (1, 2)] + ["v(la)", "v(lb)", "v(sa)",
                                                 "v(sb)", "v(ssa)", "v(ssb)"]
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


def split_sense(time_axis, data, vdd):
    sense = np.array(data["v(ssa)"])
    other = np.array(data["v(ssb)"])
    split = np.abs(np.array(data["v(sa)"]) - np.array(data["v(sb)"]))

    # both senses low at balance, and the losing side never rises
    if max(sense[0], other[0]) > 0.1 * vdd:
        raise RuntimeError("split sense is not low at the balance point "
                           f"({sense[0]:.3g} V, {other[0]:.3g} V)")
    committed = crossing(time_axis, split, vdd / 2, True)
    rise = crossing(time_axis, sense, vdd / 2, True)
    return rise - committed, max(sense[0], other[0]), float(np.max(other))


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

    delay, balance, losing = split_sense(time_axis, data, vdd)
    for metric, value in (("delay_after_split_s", f"{delay:.4e}"),
                          ("balance_v", f"{balance:.4f}"),
                          ("losing_side_peak_v", f"{losing:.4f}")):
        rows.append(("split_sense", f"{SENSE_N:g}", f"{SENSE_P:g}",
                     f"{LENGTH:g}", "rail_driver", metric, value))

    path = write_csv(f"delay_{corner}.csv", "delay.py", HEADER, rows)
    fo4 = float(rows[2][6])
    print(f"delay: wrote {os.path.relpath(path)} (FO4 {fo4 * 1e12:.1f} ps, "
          f"tau {tau * 1e12:.1f} ps, split sense {delay * 1e12:.1f} ps after "
          f"the split reaches VDD/2)", flush=True)


def main():
    start = time.time()
    with tempfile.TemporaryDirectory(prefix="delay_") as folder:
        print(f"delay: decks in {folder}", flush=True)
        run_corners(lambda corner: characterize(corner, folder), "delay")
    print(f"delay: finished in {time.time() - start:.1f} s", flush=True)


if __name__ == "__main__":
    main()

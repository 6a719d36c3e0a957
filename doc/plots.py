#!/usr/bin/env python3
"""Datasheet plots from the sign-off and transistor-check runs."""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sutel.conversions import conversion_edges, strobed_codes  # noqa: E402
from sutel.measure import transition_levels  # noqa: E402
from sutel.model import FIRST_EDGE, PERIOD, SINE_CYCLES, nand_code, nand_lines, sutel_code, sutel_lines  # noqa: E402
from sutel.patterns import encoder_cases  # noqa: E402
from sutel.rawfile import read_raw  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot")
START_LSB = -0.8
STEP_LSB = 0.125
SIZE = (6.4, 3.6)
DPI = 100


def need(path):
    if not os.path.exists(path):
        raise SystemExit(f"missing {path}: run make signoff and make sine-check first")
    return path


def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def ramp_plot(runs, folder):
    raw = read_raw(need(os.path.join(runs, "spec", "ramp", "tt", "ramp.raw")))
    edges = conversion_edges(raw["time"], FIRST_EDGE, PERIOD)
    _, codes, _ = strobed_codes(raw, edges, 1.8)
    inputs = START_LSB + STEP_LSB * np.arange(len(codes))
    levels = transition_levels(inputs, codes)
    if not np.all(np.isfinite(levels)):
        raise SystemExit("the tt ramp misses a transition")
    dnl = np.diff(levels) - 1
    inl = levels - np.arange(1, 16)

    # transfer curve beside DNL and INL
    figure, (transfer, error) = plt.subplots(1, 2, figsize=SIZE)
    transfer.step(inputs, codes, where="post")
    transfer.plot([0.5, 15.5], [0, 15], ":", color="grey", label="ideal")
    transfer.set_xlabel("input (LSB of 6.25 mV)")
    transfer.set_ylabel("code")
    transfer.set_title("ramp, tt")
    error.plot(np.arange(1, 15) + 0.5, dnl, "o-", label="DNL")
    error.plot(np.arange(1, 16), inl, "s-", label="INL")
    error.axhline(0, color="grey", lw=0.5)
    error.set_xlabel("code")
    error.set_ylabel("LSB, read on 1/8 LSB steps")
    error.set_ylim(-0.5, 0.5)
    error.legend()
    save(figure, folder, "ramp.png")
    return levels


def loop_plot(runs, folder):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner in CORNERS:
        for clock, style in (("high", "-"), ("low", "--")):
            raw = read_raw(need(os.path.join(runs, "spec", "stb", corner, f"stb_{clock}.raw")))
            frequency = np.real(raw.scale)
            gain.semilogx(frequency, np.real(raw["loop_db"]), style, lw=1,
                          label=f"{corner}, CLK {clock}")
            phase.semilogx(frequency, np.real(raw["loop_deg"]), style, lw=1)
    gain.axhline(0, color="grey", lw=0.5)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=6, ncol=2)
    save(figure, folder, "loop.png")


def startup_plot(runs, folder):
    figure, (supply, bias) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner in CORNERS:
        raw = read_raw(need(os.path.join(runs, "spec", "startup", corner, "startup.raw")))
        time = raw["time"] * 1e6
        supply.plot(time, raw["v(vdd)"], lw=1, label=corner)
        bias.plot(time, raw["i(vprobe)"] * 1e6, lw=1)
    supply.set_ylabel("VDD (V)")
    bias.set_ylabel("bias copy (uA)")
    bias.set_xlabel("time (us)")
    supply.legend(fontsize=7)
    save(figure, folder, "startup.png")


def offset_plot(runs, folder):
    figure, axis = plt.subplots(figsize=SIZE)
    pattern = re.compile(r"^offset_mv = (\S+)", re.MULTILINE)
    for corner in CORNERS:
        values = []
        for sample in range(1, 31):
            log = need(os.path.join(runs, "spec", "offset", f"{corner}_sample_{sample}", "run.log"))
            with open(log) as handle:
                found = pattern.findall(handle.read())
            if len(found) != 1:
                raise SystemExit(f"{log} holds {len(found)} offset figures")
            values.append(float(found[0]))
        axis.hist(values, bins=np.arange(-8, 8.5, 1), histtype="step", lw=1.2,
                  label=f"{corner}, sigma {np.std(values, ddof=1):.2f} mV")
    axis.set_xlabel("offset at the ladder node (mV)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=7)
    save(figure, folder, "offset.png")


def output_timing(runs):
    """Earliest and latest change of D after the CLK rise, over every ramp conversion."""
    print("| Corner | D holds the old code until | D settles by |")
    print("|---|---|---|")
    for corner in CORNERS:
        raw = read_raw(need(os.path.join(runs, "spec", "ramp", corner, "ramp.raw")))
        time = raw["time"]
        edges = conversion_edges(time, FIRST_EDGE, PERIOD)
        vdd = float(np.max(raw["v(clk)"]))
        changes = []
        for bit in range(4):
            level = raw[f"v(d{bit})"] > vdd / 2
            changes.extend(time[1:][level[1:] != level[:-1]])
        changes = np.array(changes)
        after = []
        for edge in edges[:-1]:
            inside = changes[(changes > edge) & (changes < edge + PERIOD)]
            after.extend(inside - edge)
        if not after:
            raise SystemExit(f"D never changes in the {corner} ramp")
        print(f"| {corner} | {min(after) * 1e9:.1f} ns | {max(after) * 1e9:.1f} ns |")


def spectrum(codes):
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power /= power.max()
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power + 1e-30)


def sndr_plot(runs, checks, corner, folder):
    model = np.loadtxt(need(os.path.join(runs, "spec", "sndr", f"{corner}_sample_1", "codes.txt")),
                       dtype=int)
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    bins = np.arange(len(model) // 2 + 1) / len(model)
    left.plot(bins, spectrum(model[:, 1]), lw=0.6)
    left.set_title(f"model, {corner} sample 1, {SINE_CYCLES} cycles", fontsize=8)
    left.set_xlabel("frequency (fs)")
    left.set_ylabel("dBc")
    left.set_ylim(-90, 5)
    for name, style in (("tt", "o-"), ("ss_hot", "s--")):
        check = np.loadtxt(need(os.path.join(checks, name, "spec", "sine_check", name, "codes.txt")),
                           dtype=int)
        bins = np.arange(len(check) // 2 + 1) / len(check)
        right.plot(bins, spectrum(check[:, 0]), style, ms=2, lw=0.6, label=f"transistors, {name}")
        right.plot(bins, spectrum(check[:, 1]), ":", lw=0.8, label=f"model, {name}")
    right.set_title("64 conversions at 453 kHz", fontsize=8)
    right.set_xlabel("frequency (fs)")
    right.set_ylim(-60, 5)
    right.legend(fontsize=6)
    save(figure, folder, "sndr.png")


def encoder_plot(runs, corner, folder):
    cases = encoder_cases()
    ones = np.array([sum(case) for case in cases])
    sutel = np.array([sutel_code(sutel_lines(case)) for case in cases])
    nand = np.array([nand_code(nand_lines(case)) for case in cases])
    model = np.loadtxt(need(os.path.join(runs, "spec", "sndr", f"{corner}_sample_1", "codes.txt")),
                       dtype=int)

    figure, (patterns, sine) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [3, 1]})
    index = np.arange(len(cases))
    patterns.plot(index, nand - ones, "x", label="NAND detector, binary ROM")
    patterns.plot(index, sutel - ones, "o", mfc="none", label="SUTEL")
    patterns.axvline(15.5, color="grey", lw=0.5)
    patterns.set_xlabel("case (16 thermometer codes, then 40 bubbles)")
    patterns.set_ylabel("code error (LSB)")
    patterns.legend(fontsize=7)
    errors = [model[:, 2] - model[:, 0], model[:, 1] - model[:, 0]]
    sine.boxplot(errors, labels=["NAND", "SUTEL"])
    sine.set_title(f"sine, model, {corner}", fontsize=8)
    save(figure, folder, "encoders.png")


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plots.py SIGNOFF_RUN SINE_CHECK_RUNS OUTPUT_FOLDER")
    runs, checks, folder = sys.argv[1:]
    os.makedirs(folder, exist_ok=True)
    ramp_plot(runs, folder)
    output_timing(runs)
    loop_plot(runs, folder)
    startup_plot(runs, folder)
    offset_plot(runs, folder)
    sndr_plot(runs, checks, "ss_hot", folder)
    encoder_plot(runs, "ss_hot", folder)


if __name__ == "__main__":
    main()

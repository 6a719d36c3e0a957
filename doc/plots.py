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
    raw = read_raw(need(os.path.join(runs, "spec", "ramp", "tt", "ramp", "ramp.raw")))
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
    # VPROBE holds the copy's drain at 0.9 V, so its body diode conducts while VDD is low
    bias.set_ylim(-0.5, 1.5)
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
        raw = read_raw(need(os.path.join(runs, "spec", "ramp", corner, "ramp", "ramp.raw")))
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


FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def figures_of(log):
    with open(need(log)) as handle:
        return {name: float(value) for name, value in FIGURE.findall(handle.read())}


def block_table(runs):
    """Block figures of the ramp runs, which have no mismatch, over the corners."""
    rows = (("gain", "gain", ""), ("output_at_zero_mv", "OUT at zero input", "mV"),
            ("bandwidth_mhz", "closed-loop bandwidth", "MHz"),
            ("slew_rise_v_per_us", "slew, rising", "V/us"),
            ("slew_fall_v_per_us", "slew, falling", "V/us"), ("zout_ohm", "|Zout| at 1 MHz", "Ohm"),
            ("noise_rms_mv", "comparator noise (.noise estimate)", "mV rms"),
            ("decide_1mv_ns", "decision at 1 mV", "ns"), ("tau_ps", "small-signal tau", "ps"),
            ("skew_ps", "sampling skew, tap 15 against tap 1", "ps"),
            ("isolation_ns", "isolation time constant", "ns"),
            ("eval_start_ns", "EVAL start after CLK", "ns"),
            ("transition_error_lsb", "model against transistors, ramp", "LSB"))
    values = {corner: figures_of(os.path.join(runs, "spec", "ramp", corner, "command.log"))
              for corner in CORNERS}
    print("| Figure | Min | tt | Max | Unit |")
    print("|---|---|---|---|---|")
    for key, label, unit in rows:
        found = {corner: values[corner][key] for corner in CORNERS if key in values[corner]}
        if len(found) != len(CORNERS):
            raise SystemExit(f"{key} is missing from a ramp run")
        low = min(found, key=found.get)
        high = max(found, key=found.get)
        print(f"| {label} | {found[low]:.4g} ({low}) | {found['tt']:.4g} | "
              f"{found[high]:.4g} ({high}) | {unit} |")


def sndr_table(runs):
    """SNDR and both encoders on the model's sine, every corner and sample."""
    print("| Corner | Sample | SNDR, SUTEL | SNDR, NAND | other than one line, SUTEL / NAND | "
          "largest code error, SUTEL / NAND | late decisions | OUT at zero input |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        for sample in (1, 2, 3):
            found = figures_of(os.path.join(runs, "spec", "sndr", f"{corner}_sample_{sample}",
                                            "command.log"))
            print(f"| {corner} | {sample} | {found['sndr_db']:.2f} dB | {found['nand_sndr_db']:.2f} dB | "
                  f"{found['sutel_not_one_line']:.0f} / {found['nand_not_one_line']:.0f} | "
                  f"{found['sutel_error_lsb']:.0f} / {found['nand_error_lsb']:.0f} | "
                  f"{found['late_decisions']:.0f} | {found['output_at_zero_mv']:.1f} mV |")


def spectrum(codes):
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power /= power.max()
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power + 1e-30)


def worst_sndr_run(runs):
    """Corner and sample of the lowest SNDR."""
    found = {}
    for corner in CORNERS:
        for sample in (1, 2, 3):
            log = os.path.join(runs, "spec", "sndr", f"{corner}_sample_{sample}", "command.log")
            found[(corner, sample)] = figures_of(log)["sndr_db"]
    return min(found, key=lambda key: (found[key], key))


def sndr_plot(runs, checks, corner, sample, folder):
    model = np.loadtxt(need(os.path.join(runs, "spec", "sndr", f"{corner}_sample_{sample}",
                                         "codes.txt")), dtype=int)
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    bins = np.arange(len(model) // 2 + 1) / len(model)
    left.plot(bins, spectrum(model[:, 1]), lw=0.6)
    left.set_title(f"model, {corner} sample {sample}, {SINE_CYCLES} cycles", fontsize=8)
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


def encoder_plot(runs, corner, sample, folder):
    cases = encoder_cases()
    ones = np.array([sum(case) for case in cases])
    sutel = np.array([sutel_code(sutel_lines(case)) for case in cases])
    nand = np.array([nand_code(nand_lines(case)) for case in cases])
    model = np.loadtxt(need(os.path.join(runs, "spec", "sndr", f"{corner}_sample_{sample}",
                                         "codes.txt")), dtype=int)

    figure, (patterns, sine) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [3, 1]})
    index = np.arange(len(cases))
    patterns.plot(index, nand - ones, "x", label="NAND detector, binary ROM")
    patterns.plot(index, sutel - ones, "o", mfc="none", label="SUTEL")
    patterns.axvline(15.5, color="grey", lw=0.5)
    patterns.set_xlabel("case (16 thermometer codes, then 40 bubbles)")
    patterns.set_ylabel("code error (LSB)")
    patterns.legend(fontsize=7)
    # count each size of error on the sine, for both encoders
    sizes = np.arange(0, 4)
    for offset, (column, name) in zip((-0.2, 0.2), ((2, "NAND"), (1, "SUTEL"))):
        errors = np.abs(model[:, column] - model[:, 0])
        counts = [np.count_nonzero(errors == size) for size in sizes]
        sine.bar(sizes + offset, counts, width=0.4, label=name, log=True)
    sine.set_xticks(sizes)
    sine.set_xlabel("code error (LSB)")
    sine.set_ylabel("conversions")
    sine.set_title(f"sine, model, {corner} sample {sample}", fontsize=8)
    sine.legend(fontsize=7)
    save(figure, folder, "encoders.png")


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plots.py SIGNOFF_RUN SINE_CHECK_RUNS OUTPUT_FOLDER")
    runs, checks, folder = sys.argv[1:]
    os.makedirs(folder, exist_ok=True)
    ramp_plot(runs, folder)
    output_timing(runs)
    block_table(runs)
    sndr_table(runs)
    loop_plot(runs, folder)
    startup_plot(runs, folder)
    offset_plot(runs, folder)
    corner, sample = worst_sndr_run(runs)
    print(f"lowest SNDR at {corner} sample {sample}")
    sndr_plot(runs, checks, corner, sample, folder)
    encoder_plot(runs, corner, sample, folder)


if __name__ == "__main__":
    main()

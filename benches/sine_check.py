#!/usr/bin/env python3
"""Short 450 kHz channel run against the model at the same sample instants."""
import argparse
import glob
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sutel.blocks import measure_channel, print_parameters, progress  # noqa: E402
from sutel.conversions import conversion_edges, strobed_codes  # noqa: E402
from sutel.measure import sndr_db  # noqa: E402
from sutel.model import FIRST_EDGE, FULL_SCALE, PERIOD, SHUNT_OHM, sine  # noqa: E402
from sutel.rawfile import read_raw  # noqa: E402
from sutel.spice import BENCHES, Corner, simulate  # noqa: E402

CYCLES = 29             # prime, 453 kHz in 64 conversions
SAMPLES = 64
SETTLE = 2              # conversions dropped after the operating point
PHASE = 0.3
CODES_FILE = "codes.txt"


def sine_deck(frequency):
    """Channel bench with the shunt current a sine in the model's phase."""
    phase_deg = math.degrees(PHASE - 2 * math.pi * frequency * FIRST_EDGE)
    offset = FULL_SCALE / 2 / SHUNT_OHM
    stop = FIRST_EDGE + (SETTLE + SAMPLES) * PERIOD + 50e-9
    return f"""
.include {os.path.join(BENCHES, "channel_sources.inc")}
ISHUNT inn inp sin({offset:.9g} {offset:.9g} {frequency:.9g} 0 0 {phase_deg:.9g})
.option reltol=1e-3 trtol=1 klu
.save v(clk) v(d0) v(d1) v(d2) v(d3)
.tran 1n {stop:.9g} 0 20n
.control
set filetype=binary
run
rusage totcputime
write sine.raw
.endc
"""


def one_code_steps(codes):
    """SNDR change of every record that differs from this one by one code in one conversion."""
    codes = np.asarray(codes, dtype=int)
    base = sndr_db(codes, CYCLES)
    steps = []
    for index in range(codes.size):
        for change in (-1, 1):
            if 0 <= codes[index] + change <= 15:
                moved = codes.copy()
                moved[index] += change
                steps.append(sndr_db(moved, CYCLES) - base)
    return np.array(steps)


def differences(transistor, model):
    """Conversions whose codes differ, as (index, transistor code, model code)."""
    return [(int(index), int(transistor[index]), int(model[index]))
            for index in np.flatnonzero(np.asarray(transistor) != np.asarray(model))]


def run():
    corner = Corner()
    channel, results = measure_channel(corner)
    print_parameters(channel, results)
    signal, frequency = sine(CYCLES, SAMPLES, phase=PHASE)

    # transistor run of the whole channel
    progress(f"{corner.name} sample {corner.seed}: {SETTLE + SAMPLES} conversions "
             f"at {frequency / 1e3:.2f} kHz")
    simulate(corner, "sine", "SUTEL channel at 450 kHz", sine_deck(frequency),
             levels=("sutel_channel.spice",))
    raw = read_raw(os.path.join(corner.directory, "sine", "sine.raw"))
    edges = conversion_edges(raw["time"], FIRST_EDGE, PERIOD)
    _, codes, _ = strobed_codes(raw, edges, corner.vdd)
    if len(codes) != SETTLE + SAMPLES:
        raise RuntimeError(f"the record holds {len(codes)} conversions, not {SETTLE + SAMPLES}")
    transistor = codes[SETTLE:]

    # model at the same instants, without noise as the transistors are silent in transient
    def shifted(time):
        return signal(time + SETTLE * PERIOD)

    model = channel.convert(shifted, SAMPLES).sutel
    noisy = channel.convert(shifted, SAMPLES, np.random.default_rng(1000 + corner.seed)).sutel

    path = os.path.join(corner.directory, CODES_FILE)
    np.savetxt(path, np.column_stack([transistor, model, noisy]), fmt="%d",
               header="transistor model model_with_noise, written by benches/sine_check.py")
    progress("transistor " + " ".join(str(code) for code in transistor))
    progress("model      " + " ".join(str(code) for code in model))
    for index, mine, theirs in differences(transistor, model):
        progress(f"conversion {index}: transistors {mine}, model {theirs}")

    # agreement, and what one code moves on a record this short
    transistor_sndr = sndr_db(transistor, CYCLES)
    model_sndr = sndr_db(model, CYCLES)
    steps = np.abs(one_code_steps(transistor))
    print(f"transistor_sndr_db = {transistor_sndr:.3f}")
    print(f"model_sndr_db = {model_sndr:.3f}")
    print(f"model_noise_sndr_db = {sndr_db(noisy, CYCLES):.3f}")
    print(f"sndr_difference_db = {model_sndr - transistor_sndr:.3f}")
    print(f"largest_code_difference = {int(np.max(np.abs(model - transistor)))}")
    print(f"codes_different = {len(differences(transistor, model))}")
    print(f"one_code_median_db = {np.median(steps):.3f}")
    print(f"one_code_largest_db = {np.max(steps):.3f}")


def run_folders(folder, corners, samples):
    """Run folders of make sine-check, nominal then each sample, for every corner."""
    runs = []
    for corner in corners:
        names = [corner] + [f"{corner}_sample_{sample}" for sample in range(1, samples + 1)]
        for name in names:
            runs.append((name, os.path.join(folder, corner, "spec", "sine_check", name)))
    return runs


def summary(folder, corners, samples):
    """Table of every run's transistor and model SNDR and the codes that differ."""
    runs = run_folders(folder, corners, samples)
    pattern = os.path.join(folder, "*", "spec", "sine_check", "*", CODES_FILE)
    found = {os.path.dirname(path) for path in glob.glob(pattern)}
    missing = [name for name, path in runs if path not in found]
    print(f"{'run':<16} {'transistors':>11} {'model':>7} {'model-tr':>8} {'differ':>6}  "
          "codes that differ (conversion: transistors/model)")
    for name, path in runs:
        if path not in found:
            print(f"{name:<16} no {CODES_FILE}, the run failed")
            continue
        columns = np.loadtxt(os.path.join(path, CODES_FILE), dtype=int)
        if columns.shape != (SAMPLES, 3):
            print(f"{name:<16} {CODES_FILE} holds {columns.shape}, not {SAMPLES} rows of 3")
            missing.append(name)
            continue
        transistor, model = columns[:, 0], columns[:, 1]
        changed = differences(transistor, model)
        transistor_sndr, model_sndr = sndr_db(transistor, CYCLES), sndr_db(model, CYCLES)
        listed = ", ".join(f"{index}: {mine}/{theirs}" for index, mine, theirs in changed) or "none"
        print(f"{name:<16} {transistor_sndr:>8.2f} dB {model_sndr:>7.2f} "
              f"{model_sndr - transistor_sndr:>+8.2f} {len(changed):>6}  {listed}")
    if missing:
        print(f"missing runs: {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--summary", metavar="FOLDER", help="print the table of make sine-check's runs")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot"])
    parser.add_argument("--samples", type=int, default=2, help="mismatch samples at each corner")
    arguments = parser.parse_args()
    if arguments.summary:
        return summary(arguments.summary, arguments.corners, arguments.samples)
    try:
        run()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"sine check failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

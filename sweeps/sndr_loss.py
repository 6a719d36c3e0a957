#!/usr/bin/env python3
"""SNDR loss breakdown of one sndr run."""
import copy
import dataclasses
import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sutel.measure import ideal_sndr_db, sndr_db  # noqa: E402
from sutel.model import (CLOCK_MIDPOINT, FIRST_EDGE, INPUT_LSB, LADDER_LSB,  # noqa: E402
                         PERIOD, SINE_CYCLES, SINE_SAMPLES, Channel, ModelError, sine, sndr)
from sutel.patterns import COMPARATORS  # noqa: E402

BLOCKS_FILE = "blocks.json"
BLOCKS = ("front_end", "thresholds", "timing", "noise")
IDEAL_GAIN = 4.0
IDEAL_DB = ideal_sndr_db(4)

# The rebuilt model must give the bench's own figure, or the breakdown is of another channel.
AGREEMENT_DB = 1e-6

# With every error removed the model must match an ideal quantizer on the same sine. The
# comparators' common sampling delay moves that figure by well under 0.01 dB.
COMPLETE_DB = 0.02

# A flat response with 1 ps of delay at 450 kHz stands for an ideal front end. The model
# fits its loop to that response and refuses a delay of zero, and 1 ps puts OUT within 1 uV
# of the settled level.
IDEAL_DELAY_S = 1e-12

# The model's isolation step divides by the time constant, so 1 fs stands for none.
IDEAL_ISOLATION_S = 1e-15


class LossError(Exception):
    pass


# record
def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_record(path):
    """Corner, seed, the bench's figure and the block results of one sndr run."""
    if os.path.isdir(path):
        path = os.path.join(path, BLOCKS_FILE)
    if not os.path.isfile(path):
        raise LossError(f"{path} is missing")
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LossError(f"{path} is not a readable JSON record: {error}") from None
    if not isinstance(record, dict):
        raise LossError(f"{path} holds no JSON object")

    missing = [key for key in ("corner", "seed", "noise_seed", "sndr_db", "blocks")
               if key not in record]
    if missing:
        raise LossError(f"{path} has no {', '.join(missing)}")
    for key in ("seed", "noise_seed"):
        if not isinstance(record[key], int) or isinstance(record[key], bool) or record[key] < 0:
            raise LossError(f"{path}: {key} = {record[key]!r} is not a whole number")
    if not finite(record["sndr_db"]):
        raise LossError(f"{path}: sndr_db = {record['sndr_db']!r} is not a finite number")
    blocks = record["blocks"]
    if not isinstance(blocks, dict):
        raise LossError(f"{path}: blocks is not an object")
    for name in BLOCKS:
        if not isinstance(blocks.get(name), dict):
            raise LossError(f"{path}: blocks has no {name} results")
    reference_v(blocks)
    record["path"] = path
    return record


def build(blocks):
    try:
        return Channel.from_results(*(blocks[name] for name in BLOCKS))
    except ModelError as error:
        raise LossError(f"the model refuses the block results: {error}") from None


def reference_v(blocks):
    """VREF as the channel sees it, the ideal output at zero input and the ladder's bottom."""
    value = blocks["front_end"].get("vref_v")
    if not finite(value):
        raise LossError(f"front-end result vref_v = {value!r} is not a finite number")
    return float(value)


# block edits
def front_end_offset(blocks):
    blocks["front_end"]["output_at_zero_v"] = reference_v(blocks)


def gain_error(blocks):
    blocks["front_end"]["gain"] = IDEAL_GAIN


def ladder_taps(blocks):
    blocks["front_end"]["taps_v"] = [reference_v(blocks) + LADDER_LSB * k
                                     for k in range(1, COMPARATORS + 1)]


def comparator_offsets(*comparators):
    def edit(blocks):
        offsets = list(blocks["thresholds"]["offsets_v"])
        for comparator in comparators:
            offsets[comparator - 1] = 0.0
        blocks["thresholds"]["offsets_v"] = offsets
    return edit


def comparator_noise(blocks):
    blocks["noise"]["noise_rms_v"] = 0.0


def bandwidth(blocks):
    blocks["front_end"]["amplitude_db"] = 0.0
    blocks["front_end"]["delay_s"] = IDEAL_DELAY_S


# model edits
def late_decisions(channel):
    """Every decision done before EVAL start, so none is late or left undecided."""
    comparators = channel.comparators
    count = len(comparators.overdrives)
    return dataclasses.replace(channel, comparators=dataclasses.replace(
        comparators, decide_times=(comparators.eval_start / 2,) * count,
        falling_times=(comparators.eval_start / 4,) * count))


def sampling_skew(channel):
    comparators = channel.comparators
    delay = float(np.mean(comparators.sample_delays))
    return dataclasses.replace(channel, comparators=dataclasses.replace(
        comparators, sample_delays=(delay,) * len(comparators.sample_delays)))


def isolation(channel):
    return dataclasses.replace(channel, comparators=dataclasses.replace(
        channel.comparators, isolation=IDEAL_ISOLATION_S))


def slew(channel):
    return dataclasses.replace(channel, front_end=dataclasses.replace(
        channel.front_end, slew_rise=math.inf, slew_fall=math.inf))


# errors, each a block edit, a model edit or both
@dataclasses.dataclass(frozen=True)
class Error:
    label: str
    blocks: tuple = ()
    model: tuple = ()


def errors(blocks):
    """Each error with its size in this run, then the groups."""
    front_end = blocks["front_end"]
    offsets = blocks["thresholds"]["offsets_v"]
    timing = blocks["timing"]
    vref = reference_v(blocks)
    shift = (float(front_end["output_at_zero_v"]) - vref) * 1e3
    taps = np.asarray(front_end["taps_v"], dtype=float)
    taps_error = np.max(np.abs(taps - (vref + LADDER_LSB * np.arange(1, COMPARATORS + 1)))) * 1e3
    skew = (float(timing["sample_high_s"]) - float(timing["sample_low_s"])) * 1e12
    response = (f"{float(front_end['amplitude_db']):+.3f} dB and "
                f"{float(front_end['delay_s']) * 1e9:.1f} ns")

    single = [Error(f"front end's offset (output at zero {shift:+.3f} mV from VREF)",
                    blocks=(front_end_offset,))]
    single += [Error(f"comparator {k} offset ({float(offsets[k - 1]) * 1e3:+.3f} mV)",
                     blocks=(comparator_offsets(k),)) for k in range(1, COMPARATORS + 1)]
    single += [
        Error("every comparator offset", blocks=(comparator_offsets(*range(1, COMPARATORS + 1)),)),
        Error(f"comparator noise ({float(blocks['noise']['noise_rms_v']) * 1e3:.3f} mV rms)",
              blocks=(comparator_noise,)),
        Error("late and undecided decisions (every decision before EVAL start)",
              model=(late_decisions,)),
        Error(f"sampling skew ({skew:+.1f} ps from tap 1 to tap 15)", model=(sampling_skew,)),
        Error("late decisions and sampling skew", model=(late_decisions, sampling_skew)),
        Error(f"isolation RC on IN ({float(timing['isolation_delay_s']) * 1e9:.1f} ns to 50 %)",
              model=(isolation,)),
        Error(f"front end's bandwidth ({response} at 450 kHz)", blocks=(bandwidth,)),
        Error(f"front end's slew ({float(front_end['slew_rise_v_per_s']) / 1e6:.3f} and "
              f"{float(front_end['slew_fall_v_per_s']) / 1e6:.3f} V/us)", model=(slew,)),
        Error("front end's bandwidth and slew", blocks=(bandwidth,), model=(slew,)),
        Error(f"front end's gain error (gain {float(front_end['gain']):.5f})",
              blocks=(gain_error,)),
        Error(f"ladder taps (at most {taps_error:.3f} mV from VREF + k 25 mV)",
              blocks=(ladder_taps,)),
    ]
    everything = Error("all removed",
                       blocks=(front_end_offset, comparator_offsets(*range(1, COMPARATORS + 1)),
                               comparator_noise, bandwidth, gain_error, ladder_taps),
                       model=(late_decisions, sampling_skew, isolation, slew))
    return single + [everything]


# breakdown
def quantized_sine_db(cycles=SINE_CYCLES, samples=SINE_SAMPLES):
    """SNDR of the sine at the clock edges, rounded down to whole LSB and held in codes 0 to 15."""
    signal, _ = sine(cycles, samples)
    levels = signal(FIRST_EDGE + CLOCK_MIDPOINT + PERIOD * np.arange(samples)) / INPUT_LSB
    return sndr_db(np.clip(np.floor(levels), 0, 15), cycles)


def convert(blocks, noise_seed, error=None, cycles=SINE_CYCLES, samples=SINE_SAMPLES):
    """SNDR of the model's sine with one error removed, on the bench's noise draw."""
    edited = copy.deepcopy(blocks)
    for edit in error.blocks if error else ():
        edit(edited)
    channel = build(edited)
    for edit in error.model if error else ():
        channel = edit(channel)
    value, record = sndr(channel, np.random.default_rng(noise_seed), cycles, samples)
    return value, record


def breakdown(record, cycles=SINE_CYCLES, samples=SINE_SAMPLES):
    """Bench figure, rebuilt figure and each error's worth in dB."""
    blocks = record["blocks"]
    baseline, first = convert(blocks, record["noise_seed"], cycles=cycles, samples=samples)
    if abs(baseline - record["sndr_db"]) > AGREEMENT_DB:
        raise LossError(f"the rebuilt model gives {baseline:.6f} dB where the bench gave "
                        f"{record['sndr_db']:.6f} dB, so the model has changed since the run; "
                        "run the sndr bench again on this tree")
    results = []
    for error in errors(blocks):
        value, _ = convert(blocks, record["noise_seed"], error, cycles, samples)
        results.append({"label": error.label, "sndr_db": value, "worth_db": value - baseline})
        print(f"{error.label}: {value:.3f} dB ({value - baseline:+.3f} dB)", flush=True)

    # check that the rows leave no error behind
    ideal = quantized_sine_db(cycles, samples)
    print(f"ideal quantizer on the same sine: {ideal:.3f} dB", flush=True)
    if abs(results[-1]["sndr_db"] - ideal) > COMPLETE_DB:
        raise LossError(f"with every error removed the model gives {results[-1]['sndr_db']:.3f} dB "
                        f"against {ideal:.3f} dB from an ideal quantizer on the same sine, so the "
                        "model holds an error that this breakdown does not remove")
    return {"baseline_db": baseline, "ideal_db": ideal, "late": first.late,
            "undecided": first.undecided, "rows": results}


def page(record, result):
    blocks = record["blocks"]
    lines = ["<!-- Generated by sweeps/sndr_loss.py from `make sndr-loss`; do not edit. -->",
             "# SNDR loss breakdown", "",
             f"The record is {record['path']}, {record['corner']} sample {record['seed']}. "
             "The model is rebuilt from the block results that the sndr bench wrote, and it "
             "converts the same 450.9 kHz sine with the same noise draw (seed "
             f"{record['noise_seed']}). Each row removes one error, or a group, by setting it "
             "to its ideal, and the worth is the SNDR gained against the rebuilt figure.", "",
             f"The bench gave {record['sndr_db']:.3f} dB and the rebuilt model "
             f"{result['baseline_db']:.3f} dB, with {result['late']} late and "
             f"{result['undecided']} undecided decisions.", "",
             f"An ideal 4-bit quantizer gives {IDEAL_DB:.2f} dB when its error is spread evenly "
             f"over each code, and {result['ideal_db']:.3f} dB on this sine. The sine spans "
             "exactly 16 LSB, so its peaks dwell in the far halves of codes 0 and 15 and raise "
             "the error power by about 13 %. The row with every error removed must come within "
             f"{COMPLETE_DB} dB of the lower figure. A front end that shrinks the sine a little "
             "can therefore gain SNDR, and the worth of one error depends on the others, so the "
             "rows do not add up.", "",
             f"The front end's output at zero input is "
             f"{float(blocks['front_end']['output_at_zero_v']) * 1e3:.3f} mV and VREF "
             f"{reference_v(blocks) * 1e3:.3f} mV.", "",
             "| Error removed | SNDR (dB) | Worth (dB) |",
             "|---|---|---|"]
    for row in result["rows"]:
        lines.append(f"| {row['label']} | {row['sndr_db']:.3f} | {row['worth_db']:+.3f} |")
    return "\n".join(lines) + "\n"


def main(path, output):
    record = read_record(path)
    print(f"breaking down {record['path']}: {record['corner']} sample {record['seed']}, "
          f"bench {record['sndr_db']:.3f} dB", flush=True)
    result = breakdown(record)
    with open(output, "w") as handle:
        handle.write(page(record, result))
    print(f"wrote {output}")
    return result


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: sndr_loss.py RUN_FOLDER|blocks.json OUTPUT.md")
    try:
        main(sys.argv[1], sys.argv[2])
    except LossError as error:
        raise SystemExit(f"error: {error}") from None

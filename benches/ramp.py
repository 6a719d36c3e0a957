#!/usr/bin/env python3
"""Channel ramp and model agreement."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sutel.blocks import measure_channel, print_parameters, progress  # noqa: E402
from sutel.model import COMPARATORS, model_transitions, ramp, ramp_inputs_lsb, transition_error  # noqa: E402
from sutel.ramp import ramp_figures  # noqa: E402
from sutel.rawfile import read_raw  # noqa: E402
from sutel.spice import BENCHES, Corner, simulate  # noqa: E402

STIMULUS = os.path.join(BENCHES, "ramp_stimulus.inc")
TIME_LIMIT_S = 3600

# save D and CLK for the codes and the datasheet, IN and REF for the kick
SAVED = ["v(clk)"] + [f"v(d{bit})" for bit in range(4)]
SAVED += [f"v(xch.xq.in{k})" for k in range(1, COMPARATORS + 1)]
SAVED += [f"v(xch.xq.ref{k})" for k in range(1, COMPARATORS + 1)]


def deck(steps):
    stop_us = 0.2 + steps + 0.05
    saved = "\n".join("+ " + " ".join(SAVED[start:start + 8]) for start in range(0, len(SAVED), 8))
    return f"""
.include {os.path.join(BENCHES, "channel_sources.inc")}
.include {STIMULUS}

.option reltol=1e-3 trtol=1 klu
.save
{saved}
.tran 1n {stop_us:.2f}u 0 50n

.control
set filetype=binary
run
rusage time traniter tranpoints
write ramp.raw
.endc
"""


def run():
    corner = Corner()
    signal, steps = ramp(STIMULUS)

    # transistor ramp of the whole channel
    progress(f"{corner.name} sample {corner.seed}: transistor ramp of {steps} conversions")
    simulate(corner, "ramp", "SUTEL channel ramp", deck(steps), levels=("sutel_channel.spice",),
             time_limit=TIME_LIMIT_S)
    raw = read_raw(os.path.join(corner.directory, "ramp", "ramp.raw"))
    figures = ramp_figures(raw, corner.vdd, ramp_inputs_lsb(signal, steps))

    print(f"conversions = {figures['conversions']}")
    print(f"codes_seen = {figures['codes_seen']}")
    print(f"reversals = {figures['reversals']}")
    print(f"hold_mismatches = {figures['hold_mismatches']}")
    for index, level in enumerate(figures["levels"], start=1):
        if np.isfinite(level):
            print(f"t{index} = {level:.4f}")
    print(f"transitions_missing = {figures['transitions_missing']}")
    if figures["kick_lsb"] is None:
        progress("no comparator came within 1 LSB of its threshold")
    else:
        print(f"kick_lsb = {figures['kick_lsb']:.4f}")
    progress("codes " + " ".join(str(code) for code in figures["codes"]))
    sys.stdout.flush()

    # model from block runs of the same corner and sample
    channel, results = measure_channel(corner)
    print_parameters(channel, results)
    model_levels, _ = model_transitions(channel, signal, steps)

    # compare level by level
    for index, (model, transistor) in enumerate(zip(model_levels, figures["levels"]), start=1):
        progress(f"t{index}: model {model:.4f} LSB, transistors {transistor:.4f} LSB")
        if np.isfinite(model):
            print(f"model_t{index} = {model:.4f}")
        if np.isfinite(transistor):
            print(f"transistor_t{index} = {transistor:.4f}")
    error, worst = transition_error(model_levels, figures["levels"])
    print(f"worst_transition = {worst}")
    print(f"transition_error_lsb = {error:.4f}")


def main():
    try:
        run()
    except (RuntimeError, ValueError) as error:
        print(f"ramp bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Model against transistors on the ramp's fifteen transition levels."""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from sutel.blocks import measure_channel, print_parameters, progress  # noqa: E402
from sutel.conversions import conversion_edges, strobed_codes  # noqa: E402
from sutel.measure import transition_levels  # noqa: E402
from sutel.model import FIRST_EDGE, PERIOD, model_transitions, ramp, ramp_inputs_lsb, transition_error  # noqa: E402
from sutel.rawfile import read_raw  # noqa: E402
from sutel.spice import BENCHES, Corner, simulate  # noqa: E402

STIMULUS = os.path.join(BENCHES, "ramp_stimulus.inc")

# same sources, stimulus, options and record as the ramp bench
RAMP = f"""
.include {os.path.join(BENCHES, "channel_sources.inc")}
.include {STIMULUS}
.option reltol=1e-3 trtol=1
.save v(clk) v(d0) v(d1) v(d2) v(d3)
.tran 1n 141.25u 0 20n
.control
set filetype=binary
run
rusage totcputime
write ramp.raw
.endc
"""


def main():
    corner = Corner()
    channel, results = measure_channel(corner)
    print_parameters(channel, results)

    # transistor ramp of the whole channel
    signal, steps = ramp(STIMULUS)
    progress(f"{corner.name}: transistor ramp of {steps} steps")
    simulate(corner, "ramp", "SUTEL channel ramp for the model agreement", RAMP,
             levels=("sutel_channel.spice",))
    raw = read_raw(os.path.join(corner.directory, "ramp", "ramp.raw"))
    edges = conversion_edges(raw["time"], FIRST_EDGE, PERIOD)
    _, codes, _ = strobed_codes(raw, edges, corner.vdd)
    conversions = len(codes)
    if conversions != steps:
        raise SystemExit(f"the transistor ramp holds {conversions} whole conversions, not {steps}")
    transistor_levels = transition_levels(ramp_inputs_lsb(signal, conversions), codes)

    # model ramp over the same conversions, then compare level by level
    model_levels, _ = model_transitions(channel, signal, conversions)
    for index, (model, transistor) in enumerate(zip(model_levels, transistor_levels), start=1):
        progress(f"t{index}: model {model:.4f} LSB, transistors {transistor:.4f} LSB")
        if np.isfinite(model):
            print(f"model_t{index} = {model:.4f}")
        if np.isfinite(transistor):
            print(f"transistor_t{index} = {transistor:.4f}")
    error, worst = transition_error(model_levels, transistor_levels)
    print(f"worst_transition = {worst}")
    print(f"transition_error_lsb = {error:.4f}")


if __name__ == "__main__":
    main()

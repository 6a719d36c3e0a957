#!/usr/bin/env python3
"""Short 450 kHz channel run against the model at the same sample instants."""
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


def main():
    corner = Corner()
    channel, results = measure_channel(corner)
    print_parameters(channel, results)
    signal, frequency = sine(CYCLES, SAMPLES, phase=PHASE)

    # transistor run of the whole channel
    progress(f"{corner.name}: {SETTLE + SAMPLES} conversions at {frequency / 1e3:.2f} kHz")
    simulate(corner, "sine", "SUTEL channel at 450 kHz", sine_deck(frequency),
             levels=("sutel_channel.spice",))
    raw = read_raw(os.path.join(corner.directory, "sine", "sine.raw"))
    edges = conversion_edges(raw["time"], FIRST_EDGE, PERIOD)
    _, codes, _ = strobed_codes(raw, edges, corner.vdd)
    if len(codes) != SETTLE + SAMPLES:
        raise SystemExit(f"the record holds {len(codes)} conversions, not {SETTLE + SAMPLES}")
    transistor = codes[SETTLE:]

    # model at the same instants, without noise as the transistors are silent in transient
    def shifted(time):
        return signal(time + SETTLE * PERIOD)

    model = channel.convert(shifted, SAMPLES).sutel
    noisy = channel.convert(shifted, SAMPLES, np.random.default_rng(1000 + corner.seed)).sutel

    difference = np.abs(model - transistor)
    path = os.path.join(corner.directory, "codes.txt")
    np.savetxt(path, np.column_stack([transistor, model, noisy]), fmt="%d",
               header="transistor model model_with_noise, written by benches/sine_check.py")
    progress("transistor " + " ".join(str(code) for code in transistor))
    progress("model      " + " ".join(str(code) for code in model))
    print(f"transistor_sndr_db = {sndr_db(transistor, CYCLES):.3f}")
    print(f"model_sndr_db = {sndr_db(model, CYCLES):.3f}")
    print(f"model_noise_sndr_db = {sndr_db(noisy, CYCLES):.3f}")
    print(f"largest_code_difference = {int(difference.max())}")
    print(f"codes_different = {int(np.count_nonzero(difference))}")


if __name__ == "__main__":
    main()

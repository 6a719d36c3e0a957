#!/usr/bin/env python3
"""SNDR at 450 kHz from the channel model."""
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sutel.blocks import measure_channel, print_parameters, progress  # noqa: E402
from sutel.measure import sndr_db  # noqa: E402
from sutel.model import SINE_CYCLES, sine, sndr  # noqa: E402
from sutel.spice import Corner  # noqa: E402

BLOCKS_FILE = "blocks.json"
NOISE_SEED = 1000


def plain(value):
    """NumPy numbers and arrays as JSON numbers and lists."""
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} in the block results cannot be written as JSON")


def main():
    corner = Corner()
    channel, results = measure_channel(corner)
    print_parameters(channel, results)

    # convert the sine with this sample's noise draw
    # The noise seed follows the mismatch sample, so every run repeats exactly.
    _, frequency = sine()
    progress(f"model: {SINE_CYCLES} cycles at {frequency / 1e3:.2f} kHz")
    value, record = sndr(channel, np.random.default_rng(NOISE_SEED + corner.seed))

    # keep the record for the datasheet's spectrum
    path = os.path.join(corner.directory, "codes.txt")
    np.savetxt(path, np.column_stack([record.ones, record.sutel, record.nand]), fmt="%d",
               header="ones sutel nand, one conversion a row, written by benches/sndr.py")

    # record the block results for the loss breakdown
    # Nothing in the sign-off reads this file. sweeps/sndr_loss.py rebuilds the model from it,
    # so that a sample can be taken apart without running ngspice again.
    nand_value = sndr_db(record.nand, SINE_CYCLES)
    blocks = {"corner": corner.name, "seed": corner.seed, "noise_seed": NOISE_SEED + corner.seed,
              "sndr_db": value, "nand_sndr_db": nand_value, "blocks": results}
    with open(os.path.join(corner.directory, BLOCKS_FILE), "w") as handle:
        json.dump(blocks, handle, indent=1, default=plain)

    print(f"sndr_db = {value:.3f}")
    print(f"nand_sndr_db = {nand_value:.3f}")
    for name, figure in record.summary().items():
        print(f"{name} = {figure}")
    print(f"late_decisions = {record.late}")
    print(f"undecided_decisions = {record.undecided}")


if __name__ == "__main__":
    main()

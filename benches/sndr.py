#!/usr/bin/env python3
"""SNDR at 450 kHz from the channel model."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sutel.blocks import measure_channel, print_parameters, progress  # noqa: E402
from sutel.measure import sndr_db  # noqa: E402
from sutel.model import SINE_CYCLES, sine, sndr  # noqa: E402
from sutel.spice import Corner  # noqa: E402


def main():
    corner = Corner()
    channel, results = measure_channel(corner)
    print_parameters(channel, results)

    # convert the sine with this sample's noise draw
    # The noise seed follows the mismatch sample, so every run repeats exactly.
    _, frequency = sine()
    progress(f"model: {SINE_CYCLES} cycles at {frequency / 1e3:.2f} kHz")
    value, record = sndr(channel, np.random.default_rng(1000 + corner.seed))

    # keep the record for the datasheet's spectrum
    path = os.path.join(corner.directory, "codes.txt")
    np.savetxt(path, np.column_stack([record.ones, record.sutel, record.nand]), fmt="%d",
               header="ones sutel nand, one conversion a row, written by benches/sndr.py")

    print(f"sndr_db = {value:.3f}")
    print(f"nand_sndr_db = {sndr_db(record.nand, SINE_CYCLES):.3f}")
    for name, figure in record.summary().items():
        print(f"{name} = {figure}")
    print(f"late_decisions = {record.late}")
    print(f"undecided_decisions = {record.undecided}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Front-end gain from the model's block run."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sutel.blocks import progress  # noqa: E402
from sutel.frontend_runs import FigureError, measure_frontend  # noqa: E402
from sutel.spice import Corner, SimulationError  # noqa: E402

NOMINAL_GAIN = 4.0


def gain_figures(results):
    """Gain and output at zero input as the model takes them, with their errors."""
    try:
        gain = float(results["gain"])
        output_at_zero = float(results["output_at_zero_v"])
        vref = float(results["vref_v"])
    except KeyError as error:
        raise FigureError(f"the front-end run gave no {error.args[0]}") from None
    figures = {
        "gain": gain,
        "gain_error_pct": (gain / NOMINAL_GAIN - 1) * 100,
        "output_at_zero_mv": output_at_zero * 1e3,
        "offset_at_zero_mv": (output_at_zero - vref) * 1e3,
    }
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise FigureError(f"{', '.join(bad)} is not finite")
    return figures


def main():
    try:
        corner = Corner()
        progress(f"{corner.name} sample {corner.seed}: front end and ladder")
        figures = gain_figures(measure_frontend(corner))
    except (SimulationError, FigureError) as error:
        print(f"frontend_gain bench failed: {error}", file=sys.stderr)
        return 1
    print(f"gain = {figures['gain']:.5f}")
    print(f"gain_error_pct = {figures['gain_error_pct']:.4f}")
    print(f"output_at_zero_mv = {figures['output_at_zero_mv']:.3f}")
    print(f"offset_at_zero_mv = {figures['offset_at_zero_mv']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

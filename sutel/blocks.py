"""Block runs that set the channel model's parameters."""

import sys

from .model import Channel


def progress(text):
    print(text, file=sys.stderr, flush=True)


def measure_channel(corner):
    """Front end, thresholds, timing and noise at one corner and sample, then the model."""
    from .comparator_runs import measure_noise, measure_timing
    from .frontend_runs import measure_frontend
    from .threshold_runs import measure_thresholds

    # front end and ladder first, since the threshold deck is driven through them
    progress(f"{corner.name} sample {corner.seed}: front end and ladder")
    front_end = measure_frontend(corner)

    progress(f"{corner.name} sample {corner.seed}: fifteen thresholds, each with IN at its own tap")
    thresholds = measure_thresholds(corner, front_end["zout_ohm"], front_end["taps_v"],
                                    front_end["tap_ohm"])

    progress(f"{corner.name} sample {corner.seed}: comparator timing and noise")
    timing = measure_timing(corner)
    noise = measure_noise(corner)

    results = {"front_end": front_end, "thresholds": thresholds, "timing": timing, "noise": noise}
    return Channel.from_results(front_end, thresholds, timing, noise), results


def print_parameters(channel, results):
    """Block figures as the bench's own output, so a mismatch sample shows."""
    front_end = channel.front_end
    print(f"gain = {front_end.gain:.5f}")
    print(f"output_at_zero_mv = {front_end.output_at_zero * 1e3:.3f}")
    print(f"bandwidth_mhz = {results['front_end']['bandwidth_hz'] / 1e6:.4f}")
    print(f"amplitude_450khz_db = {results['front_end']['amplitude_db']:.4f}")
    print(f"delay_450khz_ns = {results['front_end']['delay_s'] * 1e9:.2f}")
    print(f"natural_mhz = {front_end.natural / 1e6:.4f}")
    print(f"quality = {front_end.quality:.4f}")
    print(f"slew_rise_v_per_us = {front_end.slew_rise / 1e6:.4f}")
    print(f"slew_fall_v_per_us = {front_end.slew_fall / 1e6:.4f}")
    print(f"zout_ohm = {results['front_end']['zout_ohm']:.3f}")
    offsets = results["thresholds"]["offsets_v"]
    for index, offset in enumerate(offsets, start=1):
        print(f"offset{index}_mv = {offset * 1e3:.3f}")
    comparators = channel.comparators
    print(f"noise_rms_mv = {comparators.noise_rms * 1e3:.4f}")
    print(f"tau_ps = {results['timing']['tau_s'] * 1e12:.2f}")
    print(f"decide_1mv_ns = {results['timing']['decide_1mv_s'] * 1e9:.4f}")
    print(f"skew_ps = {(comparators.sample_delays[-1] - comparators.sample_delays[0]) * 1e12:.2f}")
    print(f"isolation_ns = {comparators.isolation * 1e9:.3f}")
    print(f"eval_start_ns = {comparators.eval_start * 1e9:.4f}")
    print(f"tb_lead_1mv_ps = {results['timing']['tb_lead_1mv_s'] * 1e12:.1f}")
    print(f"wordline_trip_v = {results['thresholds']['wordline_trip_v']:.4f}")
    print(f"select_fall_ns = {comparators.select_fall * 1e9:.4f}")
    print(f"deadline_ns = {comparators.deadline * 1e9:.4f}")

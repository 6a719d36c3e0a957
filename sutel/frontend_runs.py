"""Front-end and ladder block runs."""

import math
import os
import resource
import sys

import numpy as np

from .rawfile import RawFileError, read_raw
from .spice import Corner, SimulationError, simulate

TAPS = 15
SHUNT_OHM = 10.0
REFERENCE_OHM = 50.0
VREF_SOURCE_V = 0.9
VREFH_SOURCE_V = 1.3
FULL_SCALE_V = 0.1
LSB_V = FULL_SCALE_V / 16
MID_SCALE_V = FULL_SCALE_V / 2
LEVELS = ("sutel_frontend.spice", "sutel_ladder.spice", "sutel_quantizer.spice")
DECK = "frontend"
RAW_FILES = ("dc.raw", "ac.raw", "zout.raw", "tran.raw")

# DC points from 0 to 100 mV, 25 mV apart
DC_POINTS = 5

# AC sweeps
RESPONSE_START_HZ = 1e4
RESPONSE_STOP_HZ = 1e8
SIGNAL_HZ = 450e3           # amplitude and phase delay read here, at the SNDR input
ZOUT_HZ = 1e6
ZOUT_DC_HZ = 100.0

# transient stimulus
EDGE_S = 1e-9
LAG_AT_S = 0.1e-6
ZERO_AT_S = 0.7e-6
RISE_AT_S = 1.2e-6
FALL_AT_S = 1.9e-6
STOP_S = 2.3e-6
TRAN_STEP_S = 10e-9

# Slew is the steepest rise over 100 ns. Over 20 ns the first jump, while OUT charges only its
# wire, reads 3.4 V/us at tt against a sustained 1.4 V/us into the isolation capacitors.
SLEW_WINDOW_S = 100e-9

SCALARS = ("gain", "output_at_zero_v", "linearity_v", "vref_v", "bandwidth_hz", "amplitude_db",
           "delay_s", "lag_s", "slew_rise_v_per_s", "slew_fall_v_per_s", "zout_ohm", "zout_dc_ohm")

# ngspice notes that mean a wrong operating point or a broken transient
LOG_FAILURES = ("transient op started", "gmin stepping failed", "source stepping failed",
                "timestep too small", "singular matrix", "too many iterations")


class FigureError(ValueError):
    pass


def shunt_current(input_v):
    return input_v / SHUNT_OHM


def tap_names():
    return [f"TAP{index}" for index in range(1, TAPS + 1)]


def stimulus():
    mid = shunt_current(MID_SCALE_V)
    bumped = shunt_current(MID_SCALE_V + LSB_V / 4)
    full = shunt_current(FULL_SCALE_V)
    return [(0.0, mid), (LAG_AT_S, mid), (LAG_AT_S + EDGE_S, bumped),
            (ZERO_AT_S, bumped), (ZERO_AT_S + EDGE_S, 0.0),
            (RISE_AT_S, 0.0), (RISE_AT_S + EDGE_S, full),
            (FALL_AT_S, full), (FALL_AT_S + EDGE_S, 0.0), (STOP_S, 0.0)]


def deck_body():
    taps = " ".join(tap_names())
    tap_vectors = " ".join(f"v({name})" for name in tap_names())
    pwl = " ".join(f"{time:.6g} {current:.8g}" for time, current in stimulus())
    full = shunt_current(FULL_SCALE_V)
    step = full / (DC_POINTS - 1)
    return f"""
* supplies and references through 50 Ohm
VDD VDD 0 {{vdd}}
VSS VSS 0 0
VREFS VREF_SOURCE 0 {VREF_SOURCE_V:g}
RREF VREF_SOURCE VREF {REFERENCE_OHM:g}
VREFHS VREFH_SOURCE 0 {VREFH_SOURCE_V:g}
RREFH VREFH_SOURCE VREFH {REFERENCE_OHM:g}

* clock held low through 50 Ohm
* Every analysis runs in the reset phase, the transient too, so that the steps show the
* amplifier's own response and no comparator kicks.
VCLK CLK_SOURCE 0 0
RCLK CLK_SOURCE CLK 50

* shunt in two halves, centred on 25 mV as in the channel
* The DC value is mid-scale, which is also the operating point of the transient.
VCM CM 0 25m
RCM CM MID 1
RSHP INP MID {SHUNT_OHM / 2:g}
RSHN MID INN {SHUNT_OHM / 2:g}
ISHUNT INN INP dc {shunt_current(MID_SCALE_V):.8g} ac 0 pwl({pwl})

* difference amplifier
XFE VDD VSS INP INN VREF OUT sutel_frontend

* ammeter into the quantizer and test current into OUT
VSENSE OUT QIN 0
IZ 0 OUT dc 0 ac 0

* ladder and quantizer as in the channel
XLAD VREFH VREF {taps} VSS sutel_ladder
XQ VDD VSS CLK QIN {taps}
+ D0 D1 D2 D3 sutel_quantizer

.control
save OUT INP INN VREF VREFH {taps} VSENSE#branch

* Go straight to gmin stepping, in steps of 3. With CLK low the extracted ROM's operating
* point is never reached by plain Newton iteration, not even from its own solution, so
* every operating point and every DC point below is found by gmin stepping.
option klu
option noopiter
option gminfactor=3

* transfer curve
dc ISHUNT 0 {full:.8g} {step:.8g}
write dc.raw v(OUT) v(INP) v(INN)

* closed-loop response
alter ISHUNT acmag = 1
ac dec 20 {RESPONSE_START_HZ:g} {RESPONSE_STOP_HZ:g}
write ac.raw v(OUT) v(INP) v(INN)

* output impedance
alter ISHUNT acmag = 0
alter IZ acmag = 1
ac dec 1 {ZOUT_DC_HZ:g} {ZOUT_HZ:g}
write zout.raw v(OUT) VSENSE#branch

* steps from the mid-scale operating point, which also gives VREF and the taps
tran {TRAN_STEP_S:.6g} {STOP_S:.6g}
write tran.raw v(OUT) v(INP) v(INN) v(VREF) v(VREFH) {tap_vectors}
rusage totiter traniter tranpoints
.endc
"""


def check_log(text):
    for line in text.splitlines():
        lowered = line.lower()
        for note in LOG_FAILURES:
            if note in lowered:
                raise SimulationError(f"ngspice reported: {line.strip()}")


def finite(values, what):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise FigureError(f"{what} is empty or not a 1-D record")
    if not np.all(np.isfinite(values)):
        raise FigureError(f"{what} has a value that is not finite")
    return values


def vector(plot, *names):
    for name in names:
        if name in plot:
            return finite(plot[name], f"{name} in {plot.path}")
    raise FigureError(f"{plot.path}: no vector {' or '.join(names)}")


def line_fit(input_v, output_v):
    """Least-squares line through DC points: slope, intercept and largest deviation."""
    input_v = finite(input_v, "input")
    output_v = finite(output_v, "output")
    if input_v.shape != output_v.shape:
        raise FigureError(f"{input_v.size} inputs against {output_v.size} outputs")
    if input_v.size < 3:
        raise FigureError("a line fit needs at least three points")
    if np.ptp(input_v) <= 0:
        raise FigureError("the input does not move")
    slope, intercept = np.polyfit(input_v, output_v, 1)
    deviation = np.max(np.abs(output_v - (intercept + slope * input_v)))
    return float(slope), float(intercept), float(deviation)


def level_at(time, value, at):
    time = finite(time, "time")
    value = finite(value, "value")
    if not time[0] <= at <= time[-1]:
        raise FigureError(f"{at:.4g} s lies outside the record")
    return float(np.interp(at, time, value))


def crossing_time(time, value, level, start, stop):
    """First time in [start, stop] at which value reaches level, from either side."""
    time = finite(time, "time")
    value = finite(value, "value")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise FigureError("fewer than two points in the crossing window")
    time = time[inside]
    value = value[inside]
    side = np.sign(value - level)
    if side[0] == 0:
        return float(time[0])
    changed = np.nonzero(side != side[0])[0]
    if changed.size == 0:
        raise FigureError(
            f"the record never reaches {level:.6g} between {start:.4g} and {stop:.4g} s")
    after = changed[0]
    before = after - 1
    fraction = (level - value[before]) / (value[after] - value[before])
    return float(time[before] + fraction * (time[after] - time[before]))


def steepest_slope(time, value, window, start, stop):
    """Largest rise of value over a window of the given length inside [start, stop], per second.

    The rise over a sliding window is piecewise linear in the window's position, so its
    largest value lies where one end of the window meets a sample.
    """
    time = finite(time, "time")
    value = finite(value, "value")
    if time.shape != value.shape:
        raise FigureError("time and value differ in length")
    if np.any(np.diff(time) < 0):
        raise FigureError("time runs backwards")
    if not window > 0 or stop - start < window:
        raise FigureError("the slope window does not fit between start and stop")
    if start < time[0] or stop > time[-1]:
        raise FigureError("the slope window lies outside the record")
    samples = time[(time >= start) & (time <= stop)]
    begins = np.concatenate([samples, samples - window, [start, stop - window]])
    begins = begins[(begins >= start) & (begins <= stop - window)]
    rise = np.interp(begins + window, time, value) - np.interp(begins, time, value)
    return float(np.max(rise) / window)


def minus_3db_frequency(frequency, response):
    """First frequency at which |response| lies 3 dB under its value at the lowest one."""
    frequency = finite(frequency, "frequency")
    magnitude = np.abs(finite(response, "response"))
    if frequency.shape != magnitude.shape:
        raise FigureError("frequency and response differ in length")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FigureError("frequencies must be positive and rising")
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if not magnitude[0] > 0 or below.size == 0:
        raise FigureError("the response does not fall 3 dB within the sweep")
    after = below[0]
    before = after - 1

    # interpolate on log-log axes
    log_f = np.log(frequency[[before, after]])
    log_m = np.log(magnitude[[before, after]])
    fraction = (math.log(level) - log_m[0]) / (log_m[1] - log_m[0])
    return float(math.exp(log_f[0] + fraction * (log_f[1] - log_f[0])))


def _sweep(frequency, response, target):
    frequency = finite(frequency, "frequency")
    response = finite(response, "response")
    if frequency.shape != response.shape:
        raise FigureError("frequency and response differ in length")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FigureError("frequencies must be positive and rising")
    if not frequency[0] < target < frequency[-1]:
        raise FigureError(f"{target:g} Hz lies outside the sweep")
    return frequency, response


def amplitude_db(frequency, response, target):
    """Magnitude at target against the lowest frequency's, in dB, read on log axes."""
    frequency, response = _sweep(frequency, response, target)
    magnitude = np.abs(response)
    if not np.all(magnitude > 0):
        raise FigureError("the response has a zero magnitude")
    at = np.interp(math.log(target), np.log(frequency), np.log(magnitude))
    return float(20 * (at - math.log(magnitude[0])) / math.log(10))


def phase_delay(frequency, response, target):
    """Delay of the response's phase at target, read on a log frequency axis."""
    frequency, response = _sweep(frequency, response, target)
    phase = np.unwrap(np.angle(response))
    at = np.interp(math.log(target), np.log(frequency), phase)
    delay = -at / (2 * math.pi * target)
    if not delay > 0:
        raise FigureError(f"the phase at {target:g} Hz leads ({at:.4g} rad)")
    return float(delay)


def value_at_frequency(frequency, values, target):
    frequency = finite(frequency, "frequency")
    values = finite(values, "values")
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise FigureError(f"no point at {target:g} Hz in the sweep")
    return values[index]


def ladder_resistance(vref_v, vrefh_v, taps_v, source_ohm=REFERENCE_OHM,
                      vrefh_source_v=VREFH_SOURCE_V):
    """DC Thevenin resistance at each tap from the ladder's operating point.

    The taps draw no DC current, so the current of the VREFH source flows through every
    segment. Each side of a tap is its segments' drop over that current plus its 50 Ohm
    source, and the two sides are in parallel. At tt this agrees with a 1 uA current
    injected into each tap within 10 ppm.
    """
    taps_v = finite(taps_v, "tap voltages")
    if taps_v.size != TAPS:
        raise FigureError(f"{taps_v.size} tap voltages, expected {TAPS}")
    current = (vrefh_source_v - vrefh_v) / source_ohm
    if not current > 0:
        raise FigureError(f"no current flows down the ladder ({current:.3g} A)")
    if not (vref_v < taps_v[0] and taps_v[-1] < vrefh_v and np.all(np.diff(taps_v) > 0)):
        raise FigureError("the tap voltages do not rise from VREF to VREFH")
    below = source_ohm + (taps_v - vref_v) / current
    above = source_ohm + (vrefh_v - taps_v) / current
    return below * above / (below + above)


def read_plots(folder):
    plots = {}
    for name in RAW_FILES:
        try:
            plots[name] = read_raw(os.path.join(folder, name))
        except (OSError, RawFileError) as error:
            raise SimulationError(f"cannot read {name}: {error}") from None
    return plots


def transfer_figures(plot):
    if len(plot) != DC_POINTS:
        raise FigureError(f"{plot.path}: {len(plot)} DC points, expected {DC_POINTS}")
    input_v = vector(plot, "inp") - vector(plot, "inn")
    gain, output_at_zero, linearity = line_fit(input_v, vector(plot, "out"))
    return {"gain": gain, "output_at_zero_v": output_at_zero, "linearity_v": linearity}


def response_figures(response, impedance):
    frequency = finite(np.real(response.scale), "frequency")
    gain = vector(response, "out") / (vector(response, "inp") - vector(response, "inn"))
    figures = {"bandwidth_hz": minus_3db_frequency(frequency, gain),
               "amplitude_db": amplitude_db(frequency, gain, SIGNAL_HZ),
               "delay_s": phase_delay(frequency, gain, SIGNAL_HZ)}

    # take the quantizer's own current out of the test current
    frequency = finite(np.real(impedance.scale), "frequency")
    zout = vector(impedance, "out") / (1 - vector(impedance, "i(vsense)", "vsense#branch"))
    figures["zout_ohm"] = float(abs(value_at_frequency(frequency, zout, ZOUT_HZ)))
    figures["zout_dc_ohm"] = float(abs(value_at_frequency(frequency, zout, ZOUT_DC_HZ)))
    return figures


def reference_figures(plot):
    time = finite(np.real(plot.scale), "time")
    if time[0] != 0:
        raise FigureError(f"{plot.path} does not begin with the operating point")
    taps_v = np.array([vector(plot, name.lower())[0] for name in tap_names()])
    vref_v = float(vector(plot, "vref")[0])
    vrefh_v = float(vector(plot, "vrefh")[0])
    tap_ohm = ladder_resistance(vref_v, vrefh_v, taps_v)
    return {"vref_v": vref_v, "taps_v": [float(value) for value in taps_v],
            "tap_ohm": [float(value) for value in tap_ohm]}


def step_figures(plot):
    time = finite(np.real(plot.scale), "time")
    output_v = vector(plot, "out")

    # time the quarter-LSB step from mid-scale
    before = level_at(time, output_v, LAG_AT_S)
    after = level_at(time, output_v, ZERO_AT_S)
    if abs(after - before) < 1e-4:
        raise FigureError(f"OUT moved only {after - before:.3g} V for a quarter-LSB step")
    half = crossing_time(time, output_v, (before + after) / 2, LAG_AT_S, ZERO_AT_S)
    lag = half - (LAG_AT_S + EDGE_S / 2)

    # take the steepest full-scale slopes
    rise = steepest_slope(time, output_v, SLEW_WINDOW_S, RISE_AT_S, FALL_AT_S)
    fall = steepest_slope(time, -output_v, SLEW_WINDOW_S, FALL_AT_S, STOP_S)
    return {"lag_s": lag, "slew_rise_v_per_s": rise, "slew_fall_v_per_s": fall}


def check_figures(figures):
    missing = [name for name in SCALARS + ("taps_v", "tap_ohm") if name not in figures]
    if missing:
        raise FigureError("missing figures: " + ", ".join(missing))
    for name in ("taps_v", "tap_ohm"):
        if len(figures[name]) != TAPS:
            raise FigureError(f"{name} holds {len(figures[name])} values, expected {TAPS}")
    for name, value in figure_lines(figures):
        if not math.isfinite(value):
            raise FigureError(f"{name} is not finite")


def figure_lines(figures):
    lines = [(name, float(figures[name])) for name in SCALARS]
    lines += [(f"tap{index}_v", float(value)) for index, value in enumerate(figures["taps_v"], 1)]
    lines += [(f"tap{index}_ohm", float(value))
              for index, value in enumerate(figures["tap_ohm"], 1)]
    return lines


def measure_frontend(corner):
    # clear raw files of an earlier run
    folder = os.path.join(corner.directory, DECK)
    for name in RAW_FILES:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)

    simulate(corner, DECK, "SUTEL front end and ladder block runs", deck_body(), levels=LEVELS)
    with open(os.path.join(folder, f"{DECK}.log"), errors="replace") as handle:
        check_log(handle.read())
    plots = read_plots(folder)

    figures = transfer_figures(plots["dc.raw"])
    figures.update(response_figures(plots["ac.raw"], plots["zout.raw"]))
    figures.update(step_figures(plots["tran.raw"]))
    figures.update(reference_figures(plots["tran.raw"]))
    check_figures(figures)
    return figures


def main():
    corner = Corner()
    print(f"front end and ladder at {corner.name}, seed {corner.seed}", file=sys.stderr)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = measure_frontend(corner)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"ngspice used {cpu:.1f} s of CPU", file=sys.stderr)
    for name, value in figure_lines(figures):
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

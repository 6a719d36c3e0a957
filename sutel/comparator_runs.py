"""Comparator timing and noise runs."""

import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from .spice import Corner, SimulationError, simulate

LEVELS = ("sutel_quantizer.spice", "sutel_ladder.spice", "sutel_rail_load.spice")

# ladder
REFL_V = 0.9
REFH_V = 1.3
TAPS = 15
MID_TAP = 8
LOW_TAP = 1
HIGH_TAP = 15

# short trials: CLK crosses mid-rail near 1.5 ns
SHORT_STOP = "6n"
SHORT_READ = "5.9n"

# long trials for the input step: CLK crosses mid-rail near 60.5 ns
LONG_DELAY_S = 60e-9
LONG_STOP_S = 65e-9
LONG_READ_S = 64.9e-9
PACE_START_S = 60.2e-9
PACE_STEP_S = 20e-12

# trip bisections, halved until the bracket is no wider than the resolution
# The 10 uV overdrive needs the trip point within a fraction of a microvolt. Near the flip the
# isolation slews INK by about 0.1 mV/ns, so each microvolt of trip error moves a sampling
# instant by about 10 ps.
TIMING_SPAN_V = 5e-3
TIMING_RESOLUTION_V = 0.4e-6
SAMPLE_SPAN_V = 0.25e-3
SAMPLE_RESOLUTION_V = 1e-6
MOST_HALVINGS = 24

# regeneration
OVERDRIVES_V = (3e-3, 1e-3, 1e-4, 1e-5)

# sampling instant
STEP_V = 5e-3
WINDOW_HALF_S = 1e-9
WINDOW_WIDENING_S = 2e-9
WINDOW_RESOLUTION_S = 32e-12
WINDOW_MOST_HALVINGS = 12

# noise
NOISE_SWEEP_STEP_V = 10e-3
NOISE_OUTPUT_DROP_V = 0.1
NOISE_POINTS_PER_DECADE = 10
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e10
BALANCE_LIMIT_V = 0.2

INDEXED = re.compile(r"^(.*)_(\d+)$")


class ComparatorRunError(RuntimeError):
    pass


# Pure reductions

def series(figures, name):
    """Figures printed as NAME_0, NAME_1, ... in index order."""
    found = {}
    for key, value in figures.items():
        match = INDEXED.match(key)
        if match and match.group(1) == name:
            found[int(match.group(2))] = value
    if not found:
        raise ComparatorRunError(f"no {name}_N figures were printed")
    indices = sorted(found)
    if indices != list(range(len(indices))):
        raise ComparatorRunError(f"{name} figures have gaps in their indices: {indices}")
    values = [found[index] for index in indices]
    bad = [index for index, value in zip(indices, values) if not math.isfinite(value)]
    if bad:
        raise ComparatorRunError(f"{name}_{bad[0]} is not a number")
    return values


def trials(figures, value_name, decision_name):
    values = series(figures, value_name)
    decisions = series(figures, decision_name)
    if len(values) != len(decisions):
        raise ComparatorRunError(
            f"{len(values)} {value_name} figures against {len(decisions)} {decision_name}")
    for value, decision in zip(values, decisions):
        if decision not in (0.0, 1.0):
            raise ComparatorRunError(f"decision at {value:.6g} reads {decision}, not 0 or 1")
    return [(value, int(decision)) for value, decision in zip(values, decisions)]


def bracket(pairs):
    """Tightest (low, high) with every 0 decision at or below low and every 1 at or above high."""
    zeros = [value for value, decision in pairs if decision == 0]
    ones = [value for value, decision in pairs if decision == 1]
    if not zeros or not ones:
        raise ComparatorRunError("the trials did not decide both ways")
    low, high = max(zeros), min(ones)
    if low >= high:
        raise ComparatorRunError(
            f"decisions are not monotonic: 0 at {low:.6g} but 1 at {high:.6g}")
    return low, high


def midpoint(pairs, resolution):
    low, high = bracket(pairs)
    if high - low > resolution:
        raise ComparatorRunError(
            f"bracket {low:.6g} to {high:.6g} is wider than {resolution:.3g}")
    return (low + high) / 2


def decision_curve(overdrives, delays):
    """Decision times sorted from the largest overdrive down, and the small-signal tau.

    Regeneration is not one exponential at every corner (at sf_cold the time per e-fold
    grows from 150 ps at 1 mV to 460 ps below 30 uV), so the model reads the measured
    curve itself and tau is only the slope between the two smallest overdrives.
    """
    overdrives = np.asarray(overdrives, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if overdrives.shape != delays.shape or overdrives.ndim != 1 or len(overdrives) < 3:
        raise ComparatorRunError("the curve needs three or more overdrives, each with its delay")
    if not (np.all(np.isfinite(overdrives)) and np.all(np.isfinite(delays))):
        raise ComparatorRunError("an overdrive or delay is not a number")
    if np.any(overdrives <= 0):
        raise ComparatorRunError("an overdrive is not beyond the trip point")

    order = np.argsort(overdrives)[::-1]
    overdrives, delays = overdrives[order], delays[order]
    if np.any(np.diff(overdrives) == 0):
        raise ComparatorRunError("two overdrives are equal")
    if np.any(np.diff(delays) <= 0):
        raise ComparatorRunError("the decision time does not grow as the overdrive falls")
    tau = (delays[-1] - delays[-2]) / math.log(overdrives[-2] / overdrives[-1])
    return overdrives, delays, float(tau)


def falling_curve(overdrives, rising, falling):
    """TB fall times sorted as the decision curve, and T's lag behind TB at 1 mV."""
    overdrives = np.asarray(overdrives, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if falling.shape != np.shape(rising):
        raise ComparatorRunError("every overdrive needs both a T rise and a TB fall")
    if not np.all(np.isfinite(falling)):
        raise ComparatorRunError("a TB fall time is not a number")
    sorted_overdrives, sorted_rising, _ = decision_curve(overdrives, rising)
    falling = falling[np.argsort(overdrives)[::-1]]

    # check the order of events, since T is driven from TB
    if np.any(falling <= 0):
        raise ComparatorRunError("TB fell before CLK crossed mid-rail")
    if np.any(falling >= sorted_rising):
        raise ComparatorRunError("T rose before TB fell")
    if np.any(np.diff(falling) <= 0):
        raise ComparatorRunError("the TB fall time does not grow as the overdrive falls")

    lags = sorted_rising - falling
    lag = np.interp(math.log(1e-3), np.log(sorted_overdrives[::-1]), lags[::-1])
    return falling, float(lag)


def band_noise(frequencies, densities, top):
    """Rms of the density integrated from the first point up to top."""
    frequencies = np.asarray(frequencies, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if frequencies.shape != densities.shape or frequencies.ndim != 1 or len(frequencies) < 3:
        raise ComparatorRunError("the noise spectrum needs three or more points")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(densities))):
        raise ComparatorRunError("the noise spectrum holds a value that is not a number")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ComparatorRunError("noise frequencies must be positive and rising")
    if np.any(densities <= 0):
        raise ComparatorRunError("the noise spectrum holds a zero or negative density")
    if not (math.isfinite(top) and frequencies[1] < top <= frequencies[-1]):
        raise ComparatorRunError(f"the band top {top:.3g} Hz lies outside the sweep")

    # take the power density as a power law between points and integrate each piece exactly
    inside = frequencies < top
    grid = np.append(frequencies[inside], top)
    power = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(densities ** 2)))
    total = 0.0
    for start, stop, low, high in zip(grid[:-1], grid[1:], power[:-1], power[1:]):
        ratio = stop / start
        exponent = math.log(high / low) / math.log(ratio) + 1
        if abs(exponent) < 1e-9:
            total += low * start * math.log(ratio)
        else:
            total += low * start * (ratio ** exponent - 1) / exponent
    return math.sqrt(total)


def noise_bandwidth(window):
    """Noise bandwidth 1 / (2 window) of integration over window seconds."""
    if not (math.isfinite(window) and window > 0):
        raise ComparatorRunError(f"integration window {window} is not a positive time")
    return 1 / (2 * window)


def pacer_points(start, stop, step):
    count = int(round((stop - start) / step))
    if count < 1:
        raise ComparatorRunError("the pacer window is empty")
    return [(start + index * step, index % 2) for index in range(count + 1)]


def flag(figures, name):
    if name not in figures:
        raise ComparatorRunError(f"{name} was not printed")
    return figures[name]


# Decks

def tap_level(tap):
    return REFL_V + (REFH_V - REFL_V) * tap / (TAPS + 1)


def fixture(tap, clock, offset_source):
    taps = " ".join("ref" if k == tap else f"tap{k}" for k in range(1, TAPS + 1))
    return f"""
* supply and clock
VDD vdd 0 {{vdd}}
VCLK clk_source 0 {clock}
RCLK clk_source clk 50
XWCLK clk 0 sutel_wire_clock

* amplifier output and isolation
* IN is the tap's nominal level from VCM plus a trial's offset from VIN. Keep the offset in
* its own source, because the control language substitutes numbers with six digits, which
* would round an absolute level near 1 V to 10 uV.
VCM in_common 0 {tap_level(tap)!r}
VIN in_source in_common {offset_source}
RIN in_source in 500
XWIN in 0 sutel_wire_input
XISO in ink 0 sutel_quantizer_isolation

* ladder with REF on tap {tap}
VREFL refl 0 {REFL_V}
VREFH refh 0 {REFH_V}
XLADDER refh refl {taps} 0 sutel_ladder
XWREF ref 0 sutel_wire_tap
XISOREF ref refk 0 sutel_quantizer_isolation

XDUT vdd 0 clk ink refk t tb sutel_comparator
XLOAD t tb 0 sutel_rail_load
"""


SHORT_CLOCK = "pulse(0 {vdd} 1n 1n 1n 20n 100n)"


def declarations(names):
    # A vector first made after a tran belongs to that run's plot and is lost at the next tran.
    return "\n".join(f"let {name} = 0" for name in names)


def dc_trial(prefix):
    return f"""
alter @vin[pulse] = [ $&trial $&trial 0 1n 1n 1 2 ]
tran 0.1n {SHORT_STOP} 0 10p
let reading = -1
meas tran reading find v(t) at={SHORT_READ}
if reading lt -0.5
  let failed = 1
end
let decision = reading gt half
let {prefix}_offset_$&count = trial
print {prefix}_offset_$&count
let {prefix}_decision_$&count = decision
print {prefix}_decision_$&count
let count = count + 1
"""


def trip_search(prefix, centre, span, resolution):
    trial = dc_trial(prefix)
    return f"""
* widen the bracket until its ends decide both ways
let count = 0
let centre = {centre!r}
let span = {span!r}
let low = centre - span
let high = centre + span
let widened = 0
let bracketed = 0
while widened lt 3
  let trial = low
  {trial}
  let low_decision = decision
  let trial = high
  {trial}
  let high_decision = decision
  if (low_decision eq 0) and (high_decision eq 1)
    let bracketed = 1
    break
  end
  echo "trip bracket +-$&span V does not hold, widening"
  let span = span * 4
  let low = centre - span
  let high = centre + span
  let widened = widened + 1
end

* halve it
if bracketed
  let step = 0
  while (step lt {MOST_HALVINGS}) and ((high - low) gt {resolution!r})
    let trial = (low + high) / 2
    {trial}
    if decision
      let high = trial
    else
      let low = trial
    end
    let step = step + 1
  end
end
let trip = (low + high) / 2
let {prefix}_bracketed = bracketed
print {prefix}_bracketed
"""


LOOP_VECTORS = ("half", "supply", "failed", "count", "trial", "decision", "centre", "span",
                "low", "high", "widened", "bracketed", "step", "low_decision",
                "high_decision", "trip", "clock", "crossing", "falling", "delay")


def timing_deck():
    decide = ""
    for index, overdrive in enumerate(OVERDRIVES_V):
        decide += f"""
  let trial = trip + {overdrive!r}
  alter @vin[pulse] = [ $&trial $&trial 0 1n 1n 1 2 ]
  tran 0.1n {SHORT_STOP} 0 10p
  let clock = -1
  let crossing = -1
  let falling = -1
  meas tran clock when v(clk)=$&half rise=1
  meas tran crossing when v(t)=$&half rise=1
  meas tran falling when v(tb)=$&half fall=1
  if (clock lt 0) or (crossing lt 0) or (falling lt 0)
    let failed = 1
  end
  let delay = crossing - clock
  let decide_offset_{index} = trial
  print decide_offset_{index}
  let decide_delay_{index} = delay
  print decide_delay_{index}
  let delay = falling - clock
  let decide_tb_delay_{index} = delay
  print decide_tb_delay_{index}
"""
    return fixture(MID_TAP, SHORT_CLOCK, "pulse(0 0 0 1n 1n 1 2)") + f"""
.save v(t) v(tb) v(clk)
.option klu

* Every tran limits its step to 10 ps. With the default step and trtol the latch resolves on
* truncation error.
.tran 0.1n {SHORT_STOP} 0 10p

.control
{declarations(LOOP_VECTORS)}
let half = @vdd[dc] / 2
{trip_search("trip", 0.0, TIMING_SPAN_V, TIMING_RESOLUTION_V)}

* time T at each overdrive beyond the trip point
if bracketed
{decide}
end
let timing_failed = failed
print timing_failed
.endc
"""


def step_trial(prefix):
    return f"""
let start = moment - 0.5n
alter @vin[pulse] = [ $&above $&below $&start 1n 1n 1 2 ]
tran 1n {LONG_STOP_S!r} 0 1n
let reading = -1
let clock = -1
meas tran reading find v(t) at={LONG_READ_S!r}
meas tran clock when v(clk)=$&half rise=1
if (reading lt -0.5) or (clock lt 0)
  let failed = 1
end
let decision = reading gt half
let relative = moment - clock
let {prefix}_time_$&count = relative
print {prefix}_time_$&count
let {prefix}_decision_$&count = decision
print {prefix}_decision_$&count
let count = count + 1
"""


def sample_deck(tap, centre):
    points = pacer_points(PACE_START_S, LONG_STOP_S, PACE_STEP_S)
    pairs = [f"{time * 1e9:.4f}n {level}" for time, level in points]
    rows = [" ".join(pairs[index:index + 10]) for index in range(0, len(pairs), 10)]
    pacer = "VPACE pace 0 pwl(0 0 " + "\n+ ".join(rows) + ")\nRPACE pace 0 1k"
    trial = step_trial("step")
    vectors = LOOP_VECTORS + ("above", "below", "moment", "start", "early", "late",
                              "early_decision", "late_decision", "window_bracketed",
                              "predicted", "relative")
    return fixture(tap, SHORT_CLOCK, "pulse(0 0 0 1n 1n 1 2)") + f"""
* step pacer
* A breakpoint every 20 ps from the CLK edge through the decision keeps the step there under
* 11 ps, while the isolation's slow settling before the edge runs at the default step. A
* 10 ps limit over the whole run costs about four times the CPU and gives the same decision
* times within 1 ps.
{pacer}

.save v(t) v(clk) v(ink) v(in_common)
.option klu
.tran 0.1n {SHORT_STOP} 0 10p

.control
{declarations(vectors)}
let half = @vdd[dc] / 2
let supply = @vdd[dc]
{trip_search("trip", centre, SAMPLE_SPAN_V, SAMPLE_RESOLUTION_V)}
let sample_trip = trip
print sample_trip

if bracketed
  * move the edge late enough for the isolation to settle a step before it
  alter @vclk[pulse] = [ 0 $&supply {LONG_DELAY_S!r} 1n 1n 20n 200n ]
  let above = trip + {STEP_V!r}
  let below = trip - {STEP_V!r}

  * predict the flip from the time that the isolation takes to bring INK through the trip
  alter @vin[pulse] = [ $&above $&below 5n 1n 1n 1 2 ]
  tran 1n {LONG_DELAY_S - 1e-9!r}
  let inside = v(ink) - v(in_common)
  let crossing = -1
  meas tran crossing when inside=$&trip fall=1
  if crossing lt 0
    let failed = 1
  end
  let delay = crossing - 5.5n
  let predicted = {LONG_DELAY_S + 0.5e-9!r} - delay
  let sample_isolation_delay = delay
  print sample_isolation_delay

  * widen the window until a step at its start reads 0 and one at its end reads 1
  let count = 0
  let early = predicted - {WINDOW_HALF_S!r}
  let late = predicted + {WINDOW_HALF_S!r}
  let widened = 0
  let window_bracketed = 0
  while widened lt 3
    let moment = early
    {trial}
    let early_decision = decision
    let moment = late
    {trial}
    let late_decision = decision
    if (early_decision eq 0) and (late_decision eq 1)
      let window_bracketed = 1
      break
    end
    echo "step window does not hold, widening"
    if early_decision
      let early = early - {WINDOW_WIDENING_S!r}
    end
    if late_decision eq 0
      let late = late + {WINDOW_WIDENING_S!r}
    end
    let widened = widened + 1
  end

  * halve the window
  if window_bracketed
    let step = 0
    while (step lt {WINDOW_MOST_HALVINGS}) and ((late - early) gt {WINDOW_RESOLUTION_S!r})
      let moment = (early + late) / 2
      {trial}
      if decision
        let late = moment
      else
        let early = moment
      end
      let step = step + 1
    end
  end
  let step_bracketed = window_bracketed
  print step_bracketed
end
let sample_failed = failed
print sample_failed
.endc
"""


def input_device(netlist):
    """Name of the device, or of one finger, on IN in the netlist's comparator."""
    inside = False
    joined = []
    for raw in Path(netlist).read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "sutel_comparator"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx" and len(words) > 5 and "nfet" in words[5]:
            drain, gate, source = (word.upper() for word in words[1:4])
            if gate == "IN" and {drain, source} == {"DP", "TAIL"}:
                return words[0].lower()
    raise ComparatorRunError(f"{netlist}: no device of sutel_comparator has its gate on IN")


def noise_deck(device):
    pair = f"m.xdut.{device}.msky130_fd_pr__nfet_01v8"
    vectors = ("half", "supply", "clock", "settled", "sweep_start", "sweep_stop", "lowest_output",
               "best", "index")
    return fixture(MID_TAP, "DC 0 " + SHORT_CLOCK, "DC 0 AC 1") + f"""
* .noise fails under KLU
.option sparse

.control
{declarations(vectors)}
let half = @vdd[dc] / 2
let supply = @vdd[dc]

* time the integration window
tran 0.1n 3n 0 10p
let common = (v(xdut.outa) + v(xdut.outb)) / 2
let clock = -1
let settled = -1
meas tran clock when v(clk)=$&half rise=1
meas tran settled when common=$&half fall=1
let noise_window = settled - clock
print noise_window

* find the highest CLK level with both outputs still near VDD
let sweep_start = supply / 4
let sweep_stop = supply * 3 / 4
dc vclk $&sweep_start $&sweep_stop {NOISE_SWEEP_STEP_V!r}
let outa_sweep = v(xdut.outa)
let outb_sweep = v(xdut.outb)
let lowest_output = supply - {NOISE_OUTPUT_DROP_V!r}
let best = -1
let index = 0
while index lt length(outa_sweep)
  if (outa_sweep[index] lt lowest_output) or (outb_sweep[index] lt lowest_output)
    break
  end
  let best = index
  let index = index + 1
end
let noise_clock_level = sweep_start + best * {NOISE_SWEEP_STEP_V!r}
let noise_sweep_points = length(outa_sweep)
let noise_sweep_held = best
print noise_clock_level noise_sweep_points noise_sweep_held

* hold CLK there
alter vclk dc = $&noise_clock_level
op
let noise_outa = v(xdut.outa)
let noise_outb = v(xdut.outb)
let noise_t = v(t)
let noise_tb = v(tb)
let noise_pair_vds = @{pair}[vds]
let noise_pair_vdsat = @{pair}[vdsat]
let noise_pair_gm = @{pair}[gm]
print noise_outa noise_outb noise_t noise_tb noise_pair_vds noise_pair_vdsat noise_pair_gm

* find the transfer from VIN to the comparator's own inputs
ac dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ!r} {NOISE_STOP_HZ!r}
let transfer = mag(v(ink) - v(refk))
set transfer_plot = $curplot

* run .noise of the differential output with each device's share
noise v(xdut.outa, xdut.outb) vin dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ!r} {NOISE_STOP_HZ!r} 1
let noise_isolation_resistor = onoise_total_r.xiso.xr.rbody_thermal
let noise_input_pair = onoise_total.{pair}.id
print noise_isolation_resistor noise_input_pair

* refer the density to the comparator's inputs
setplot previous
let gate = inoise_spectrum * {{$transfer_plot}}.transfer
let index = 0
while index lt length(gate)
  let noise_frequency_$&index = frequency[index]
  let noise_density_$&index = gate[index]
  print noise_frequency_$&index noise_density_$&index
  let index = index + 1
end
.endc
"""


# Runs

def progress(text):
    print(text, file=sys.stderr, flush=True)


def trip_point(figures, resolution):
    if flag(figures, "trip_bracketed") != 1:
        raise ComparatorRunError("the trip bisection found no bracket")
    return midpoint(trials(figures, "trip_offset", "trip_decision"), resolution)


def regeneration(corner):
    figures = simulate(corner, "comparator_timing", "SUTEL comparator decision time",
                       timing_deck(), levels=LEVELS, expect=("timing_failed",))
    if figures["timing_failed"] != 0:
        raise ComparatorRunError("a timing measure missed its event")
    trip = trip_point(figures, TIMING_RESOLUTION_V)

    offsets = series(figures, "decide_offset")
    delays = series(figures, "decide_delay")
    falls = series(figures, "decide_tb_delay")
    if not len(offsets) == len(delays) == len(falls) == len(OVERDRIVES_V):
        raise ComparatorRunError("not every overdrive printed its delays")
    overdrives = [offset - trip for offset in offsets]
    for wanted, overdrive in zip(OVERDRIVES_V, overdrives):
        if abs(overdrive - wanted) > 0.05 * wanted:
            raise ComparatorRunError(
                f"overdrive {overdrive:.4g} V was meant to be {wanted:.4g} V")
    progress(f"  trip point {trip * 1e3:+.4f} mV from tap {MID_TAP}")
    for overdrive, delay, fall in zip(overdrives, delays, falls):
        progress(f"  overdrive {overdrive * 1e3:.4f} mV: TB falls {fall * 1e12:.1f} ps and "
                 f"T rises {delay * 1e12:.1f} ps after CLK")
    falls, lag = falling_curve(overdrives, delays, falls)
    overdrives, delays, tau = decision_curve(overdrives, delays)
    progress(f"  small-signal tau {tau * 1e12:.1f} ps, T {lag * 1e12:.1f} ps behind TB at 1 mV")
    return trip, overdrives, delays, falls, lag, tau


def sampling_instant(corner, tap, centre):
    name = f"comparator_sample_tap{tap}"
    figures = simulate(corner, name, f"SUTEL comparator sampling instant at tap {tap}",
                       sample_deck(tap, centre), levels=LEVELS,
                       expect=("sample_failed", "sample_trip"))
    if figures["sample_failed"] != 0:
        raise ComparatorRunError(f"a measure missed its event at tap {tap}")
    trip = trip_point(figures, SAMPLE_RESOLUTION_V)
    if abs(trip - figures["sample_trip"]) > 1e-8:
        raise ComparatorRunError(f"trip point {trip:.6g} V disagrees with the deck's")
    if flag(figures, "step_bracketed") != 1:
        raise ComparatorRunError(f"the step window at tap {tap} found no flip")
    flip = midpoint(trials(figures, "step_time", "step_decision"), WINDOW_RESOLUTION_S)
    progress(f"  tap {tap}: trip point {trip * 1e3:+.4f} mV, isolation delay "
             f"{flag(figures, 'sample_isolation_delay') * 1e9:.2f} ns, "
             f"flip {flip * 1e9:.3f} ns from CLK")
    return flip, flag(figures, "sample_isolation_delay")


def measure_timing(corner):
    """Decision-time curve and sampling instants, in seconds from CLK crossing mid-rail."""
    # A step on IN flips the decision when it lands some 36 ns before the edge, because the
    # isolation's RC of about 50 ns delays it on its way to the gate. The comparator's own
    # instant is that flip time plus the isolation's delay, and the model filters IN by the
    # isolation itself.
    progress(f"comparator timing at {corner.name}")
    trip, overdrives, delays, falls, lag, tau = regeneration(corner)
    low_flip, low_delay = sampling_instant(corner, LOW_TAP, trip)
    high_flip, high_delay = sampling_instant(corner, HIGH_TAP, trip)
    for delay in (low_delay, high_delay):
        if not 0 < delay < 1e-6:
            raise ComparatorRunError(f"isolation delay {delay:.4g} s is out of range")
    low, high = low_flip + low_delay, high_flip + high_delay
    return {
        "decide_overdrives_v": [float(value) for value in overdrives],
        "decide_times_s": [float(value) for value in delays],
        "decide_tb_times_s": [float(value) for value in falls],
        "tb_lead_1mv_s": lag,
        "decide_1mv_s": float(np.interp(math.log(1e-3), np.log(overdrives[::-1]), delays[::-1])),
        "tau_s": tau,
        "sample_low_s": low,
        "sample_high_s": high,
        "skew_s": high - low,
        "isolation_delay_s": (low_delay + high_delay) / 2,
    }


def measure_noise(corner):
    """Input-referred rms noise of one decision, an estimate from .noise."""
    # ngspice has no periodic noise analysis and the kit's devices are silent in transient,
    # so this is an estimate: the density at a static operating point integrated over the
    # integration window's noise bandwidth.
    progress(f"comparator noise at {corner.name}")
    figures = simulate(corner, "comparator_noise", "SUTEL comparator input noise estimate",
                       noise_deck(input_device(corner.netlist)), levels=LEVELS,
                       expect=("noise_window", "noise_clock_level", "noise_sweep_points",
                               "noise_sweep_held", "noise_outa", "noise_outb",
                               "noise_t", "noise_tb", "noise_pair_vds", "noise_pair_vdsat",
                               "noise_isolation_resistor", "noise_input_pair"))

    # CLK held at VDD does give a balanced operating point, but with the pair in deep triode
    # (a few mV across it) under the collapsed latch, which is not the integration phase. CLK
    # is held instead at the highest level at which both outputs stay within 0.1 V of VDD:
    # the tail conducts and the pair is saturated, while the latch's PMOS pair is still off.
    # Higher up, mismatch samples latch in the operating point.
    level = figures["noise_clock_level"]
    if not 0 < figures["noise_sweep_held"] < figures["noise_sweep_points"] - 1:
        raise ComparatorRunError(
            f"the outputs leave VDD at CLK = {level:.3f} V, an end of the sweep")
    split = abs(figures["noise_outa"] - figures["noise_outb"])
    if split > BALANCE_LIMIT_V:
        raise ComparatorRunError(
            f"operating point at CLK = {level:.3f} V is not balanced, outputs split {split:.3f} V")
    if figures["noise_t"] > corner.vdd / 2 or figures["noise_tb"] < corner.vdd / 2:
        raise ComparatorRunError(f"operating point at CLK = {level:.3f} V has T decided")
    if figures["noise_pair_vds"] <= figures["noise_pair_vdsat"]:
        raise ComparatorRunError(f"input pair is not saturated at CLK = {level:.3f} V")

    # check that resistors and transistors make noise
    for name in ("noise_isolation_resistor", "noise_input_pair"):
        if not figures[name] > 0:
            raise ComparatorRunError(f"{name} contributes {figures[name]} V of noise")

    # take the integration time from the CLK crossing to the outputs' common mode at mid-rail
    window = figures["noise_window"]
    bandwidth = noise_bandwidth(window)

    # The isolation (50 kOhm into 1 pF) rolls VIN off above 3 MHz, so the density is taken at
    # the comparator's own inputs and integrated up to the window's noise bandwidth, above
    # which feedthrough makes it fall. The flicker part under the band is kept, because it
    # moves the threshold from one conversion to the next as well. At sf_cold the density
    # still falls at the band's top, so no flat floor can stand in for the integral. The
    # isolation's own kT/C noise, about 64 uV rms a side, is not in this figure.
    frequencies = series(figures, "noise_frequency")
    densities = series(figures, "noise_density")
    if len(frequencies) != len(densities):
        raise ComparatorRunError("the noise spectrum has unequal columns")
    rms = band_noise(frequencies, densities, bandwidth)
    density = rms / math.sqrt(bandwidth)
    progress(f"  CLK held at {level:.3f} V, integration window {window * 1e12:.0f} ps, "
             f"{rms * 1e3:.3f} mV rms, {density * 1e9:.2f} nV/rtHz as a flat equivalent")
    return {
        "noise_rms_v": rms,
        "noise_density_v_per_rthz": density,
        "noise_bandwidth_hz": bandwidth,
    }


def main():
    try:
        corner = Corner()
        figures = measure_timing(corner)
        figures.update(measure_noise(corner))
    except (SimulationError, ComparatorRunError) as error:
        print(f"comparator runs failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, list):
            for index, item in enumerate(value, start=1):
                print(f"{name}{index} = {item:.6g}")
        else:
            print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"ngspice CPU {usage.ru_utime + usage.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

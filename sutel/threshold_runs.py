"""Comparator thresholds in the quantizer block."""

import math
import os
import re
import sys

import numpy as np

from sutel.spice import SPICE, Corner, SimulationError, simulate

COMPARATORS = 15
LSB_V = 25e-3

# bisection in IN - REF at the comparator
HALF_WIDTH_V = 20e-3
WIDEN_FACTOR = 4
WIDEN_ROUNDS = 2
HALVINGS = 7
MAX_CONVERSIONS = 2 + WIDEN_ROUNDS + HALVINGS

# rail levels, as fractions of VDD
UNDECIDED_LOW = 0.2
UNDECIDED_HIGH = 0.8

# agreement between the deck and the replay
TRIAL_TOLERANCE_V = 1e-7
SHIFT_LIMIT_V = 1e-3

# timing of one conversion
EDGE_S = 0.1e-9
FIRST_STOP_S = 20.1e-9
READ_MARGIN_S = 0.5e-9
STEP_S = 0.1e-9
TRTOL = 0.5

# select node of line 0, which the low ends select, and the word-line inverter's trip
SELECT_NODE = "xq.xrom.x0"
TRIP_RAMP_S = 20e-9

# idle front end and ladder
SPARE_VREF_V = 0.9
SPARE_VREFH_V = 1.3

# quantizer copy with an input of its own for each isolation branch
QUANTIZER_FILE = os.path.join(SPICE, "sutel_quantizer.spice")
QUANTIZER = "sutel_quantizer"
COPY = "sutel_quantizer_own_inputs"
ISOLATION = "sutel_quantizer_isolation"
INPUT_WIRE = "sutel_wire_input"

NAME = "threshold_runs"
TITLE = "SUTEL comparator thresholds, fifteen bisections in the quantizer, each at its own tap"


class Bisection:
    """Brackets of all comparators, advanced together by one conversion at a time.

    A comparator reads 1 when IN - REF exceeds its offset. The high ends are tried first,
    then the low ends, and a bracket that does not hold is widened on its failing side only,
    since the tried end already bounds the offset from the other side.
    """

    def __init__(self, count=COMPARATORS, half_width=None):
        half_width = HALF_WIDTH_V if half_width is None else half_width
        self.count = count
        self.half_width = half_width
        self.low = np.full(count, -half_width)
        self.high = np.full(count, half_width)
        self.low_actual = np.full(count, math.nan)
        self.high_actual = np.full(count, math.nan)
        self.direction = np.zeros(count, dtype=int)
        self.widened = np.zeros(count, dtype=int)
        self.halvings = np.zeros(count, dtype=int)
        self.balanced = np.zeros(count, dtype=bool)
        self.balanced_actual = np.full(count, math.nan)
        self.high_decisions = None
        self.stage = "high"
        self.conversions = 0

    def trials(self):
        if self.stage == "high":
            return self.high.copy()
        if self.stage == "low":
            return self.low.copy()
        middle = (self.low + self.high) / 2
        return np.where(self.direction < 0, self.low,
                        np.where(self.direction > 0, self.high, middle))

    def done(self):
        return (self.stage == "search" and not self.direction.any()
                and bool(np.all(self.halvings >= HALVINGS)))

    def final(self):
        """True when the next conversion is the last halving of every comparator."""
        return (self.stage == "search" and not self.direction.any()
                and bool(np.all(self.halvings >= HALVINGS - 1)))

    def advance(self, decisions, actual, undecided=None):
        decisions = _flags(decisions, self.count, "decisions")
        actual = _levels(actual, self.count, "IN - REF")
        undecided = (np.zeros(self.count, dtype=bool) if undecided is None
                     else _flags(undecided, self.count, "undecided"))
        if self.done():
            raise ValueError("the bisection is complete, no further conversion is expected")
        if undecided.any() and not self.final():
            raise SimulationError(f"comparator {_numbers(undecided)} undecided before the last halving")
        self.conversions += 1

        # record the high ends
        if self.stage == "high":
            self.high_decisions = decisions.copy()
            self.high_actual = actual.copy()
            self.stage = "low"
            return

        # classify the brackets once both ends are known
        if self.stage == "low":
            self.low_actual = actual.copy()
            reversed_ends = decisions & ~self.high_decisions
            if reversed_ends.any():
                raise SimulationError(f"comparator {_numbers(reversed_ends)} reads 1 at the low end "
                                      "and 0 at the high end")
            self._widen(decisions & self.high_decisions, downward=True)
            self._widen(~decisions & ~self.high_decisions, downward=False)
            self.stage = "search"
            return

        # test the widened ends
        below = self.direction < 0
        above = self.direction > 0
        self.low_actual[below] = actual[below]
        self.high_actual[above] = actual[above]
        self.direction[(below & ~decisions) | (above & decisions)] = 0
        self._widen(below & decisions, downward=True)
        self._widen(above & ~decisions, downward=False)

        # halve the others
        halving = ~below & ~above
        settled = halving & undecided
        self.balanced[settled] = True
        self.balanced_actual[settled] = actual[settled]
        ones = halving & decisions & ~settled
        zeros = halving & ~decisions & ~settled
        middle = (self.low + self.high) / 2
        self.high[ones] = middle[ones]
        self.high_actual[ones] = actual[ones]
        self.low[zeros] = middle[zeros]
        self.low_actual[zeros] = actual[zeros]
        self.halvings[halving] += 1

    def _widen(self, mask, downward):
        if not mask.any():
            return
        exhausted = mask & (self.widened >= WIDEN_ROUNDS)
        if exhausted.any():
            span = self.half_width * WIDEN_FACTOR ** WIDEN_ROUNDS * 1e3
            raise SimulationError(f"comparator {_numbers(exhausted)} not bracketed within +-{span:g} mV")
        if downward:
            self.high[mask] = self.low[mask]
            self.high_actual[mask] = self.low_actual[mask]
            self.low[mask] = self.low[mask] * WIDEN_FACTOR
            self.low_actual[mask] = math.nan
            self.direction[mask] = -1
        else:
            self.low[mask] = self.high[mask]
            self.low_actual[mask] = self.high_actual[mask]
            self.high[mask] = self.high[mask] * WIDEN_FACTOR
            self.high_actual[mask] = math.nan
            self.direction[mask] = 1
        self.widened[mask] += 1

    def offsets(self):
        """Offsets and bracket widths. A comparator left balanced takes its last trial."""
        if not self.done():
            raise SimulationError(f"bisection incomplete after {self.conversions} conversions")
        offsets = np.where(self.balanced, self.balanced_actual,
                           (self.low_actual + self.high_actual) / 2)
        widths = self.high_actual - self.low_actual
        if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(widths))):
            raise SimulationError("a bracket end was never tried")
        if np.any(widths <= 0):
            raise SimulationError(f"comparator {_numbers(widths <= 0)} has an empty bracket")
        return offsets, widths


def _numbers(mask):
    return ", ".join(str(k + 1) for k in np.flatnonzero(mask))


def _levels(values, count, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{what} must be numbers") from None
    if array.shape != (count,):
        raise ValueError(f"{what} must hold {count} values, not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} holds a value that is not finite")
    return array


def _flags(values, count, what):
    array = np.asarray(values)
    if array.shape != (count,):
        raise ValueError(f"{what} must hold {count} values, not shape {array.shape}")
    if array.dtype != bool:
        raise ValueError(f"{what} must be true or false")
    return array


def read_decisions(t_levels, tb_levels, vdd, allow_undecided=False):
    """Decisions from the T and TB rails at the read time, and which rails sat between."""
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd} V is not a positive number")
    t_levels = _levels(t_levels, np.size(t_levels), "T levels")
    tb_levels = _levels(tb_levels, t_levels.size, "TB levels")
    low = UNDECIDED_LOW * vdd
    high = UNDECIDED_HIGH * vdd

    undecided = ((t_levels > low) & (t_levels < high)) | ((tb_levels > low) & (tb_levels < high))
    if undecided.any() and not allow_undecided:
        raise SimulationError(f"comparator {_numbers(undecided)} undecided at the read time")
    clashing = ~undecided & ((t_levels >= high) == (tb_levels >= high))
    if clashing.any():
        raise SimulationError(f"comparator {_numbers(clashing)}: TB is not the complement of T")
    return t_levels > vdd / 2, undecided


def check_reset(t_start, tb_start, vdd):
    """Every comparator starts reset (T low, TB high), or the operating point failed."""
    t_start = _levels(t_start, np.size(t_start), "T at time zero")
    tb_start = _levels(tb_start, t_start.size, "TB at time zero")
    bad = ~((t_start < UNDECIDED_LOW * vdd) & (tb_start > UNDECIDED_HIGH * vdd))
    if bad.any():
        raise SimulationError(f"comparator {_numbers(bad)} not reset at time zero, "
                              "so the operating point failed")


def latest_decision(data, vdd):
    """Latest T crossing after the CLK crossing among the comparators that read 1."""
    latest = None
    for k in np.flatnonzero(data["t"] > vdd / 2):
        if k not in data["rises"]:
            raise SimulationError(f"no T crossing printed for comparator {k + 1}")
        delay = data["rises"][k] - data["clk"]
        if not (math.isfinite(delay) and delay > 0):
            raise SimulationError(f"comparator {k + 1}: T crossed {delay:g} s after CLK")
        latest = delay if latest is None else max(latest, delay)
    if latest is None:
        raise SimulationError("no comparator read 1 at the high ends")
    return latest


def conversion_figures(figures, conversion, count=COMPARATORS):
    """Arrays of one conversion from the figures that the deck echoed."""
    def value(name):
        if name not in figures:
            raise SimulationError(f"deck printed no {name}")
        if not math.isfinite(figures[name]):
            raise SimulationError(f"deck printed {name} as not a number")
        return figures[name]

    def series(stem):
        return np.array([value(f"c{conversion}_{stem}{k}") for k in range(1, count + 1)])

    rises = {}
    for k in range(count):
        name = f"c{conversion}_rise{k + 1}"
        if name in figures:
            rises[k] = value(name)
    return {
        "trial": series("trial"),
        "shift": series("shift") * 1e-6,
        "t": series("t"),
        "tb": series("tb"),
        "t_start": series("tstart"),
        "tb_start": series("tbstart"),
        "clk": value(f"c{conversion}_clk"),
        "eval_rise": value(f"c{conversion}_eval_rise"),
        "eval_fall": value(f"c{conversion}_eval_fall"),
        "rises": rises,
    }


def select_fall(figures, low_ends, vdd):
    """Word-line trip, and the time from EVAL start until line 0 falls through it."""
    trip = figures.get("wordline_trip_v")
    if trip is None or not math.isfinite(trip):
        raise SimulationError("deck printed no word-line trip")
    if not UNDECIDED_LOW * vdd < trip < UNDECIDED_HIGH * vdd:
        raise SimulationError(f"word-line trip {trip:.4g} V lies outside the inverter's swing")

    # line 0 is the selected line only when every low end reads 0
    ones = low_ends["t"] > vdd / 2
    if ones.any():
        raise SimulationError(f"comparator {_numbers(ones)} read 1 at its low end, "
                              "so line 0 was not selected")

    fall = figures.get("c2_select_fall")
    if fall is None or not math.isfinite(fall):
        raise SimulationError("deck printed no c2_select_fall")
    if not low_ends["eval_rise"] < fall < low_ends["eval_fall"]:
        raise SimulationError(f"line 0 did not fall through the trip during EVAL "
                              f"(c2_select_fall = {fall:.4g} s)")
    return trip, fall - low_ends["eval_rise"]


def replay(figures, vdd, count=COMPARATORS):
    """Check the deck's trials against the bisection and return its result."""
    conversions = figures.get("conversions")
    if conversions is None or not math.isfinite(conversions) or conversions != int(conversions):
        raise SimulationError(f"deck printed no whole conversion count ({conversions})")
    conversions = int(conversions)
    if not 2 <= conversions <= MAX_CONVERSIONS:
        raise SimulationError(f"deck ran {conversions} conversions")
    read_at = figures.get("read_at_s")
    if read_at is None or not math.isfinite(read_at):
        raise SimulationError("deck printed no read time")

    state = Bisection(count)
    runs = []
    for number in range(1, conversions + 1):
        data = conversion_figures(figures, number, count)
        check_reset(data["t_start"], data["tb_start"], vdd)

        # compare the deck's trials with the bisection's own
        expected = state.trials()
        off = np.abs(data["trial"] - expected) > TRIAL_TOLERANCE_V
        if off.any():
            k = int(np.flatnonzero(off)[0])
            raise SimulationError(f"conversion {number}, comparator {k + 1}: deck tried "
                                  f"{data['trial'][k]:.6g} V, bisection expects {expected[k]:.6g} V")

        # check that the comparator sees the sources' difference
        if np.any(np.abs(data["shift"]) > SHIFT_LIMIT_V):
            k = int(np.argmax(np.abs(data["shift"])))
            raise SimulationError(f"conversion {number}: IN - REF{k + 1} lies "
                                  f"{data['shift'][k] * 1e3:.3g} mV from the sources' difference")

        # check that EVAL has ended by the read time
        if not (data["clk"] < data["eval_rise"] < data["eval_fall"] < read_at):
            raise SimulationError(f"conversion {number}: EVAL from {data['eval_rise']:.4g} s to "
                                  f"{data['eval_fall']:.4g} s does not lie between CLK at "
                                  f"{data['clk']:.4g} s and the read at {read_at:.4g} s")

        decisions, undecided = read_decisions(data["t"], data["tb"], vdd, allow_undecided=state.final())
        state.advance(decisions, expected + data["shift"], undecided)
        runs.append(data)

    if figures.get("failed", 1) != 0:
        raise SimulationError("deck flagged a bracket that does not hold")
    offsets, widths = state.offsets()
    first = runs[0]
    trip, select_delay = select_fall(figures, runs[1], vdd)
    return {
        "offsets_v": [float(offset) for offset in offsets],
        "resolution_v": float(np.max(widths)),
        "conversions": state.conversions,
        "eval_start_s": first["eval_rise"] - first["clk"],
        "eval_end_s": first["eval_fall"] - first["clk"],
        "decide_s": latest_decision(first, vdd),
        "wordline_trip_v": trip,
        "select_fall_s": select_delay,
        "undecided": int(np.count_nonzero(state.balanced)),
    }


def check_inputs(source_ohm, taps_v, tap_ohm):
    try:
        source_ohm = float(source_ohm)
    except (TypeError, ValueError):
        raise ValueError("source_ohm must be a number") from None
    if not (math.isfinite(source_ohm) and source_ohm > 0):
        raise ValueError(f"source_ohm {source_ohm} is not a positive resistance")
    taps_v = _levels(taps_v, COMPARATORS, "taps_v")
    tap_ohm = _levels(tap_ohm, COMPARATORS, "tap_ohm")
    if np.any(tap_ohm <= 0):
        raise ValueError("tap_ohm holds a resistance that is not positive")
    if np.any(np.diff(taps_v) <= 0):
        raise ValueError("taps_v must rise from TAP1 to TAP15")
    return source_ohm, taps_v, tap_ohm


def _logical_lines(text):
    """Netlist lines with their continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def quantizer_copy(text, count=COMPARATORS):
    """The quantizer subcircuit with isolation branch k fed from FEEDk instead of IN.

    Every instance keeps its place, so a mismatch sample gives each device the draws that
    it gets in the channel. IN keeps only its wire load, and anything else on IN fails.
    """
    logical = _logical_lines(text)
    heads = [[word.lower() for word in line.split()[:2]] for line in logical]
    starts = [position for position, head in enumerate(heads) if head == [".subckt", QUANTIZER]]
    if len(starts) != 1:
        raise SimulationError(f"{QUANTIZER_FILE} defines {QUANTIZER} {len(starts)} times, not once")
    first = starts[0]
    ends = [position for position in range(first + 1, len(logical))
            if heads[position][:1] == [".ends"]]
    if not ends:
        raise SimulationError(f"{QUANTIZER_FILE}: {QUANTIZER} has no .ends")
    last = ends[0]

    # ports
    ports = logical[first].split()[2:]
    expected = ["IN"] + [f"TAP{k}" for k in range(1, count + 1)]
    if any(port.upper() not in {name.upper() for name in ports} for port in expected):
        raise SimulationError(f"{QUANTIZER} lacks one of the ports IN, TAP1 to TAP{count}")
    feeds = [f"FEED{k}" for k in range(1, count + 1)]

    # reroute the isolation branches
    body = []
    branches = []
    wires = 0
    for line in logical[first + 1:last]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            body.append(line)
            continue
        nodes = [word.upper() for word in words[1:-1]]
        if "IN" not in nodes:
            body.append(line)
            continue
        match = re.fullmatch(r"XI(\d+)", words[0], re.IGNORECASE)
        if match and len(words) == 5 and nodes[0] == "IN" and words[-1].lower() == ISOLATION:
            k = int(match.group(1))
            if nodes[1] != f"IN{k}":
                raise SimulationError(f"{QUANTIZER}: {words[0]} does not drive IN{k}")
            branches.append(k)
            body.append(" ".join([words[0], f"FEED{k}"] + words[2:]))
            continue
        if words[-1].lower() == INPUT_WIRE and nodes == ["IN", "VSS"]:
            wires += 1
            body.append(line)
            continue
        raise SimulationError(f"{QUANTIZER}: {words[0]} is on IN, and the copy feeds only "
                              "the isolation branches from their own inputs")
    if branches != list(range(1, count + 1)):
        raise SimulationError(f"{QUANTIZER}: isolation branches on IN are {branches}, "
                              f"not XI1 to XI{count} in order")
    if wires != 1:
        raise SimulationError(f"{QUANTIZER}: {wires} input wire loads on IN, not one")

    header = [f".subckt {COPY} " + " ".join(ports), "+ " + " ".join(feeds)]
    return header + body + [f".ends {COPY}"], ports + feeds


def fixture(source_ohm, taps_v, tap_ohm, ports):
    lines = [
        "* supply",
        "VDD vdd 0 {vdd}",
        "",
        "* clock, one rising edge a conversion",
        f"VCLK clk_source 0 pulse(0 {{vdd}} {EDGE_S:.6g} 1n 1n 1u 2u)",
        "RCLK clk_source clk 50",
        "",
        "* each isolation branch from its own copy of the amplifier output",
        "* Comparator k decides when IN is near TAP k, so its feed starts at its own tap.",
    ]
    for k in range(1, COMPARATORS + 1):
        lines.append(f"VFEED{k} feed{k}_source 0 {taps_v[k - 1]:.9g}")
        lines.append(f"RFEED{k} feed{k}_source feed{k} {source_ohm:.9g}")
    lines += ["", "* taps, each from its own source through the ladder's resistance"]
    for k in range(1, COMPARATORS + 1):
        lines.append(f"VTAP{k} tap{k}_source 0 {taps_v[k - 1]:.9g}")
        lines.append(f"RTAP{k} tap{k}_source tap{k} {tap_ohm[k - 1]:.9g}")
    spare_taps = " ".join(f"spare_tap{k}" for k in range(1, COMPARATORS + 1))
    lines += [
        "",
        "* idle copies of the front end and ladder, ahead of the quantizer",
        "* ngspice draws mismatch in netlist order. With the channel's blocks in the channel's",
        "* order the comparators of a mismatch sample get the draws that they get in the channel.",
        f"VSPARE_REF spare_vref 0 {SPARE_VREF_V:g}",
        f"VSPARE_REFH spare_vrefh 0 {SPARE_VREFH_V:g}",
        "XSPARE_FE vdd 0 spare_vref spare_vref spare_vref spare_out sutel_frontend",
        f"XSPARE_LADDER spare_vrefh spare_vref {spare_taps} 0 sutel_ladder",
    ]

    # quantizer copy, its shared IN left with only its wire load
    nodes = {"VDD": "vdd", "VSS": "0", "CLK": "clk", "IN": "idle_in"}
    nodes.update({f"TAP{k}": f"tap{k}" for k in range(1, COMPARATORS + 1)})
    nodes.update({f"FEED{k}": f"feed{k}" for k in range(1, COMPARATORS + 1)})
    connections = " ".join(nodes.get(port.upper(), port.lower()) for port in ports)
    lines += ["", "VIDLE idle_in 0 0", f"XQ {connections} {COPY}", ""]

    # decouple each tap so that it recovers from the kick as in the channel
    lines += [f"XCTAP{k} tap{k} 0 sutel_ladder_decap" for k in range(1, COMPARATORS + 1)]
    lines.append("")

    sizes = "w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    lines += [
        "* copy of the word-line inverter on a slow ramp, for its trip",
        "* A DC sweep would solve the whole quantizer at every point, so the copy rides on the",
        "* first conversion instead. It draws its own mismatch, not that of line 0's inverter.",
        f"VTRIP trip_source 0 pwl(0 0 {TRIP_RAMP_S:.6g} {{vdd}})",
        "RTRIP trip_source trip_in 1k",
        f"XMTRIPN trip_out trip_in 0 0 sky130_fd_pr__nfet_01v8 {sizes}",
        f"XMTRIPP trip_out trip_in vdd vdd sky130_fd_pr__pfet_01v8 {sizes}",
        "",
    ]

    saved = ["v(clk)", "v(xq.xrom.eval)", f"v({SELECT_NODE})", "v(trip_in)", "v(trip_out)"]
    for k in range(1, COMPARATORS + 1):
        saved += [f"v(xq.in{k})", f"v(xq.t{k})", f"v(xq.tb{k})", f"v(xq.ref{k})"]
    lines.append(".save " + " ".join(saved))
    lines += [
        "",
        "* A trtol of 0.5 keeps the latches from resolving on truncation error. It gave every",
        "* offset of a mismatch sample as a 10 ps step limit did, with a quarter of the time",
        "* points. noopiter skips the direct operating point, which fails here before gmin",
        "* stepping succeeds, and KLU factors this matrix three times faster than Sparse.",
        f".options trtol={TRTOL} noopiter klu",
    ]
    return lines


def _conversion(number, taps_v):
    ks = range(1, COMPARATORS + 1)
    lines = [f"* conversion {number}"]
    for k in ks:
        lines += [f"let source = {taps_v[k - 1]:.9g} + trial{k}", f"alter vfeed{k} dc = source"]
    if number == 1:
        lines.append(f"tran {STEP_S:.6g} {FIRST_STOP_S:.6g}")
    else:
        lines.append(f"tran {STEP_S:.6g} $&stop")

    # clock and EVAL
    lines += [
        "let cross = -1",
        "meas tran cross when v(clk)=$&half rise=1",
        f'echo "c{number}_clk = $&cross"',
        "meas tran cross when v(xq.xrom.eval)=$&half rise=1",
        f'echo "c{number}_eval_rise = $&cross"',
        "meas tran cross when v(xq.xrom.eval)=$&half fall=1",
        f'echo "c{number}_eval_fall = $&cross"',
    ]
    if number == 1:
        lines += [
            "* read every conversion at one time, a margin after the first one's EVAL",
            f"let read_at = cross + {READ_MARGIN_S:.6g}",
            "let stop = read_at + 0.1n",
            'echo "read_at_s = $&read_at"',
            "",
            "* find the trip where the copy's output meets its input",
            "let cross = -1",
            "meas tran cross find v(trip_in) when v(trip_out)=v(trip_in)",
            "let trip = cross",
            'echo "wordline_trip_v = $&trip"',
        ]
    if number == 2:
        lines += [
            "* time the fall of line 0 through the trip",
            "let cross = -1",
            f"meas tran cross when v({SELECT_NODE})=$&trip fall=1",
            f'echo "c{number}_select_fall = $&cross"',
        ]

    # rails of each comparator
    for k in ks:
        lines += [
            f'echo "c{number}_trial{k} = $&trial{k}"',
            f"let level = (v(xq.in{k})[0] - v(xq.ref{k})[0] - trial{k}) * 1e6",
            f'echo "c{number}_shift{k} = $&level"',
            f"let level = v(xq.t{k})[0]",
            f'echo "c{number}_tstart{k} = $&level"',
            f"let level = v(xq.tb{k})[0]",
            f'echo "c{number}_tbstart{k} = $&level"',
            "let level = -1",
            f"meas tran level find v(xq.tb{k}) at=$&read_at",
            f'echo "c{number}_tb{k} = $&level"',
            "let level = -1",
            f"meas tran level find v(xq.t{k}) at=$&read_at",
            f'echo "c{number}_t{k} = $&level"',
            f"let decision{k} = level gt half",
        ]
        if number == 1:
            lines += [
                f"if decision{k}",
                "  let cross = -1",
                f"  meas tran cross when v(xq.t{k})=$&half rise=1",
                f'  echo "c{number}_rise{k} = $&cross"',
                "end",
            ]
    lines.append(f"let conversion = {number}")
    return lines


def _widen_lines(k, downward, indent):
    pad = " " * indent
    if downward:
        moves = [f"let high{k} = low{k}", f"let low{k} = low{k} * {WIDEN_FACTOR}"]
    else:
        moves = [f"let low{k} = high{k}", f"let high{k} = high{k} * {WIDEN_FACTOR}"]
    return [
        f"{pad}if widened{k} ge {WIDEN_ROUNDS}",
        f"{pad}  let failed = 1",
        f"{pad}else",
        *(f"{pad}  {move}" for move in moves),
        f"{pad}  let direction{k} = {-1 if downward else 1}",
        f"{pad}  let widened{k} = widened{k} + 1",
        f"{pad}end",
    ]


def control(taps_v):
    ks = range(1, COMPARATORS + 1)
    lines = [
        ".control",
        "",
        "* declare the loop vectors",
        "* A vector first made after a tran belongs to that run's plot and is lost at the next one.",
        "let supply = @vdd[dc]",
        'echo "supply_v = $&supply"',
        "let half = supply / 2",
        "let read_at = 0",
        "let stop = 0",
        "let trip = 0",
        "let conversion = 0",
        "let failed = 0",
        "let pending = 1",
    ]
    for k in ks:
        lines += [
            f"let low{k} = {-HALF_WIDTH_V:.9g}",
            f"let high{k} = {HALF_WIDTH_V:.9g}",
            f"let trial{k} = 0",
            f"let decision{k} = 0",
            f"let highend{k} = 0",
            f"let direction{k} = 0",
            f"let widened{k} = 0",
            f"let halvings{k} = 0",
        ]

    # try both ends
    lines += ["", "* high ends"]
    lines += [f"let trial{k} = high{k}" for k in ks]
    lines += _conversion(1, taps_v)
    lines += [f"let highend{k} = decision{k}" for k in ks]
    lines += ["", "* low ends"]
    lines += [f"let trial{k} = low{k}" for k in ks]
    lines += _conversion(2, taps_v)

    # widen the brackets that do not hold, on their failing side
    lines += ["", "* widen brackets whose ends read alike"]
    for k in ks:
        lines += [f"if (highend{k} eq 1) and (decision{k} eq 1)"]
        lines += _widen_lines(k, downward=True, indent=2)
        lines += ["end", f"if (highend{k} eq 0) and (decision{k} eq 0)"]
        lines += _widen_lines(k, downward=False, indent=2)
        lines += ["end", f"if (highend{k} eq 0) and (decision{k} eq 1)", "  let failed = 1", "end"]

    # search until every comparator is bracketed and halved
    for number in range(3, MAX_CONVERSIONS + 1):
        lines += ["", f"* search, conversion {number}", "let pending = 0"]
        for k in ks:
            lines += [f"if (direction{k} ne 0) or (halvings{k} lt {HALVINGS})", "  let pending = 1", "end"]
        lines.append("if (failed eq 0) and (pending eq 1)")
        for k in ks:
            lines += [
                f"if direction{k} lt 0",
                f"  let trial{k} = low{k}",
                "else",
                f"  if direction{k} gt 0",
                f"    let trial{k} = high{k}",
                "  else",
                f"    let trial{k} = (low{k} + high{k}) / 2",
                "  end",
                "end",
            ]
        lines += _conversion(number, taps_v)
        for k in ks:
            lines += [
                f"if direction{k} lt 0",
                f"  if decision{k} eq 0",
                f"    let direction{k} = 0",
                "  else",
                *_widen_lines(k, downward=True, indent=4),
                "  end",
                "else",
                f"  if direction{k} gt 0",
                f"    if decision{k} eq 1",
                f"      let direction{k} = 0",
                "    else",
                *_widen_lines(k, downward=False, indent=6),
                "    end",
                "  else",
                f"    if decision{k} eq 1",
                f"      let high{k} = trial{k}",
                "    else",
                f"      let low{k} = trial{k}",
                "    end",
                f"    let halvings{k} = halvings{k} + 1",
                "  end",
                "end",
            ]
        lines.append("end")

    lines += ["", 'echo "conversions = $&conversion"', 'echo "failed = $&failed"', ".endc"]
    return lines


def measure_thresholds(corner, source_ohm, taps_v, tap_ohm):
    source_ohm, taps_v, tap_ohm = check_inputs(source_ohm, taps_v, tap_ohm)
    with open(QUANTIZER_FILE) as handle:
        copy, ports = quantizer_copy(handle.read())
    body = "\n".join(copy + [""] + fixture(source_ohm, taps_v, tap_ohm, ports) + [""]
                     + control(taps_v))
    # the ladder file for its tap capacitor, which a drawn ladder's netlist does not hold
    figures = simulate(corner, NAME, TITLE, body,
                       levels=("sutel_frontend.spice", "sutel_ladder.spice", "sutel_quantizer.spice"),
                       expect=("supply_v", "read_at_s", "conversions", "failed", "wordline_trip_v"))
    if abs(figures["supply_v"] - corner.vdd) > 1e-3:
        raise SimulationError(f"deck supply is {figures['supply_v']} V, the corner's {corner.vdd} V")
    return replay(figures, corner.vdd)


def main():
    corner = Corner()

    # stand-ins for the front end and the ladder
    source_ohm = 10.0
    taps_v = [0.925 + 0.025 * k for k in range(COMPARATORS)]
    tap_ohm = [1000.0] * COMPARATORS
    print(f"stand-in inputs: each IN through {source_ohm:g} Ohm at its own tap, taps "
          f"{taps_v[0]:.3f} to {taps_v[-1]:.3f} V through {tap_ohm[0]:g} Ohm each")
    print(f"bisecting {COMPARATORS} comparators at {corner.name}, seed {corner.seed}", file=sys.stderr)
    try:
        result = measure_thresholds(corner, source_ohm, taps_v, tap_ohm)
    except (SimulationError, ValueError, OSError) as error:
        print(f"threshold runs failed: {error}", file=sys.stderr)
        return 1

    for k, offset in enumerate(result["offsets_v"], start=1):
        print(f"offset{k}_mv = {offset * 1e3:.4f}")
    print(f"resolution_mv = {result['resolution_v'] * 1e3:.4f}")
    print(f"conversions = {result['conversions']}")
    print(f"undecided = {result['undecided']}")
    print(f"eval_start_ns = {result['eval_start_s'] * 1e9:.4f}")
    print(f"eval_end_ns = {result['eval_end_s'] * 1e9:.4f}")
    print(f"decide_ns = {result['decide_s'] * 1e9:.4f}")
    print(f"wordline_trip_v = {result['wordline_trip_v']:.4f}")
    print(f"select_fall_ns = {result['select_fall_s'] * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""SUTEL channel model."""

import cmath
import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.signal import lfilter, lfilter_zi

from .measure import sndr_db, transition_levels
from .patterns import COMPARATORS, INTERLOCKS, LINES, select_lines

INPUT_LSB = 6.25e-3          # V across the shunt
LADDER_LSB = 25e-3           # V at the ladder and the amplifier output
FULL_SCALE = 16 * INPUT_LSB
SHUNT_OHM = 10.0
PERIOD = 1e-6
FIRST_EDGE = 0.2e-6          # CLK starts rising
CLOCK_MIDPOINT = 0.5e-9      # 1 ns edge, so CLK crosses mid-rail here after the start
STEP = 5e-9                  # amplifier integration step
RESPONSE_FREQUENCY = 450e3   # the front end's amplitude and phase are measured here

SINE_SAMPLES = 4096
SINE_CYCLES = 1847           # prime, so 450.9 kHz visits every code phase
LEAD_IN = 16                 # conversions dropped while the amplifier settles


class ModelError(ValueError):
    pass


def _number(results, key, block, positive=False, minimum=None):
    if key not in results:
        raise ModelError(f"{block} result has no {key}")
    try:
        value = float(results[key])
    except (TypeError, ValueError):
        raise ModelError(f"{block} result {key} = {results[key]!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{block} result {key} is {value}")
    if positive and value <= 0:
        raise ModelError(f"{block} result {key} = {value:g} must be positive")
    if minimum is not None and value < minimum:
        raise ModelError(f"{block} result {key} = {value:g} is below {minimum:g}")
    return value


def _numbers(results, key, block, count=COMPARATORS, least=None):
    if key not in results:
        raise ModelError(f"{block} result has no {key}")
    values = results[key]
    try:
        values = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{block} result {key} is not a list of numbers") from None
    if least is not None:
        if values.ndim != 1 or values.size < least:
            raise ModelError(f"{block} result {key} holds {values.size} values, not {least} or more")
    elif values.shape != (count,):
        raise ModelError(f"{block} result {key} holds {values.size} values, not {count}")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{block} result {key} holds a value that is not finite")
    return values


@dataclass(frozen=True)
class FrontEnd:
    """Difference amplifier: V(OUT) = V0 + G Vin through a two-pole loop and a slew limit.

    The closed loop is H(f) = 1 / (1 - (f / natural)^2 + j f / (quality natural)). Its
    natural frequency and quality are solved from the measured response at 450 kHz, so a
    450 kHz input arrives with the measured amplitude and phase.
    """

    gain: float
    output_at_zero: float
    natural: float
    quality: float
    slew_rise: float
    slew_fall: float

    @classmethod
    def from_results(cls, results):
        block = "front-end"
        amplitude = _number(results, "amplitude_db", block)
        delay = _number(results, "delay_s", block, positive=True)

        # solve 1 / H at 450 kHz for the two loop terms
        phase = 2 * math.pi * RESPONSE_FREQUENCY * delay
        inverse = 10 ** (-amplitude / 20) * complex(math.cos(phase), math.sin(phase))
        if not (inverse.real < 1 and inverse.imag > 0):
            raise ModelError(f"front-end response at {RESPONSE_FREQUENCY / 1e3:g} kHz "
                             f"({amplitude:.4g} dB, delay_s = {delay:.4g}) fits no two-pole loop")
        ratio = math.sqrt(1 - inverse.real)
        return cls(
            gain=_number(results, "gain", block, positive=True),
            output_at_zero=_number(results, "output_at_zero_v", block),
            natural=RESPONSE_FREQUENCY / ratio,
            quality=ratio / inverse.imag,
            slew_rise=_number(results, "slew_rise_v_per_s", block, positive=True),
            slew_fall=_number(results, "slew_fall_v_per_s", block, positive=True),
        )

    def response(self, frequency):
        """Closed-loop response against its DC value."""
        ratio = np.asarray(frequency, dtype=float) / self.natural
        return 1 / (1 - ratio ** 2 + 1j * ratio / self.quality)

    def settled(self, vin):
        return self.output_at_zero + self.gain * np.asarray(vin, dtype=float)

    def output(self, signal, start, stop, step=STEP):
        """V(OUT) on a time grid for an input Vin = signal(t)."""
        times = np.arange(start, stop + step, step)
        targets = self.settled(signal(times))

        # one step of the loop, exact for a straight line between grid points
        omega = 2 * math.pi * self.natural
        system = np.zeros((4, 4))
        system[:2, :2] = [[0.0, 1.0], [-omega ** 2, -omega / self.quality]]
        system[1, 2] = omega ** 2
        system *= step
        system[2, 3] = 1.0
        exact = expm(system)

        # terms of the state (a b; c d) and of the input's level and change (e f; g h)
        (a, b), (c, d) = exact[:2, :2]
        (e, f), (g, h) = exact[:2, 2:]
        rise, fall = self.slew_rise * step, self.slew_fall * step

        # step the level and its slope, the change clipped at either slew rate
        level, slope = float(targets[0]), 0.0
        levels = np.empty_like(targets)
        levels[0] = level
        for index in range(1, len(targets)):
            before, after = float(targets[index - 1]), float(targets[index])
            change = (a - 1) * level + b * slope + e * before + f * (after - before)
            slope = c * level + d * slope + g * before + h * (after - before)
            level += min(max(change, -fall), rise)
            slope = min(max(slope, -self.slew_fall), self.slew_rise)
            levels[index] = level
        return times, levels


@dataclass(frozen=True)
class Comparators:
    """Fifteen StrongARM comparators behind their input isolation, and the ROM's EVAL window.

    IN reaches each comparator through an RC of time constant isolation, and comparator k
    samples at its own instant after CLK crosses mid-rail. It reads one when the sampled
    input exceeds its threshold, and a decision of overdrive v drops TB and raises T at
    times read from the measured curves on a logarithmic scale of v. The noise added to
    each decision is an estimate from .noise at a static operating point, because ngspice
    has no periodic noise analysis and its devices are silent in transient.

    A one that arrives after EVAL start still selects its own line when TB falls before the
    line below has fallen through the word-line trip, because TB cuts that line's stack.
    """

    thresholds: tuple
    sample_delays: tuple
    isolation: float
    noise_rms: float
    overdrives: tuple
    decide_times: tuple
    falling_times: tuple
    eval_start: float
    eval_end: float
    select_fall: float

    @classmethod
    def from_results(cls, front_end, thresholds, timing, noise):
        taps = _numbers(front_end, "taps_v", "front-end")
        offsets = _numbers(thresholds, "offsets_v", "threshold")
        eval_start = _number(thresholds, "eval_start_s", "threshold", positive=True)
        eval_end = _number(thresholds, "eval_end_s", "threshold", positive=True)
        if eval_end <= eval_start:
            raise ModelError(f"EVAL ends at {eval_end:g} s, before it starts at {eval_start:g} s")
        select_fall = _number(thresholds, "select_fall_s", "threshold", positive=True)
        if eval_start + select_fall >= eval_end:
            raise ModelError(f"threshold result select_fall_s = {select_fall:g} ends after EVAL")

        # sampling instant moves with the input common mode, so interpolate along the taps
        low = _number(timing, "sample_low_s", "timing")
        high = _number(timing, "sample_high_s", "timing")
        share = (taps - taps[0]) / (taps[-1] - taps[0]) if taps[-1] != taps[0] else 0 * taps
        delays = low + (high - low) * share

        # decision times, largest overdrive first
        overdrives = _numbers(timing, "decide_overdrives_v", "timing", least=2)
        times = _numbers(timing, "decide_times_s", "timing", count=overdrives.size)
        falls = _numbers(timing, "decide_tb_times_s", "timing", count=overdrives.size)
        order = np.argsort(overdrives)[::-1]
        overdrives, times, falls = overdrives[order], times[order], falls[order]
        if np.any(overdrives <= 0) or np.any(np.diff(overdrives) >= 0):
            raise ModelError("timing result decide_overdrives_v must be distinct and positive")
        if np.any(np.diff(times) <= 0):
            raise ModelError("timing result decide_times_s must grow as the overdrive falls")
        if np.any(np.diff(falls) <= 0):
            raise ModelError("timing result decide_tb_times_s must grow as the overdrive falls")
        if np.any(falls <= 0) or np.any(falls >= times):
            raise ModelError("timing result decide_tb_times_s must lie between CLK and T rising")

        isolation = _number(timing, "isolation_delay_s", "timing", positive=True) / math.log(2)
        return cls(
            thresholds=tuple(taps + offsets),
            sample_delays=tuple(delays),
            isolation=isolation,
            noise_rms=_number(noise, "noise_rms_v", "noise", minimum=0.0),
            overdrives=tuple(overdrives),
            decide_times=tuple(times),
            falling_times=tuple(falls),
            eval_start=eval_start,
            eval_end=eval_end,
            select_fall=select_fall,
        )

    @property
    def deadline(self):
        """Latest TB fall, after CLK, that still cuts the line below."""
        return self.eval_start + self.select_fall

    def decision_time(self, overdrive):
        """T rises at t(v), straight between points on ln v and extended from the end pairs."""
        return self._on_curve(self.decide_times, overdrive)

    def falling_time(self, overdrive):
        """TB falls, on the same terms as decision_time."""
        return self._on_curve(self.falling_times, overdrive)

    def _on_curve(self, times, overdrive):
        logs = -np.log(np.asarray(self.overdrives))
        times = np.asarray(times)
        with np.errstate(divide="ignore"):
            position = -np.log(np.abs(np.asarray(overdrive, dtype=float)))
        inside = np.interp(position, logs, times)
        below = times[-1] + (position - logs[-1]) * (times[-1] - times[-2]) / (logs[-1] - logs[-2])
        above = times[0] + (position - logs[0]) * (times[1] - times[0]) / (logs[1] - logs[0])
        return np.where(position > logs[-1], below, np.where(position < logs[0], above, inside))

    def decide(self, levels, noise=None):
        """Ones in time for their own line, and the time each late one arrives (NaN for none).

        A comparator still balanced at EVAL end keeps T low, so it reads zero.
        """
        overdrive = np.asarray(levels, dtype=float) - np.asarray(self.thresholds)
        if noise is not None:
            overdrive = overdrive + noise
        finish = self.decision_time(overdrive)
        one = overdrive > 0
        undecided = finish > self.eval_end
        early = one & ~undecided & ((finish <= self.eval_start)
                                    | (self.falling_time(overdrive) <= self.deadline))
        late = one & ~undecided & ~early
        late_times = np.where(late, finish, np.nan)
        return early, late_times, undecided


# SUTEL encoder
def sutel_lines(pattern, late=()):
    """Lines whose select node falls, for the pattern at EVAL start and later ones in order.

    A line fires once its stack conducts and stays low on its keeper. A fallen select node
    among the three lines below holds a line off.
    """
    pattern = list(pattern)
    fired = select_lines(pattern)
    for comparator in late:
        pattern[comparator - 1] = 1
        for line in select_lines(pattern):
            if line in fired or any(0 < line - low <= INTERLOCKS for low in fired):
                continue
            fired.append(line)
    return sorted(fired)


def sutel_code(lines):
    """A bit device for every set bit, so the bit lines read the OR of the words."""
    code = 0
    for line in lines:
        code |= line
    return code


# reference encoder: two-input NAND transition detector and a binary ROM
def nand_lines(pattern, undecided=()):
    """Line L fires for t(L) . /t(L+1), with t(0) at one and t(16) at zero.

    A comparator left at its mid level is read as one by its own gate and as zero by the
    gate below, which takes its complement, so both lines fire.
    """
    def high(k):
        return 1 if k < 1 else 0 if k > COMPARATORS else pattern[k - 1] or k in undecided

    def low(k):
        return 0 if k < 1 else 1 if k > COMPARATORS else (not pattern[k - 1]) or k in undecided

    return [line for line in range(LINES) if high(line) and low(line + 1)]


def nand_code(lines):
    """Bit devices on the cleared bits, so the bit lines read the AND of the words."""
    code = LINES - 1
    for line in lines:
        code &= line
    return code


@dataclass
class Record:
    """Per-conversion results of both encoders on the same comparator decisions."""

    ones: np.ndarray
    sutel: np.ndarray
    sutel_lines: np.ndarray
    nand: np.ndarray
    nand_lines: np.ndarray
    late: int
    undecided: int

    def summary(self):
        return {
            "sutel_not_one_line": int(np.count_nonzero(self.sutel_lines != 1)),
            "sutel_error_lsb": int(np.max(np.abs(self.sutel - self.ones))),
            "nand_not_one_line": int(np.count_nonzero(self.nand_lines != 1)),
            "nand_error_lsb": int(np.max(np.abs(self.nand - self.ones))),
        }


def encode(early, late_times, undecided):
    """Run both encoders on each conversion's decisions."""
    count = len(early)
    ones = np.zeros(count, dtype=int)
    sutel = np.zeros(count, dtype=int)
    sutel_count = np.zeros(count, dtype=int)
    nand = np.zeros(count, dtype=int)
    nand_count = np.zeros(count, dtype=int)
    for index in range(count):
        pattern = [int(bit) for bit in early[index]]
        arrivals = late_times[index]
        order = [int(k) + 1 for k in np.argsort(arrivals) if np.isfinite(arrivals[k])]
        final = list(pattern)
        for comparator in order:
            final[comparator - 1] = 1
        balanced = {int(k) + 1 for k in np.flatnonzero(undecided[index])}

        lines = sutel_lines(pattern, order)
        reference = nand_lines(final, balanced)
        ones[index] = sum(final)
        sutel[index], sutel_count[index] = sutel_code(lines), len(lines)
        nand[index], nand_count[index] = nand_code(reference), len(reference)
    return Record(ones, sutel, sutel_count, nand, nand_count,
                  int(np.count_nonzero(np.isfinite(late_times))), int(np.count_nonzero(undecided)))


@dataclass(frozen=True)
class Channel:
    front_end: FrontEnd
    comparators: Comparators

    @classmethod
    def from_results(cls, front_end, thresholds, timing, noise):
        return cls(FrontEnd.from_results(front_end),
                   Comparators.from_results(front_end, thresholds, timing, noise))

    def sampled(self, signal, conversions, lead_in=0):
        """Amplifier output at each comparator's sampling instant of each conversion."""
        edges = FIRST_EDGE + CLOCK_MIDPOINT + PERIOD * np.arange(-lead_in, conversions)
        delays = np.asarray(self.comparators.sample_delays)
        start = edges[0] - PERIOD
        stop = edges[-1] + max(0.0, float(delays.max())) + STEP
        times, levels = self.front_end.output(signal, start, stop)

        # isolation RC on IN, exact for a straight line between grid points
        decay = math.exp(-STEP / self.comparators.isolation)
        share = self.comparators.isolation * (1 - decay) / STEP
        numerator, denominator = [1 - share, share - decay], [1, -decay]
        settled = lfilter_zi(numerator, denominator) * levels[0]
        gate, _ = lfilter(numerator, denominator, levels, zi=settled)
        instants = edges[:, None] + delays[None, :]
        return np.interp(instants, times, gate)[lead_in:], edges[lead_in:]

    def convert(self, signal, conversions, rng=None, lead_in=LEAD_IN):
        """Both encoders' codes for an input Vin = signal(t). Noise needs a seeded rng."""
        levels, _ = self.sampled(signal, conversions, lead_in)
        noise = None
        if rng is not None:
            noise = rng.normal(0.0, self.comparators.noise_rms, size=levels.shape)
        return encode(*self.comparators.decide(levels, noise))


# stimuli
def sine(cycles=SINE_CYCLES, samples=SINE_SAMPLES, amplitude=FULL_SCALE / 2, phase=0.3):
    """Coherent full-scale sine about mid-scale, as a shunt voltage."""
    frequency = cycles / (samples * PERIOD)

    def signal(time):
        return FULL_SCALE / 2 + amplitude * np.sin(2 * math.pi * frequency * (time - FIRST_EDGE) + phase)

    return signal, frequency


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def _spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)", text.lower())
    if not match:
        raise ModelError(f"{text!r} is not a SPICE number")
    scale = 1e6 if match.group(2) == "meg" else SUFFIX[match.group(2)]
    return float(match.group(1)) * scale


def read_pwl(path, source="ISHUNT"):
    """Time and value points of a PWL source line in a SPICE include file."""
    with open(path) as handle:
        text = handle.read()
    match = re.search(rf"^{source}\s+\S+\s+\S+\s+pwl\(([^)]*)\)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ModelError(f"{path} holds no PWL source {source}")
    fields = match.group(1).split()
    if len(fields) < 4 or len(fields) % 2:
        raise ModelError(f"{path}: PWL of {source} has {len(fields)} fields, not pairs")
    points = np.array([_spice_number(field) for field in fields]).reshape(-1, 2)
    if np.any(np.diff(points[:, 0]) <= 0):
        raise ModelError(f"{path}: PWL times of {source} do not rise")
    return points[:, 0], points[:, 1]


def ramp(path):
    """Shunt voltage of the ramp bench's current stimulus, and the conversions it holds."""
    times, currents = read_pwl(path)
    conversions = int(round((times[-1] - FIRST_EDGE) / PERIOD)) + 1

    def signal(time):
        return SHUNT_OHM * np.interp(time, times, currents)

    return signal, conversions


def ramp_inputs_lsb(signal, conversions):
    """Each conversion's input in LSB, read at its edge."""
    edges = FIRST_EDGE + PERIOD * np.arange(conversions)
    return signal(edges) / INPUT_LSB


# figures
def sndr(channel, rng=None, cycles=SINE_CYCLES, samples=SINE_SAMPLES, encoder="sutel"):
    signal, _ = sine(cycles, samples)
    record = channel.convert(signal, samples, rng)
    codes = record.sutel if encoder == "sutel" else record.nand
    return sndr_db(codes, cycles), record


def model_transitions(channel, signal, conversions):
    """Transition levels in LSB of the model's ramp, noise left out as in a transient run."""
    record = channel.convert(signal, conversions, rng=None)
    return transition_levels(ramp_inputs_lsb(signal, conversions), record.sutel), record


def loop_results(natural, quality):
    """Amplitude and phase delay at 450 kHz of a two-pole loop, as the front-end runs give them."""
    loop = FrontEnd(1.0, 0.0, natural, quality, 1.0, 1.0)
    response = complex(loop.response(RESPONSE_FREQUENCY))
    return {"amplitude_db": 20 * math.log10(abs(response)),
            "delay_s": -cmath.phase(response) / (2 * math.pi * RESPONSE_FREQUENCY)}


def ideal_channel(gain=4.0, noise_rms=0.0, natural=5e6, slew=5e6):
    """Channel with exact taps, no offsets and ample speed, for tests and the datasheet."""
    taps = 0.9 + LADDER_LSB * np.arange(1, COMPARATORS + 1)
    front_end = {"gain": gain, "output_at_zero_v": 0.9, **loop_results(natural, 0.5),
                 "slew_rise_v_per_s": slew, "slew_fall_v_per_s": slew, "taps_v": list(taps)}
    thresholds = {"offsets_v": [0.0] * COMPARATORS, "eval_start_s": 1e-9, "eval_end_s": 6e-9,
                  "select_fall_s": 0.7e-9}
    timing = {"sample_low_s": 0.1e-9, "sample_high_s": 0.1e-9, "isolation_delay_s": 1e-9,
              "decide_overdrives_v": [1e-3, 1e-4, 1e-5], "decide_times_s": [0.4e-9, 0.6e-9, 0.8e-9],
              "decide_tb_times_s": [0.1e-9, 0.3e-9, 0.5e-9]}
    return Channel.from_results(front_end, thresholds, timing, {"noise_rms_v": noise_rms})


def transition_error(model_levels, transistor_levels):
    """Largest model-transistor difference over the fifteen levels, and its transition."""
    model_levels = np.asarray(model_levels, dtype=float)
    transistor_levels = np.asarray(transistor_levels, dtype=float)
    if model_levels.shape != (COMPARATORS,) or transistor_levels.shape != (COMPARATORS,):
        raise ModelError("need fifteen transition levels from each side")
    for name, levels in (("model", model_levels), ("transistor", transistor_levels)):
        missing = np.flatnonzero(~np.isfinite(levels))
        if missing.size:
            raise ModelError(f"the {name} ramp has no transition {missing[0] + 1}")
    differences = model_levels - transistor_levels
    index = max(range(COMPARATORS), key=lambda k: (abs(differences[k]), -k))
    return float(abs(differences[index])), index + 1

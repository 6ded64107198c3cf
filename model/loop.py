"""Bang-bang loop of the slice, period by period: edge votes, proportional pump, integral path on the frequency word."""

from dataclasses import dataclass, field

import numpy as np

from ikadem.measure import MeasureError

from . import peak_distortion
from .fine_dynamics import FineDynamics, check_fraction

UI_S = 312.5e-12
WORD_BITS = 16
HALF_BITS = 8
FINE_CODES = 256
FRACTION_BITS = 8
WORD_MAX = 0xFF00              # rx_integral's ceiling, so the sigma-delta never needs code 256
PERIODS_PER_WORD = 2           # ring periods in one clk100 word of rx_logic
TABLE_STEP_S = 0.25e-12
TABLE_SPAN_UI = 0.6            # the edge tables reach this far either side of the first guess


@dataclass
class LoopParameters:
    """The loop's physical quantities at one corner."""
    up_fraction: float                     # ring frequency rise while an up vote is held
    dn_fraction: float                     # ring frequency fall while a down vote is held
    vote_latency_halves: int = 3           # capture, early/late gates, pump and the starving node's own lag
    integral: bool = True                  # rx_integral moves the frequency word
    # Periods from the end of a clk100 word's second period to the first period run at the code that
    # its votes give. In rx_logic the fine code changes 11 clk200 periods after the capture of a word's
    # later set (12 after the earlier set), three of them in the modulator's load on a clk100 rise and
    # its split add.
    integral_latency_periods: int = 11
    noise_mv: float = 1.0                  # input-referred, rms, at every edge sample
    seed: int = 1

    def __post_init__(self):
        for name in ("up_fraction", "dn_fraction"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise MeasureError(f"loop parameter {name} must be positive, got {value}")
        if self.vote_latency_halves < 1 or self.integral_latency_periods < 0:
            raise MeasureError("the vote latency must be at least 1 half period, the integral latency at least 0")


def word_for(fine, fraction=0):
    """Frequency word of a fine code and a fraction in 1/256 LSB."""
    if not (np.isfinite(fine) and np.isfinite(fraction) and fine == int(fine) and fraction == int(fraction)):
        raise MeasureError(f"fine code {fine} and fraction {fraction} must be whole numbers")
    if not 0 <= fraction < 1 << FRACTION_BITS:
        raise MeasureError(f"the fraction must lie from 0 to 255, got {fraction}")
    word = (int(fine) << FRACTION_BITS) + int(fraction)
    if not 0 <= word <= WORD_MAX:
        raise MeasureError(f"frequency word {word:#x} lies outside 0 to {WORD_MAX:#x}")
    return word


class SigmaDelta:
    """rx_sigma_delta: one clk200 edge a step, acc reset to 0."""

    def __init__(self):
        self.accumulator = 0

    def step(self, word):
        total = self.accumulator + (word & 0xFF)
        self.accumulator = total & 0xFF
        return (word >> FRACTION_BITS) + (total >> FRACTION_BITS)


def proportional_step_ui(vote_fraction, period_s):
    """Phase moved by one vote, which holds the pump on for one ring period."""
    return vote_fraction * period_s / UI_S


@dataclass
class EdgeTables:
    """Edge-channel levels for every boundary of the pattern on a grid of edge phases."""
    phases_s: np.ndarray
    levels_v: np.ndarray                   # [pattern position, phase]
    bits: np.ndarray

    @classmethod
    def from_pulse(cls, time_s, pulse_v, bits, centre_s):
        phases = np.arange(centre_s - TABLE_SPAN_UI * UI_S, centre_s + TABLE_SPAN_UI * UI_S, TABLE_STEP_S)
        return cls(phases, peak_distortion.edge_waveforms_v(time_s, pulse_v, bits, phases), np.asarray(bits))


def crossing_guess_s(time_s, pulse_v):
    """First guess of the edge lock point: half a UI after the phase of the widest vertical opening."""
    return peak_distortion.best_phase_s(time_s, pulse_v) + UI_S / 2


@dataclass
class Drive:
    """What the loop runs against: data rate, ring frequency drift, edge offsets, each as a function of word."""
    words: int
    data_ppm: object = 0.0                 # number or array over words
    ring_drift: object = 0.0               # fractional ring frequency change at frozen codes
    edge_offset_mv: object = 0.0
    blend: object = 0.0                    # weight of the second edge table (temperature), 0 to 1

    def series(self, name):
        value = getattr(self, name)
        if np.ndim(value) == 0:
            return np.full(self.words, float(value))
        value = np.asarray(value, float)
        if value.shape != (self.words,):
            raise MeasureError(f"drive {name} has {value.shape} values for {self.words} words")
        return value


@dataclass
class LoopResult:
    edge_phase_s: np.ndarray               # edge sampling phase at each period's first edge, before any slip is taken up
    fine: np.ndarray                       # code the ring runs at in each period
    slip_words: list = field(default_factory=list)
    votes: np.ndarray = field(default_factory=lambda: np.zeros(0))
    word: np.ndarray = field(default_factory=lambda: np.zeros(0, dtype=np.int32))  # frequency word during each period

    @property
    def slips(self):
        return len(self.slip_words)

    @property
    def slipped(self):
        return bool(self.slip_words)

    @property
    def slipped_at(self):
        return self.slip_words[0] if self.slip_words else -1


def simulate(parameters, ring_hz, word_start, tables, second_tables=None, drive=None, phase_start_s=None,
             pattern_start=0, dynamics=None, lsb_fraction=None):
    """Run the loop for drive.words ring periods from the frequency word word_start.

    ring_hz(fine) gives the ring frequency at the frozen coarse code. Phase is held in seconds on the
    pulse response's time axis: the edge between bit j and bit j+1 is sampled at phase + j UI. When
    the phase moves more than half a UI from the centre of the tables, a cycle slip is counted and
    the loop goes on one bit further along the pattern.

    With dynamics (a FineDynamics), every change of the fine code moves the phase by the DAC's change,
    lsb_fraction being one fine LSB as a fraction of the ring frequency."""
    drive = drive or Drive(words=1)
    words = drive.words
    data_ppm = drive.series("data_ppm")
    drift = drive.series("ring_drift")
    offset_v = drive.series("edge_offset_mv") * 1e-3
    blend = drive.series("blend")
    if second_tables is None:
        second_tables, blend = tables, np.zeros(words)
    if tables.levels_v.shape != second_tables.levels_v.shape:
        raise MeasureError("the two edge tables must share their grid")
    if isinstance(word_start, (bool, np.bool_)) or not isinstance(word_start, (int, np.integer)) \
            or not 0 <= word_start <= WORD_MAX:
        raise MeasureError(f"the starting word must be a whole number from 0 to {WORD_MAX:#x}, got {word_start!r}")
    if dynamics is not None:
        if not isinstance(dynamics, FineDynamics):
            raise MeasureError(f"the fine DAC dynamics must be a FineDynamics, not {type(dynamics).__name__}")
        if lsb_fraction is None:
            raise MeasureError("the fine DAC dynamics need the fine LSB as a fraction of the ring frequency")
        lsb_fraction = check_fraction(lsb_fraction)

    phases = tables.phases_s
    first, step = float(phases[0]), float(phases[1] - phases[0])
    count = phases.size
    centre = float(phases[count // 2])
    limit = 0.5 * UI_S
    cold, hot = tables.levels_v, second_tables.levels_v
    bits = tables.bits
    size = bits.size

    rng = np.random.default_rng(parameters.seed)
    noise = rng.normal(0.0, parameters.noise_mv * 1e-3, size=(words, 2))

    # Each vote acts for two half periods, starting vote_latency_halves after its own slot.
    latency = parameters.vote_latency_halves
    pending = [0] * (2 * words + latency + 4)
    up_step = parameters.up_fraction
    dn_step = parameters.dn_fraction

    # The whole delay from the edge samples to the fine register sits between the word and the
    # sigma-delta. The modulator then sees each word for two clk200 edges, as rx_sigma_delta does.
    word = int(word_start)
    word_queue = [word] * (parameters.integral_latency_periods + 1)
    modulator = SigmaDelta()
    pair_votes = 0

    phase = centre if phase_start_s is None else float(phase_start_s)
    history = np.empty(words)
    fine_history = np.empty(words, dtype=np.int16)
    word_history = np.empty(words, dtype=np.int32)
    vote_history = np.zeros(words, dtype=np.int8)
    frequency = {}
    changes = {}
    last_code = None
    slip_words, shift = [], 0

    for n in range(words):
        history[n] = phase
        if abs(phase - centre) > limit:
            step_bits = 1 if phase > centre else -1
            phase -= step_bits * UI_S
            shift += step_bits
            slip_words.append(n)
        code = modulator.step(word_queue[0])
        fine_history[n] = code
        word_history[n] = word
        if code not in frequency:
            frequency[code] = ring_hz(code)
        ring = frequency[code] * (1 + drift[n])
        ui = UI_S / (1 + data_ppm[n] * 1e-6)
        w = blend[n]
        net = 0
        for half in (0, 1):
            slot = 2 * n + half
            index = min(max(int((phase - first) / step + 0.5), 0), count - 1)
            position = (WORD_BITS * n + HALF_BITS * half + HALF_BITS - 1 + pattern_start + shift) % size
            if bits[position] != bits[(position + 1) % size]:
                level = cold[position, index]
                if w:
                    level += w * (hot[position, index] - level)
                late = (level + offset_v[n] + noise[n, half] > 0) == bool(bits[(position + 1) % size])
                vote = 1 if late else -1
                net += vote
                pending[slot + latency] |= 1 if vote > 0 else 2
                pending[slot + latency + 1] |= 1 if vote > 0 else 2
            state = pending[slot]
            gain = (up_step if state & 1 else 0.0) - (dn_step if state & 2 else 0.0)
            half_period = 0.5 / (ring * (1 + gain))
            phase += half_period - HALF_BITS * ui
        vote_history[n] = net

        # FINE DAC CHANGE
        # The change's charge is taken up within the period, so it moves the next period's phase.
        if dynamics is not None and last_code is not None and code != last_code:
            key = (last_code, code)
            if key not in changes:
                changes[key] = dynamics.move_ui(last_code, code, lsb_fraction) * UI_S
            phase -= changes[key]
        last_code = code

        # INTEGRAL PATH
        pair_votes += net
        if n % PERIODS_PER_WORD == PERIODS_PER_WORD - 1:
            if parameters.integral:
                word = min(max(word + pair_votes, 0), WORD_MAX)
            pair_votes = 0
        word_queue.append(word)
        word_queue.pop(0)

    return LoopResult(history, fine_history, slip_words, vote_history, word_history)

"""Bang-bang loop of the slice, word by word: edge votes, proportional pump, integral path on the fine code."""

from dataclasses import dataclass, field

import numpy as np

from ikadem.measure import MeasureError

from . import peak_distortion

UI_S = 312.5e-12
WORD_BITS = 16
HALF_BITS = 8
FINE_CODES = 256
TABLE_STEP_S = 0.25e-12
TABLE_SPAN_UI = 0.6            # the edge tables reach this far either side of the first guess


@dataclass
class LoopParameters:
    """The loop's physical quantities at one corner."""
    up_fraction: float                     # ring frequency rise while an up vote is held
    dn_fraction: float                     # ring frequency fall while a down vote is held
    vote_latency_halves: int = 3           # capture, early/late gates, pump and the starving node's own lag
    integral_threshold: int = 128          # net votes for one fine step, rx_integral's Threshold
    integral_latency_words: int = 5        # retimer, demux, accumulator and fine registers
    noise_mv: float = 1.0                  # input-referred, rms, at every edge sample
    seed: int = 1

    def __post_init__(self):
        for name in ("up_fraction", "dn_fraction"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise MeasureError(f"loop parameter {name} must be positive, got {value}")
        if self.vote_latency_halves < 1 or self.integral_threshold < 1 or self.integral_latency_words < 0:
            raise MeasureError("vote latency and integral threshold must be at least 1, integral latency at least 0")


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
    edge_phase_s: np.ndarray               # edge sampling phase at each word's first edge, before any slip is taken up
    fine: np.ndarray
    slip_words: list = field(default_factory=list)
    votes: np.ndarray = field(default_factory=lambda: np.zeros(0))

    @property
    def slips(self):
        return len(self.slip_words)

    @property
    def slipped(self):
        return bool(self.slip_words)

    @property
    def slipped_at(self):
        return self.slip_words[0] if self.slip_words else -1


def simulate(parameters, ring_hz, fine_start, tables, second_tables=None, drive=None, phase_start_s=None,
             pattern_start=0):
    """Run the loop for drive.words ring periods.

    ring_hz(fine) gives the ring frequency at the frozen coarse code. Phase is held in seconds on the
    pulse response's time axis: the edge between bit j and bit j+1 is sampled at phase + j UI. When
    the phase moves more than half a UI from the centre of the tables, a cycle slip is counted and
    the loop goes on one bit further along the pattern."""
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
    threshold = parameters.integral_threshold
    fine_delay = parameters.integral_latency_words

    phase = centre if phase_start_s is None else float(phase_start_s)
    fine_now = int(fine_start)
    fine_queue = [fine_now] * (fine_delay + 1)
    accumulator = 0
    history = np.empty(words)
    fine_history = np.empty(words, dtype=np.int16)
    vote_history = np.zeros(words, dtype=np.int8)
    frequency = {}
    slip_words, shift = [], 0

    for n in range(words):
        history[n] = phase
        if abs(phase - centre) > limit:
            step_bits = 1 if phase > centre else -1
            phase -= step_bits * UI_S
            shift += step_bits
            slip_words.append(n)
        fine_history[n] = fine_now
        code = fine_queue[0]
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

        # INTEGRAL PATH
        # As in rx_integral, a step keeps the remainder of the accumulator.
        accumulator += net
        if accumulator >= threshold:
            fine_now, accumulator = min(fine_now + 1, FINE_CODES - 1), accumulator - threshold
        elif accumulator <= -threshold:
            fine_now, accumulator = max(fine_now - 1, 0), accumulator + threshold
        fine_queue.append(fine_now)
        fine_queue.pop(0)

    return LoopResult(history, fine_history, slip_words, vote_history)

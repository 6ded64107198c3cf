"""Ring, sampler channels, data source and ring_guard as the logic sees them, one ring period a step."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ikadem.measure import MeasureError
from model.fine_dynamics import UI_S, FineDynamics
from model.ring_table import COARSE_CODES, FINE_CODES, RingTable

BAUD_HZ = 3.2e9
SAMPLES_PER_PERIOD = 16
CHANNELS = 18
DATA_CHANNELS = 16
EDGE_POSITIONS_UI = (7.5, 15.5)          # E0 between D7 and D8, E1 between D15 and the next D0
PATTERN_HALF_BITS = 16                   # training: sixteen ones, sixteen zeros
PRBS7_BITS = 127

HELD_AMPLITUDE_MV = 75.0                 # half of the 150 mVppd eye at the hold node
TRANSITION_UI = 0.4
NOISE_MV_RMS = 1.0
OFFSET_SIGMA_MV = 5.0                    # the DAC spans four sigma each way
VOTE_STEP_UI = 0.0075

TRIM_LSB_MV = 1.36
TRIM_MID = 16
TRIM_CODES = 32
NOISE_BUFFER_PERIODS = 4096

RESET_PULSE_S = 2e-9
HARMONIC_WAVEFRONTS = 3

# idle is a dead input with noise and silent one without. clock8 and hop8 reach the lock check only, each
# failing one part of its test: two transitions in 16 bits, and a transition that hops by 8 bits a word.
PATTERNS = ("training", "prbs7", "idle", "high", "silent", "clock8", "hop8")


class PlantError(ValueError):
    """A plant configuration or input that cannot be simulated."""


# HOLD-NODE PULSE
# A pulse response gives every pattern its intersymbol interference, so a lone bit is narrower than a UI
# at the threshold where the channel's memory makes it so. Each periodic pattern is summed from the
# pulse once, on a grid of TABLE_POINTS a UI, and read by linear interpolation.
TABLE_POINTS = 64
PULSE_HEADER = "# ui pulse"


class Pulse:
    """A bit's response at the hold node on a grid of UI, scaled so that a long run settles at 1."""

    def __init__(self, ui, values):
        ui = np.asarray(ui, dtype=float)
        values = np.asarray(values, dtype=float)
        if ui.ndim != 1 or ui.shape != values.shape or ui.size < 8:
            raise PlantError("a pulse needs matching columns of at least 8 points")
        if not (np.all(np.isfinite(ui)) and np.all(np.isfinite(values))):
            raise PlantError("a pulse holds a value that is not a number")
        steps = np.diff(ui)
        if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
            raise PlantError("a pulse's UI column must rise in equal steps")
        per_ui = 1.0 / steps.mean()
        if abs(per_ui - round(per_ui)) > 1e-6 or round(per_ui) < 4:
            raise PlantError(f"a pulse needs a whole number of points a UI, at least 4, not {per_ui:.4g}")
        self.per_ui = int(round(per_ui))
        self.start_ui = float(ui[0])
        settled = values.reshape(-1)[: values.size // self.per_ui * self.per_ui].reshape(-1, self.per_ui).sum(axis=0)
        if not np.all(settled > 0):
            raise PlantError("a long run of the pulse does not settle above zero")
        self.values = values / settled.mean()

    @classmethod
    def read(cls, path):
        """Two columns, UI from the bit's start and the pulse, under the header line."""
        path = Path(path)
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise PlantError(f"{path}: cannot read the pulse ({error.strerror})") from error
        rows = [line for line in lines if line.strip() and not line.startswith("#")]
        if PULSE_HEADER not in lines:
            raise PlantError(f"{path}: no '{PULSE_HEADER}' header line")
        try:
            table = np.array([[float(field) for field in row.split()] for row in rows])
        except ValueError as error:
            raise PlantError(f"{path}: a line is not two numbers ({error})") from error
        if table.ndim != 2 or table.shape[1] != 2:
            raise PlantError(f"{path}: every line needs two numbers")
        return cls(table[:, 0], table[:, 1])

    def periodic(self, levels):
        """One period of a repeating pattern of levels, TABLE_POINTS a UI, from the bit's start."""
        count = len(levels)
        grid = np.zeros(count * TABLE_POINTS)
        # Resample the pulse onto the table's grid, then add a copy for each bit, wrapped.
        ui = self.start_ui + np.arange(self.values.size) / self.per_ui
        fine = np.arange(math.floor(ui[0] * TABLE_POINTS), math.ceil(ui[-1] * TABLE_POINTS)) / TABLE_POINTS
        shape = np.interp(fine, ui, self.values, left=0.0, right=0.0)
        offset = round(fine[0] * TABLE_POINTS)
        for bit, level in enumerate(levels):
            index = (offset + bit * TABLE_POINTS + np.arange(shape.size)) % grid.size
            np.add.at(grid, index, level * shape)
        return grid


def prbs7_bits():
    """One period of x^7 + x^6 + 1 from the all-ones register."""
    state, bits = 0x7F, []
    for _ in range(PRBS7_BITS):
        bits.append(state >> 6 & 1)
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return np.array(bits, dtype=int)


TRAINING_BITS = np.repeat([1, 0], PATTERN_HALF_BITS)
CLOCK8_BITS = np.repeat([1, 0], PATTERN_HALF_BITS // 2)
HOP8_BITS = np.repeat([1, 0, 1, 0], [16, 24, 16, 8])
PRBS7_SEQUENCE = prbs7_bits()


def prbs7_violations(bits):
    """Bits that break b[n] = b[n-7] xor b[n-6], so any slip, reorder or flip shows whatever the alignment."""
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or bits.size < 8 or not np.all((bits == 0) | (bits == 1)):
        raise PlantError("a PRBS7 check needs at least 8 bits of 0 and 1")
    return int(np.count_nonzero(bits[7:] != bits[:-7] ^ bits[1:-6]))


def default_offsets_mv(seed):
    """Raw channel offsets, cut at three sigma so that every channel lies inside the DAC's range."""
    spread_mv = 3 * OFFSET_SIGMA_MV
    return np.clip(np.random.default_rng(seed + 1000).normal(0.0, OFFSET_SIGMA_MV, CHANNELS), -spread_mv, spread_mv)


def early_late_vote(before, edge, after):
    """+1 (ring faster) when the edge sample equals the bit after it, -1 when it equals the bit before, 0 with no transition."""
    if before == after:
        return 0
    return 1 if edge == after else -1


def run_length_samples(frequency_error, half_bits=PATTERN_HALF_BITS):
    """Mean run of equal decisions on the training pattern, in samples, for a ring frequency error."""
    return half_bits * (1 + frequency_error)


def walk_samples_per_word(frequency_error):
    """How far the pattern's transition moves through the 16 sample positions each ring period."""
    return SAMPLES_PER_PERIOD * frequency_error


@dataclass
class Period:
    decisions: list                      # 18 decisions, D0..D15, E0, E1
    period_s: float                      # clk200 high plus low
    stop_s: float                        # clk200 held low before this period by a ring reset pulse
    harmonic: bool


class Plant:
    def __init__(self, table, *, start_phase_ui=0.5, data_ppm=0.0, pattern="training", amplitude_mv=HELD_AMPLITUDE_MV,
                 transition_ui=TRANSITION_UI, offsets_mv=None, noise_mv_rms=NOISE_MV_RMS, vote_step_ui=VOTE_STEP_UI,
                 seed=1, harmonic_start=False, detector_periods=2, pulse=None, dead_offset_mv=0.0, dynamics=None):
        if not isinstance(table, RingTable):
            raise PlantError(f"the plant needs a RingTable, not {type(table).__name__}")
        if pattern not in PATTERNS:
            raise PlantError(f"pattern must be one of {PATTERNS}, not {pattern!r}")
        if not 0 < transition_ui < 1:
            raise PlantError(f"the transition must be shorter than a UI and positive, got {transition_ui} UI")
        if not amplitude_mv > 0:
            raise PlantError(f"the amplitude must be positive, got {amplitude_mv} mV")
        if not 0 <= vote_step_ui <= 0.05:
            raise PlantError(f"a vote step of {vote_step_ui} UI is outside 0 to 0.05 UI")
        if not abs(data_ppm) < 1e4:
            raise PlantError(f"a data rate offset of {data_ppm} ppm is not a small offset")
        if noise_mv_rms < 0:
            raise PlantError("noise must not be negative")
        if detector_periods < 1:
            raise PlantError("the mode detector needs at least one ring period")
        if pulse is not None and not isinstance(pulse, Pulse):
            raise PlantError(f"the pulse must be a Pulse, not {type(pulse).__name__}")
        if dynamics is not None and not isinstance(dynamics, FineDynamics):
            raise PlantError(f"the fine DAC dynamics must be a FineDynamics, not {type(dynamics).__name__}")
        if not (math.isfinite(dead_offset_mv) and abs(dead_offset_mv) < amplitude_mv):
            raise PlantError(f"a dead input's offset of {dead_offset_mv} mV is not a small offset")
        if offsets_mv is None:
            offsets_mv = default_offsets_mv(seed)
        offsets_mv = np.asarray(offsets_mv, dtype=float)
        if offsets_mv.shape != (CHANNELS,) or not np.all(np.isfinite(offsets_mv)):
            raise PlantError(f"offsets need {CHANNELS} finite values in mV, got shape {offsets_mv.shape}")

        self.table = table
        self.data_ppm = float(data_ppm)
        self._pattern = pattern
        self.previous_pattern = pattern
        self.shift_bits = self.previous_shift_bits = 0
        self.switch_ui = -math.inf            # positions before this still carry the previous pattern
        self.amplitude_mv = float(amplitude_mv)
        self.transition_ui = float(transition_ui)
        self.offsets_mv = offsets_mv
        self.noise_mv_rms = float(noise_mv_rms)
        self.vote_step_ui = float(vote_step_ui)
        self.detector_periods = int(detector_periods)
        self.dead_offset_mv = float(dead_offset_mv)   # common offset of a dead input, as a DC path on the pads gives
        self.dynamics = dynamics

        # STATE
        self.time_s = 0.0                      # start of the current period (D0's sampling instant)
        self.phase_ui = float(start_phase_ui)  # D0's sampling instant on the data grid, bit n spans [n, n + 1)
        self.periods = 0
        self.drift = 0.0
        self.drift_rate_per_s = 0.0
        self.drift_target = 0.0
        self.harmonic = bool(harmonic_start)
        self.harmonic_cycles = 0
        self.mode_flag = False
        self.pending_stop_s = 0.0
        self.pulses = 0
        self.pending_votes = 0                 # cast last period, acting on the next
        self.previous = None                   # last period's decisions, for the E1 vote
        self.codes = None                      # last period's coarse and fine codes

        self.rng = np.random.default_rng(seed)
        self.noise_mv = []
        self.noise_index = 0
        self.positions_ui = [float(k) for k in range(DATA_CHANNELS)] + list(EDGE_POSITIONS_UI)
        self.training_mv = [self.amplitude_mv * (2 * bit - 1) for bit in TRAINING_BITS]
        self.clock8_mv = [self.amplitude_mv * (2 * bit - 1) for bit in CLOCK8_BITS]
        self.hop8_mv = [self.amplitude_mv * (2 * bit - 1) for bit in HOP8_BITS]
        self.prbs7_mv = [self.amplitude_mv * (2 * bit - 1) for bit in PRBS7_SEQUENCE]
        self.tables = None
        if pulse is not None:
            self.tables = {name: pulse.periodic(levels) for name, levels in
                           (("training", self.training_mv), ("clock8", self.clock8_mv), ("hop8", self.hop8_mv),
                            ("prbs7", self.prbs7_mv))}
            # The pulse's delay moves every table alike, so the training pattern's rising crossing,
            # which long runs keep free of intersymbol interference, is put back on position 0.
            self.table_shift_ui = rising_crossing_ui(self.tables["training"])
        self.frequency_cache = {}
        self.trim_key = None
        self.static_mv = []

    # DATA SOURCE
    @property
    def pattern(self):
        return self._pattern

    @pattern.setter
    def pattern(self, name):
        """A new pattern from the next period's D1 on: the source switches at a bit boundary between D0 and D1,
        where no edge sample lies, so the switch itself makes no edge vote and no edge quality count."""
        self.switch_pattern(name)

    def switch_pattern(self, name, shift_bits=0):
        """As the pattern setter, with the new pattern's bit 0 placed shift_bits later on the data grid, so that a
        bench can put a pattern's transitions where the logic's word frame needs them."""
        if name not in PATTERNS:
            raise PlantError(f"pattern must be one of {PATTERNS}, not {name!r}")
        if not isinstance(shift_bits, (int, np.integer)):
            raise PlantError(f"a pattern is shifted by whole bits, not {shift_bits!r}")
        if name != self._pattern or shift_bits != self.shift_bits:
            self.previous_pattern, self.previous_shift_bits = self._pattern, self.shift_bits
            self.switch_ui = self.phase_ui + 0.5
            self._pattern, self.shift_bits = name, int(shift_bits)

    @property
    def ui_s(self):
        return 1.0 / (BAUD_HZ * (1 + self.data_ppm * 1e-6))

    def levels_mv(self, pattern):
        if pattern == "training":
            return self.training_mv
        if pattern == "clock8":
            return self.clock8_mv
        if pattern == "hop8":
            return self.hop8_mv
        return self.prbs7_mv

    def input_mv(self, positions_ui):
        """Held differential input at each position, with the previous pattern before a switch."""
        before = [position < self.switch_ui for position in positions_ui]
        if not any(before):
            return self.pattern_mv(self.pattern, [x - self.shift_bits for x in positions_ui])
        old = iter(self.pattern_mv(self.previous_pattern,
                                   [x - self.previous_shift_bits for x, b in zip(positions_ui, before) if b]))
        new = iter(self.pattern_mv(self.pattern, [x - self.shift_bits for x, b in zip(positions_ui, before) if not b]))
        return [next(old) if b else next(new) for b in before]

    def pattern_mv(self, pattern, positions_ui):
        """Held input of one pattern: from the pulse's tables when the plant has a pulse, otherwise with a
        raised-cosine crossing of transition_ui around each bit edge."""
        if not positions_ui:
            return []
        if pattern == "idle":
            return [self.dead_offset_mv] * len(positions_ui)
        if pattern == "silent":
            return [0.0] * len(positions_ui)
        if pattern == "high":
            return [self.amplitude_mv] * len(positions_ui)
        if self.tables is not None:
            table = self.tables[pattern if pattern in self.tables else "prbs7"]
            x = (np.asarray(positions_ui) + self.table_shift_ui) * TABLE_POINTS
            index = np.floor(x).astype(int)
            part = x - index
            held = table[index % table.size] * (1 - part) + table[(index + 1) % table.size] * part
            return held.tolist()
        levels = self.levels_mv(pattern)
        count = len(levels)
        half_ui = self.transition_ui / 2
        held = []
        for position in positions_ui:
            bit = math.floor(position)
            into_bit_ui = position - bit
            if into_bit_ui < half_ui:
                before, after, from_edge_ui = levels[(bit - 1) % count], levels[bit % count], into_bit_ui
            elif into_bit_ui > 1 - half_ui:
                before, after, from_edge_ui = levels[bit % count], levels[(bit + 1) % count], into_bit_ui - 1
            else:
                held.append(levels[bit % count])
                continue
            crossing = 0.5 * (1 - math.cos(math.pi * (from_edge_ui + half_ui) / self.transition_ui))
            held.append(before + (after - before) * crossing)
        return held

    # CHANNELS
    def noise(self):
        if self.noise_index >= len(self.noise_mv):
            self.noise_mv = self.rng.normal(0.0, self.noise_mv_rms, (NOISE_BUFFER_PERIODS, CHANNELS)).tolist()
            self.noise_index = 0
        row = self.noise_mv[self.noise_index]
        self.noise_index += 1
        return row

    def set_trims(self, trim_codes):
        codes = np.asarray(trim_codes)
        key = (codes.shape, codes.tobytes())
        if key != self.trim_key:
            self.static_mv = self.residual_offsets_mv(codes).tolist()
            self.trim_key = key

    def decide(self, positions_ui):
        noise = self.noise()
        if self.pattern == "silent":
            noise = [0.0] * len(noise)
        return [int(held + static + noise > 0)
                for held, static, noise in zip(self.input_mv(positions_ui), self.static_mv, noise)]

    def residual_offsets_mv(self, trim_codes):
        return self.offsets_mv + (check_trims(trim_codes) - TRIM_MID) * TRIM_LSB_MV

    # RING
    def ring_hz(self, coarse, fine):
        key = (coarse, fine)
        if key not in self.frequency_cache:
            self.frequency_cache[key] = self.table.frequency_hz(coarse, fine)
        return self.frequency_cache[key] * (1 + self.drift)

    def frequency_error(self, coarse, fine):
        """Free-running ring against a sixteenth of the data rate, positive when the ring is fast.

        fine may be the mean of a dithered code, the frequency word over 256.
        """
        return self.ring_hz(coarse, fine) * SAMPLES_PER_PERIOD * self.ui_s - 1

    def set_drift(self, drift):
        self.drift = self.drift_target = float(drift)
        self.drift_rate_per_s = 0.0

    def ramp_drift(self, target, duration_s):
        if not duration_s > 0:
            raise PlantError("a drift ramp needs a positive duration")
        self.drift_target = float(target)
        self.drift_rate_per_s = (self.drift_target - self.drift) / duration_s

    def advance_drift(self, elapsed_s):
        if self.drift_rate_per_s == 0.0:
            return
        self.drift += self.drift_rate_per_s * elapsed_s
        if (self.drift - self.drift_target) * self.drift_rate_per_s >= 0:
            self.drift = self.drift_target
            self.drift_rate_per_s = 0.0

    # RING GUARD
    def ring_request(self):
        """A rising edge of ring_req: one reset pulse, and the sticky flag cleared."""
        self.mode_flag = False
        self.fire_pulse()

    def reset_released(self):
        self.fire_pulse()

    def enter_harmonic(self):
        self.harmonic = True
        self.harmonic_cycles = 0

    def fire_pulse(self):
        # A pulse arriving while one is pending merges with it, as the one-shot is still high.
        self.pending_stop_s = RESET_PULSE_S
        self.harmonic = False
        self.harmonic_cycles = 0

    # STEP
    def step(self, coarse, fine, trim_codes):
        if not (0 <= coarse < COARSE_CODES and 0 <= fine < FINE_CODES):
            raise PlantError(f"ring codes out of range: coarse {coarse}, fine {fine}")
        self.set_trims(trim_codes)
        change_s = self.fine_change_s(coarse, fine)
        self.codes = (coarse, fine)

        stop_s = self.pending_stop_s
        if stop_s:
            self.pending_stop_s = 0.0
            self.pulses += 1
            self.advance(stop_s)
            self.pending_votes = 0
            self.previous = None

        period_s = 1.0 / self.ring_hz(coarse, fine)
        if self.harmonic:
            return self.harmonic_step(period_s / HARMONIC_WAVEFRONTS, stop_s)

        sample_ui = period_s / SAMPLES_PER_PERIOD / self.ui_s
        decisions = self.decide([self.phase_ui + position * sample_ui for position in self.positions_ui])

        # PROPORTIONAL PATH
        votes = early_late_vote(decisions[7], decisions[16], decisions[8])
        if self.previous is not None:
            votes += early_late_vote(self.previous[15], self.previous[17], decisions[0])
        period_s -= self.pending_votes * self.vote_step_ui * self.ui_s
        self.pending_votes = votes
        self.previous = decisions

        # A gain of the fine DAC's change shortens this period, as a vote does.
        period_s -= change_s

        self.advance(period_s)
        self.periods += 1
        return Period(decisions, period_s, stop_s, False)

    def fine_change_s(self, coarse, fine):
        """Ring gain in seconds of a change of the fine code since the last period, with none across a coarse change."""
        if self.dynamics is None or self.codes is None or self.codes[0] != coarse or self.codes[1] == fine:
            return 0.0
        try:
            return self.dynamics.move_ui(self.codes[1], fine, self.table.fine_step_ppm * 1e-6) * UI_S
        except MeasureError as error:
            raise PlantError(f"fine DAC change from {self.codes[1]} to {fine}: {error}") from error

    def harmonic_step(self, period_s, stop_s):
        # Taps are a third of a period apart in time, so the decisions carry nothing.
        decisions = self.rng.integers(0, 2, CHANNELS).tolist()
        self.harmonic_cycles += 1
        if self.harmonic_cycles >= self.detector_periods * HARMONIC_WAVEFRONTS:
            self.mode_flag = True
            self.fire_pulse()
        self.advance(period_s)
        self.periods += 1
        return Period(decisions, period_s, stop_s, True)

    def advance(self, elapsed_s):
        self.time_s += elapsed_s
        self.phase_ui += elapsed_s / self.ui_s
        self.advance_drift(elapsed_s)

    # OBSERVATION
    def transition_position_ui(self):
        """Where the training pattern's transition falls among the 16 sample positions (7.5 is E0, 15.5 is E1)."""
        return float(np.mod(-self.phase_ui, PATTERN_HALF_BITS))

    def distance_to_edge_channel_ui(self):
        position = self.transition_position_ui()
        return min(abs((position - edge + 8) % 16 - 8) for edge in EDGE_POSITIONS_UI)


def rising_crossing_ui(table):
    """The first rising threshold crossing of a periodic table, in UI from its start."""
    above = table > 0
    rises = np.nonzero(~above & np.roll(above, -1))[0]
    if rises.size == 0:
        raise PlantError("the pattern's table never rises through the threshold")
    index = rises[0]
    after = (index + 1) % table.size
    at_ui = (index + table[index] / (table[index] - table[after])) / TABLE_POINTS
    # A crossing just before the table's start wraps to its end, so the delay is taken within half a period.
    period_ui = table.size / TABLE_POINTS
    return float((at_ui + period_ui / 2) % period_ui - period_ui / 2)


def check_trims(trim_codes):
    trim_codes = np.asarray(trim_codes)
    if trim_codes.shape != (CHANNELS,):
        raise PlantError(f"trim needs {CHANNELS} codes, got shape {trim_codes.shape}")
    if np.any(trim_codes < 0) or np.any(trim_codes >= TRIM_CODES):
        raise PlantError(f"trim codes must be 0 to {TRIM_CODES - 1}, got {trim_codes.tolist()}")
    return trim_codes

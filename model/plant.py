"""Ring, sampler channels, data source and ring_guard as the logic sees them, one ring period a step."""

import math
from dataclasses import dataclass

import numpy as np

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
                 seed=1, harmonic_start=False, detector_periods=2):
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
        if offsets_mv is None:
            offsets_mv = default_offsets_mv(seed)
        offsets_mv = np.asarray(offsets_mv, dtype=float)
        if offsets_mv.shape != (CHANNELS,) or not np.all(np.isfinite(offsets_mv)):
            raise PlantError(f"offsets need {CHANNELS} finite values in mV, got shape {offsets_mv.shape}")

        self.table = table
        self.data_ppm = float(data_ppm)
        self.pattern = pattern
        self.amplitude_mv = float(amplitude_mv)
        self.transition_ui = float(transition_ui)
        self.offsets_mv = offsets_mv
        self.noise_mv_rms = float(noise_mv_rms)
        self.vote_step_ui = float(vote_step_ui)
        self.detector_periods = int(detector_periods)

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

        self.rng = np.random.default_rng(seed)
        self.noise_mv = []
        self.noise_index = 0
        self.positions_ui = [float(k) for k in range(DATA_CHANNELS)] + list(EDGE_POSITIONS_UI)
        self.training_mv = [self.amplitude_mv * (2 * bit - 1) for bit in TRAINING_BITS]
        self.clock8_mv = [self.amplitude_mv * (2 * bit - 1) for bit in CLOCK8_BITS]
        self.hop8_mv = [self.amplitude_mv * (2 * bit - 1) for bit in HOP8_BITS]
        self.prbs7_mv = [self.amplitude_mv * (2 * bit - 1) for bit in PRBS7_SEQUENCE]
        self.frequency_cache = {}
        self.trim_key = None
        self.static_mv = []

    # DATA SOURCE
    @property
    def ui_s(self):
        return 1.0 / (BAUD_HZ * (1 + self.data_ppm * 1e-6))

    def levels_mv(self):
        if self.pattern == "training":
            return self.training_mv
        if self.pattern == "clock8":
            return self.clock8_mv
        if self.pattern == "hop8":
            return self.hop8_mv
        return self.prbs7_mv

    def input_mv(self, positions_ui):
        """Held differential input at each position, with a raised-cosine crossing of transition_ui around each bit edge."""
        if self.pattern in ("idle", "silent"):
            return [0.0] * len(positions_ui)
        if self.pattern == "high":
            return [self.amplitude_mv] * len(positions_ui)
        levels = self.levels_mv()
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

        self.advance(period_s)
        self.periods += 1
        return Period(decisions, period_s, stop_s, False)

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


def check_trims(trim_codes):
    trim_codes = np.asarray(trim_codes)
    if trim_codes.shape != (CHANNELS,):
        raise PlantError(f"trim needs {CHANNELS} codes, got shape {trim_codes.shape}")
    if np.any(trim_codes < 0) or np.any(trim_codes >= TRIM_CODES):
        raise PlantError(f"trim codes must be 0 to {TRIM_CODES - 1}, got {trim_codes.tolist()}")
    return trim_codes

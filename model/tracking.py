"""Lock point, frequency tracking and the temperature ramp, from the loop simulation and the eye."""

from dataclasses import dataclass

import numpy as np

from ikadem.measure import MeasureError

from . import budget, loop, peak_distortion

UI_S = loop.UI_S
SETTLE_WORDS = 20000
TRACK_WORDS = 30000
TRACK_LIMIT_PPM = 20000
TRACK_RESOLUTION_PPM = 5
WINDOWS = 100


@dataclass
class Eye:
    """One temperature's pulse response and the edge tables built around its lock point."""
    temp_c: float
    time_s: np.ndarray
    pulse_v: np.ndarray
    tables: loop.EdgeTables
    locked: bool = True        # False when the loop slipped even at a constant rate, and the tables sit at the guess


def lock_point_s(parameters, ring_hz, fine, time_s, pulse_v, bits, *, dynamics=None, lsb_fraction=None):
    """Mean edge phase over the second half of a settling run from the first guess, with no offset or drift.

    Slips while the loop pulls in are allowed. With any in the half that is averaged the loop does not
    hold lock, and the first guess is returned with False."""
    guess = loop.crossing_guess_s(time_s, pulse_v)
    tables = loop.EdgeTables.from_pulse(time_s, pulse_v, bits, guess)
    result = loop.simulate(parameters, ring_hz, loop.word_for(fine), tables, drive=loop.Drive(words=SETTLE_WORDS),
                           dynamics=dynamics, lsb_fraction=lsb_fraction)
    if any(word >= SETTLE_WORDS // 2 for word in result.slip_words):
        return guess, False
    return float(np.mean(result.edge_phase_s[SETTLE_WORDS // 2:])), True


def eye_at(parameters, ring_hz, fine, temp_c, time_s, pulse_v, bits, *, dynamics=None, lsb_fraction=None):
    centre, locked = lock_point_s(parameters, ring_hz, fine, time_s, pulse_v, bits, dynamics=dynamics,
                                  lsb_fraction=lsb_fraction)
    return Eye(temp_c, time_s, pulse_v, loop.EdgeTables.from_pulse(time_s, pulse_v, bits, centre), locked)


def on_grid(eye, reference):
    """The eye with its edge tables rebuilt on the reference eye's phase grid, so the two can be blended."""
    if eye.tables.phases_s.shape == reference.tables.phases_s.shape and np.allclose(eye.tables.phases_s, reference.tables.phases_s):
        return eye
    centre = float(reference.tables.phases_s[reference.tables.phases_s.size // 2])
    return Eye(eye.temp_c, eye.time_s, eye.pulse_v,
               loop.EdgeTables.from_pulse(eye.time_s, eye.pulse_v, eye.tables.bits, centre), eye.locked)


def dither_peak_ui(parameters, ring_hz, fine, eye, second=None, blend=0.0, words=SETTLE_WORDS, *, dynamics=None,
                   lsb_fraction=None):
    """Largest excursion of the edge phase from its mean, each side, at a constant rate (half a UI or more after a slip)."""
    second = on_grid(second or eye, eye)
    result = loop.simulate(parameters, ring_hz, loop.word_for(fine), eye.tables, second.tables,
                           drive=loop.Drive(words=words, blend=blend), dynamics=dynamics, lsb_fraction=lsb_fraction)
    phase = result.edge_phase_s[words // 4:]
    mean = np.mean(phase)
    return float((mean - phase.min()) / UI_S), float((phase.max() - mean) / UI_S), float(mean)


def holds(parameters, ring_hz, fine, eye, data_ppm, second=None, blend=0.0, words=TRACK_WORDS, *, dynamics=None,
          lsb_fraction=None):
    """A step of data_ppm from lock, run for words periods, with no slip."""
    second = on_grid(second or eye, eye)
    drive = loop.Drive(words=words, data_ppm=data_ppm, blend=blend)
    return not loop.simulate(parameters, ring_hz, loop.word_for(fine), eye.tables, second.tables, drive=drive,
                             dynamics=dynamics, lsb_fraction=lsb_fraction).slipped


def tracking_ppm(parameters, ring_hz, fine, eye, second=None, blend=0.0, limit_ppm=TRACK_LIMIT_PPM,
                 resolution_ppm=TRACK_RESOLUTION_PPM, *, dynamics=None, lsb_fraction=None):
    """Largest step of the data rate, of either sign, held after lock; the smaller of the two signs."""
    def held_at(ppm):
        return holds(parameters, ring_hz, fine, eye, ppm, second, blend, dynamics=dynamics, lsb_fraction=lsb_fraction)

    if not held_at(0.0):
        return 0.0, [0.0, 0.0]
    held = []
    for sign in (1, -1):
        low, high = 0.0, float(limit_ppm)
        if held_at(sign * high):
            held.append(high)
            continue
        while high - low > resolution_ppm:
            middle = (low + high) / 2
            if held_at(sign * middle):
                low = middle
            else:
                high = middle
        held.append(low)
    return min(held), held


def eye_edges_s(eye, offset_mv):
    threshold = budget.decision_threshold_mv(offset_mv) * 1e-3
    centre = float(eye.tables.phases_s[eye.tables.phases_s.size // 2]) - UI_S / 2
    return peak_distortion.eye_edges_s(eye.time_s, eye.pulse_v, centre, threshold)


def drift_fraction(points, temps_c):
    """Ring frequency change at a frozen code, quadratic in temperature through three points.

    points maps -40 C, one temperature between and 95 C to the fractional change from the ramp's
    start, so the -40 C value is normally 0."""
    try:
        pairs = sorted((float(temp), float(value)) for temp, value in dict(points).items())
    except (TypeError, ValueError):
        raise MeasureError(f"drift points must map temperatures to fractions, got {points!r}") from None
    temps = [temp for temp, _ in pairs]
    values = [value for _, value in pairs]
    if len(pairs) != 3 or not np.all(np.isfinite(temps + values)):
        raise MeasureError(f"the drift needs three finite points, got {points!r}")
    if temps[0] != budget.COLD_C or temps[2] != budget.HOT_C or not budget.COLD_C < temps[1] < budget.HOT_C:
        raise MeasureError(f"the drift points must sit at {budget.COLD_C:g} C, one temperature between and "
                           f"{budget.HOT_C:g} C, got {temps}")
    temps_c = np.asarray(temps_c, float)
    total = np.zeros_like(temps_c)
    for i in range(3):
        basis = np.ones_like(temps_c)
        for j in range(3):
            if j != i:
                basis *= (temps_c - temps[j]) / (temps[i] - temps[j])
        total += values[i] * basis
    return total


@dataclass
class Ramp:
    margin_early_ui: float
    margin_late_ui: float
    temps_c: np.ndarray
    early_ui: np.ndarray       # each window's margin
    late_ui: np.ndarray
    fine: np.ndarray           # mean fine code over each window
    word: np.ndarray           # frequency word at each window's end
    fine_low: int              # lowest and highest code through the ramp
    fine_high: int
    slips: int
    slip_c: float              # temperature of the first slip, nan without one


def ramp(parameters, ring_hz, word, cold, hot, drift_points, edge_sign, jitter_rms_ui, edge_data_ui,
         period_s, windows=WINDOWS, *, dynamics=None, lsb_fraction=None):
    """-40 to 95 C in 10 ms, coarse frozen, offsets held at the cold trim.

    The loop starts from the frequency word word. The ring's frequency at the frozen code follows
    drift_fraction through drift_points, and the edge channels' offset (of sign edge_sign) grows with
    the data channels' one. Every one of the ramp's ring periods is simulated, after a settling run
    at -40 C. A cycle slip shows as a phase more than half a UI from the lock point, so its window's
    margin is negative."""
    words = int(round(budget.RAMP_S / period_s))
    total = SETTLE_WORDS + words
    fraction = np.concatenate([np.zeros(SETTLE_WORDS), np.arange(words) / words])
    temps = budget.temperature_c(fraction)
    offsets = budget.TRIM_OFFSET_MV + budget.OFFSET_DRIFT_MV * fraction
    drive = loop.Drive(words=total, ring_drift=drift_fraction(drift_points, temps), edge_offset_mv=edge_sign * offsets,
                       blend=fraction)
    hot = on_grid(hot, cold)
    centre = float(cold.tables.phases_s[cold.tables.phases_s.size // 2])
    result = loop.simulate(parameters, ring_hz, word, cold.tables, hot.tables, drive=drive, phase_start_s=centre,
                           dynamics=dynamics, lsb_fraction=lsb_fraction)

    cold_edges = eye_edges_s(cold, budget.offset_mv(budget.COLD_C))
    hot_edges = eye_edges_s(hot, budget.offset_mv(budget.HOT_C))
    data_phase = result.edge_phase_s[SETTLE_WORDS:] - UI_S / 2
    codes = result.fine[SETTLE_WORDS:]
    bounds = np.linspace(0, words, windows + 1).astype(int)
    early, late, window_temps, window_fine, window_word = [], [], [], [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        w = (start + stop) / 2 / words
        left = cold_edges[0] + w * (hot_edges[0] - cold_edges[0])
        right = cold_edges[1] + w * (hot_edges[1] - cold_edges[1])
        segment = data_phase[start:stop]
        early.append(budget.timing_margin_ui((segment.min() - left) / UI_S, edge_data_ui, 0.0, jitter_rms_ui))
        late.append(budget.timing_margin_ui((right - segment.max()) / UI_S, edge_data_ui, 0.0, jitter_rms_ui))
        window_temps.append(budget.temperature_c(w))
        window_fine.append(float(np.mean(codes[start:stop])))
        window_word.append(int(result.word[SETTLE_WORDS + stop - 1]))
    early, late = np.array(early), np.array(late)
    slip_c = float(temps[result.slipped_at]) if result.slipped else float("nan")
    return Ramp(float(early.min()), float(late.min()), np.array(window_temps), early, late,
                np.array(window_fine), np.array(window_word), int(codes.min()), int(codes.max()), result.slips, slip_c)

"""Worst-case eye of a pulse response by peak-distortion analysis, and its opening against sampling phase."""

import numpy as np

from ikadem.measure import MeasureError

UI_S = 312.5e-12
TAIL_FRACTION = 0.02           # the last UI of the record may hold at most this share of the peak


def check_pulse(time_s, pulse_v):
    time_s, pulse_v = np.asarray(time_s, float), np.asarray(pulse_v, float)
    if time_s.ndim != 1 or time_s.shape != pulse_v.shape or time_s.size < 16:
        raise MeasureError("a pulse response needs matching time and voltage arrays of at least 16 points")
    if not np.all(np.isfinite(pulse_v)) or np.any(np.diff(time_s) <= 0):
        raise MeasureError("a pulse response must be finite with rising time")
    peak = np.max(pulse_v)
    if peak <= 0:
        raise MeasureError("the pulse response has no positive peak")
    last = time_s > time_s[-1] - UI_S
    if np.max(np.abs(pulse_v[last])) > TAIL_FRACTION * peak:
        raise MeasureError(f"the pulse response has not decayed by the end of its record "
                           f"({np.max(np.abs(pulse_v[last])) / peak:.1%} of the peak in the last UI)")
    return time_s, pulse_v


def cursors_v(time_s, pulse_v, phase_s):
    """p(phase + k UI) for every k that the record covers; returns (k, volts). Zero before the pulse starts."""
    k = np.arange(int(np.floor((time_s[0] - phase_s) / UI_S)), int(np.floor((time_s[-1] - phase_s) / UI_S)) + 1)
    at = phase_s + k * UI_S
    return k, np.interp(at, time_s, pulse_v, left=0.0, right=0.0)


def eye_top_v(time_s, pulse_v, phase_s):
    """Lowest level that a one can take at this phase: the main cursor less every other cursor's magnitude.

    The levels are +-1 times the pulse, so the worst zero lies at minus this value and the
    threshold is at zero."""
    time_s, pulse_v = np.asarray(time_s, float), np.asarray(pulse_v, float)
    k, values = cursors_v(time_s, pulse_v, phase_s)
    main = values[k == 0][0]
    return float(main - np.sum(np.abs(values[k != 0])))


def eye_top_scan_v(time_s, pulse_v, phases_s):
    return np.array([eye_top_v(time_s, pulse_v, phase) for phase in phases_s])


def eye_height_mv(time_s, pulse_v, phase_s):
    """Worst-case eye height at the hold node, differential peak to peak, in mV."""
    return 2e3 * eye_top_v(time_s, pulse_v, phase_s)


def best_phase_s(time_s, pulse_v, step_s=0.25e-12):
    """Phase of the widest vertical opening, searched over one UI either side of the pulse peak."""
    time_s, pulse_v = check_pulse(time_s, pulse_v)
    peak = time_s[np.argmax(pulse_v)]
    phases = np.arange(peak - UI_S, peak + UI_S, step_s)
    tops = eye_top_scan_v(time_s, pulse_v, phases)
    return float(phases[np.argmax(tops)])


def eye_edges_s(time_s, pulse_v, centre_s, threshold_v, step_s=0.25e-12):
    """Phases either side of centre_s at which the worst one falls to threshold_v (offset and noise).

    Raises when the eye is shut at the centre or does not close within one UI of it."""
    left_phases = np.arange(centre_s, centre_s - UI_S, -step_s)
    right_phases = np.arange(centre_s, centre_s + UI_S, step_s)
    edges = []
    for phases in (left_phases, right_phases):
        opening = eye_top_scan_v(time_s, pulse_v, phases) - threshold_v
        if opening[0] <= 0:
            raise MeasureError(f"the eye is shut at the sampling phase: the worst one is {opening[0] * 1e3:.1f} mV below the threshold")
        shut = np.nonzero(opening <= 0)[0]
        if shut.size == 0:
            raise MeasureError("the eye does not close within one UI of the sampling phase")
        i = shut[0]
        fraction = opening[i - 1] / (opening[i - 1] - opening[i])
        edges.append(float(phases[i - 1] + fraction * (phases[i] - phases[i - 1])))
    return edges[0], edges[1]


def half_widths_ui(time_s, pulse_v, sampling_s, threshold_v):
    """Eye half-widths before and after the sampling instant at the decision threshold, in UI."""
    left, right = eye_edges_s(time_s, pulse_v, sampling_s, threshold_v)
    return (sampling_s - left) / UI_S, (right - sampling_s) / UI_S


def edge_waveforms_v(time_s, pulse_v, bits, phases_s):
    """Waveform near each bit boundary of a repeating pattern, sampled at the given edge phases.

    Row j is the differential level sum_m b[j-m] p(phase + m UI) with b = +-1, for the boundary
    between bit j and bit j+1 when the edge channel samples at phase + j UI."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("a bit pattern must be a sequence of 0 and 1")
    levels = 2.0 * bits - 1
    size = bits.size
    table = np.zeros((size, len(phases_s)))
    for column, phase in enumerate(phases_s):
        k, values = cursors_v(time_s, pulse_v, phase)
        for offset, value in zip(k, values):
            table[:, column] += value * np.roll(levels, offset)
    return table

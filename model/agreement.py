"""Held voltages at the data channels' sampling instants, predicted from the pulse response."""

import numpy as np

from ikadem.measure import MeasureError

from . import peak_distortion

UI_S = peak_distortion.UI_S


def held_voltages_mv(time_s, pulse_v, bits, phase_s):
    """Differential level held for each bit, by superposition of the pulse response over the sequence.

    Bit n is sampled at phase_s + n UI on the pulse's time axis, and every bit before it in the
    sequence contributes. The pulse is the response to one bit of a one, so levels are +-1 times it."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("the bit sequence must be a non-empty sequence of 0 and 1")
    time_s, pulse_v = np.asarray(time_s, float), np.asarray(pulse_v, float)
    if time_s.shape != pulse_v.shape or time_s.size < 2 or np.any(np.diff(time_s) <= 0):
        raise MeasureError("the pulse response needs matching time and voltage arrays with rising time")
    k, cursor = peak_distortion.cursors_v(time_s, pulse_v, phase_s)
    levels = 2.0 * bits - 1
    held = np.zeros(bits.size)
    for offset, value in zip(k, cursor):
        if offset < 0:
            held[:offset] += value * levels[-offset:]
        elif offset == 0:
            held += value * levels
        else:
            held[offset:] += value * levels[:-offset]
    return held * 1e3


def held_at_instants_mv(time_s, pulse_v, bits, sampled, phases_s):
    """Held level of each sampled bit at its own sampling phase, by superposition over the whole sequence.

    Bit sampled[i] is taken at phases_s[i] + sampled[i] UI on the pulse's time axis, so a clock that
    walks is followed sample by sample rather than at one mean phase."""
    bits = np.asarray(bits)
    sampled, phases_s = np.asarray(sampled), np.asarray(phases_s, float)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("the bit sequence must be a non-empty sequence of 0 and 1")
    if sampled.shape != phases_s.shape or sampled.ndim != 1 or not np.all(np.isfinite(phases_s)):
        raise MeasureError("every sampled bit needs one finite phase")
    if sampled.size and (sampled.min() < 0 or sampled.max() >= bits.size):
        raise MeasureError(f"a sampled bit lies outside the {bits.size} bits sent")
    time_s, pulse_v = np.asarray(time_s, float), np.asarray(pulse_v, float)
    if time_s.shape != pulse_v.shape or time_s.size < 2 or np.any(np.diff(time_s) <= 0):
        raise MeasureError("the pulse response needs matching time and voltage arrays with rising time")
    levels = 2.0 * bits - 1
    held = np.zeros(sampled.size)
    for index, (bit, phase) in enumerate(zip(sampled, phases_s)):
        k, cursor = peak_distortion.cursors_v(time_s, pulse_v, phase)
        source = bit - k
        inside = (source >= 0) & (source < bits.size)
        held[index] = np.sum(cursor[inside] * levels[source[inside]])
    return held * 1e3


def smallest_held_mv(time_s, pulse_v, bits, phase_s, compare_from=0):
    """Least held voltage on the right side of the threshold over the compared bits (negative: a wrong bit)."""
    bits = np.asarray(bits)
    held = held_voltages_mv(time_s, pulse_v, bits, phase_s)
    if not 0 <= compare_from < bits.size:
        raise MeasureError(f"no bits to compare from bit {compare_from} of {bits.size}")
    signed = held * (2.0 * bits - 1)
    return float(np.min(signed[compare_from:]))


def smallest_held_from_lane_mv(held_mv, bits):
    """The same figure from the transistor lane's held differential voltages, one per compared bit."""
    held_mv, bits = np.asarray(held_mv, float), np.asarray(bits)
    if held_mv.shape != bits.shape or held_mv.size == 0:
        raise MeasureError(f"{held_mv.size} held voltages for {bits.size} bits")
    return float(np.min(held_mv * (2.0 * bits - 1)))


def margin_error_pct(model_mv, lane_mv):
    """Model against transistors on the smallest held voltage, as a share of the transistors' figure."""
    if not lane_mv > 0:
        raise MeasureError(f"the lane's smallest held voltage is {lane_mv:g} mV, so no margin can be compared")
    return float(abs(model_mv - lane_mv) / lane_mv * 100)

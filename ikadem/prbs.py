"""PRBS7 source and the comparison of received bits with those sent."""

import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1, starting from a non-zero 7-bit register."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1 to 127, not {seed}")
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = ((state << 1) | new) & 0x7F
    return np.array(bits, dtype=int)


def pwl_points(bits, ui_s, edge_s, low, high, start_s=0.0, idle=None):
    """(time, volts) corners of an NRZ waveform with linear edges of edge_s, bit n starting at start_s + n*ui_s.

    With idle, the waveform rests at that level until the first bit, so an AC-coupled load starts at its mean."""
    if edge_s <= 0 or edge_s >= ui_s:
        raise ValueError("the edge must be shorter than a unit interval and positive")
    level = [high if bit else low for bit in bits]
    points = [(0.0, level[0])]
    if idle is not None:
        if start_s < edge_s:
            raise ValueError("an idle start needs the first bit to begin after one edge")
        points = [(0.0, idle), (start_s - edge_s / 2, idle), (start_s + edge_s / 2, level[0])]
    for index in range(1, len(level)):
        if level[index] != level[index - 1]:
            edge = start_s + index * ui_s
            points += [(edge - edge_s / 2, level[index - 1]), (edge + edge_s / 2, level[index])]
    return points


def align(received, sent):
    """(lag, errors): the lag of the sent sequence that the received bits match best, and the mismatches there.

    received[i] is compared with sent[i + lag]; every lag that keeps the whole received run inside sent is tried."""
    received, sent = np.asarray(received, int), np.asarray(sent, int)
    if received.size == 0:
        raise ValueError("no received bits to compare")
    if not set(np.unique(received)) <= {0, 1} or not set(np.unique(sent)) <= {0, 1}:
        raise ValueError("bits must be 0 or 1")
    lags = range(0, sent.size - received.size + 1)
    if not lags:
        raise ValueError("fewer bits were sent than received")
    errors = [int(np.count_nonzero(received != sent[lag:lag + received.size])) for lag in lags]
    best = int(np.argmin(errors))
    return best, errors[best]

"""Measurements on simulated waveforms: edges, sampled bits, supply energy, phase excursion, pulse response."""

import re

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that the measurement cannot use."""


def read_printed(text, name, deck, low=-np.inf, high=np.inf):
    """The last "name = value" line that a deck printed, as a number strictly between low and high."""
    found = re.findall(rf"^\s*{re.escape(name)} = (\S+)", text, re.M)
    if not found:
        raise MeasureError(f"the {deck} printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"the {deck} printed {name} = {found[-1]!r}") from None
    if not low < value < high:
        raise MeasureError(f"the {deck} gave {name} = {value:g}, outside {low:g} to {high:g}")
    return value


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (time, value pairs for each vector, one shared time axis)."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
    if not rows:
        raise MeasureError(f"{path} holds no data")
    width = {len(row) for row in rows}
    if width != {2 * len(names)}:
        raise MeasureError(f"{path}: rows of {sorted(width)} columns, expected {2 * len(names)} for {len(names)} vectors")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {"time": time, **{name: table[:, 2 * index + 1] for index, name in enumerate(names)}}


def median_slope_fall(time, waves, level, start, stop):
    """Of every downward crossing of level between start and stop in any of waves, the one whose slope there
    (over 5 ps either side) is the median, as (index of its wave, time); the upper median of an even count."""
    time = np.asarray(time, float)
    falls = []
    for index, values in enumerate(waves):
        values = np.asarray(values, float)
        if values.shape != time.shape:
            raise MeasureError(f"wave {index} has {values.size} points against {time.size} times")
        for crossing in crossings(time, values, level, rising=False):
            if start < crossing < stop:
                slope = (np.interp(crossing - 5e-12, time, values) - np.interp(crossing + 5e-12, time, values)) / 10e-12
                falls.append((slope, index, float(crossing)))
    if not falls:
        raise MeasureError(f"no wave falls through {level:g} between {start:g} and {stop:g}")
    falls.sort()
    _, index, crossing = falls[len(falls) // 2]
    return index, crossing


def crossings(time, values, level, rising=True):
    """Times at which values cross level upwards (rising) or downwards, by linear interpolation."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    below = values < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = values[index], values[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def sample(time, values, at, threshold):
    """Logic levels of a waveform at the given instants."""
    time = np.asarray(time, float)
    at = np.asarray(at, float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the simulated time")
    return (np.interp(at, time, values) > threshold).astype(int)


def supply_energy(time, current, volts, start, stop):
    """Energy drawn from a supply between start and stop, from the current out of its positive terminal."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the simulated {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    flow = np.interp(grid, time, current)
    return volts * float(np.sum((flow[1:] + flow[:-1]) / 2 * np.diff(grid)))


def _edge_counts(edges, period_s):
    """Whole periods from the first edge to each edge; refuses a missing or doubled edge."""
    if edges.size < 3:
        raise MeasureError("fewer than three clock edges")
    count = np.round((edges - edges[0]) / period_s)
    if np.any(np.diff(count) != 1):
        raise MeasureError("clock edges are missing or doubled against the period")
    return count


def edge_phase_ui(edges_s, period_s, ui_s):
    """Each clock edge's offset from an ideal grid of the given period through the first edge, in UI."""
    edges = np.asarray(edges_s, float)
    count = _edge_counts(edges, period_s)
    return (edges - (edges[0] + count * period_s)) / ui_s


def phase_excursion_ui(edges_s, period_s, ui_s):
    """Peak-to-peak wander of clock edges against an ideal grid of the data's period, in UI, and its mean."""
    error = edge_phase_ui(edges_s, period_s, ui_s)
    return float(error.max() - error.min()), float(np.mean(error))


def frequency_error_ppm(edges_s, period_s):
    """Frequency of a clock against the nominal period, in ppm, from a straight-line fit to its edges."""
    edges = np.asarray(edges_s, float)
    slope = np.polyfit(_edge_counts(edges, period_s), edges, 1)[0]
    return float((period_s / slope - 1) * 1e6)


def pulse_from_s21(freq_hz, s21, pulse_s, edge_s, amplitude, step_s, length_s):
    """Response of a network with transfer s21 (uniform grid from its first point) to a trapezoid pulse."""
    freq_hz = np.asarray(freq_hz, float)
    spacing = np.diff(freq_hz)
    if freq_hz[0] <= 0 or not np.allclose(spacing, spacing[0], rtol=1e-6) or not np.isclose(freq_hz[0], spacing[0], rtol=1e-6):
        raise MeasureError("S21 needs a uniform grid starting one step above DC")
    points = int(round(1 / (spacing[0] * step_s)))
    grid = np.fft.rfftfreq(points, step_s)
    response = np.interp(grid, np.concatenate([[0.0], freq_hz]), np.concatenate([[np.real(s21[0])], np.real(s21)])) + \
        1j * np.interp(grid, np.concatenate([[0.0], freq_hz]), np.concatenate([[0.0], np.imag(s21)]))
    response[grid > freq_hz[-1]] = 0
    time = np.arange(points) * step_s
    stimulus = trapezoid(time, pulse_s, edge_s, amplitude)
    output = np.fft.irfft(np.fft.rfft(stimulus) * response, points)
    keep = time <= length_s
    return time[keep], output[keep]


def trapezoid(time, width_s, edge_s, amplitude):
    """A single pulse of the given 50% width with linear edges, starting its rise at time 0."""
    time = np.asarray(time, float)
    rise = np.clip(time / edge_s, 0, 1)
    fall = np.clip((time - width_s) / edge_s, 0, 1)
    return amplitude * (rise - fall)


def held_samples(time, gate, held, level, start, stop, read_after_s):
    """Falling crossings of a switch gate through level between start and stop, and the held value read_after_s later."""
    time = np.asarray(time, float)
    falls = crossings(time, gate, level, rising=False)
    falls = falls[(falls >= start) & (falls <= stop)]
    if falls.size == 0:
        raise MeasureError(f"no sampling edge between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    if falls[-1] + read_after_s > time[-1]:
        raise MeasureError("a held value would be read after the simulated time")
    return falls, np.interp(falls + read_after_s, time, np.asarray(held, float))


def high_fraction(time, values, level, start, stop):
    """Share of the time between start and stop that values spend above level, by linear interpolation."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the simulated {time[0]:g} to {time[-1]:g} s")
    grid = np.linspace(start, stop, max(2, int(np.ceil((stop - start) / 1e-12)) + 1))
    return float(np.mean(np.interp(grid, time, values) > level))


def setup_hold_s(edges, changes):
    """Least time from the last change before each clock edge to it, and from it to the first change after.

    changes holds the crossing times of every data line together; an edge with no change on one side is refused."""
    edges, changes = np.asarray(edges, float), np.sort(np.asarray(changes, float))
    if edges.size == 0:
        raise MeasureError("no clock edge to time the data against")
    before = np.searchsorted(changes, edges, side="right") - 1
    after = np.searchsorted(changes, edges, side="left")
    if before.min() < 0 or after.max() >= changes.size:
        raise MeasureError("a clock edge has no data change on one side of it")
    return float(np.min(edges - changes[before])), float(np.min(changes[after] - edges))

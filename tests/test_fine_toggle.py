import re

import numpy as np
import pytest

from ikadem.measure import MeasureError
from model import fine_toggle

LSB = 200e-9
BASE = 130e-6


def ideal(schedule, step=10e-12):
    """Output current of a DAC that steps exactly at each change of the schedule."""
    time = np.arange(0.0, schedule.stop_s + step, step)
    code = np.zeros_like(time)
    code[(time >= schedule.up_s) & (time < schedule.down_s)] = 1
    toggling = time >= schedule.toggle_s
    periods = np.floor((time[toggling] - schedule.toggle_s) / fine_toggle.PERIOD_S)
    code[toggling] = (periods % 2 == 0)
    return time, BASE + LSB * code


def excess(time, start, charge, tau=2e-9):
    """A current pulse of the given charge starting at start."""
    after = np.clip(time - start, 0, None)
    return np.where(time >= start, charge / tau * np.exp(-after / tau), 0.0)


def test_ideal_steps_have_no_kick_and_no_toggled_error():
    schedule = fine_toggle.Schedule.standard()
    found = fine_toggle.toggle_figures(*ideal(schedule), LSB, schedule)
    assert found.kick_up_lsb_s == pytest.approx(0, abs=0.05e-9)
    assert found.kick_down_lsb_s == pytest.approx(0, abs=0.05e-9)
    assert found.toggled_lsb == pytest.approx(0, abs=0.005)
    assert found.high_a - found.low_a == pytest.approx(LSB, rel=1e-3)


def test_kicks_read_their_own_charge_and_sign():
    schedule = fine_toggle.Schedule.standard()
    time, current = ideal(schedule)
    current = current + excess(time, schedule.up_s, 3e-9 * LSB) - excess(time, schedule.down_s, 2e-9 * LSB)
    found = fine_toggle.toggle_figures(time, current, LSB, schedule)
    assert found.kick_up_lsb_s == pytest.approx(3e-9, rel=0.03)
    assert found.kick_down_lsb_s == pytest.approx(-2e-9, rel=0.03)
    assert found.toggled_lsb == pytest.approx(0, abs=0.005)


def test_kick_on_the_way_down_only_is_not_read_as_up():
    schedule = fine_toggle.Schedule.standard()
    time, current = ideal(schedule)
    found = fine_toggle.toggle_figures(time, current + excess(time, schedule.down_s, 5e-9 * LSB), LSB, schedule)
    assert found.kick_up_lsb_s == pytest.approx(0, abs=0.05e-9)
    assert found.kick_down_lsb_s == pytest.approx(5e-9, rel=0.03)


def test_toggled_error_is_the_mean_against_the_two_static_levels():
    schedule = fine_toggle.Schedule.standard()
    time, current = ideal(schedule)
    current = current + np.where(time > schedule.toggle_s, 0.3 * LSB, 0.0)
    assert fine_toggle.toggle_figures(time, current, LSB, schedule).toggled_lsb == pytest.approx(0.3, rel=0.01)
    current = current - np.where(time > schedule.toggle_s, 0.6 * LSB, 0.0)
    assert fine_toggle.toggle_figures(time, current, LSB, schedule).toggled_lsb == pytest.approx(-0.3, rel=0.01)
    # a charge per change that repeats every change is the same error, seen as a mean
    edges = schedule.toggle_s + fine_toggle.PERIOD_S * np.arange(2 * fine_toggle.TOGGLE_PAIRS)
    pulses = sum(excess(time, edge, 0.5e-9 * LSB, tau=0.5e-9) for edge in edges)
    found = fine_toggle.toggle_figures(time, ideal(schedule)[1] + pulses, LSB, schedule)
    assert found.toggled_lsb == pytest.approx(0.5e-9 / fine_toggle.PERIOD_S, rel=0.02)


def test_kick_in_ui():
    assert fine_toggle.kick_ui(10e-9, 800) == pytest.approx(0.0256)
    assert fine_toggle.kick_ui(-10e-9, 400) == pytest.approx(-0.0128)
    for bad in (0, -1, float("nan")):
        with pytest.raises(MeasureError):
            fine_toggle.kick_ui(1e-9, bad)


@pytest.mark.parametrize("change", ["short", "nan", "backwards", "lsb", "shape"])
def test_bad_current_fails(change):
    schedule = fine_toggle.Schedule.standard()
    time, current = ideal(schedule)
    lsb = LSB
    if change == "short":
        time, current = time[: time.size // 2], current[: time.size // 2]
    elif change == "nan":
        current[500] = np.nan
    elif change == "backwards":
        time[700] = time[699]
    elif change == "lsb":
        lsb = 0.0
    elif change == "shape":
        current = current[:-1]
    with pytest.raises(MeasureError):
        fine_toggle.toggle_figures(time, current, lsb, schedule)


def test_code_source_holds_or_changes_each_bit():
    schedule = fine_toggle.Schedule.standard()
    assert all("pwl" in fine_toggle.code_source(bit, 127, 128, schedule) for bit in range(8))
    held = fine_toggle.code_source(6, 31, 32, schedule)
    assert held == "vs6 s6 0 0"
    moving = fine_toggle.code_source(0, 31, 32, schedule)
    pairs = re.findall(r"([-+.e0-9]+) \{vdd\*(\d)\}", moving)
    times = [float(t) for t, _ in pairs]
    assert all(b > a for a, b in zip(times, times[1:]))
    levels = [int(v) for _, v in pairs]
    assert levels[0] == 1 and levels[2] == 0          # bit 0 of 31 is high, of 32 low
    assert sum(1 for a, b in zip(levels, levels[1:]) if a != b) == 2 + 2 * fine_toggle.TOGGLE_PAIRS


def test_deck_needs_a_boundary_and_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    with pytest.raises(MeasureError):
        fine_toggle.write_deck(tmp_path, 32, 255, fine_toggle.Schedule.standard())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasureError, match="standard cells"):
        fine_toggle.write_deck(tmp_path, 32, 31, fine_toggle.Schedule.standard())

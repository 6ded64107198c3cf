import numpy as np
import pytest

from ikadem import measure

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(time, values, 0.25, rising=True) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, values, 0.25, rising=False) == pytest.approx([1.75, 3.75])


def test_sample_reads_levels_and_refuses_outside_times():
    time = np.linspace(0, 10, 11)
    values = np.where(time < 5, 0.0, 1.2)
    assert list(measure.sample(time, values, [1, 4.4, 6, 9], 0.6)) == [0, 0, 1, 1]
    with pytest.raises(measure.MeasureError):
        measure.sample(time, values, [11], 0.6)


def test_supply_energy_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    # 1 mA for 2 ns then 3 mA for 3 ns, at 1.2 V
    assert measure.supply_energy(time, current, 1.2, 3e-9, 8e-9) == pytest.approx(1.2 * (2e-12 + 9e-12), rel=1e-3)
    assert measure.supply_energy(time, -current, 1.2, 3e-9, 8e-9) < 0
    with pytest.raises(measure.MeasureError):
        measure.supply_energy(time, current, 1.2, 8e-9, 12e-9)


def test_phase_excursion_of_a_known_wander():
    period, ui = 5e-9, 312.5e-12
    wander = np.array([0, 10, -20, 5, 0]) * 1e-12
    edges = 1e-9 + np.arange(5) * period + wander
    excursion, mean = measure.phase_excursion_ui(edges, period, ui)
    assert excursion == pytest.approx(30e-12 / ui)
    assert mean == pytest.approx(-1e-12 / ui)
    excursion_reversed, _ = measure.phase_excursion_ui(1e-9 + np.arange(5) * period + wander[::-1], period, ui)
    assert excursion_reversed == pytest.approx(excursion)


def test_edge_phase_follows_each_edge():
    period, ui = 5e-9, 312.5e-12
    wander = np.array([0, 31.25, -62.5]) * 1e-12
    assert measure.edge_phase_ui(np.arange(3) * period + wander, period, ui) == pytest.approx([0, 0.1, -0.2])


def test_frequency_error_of_fast_and_slow_clocks():
    period = 5e-9
    fast = np.arange(20) * period * (1 - 500e-6)
    slow = np.arange(20) * period * (1 + 250e-6)
    assert measure.frequency_error_ppm(fast, period) == pytest.approx(500.25, rel=1e-3)
    assert measure.frequency_error_ppm(slow, period) == pytest.approx(-249.94, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.frequency_error_ppm(fast[[0, 1, 3, 4]], period)


def test_phase_excursion_refuses_a_missing_edge():
    edges = 1e-9 + np.array([0, 1, 3, 4]) * 5e-9
    with pytest.raises(measure.MeasureError):
        measure.phase_excursion_ui(edges, 5e-9, 312.5e-12)


def test_pulse_from_flat_s21_returns_the_pulse():
    freq = np.arange(1, 20001) * 10e6
    time, pulse = measure.pulse_from_s21(freq, np.full(freq.size, 0.5 + 0j), 312.5e-12, 30e-12, 0.4, 0.5e-12, 2e-9)
    assert pulse.max() == pytest.approx(0.2, rel=0.02)
    width = np.ptp(time[pulse > 0.1])
    assert width == pytest.approx(312.5e-12, rel=0.03)


def test_pulse_from_delay_shifts_the_peak():
    freq = np.arange(1, 20001) * 10e6
    delay = 400e-12
    time, pulse = measure.pulse_from_s21(freq, np.exp(-2j * np.pi * freq * delay), 312.5e-12, 30e-12, 0.4, 0.5e-12, 2e-9)
    centre = np.mean(time[pulse > 0.2])
    assert centre == pytest.approx(delay + 15e-12 + 312.5e-12 / 2, abs=3e-12)


def test_pulse_from_s21_refuses_a_grid_without_dc_step():
    with pytest.raises(measure.MeasureError):
        measure.pulse_from_s21(np.array([5e6, 15e6, 25e6]), np.ones(3), 1e-10, 1e-11, 1, 1e-12, 1e-9)


def test_read_wrdata_reads_pairs(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n")
    wave = measure.read_wrdata(path, ["a", "b"])
    assert list(wave["a"]) == [1, 3] and list(wave["b"]) == [2, 4]


def test_read_wrdata_refuses_garbled_and_missing_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "garbled_wrdata.txt", ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "short_row_wrdata.txt", ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(empty, ["a"])


# HELD SAMPLES

def test_held_samples_reads_after_each_falling_gate_edge():
    time = np.linspace(0, 10e-9, 10001)
    gate = np.where((time % 2e-9) < 1e-9, 1.2, 0.0)
    held = time * 1e6                               # 1 mV a ns, so a read is its own time
    falls, values = measure.held_samples(time, gate, held, 0.6, 1.5e-9, 8e-9, 0.1e-9)
    assert np.allclose(falls, [3e-9, 5e-9, 7e-9], atol=2e-12)
    assert np.allclose(values, (falls + 0.1e-9) * 1e6, rtol=1e-6)


def test_held_samples_empty_window_fails():
    time = np.linspace(0, 4e-9, 401)
    gate = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.held_samples(time, gate, time, 0.6, 0, 4e-9, 0)


def test_held_samples_read_past_the_end_fails():
    time = np.linspace(0, 4e-9, 4001)
    gate = np.where(time < 3.99e-9, 1.2, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.held_samples(time, gate, time, 0.6, 0, 4e-9, 0.1e-9)


# HIGH FRACTION

def test_high_fraction_of_a_quarter_duty_wave():
    time = np.linspace(0, 8e-9, 8001)
    wave = np.where((time % 2e-9) < 0.5e-9, 1.2, 0.0)
    assert measure.high_fraction(time, wave, 0.6, 0, 8e-9) == pytest.approx(0.25, abs=0.005)
    assert measure.high_fraction(time, 1.2 - wave, 0.6, 0, 8e-9) == pytest.approx(0.75, abs=0.005)


def test_high_fraction_window_outside_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.high_fraction(time, time, 0.5, 0, 2e-9)


def test_a_printed_figure_is_the_last_one_and_within_its_bounds():
    text = "op\nhold_gain = 0.5\n  hold_gain = 0.97\nhold_gains = 3\n"
    assert measure.read_printed(text, "hold_gain", "deck") == pytest.approx(0.97)
    assert measure.read_printed("x = -2.5e-3\n", "x", "deck", -1, 0) == pytest.approx(-2.5e-3)
    for broken in ("no figure\n", "x = \n", "x = 1.2.3\n", "x = 2\n", "x = nan\n", "xx = 0.5\n"):
        with pytest.raises(measure.MeasureError):
            measure.read_printed(broken, "x", "deck", 0, 1)


def test_setup_and_hold_of_known_changes():
    edges = [10.0, 20.0]
    changes = [4.0, 7.5, 13.0, 17.0, 22.5, 26.0]
    setup, hold = measure.setup_hold_s(edges, changes)
    assert setup == pytest.approx(2.5)
    assert hold == pytest.approx(2.5)
    # The worst of each side is taken whichever edge it falls on, in either order.
    setup, hold = measure.setup_hold_s([20.0, 10.0], [7.0, 12.0, 19.0, 29.0])
    assert (setup, hold) == (pytest.approx(1.0), pytest.approx(2.0))
    setup, hold = measure.setup_hold_s([10.0, 20.0], [9.0, 11.0, 15.0, 29.0])
    assert (setup, hold) == (pytest.approx(1.0), pytest.approx(1.0))


def test_setup_and_hold_refuse_an_edge_without_changes():
    with pytest.raises(measure.MeasureError):
        measure.setup_hold_s([10.0], [12.0, 14.0])
    with pytest.raises(measure.MeasureError):
        measure.setup_hold_s([10.0], [2.0, 4.0])
    with pytest.raises(measure.MeasureError):
        measure.setup_hold_s([], [2.0, 4.0])


# MEDIAN GATE FALL
def gate_falls(falls_and_slopes, time):
    """A gate at 1.2 V that falls through 0.6 V at each given time with the given slope in V/s, rising again 100 ps later."""
    wave = np.full(time.size, 1.2)
    for fall, slope in falls_and_slopes:
        ramp = 0.6 - slope * (time - fall)
        wave = np.where((time > fall - 0.6 / slope) & (time < fall + 100e-12), np.clip(ramp, 0, 1.2), wave)
    return wave


def test_the_median_slope_fall_is_picked_in_either_order():
    time = np.arange(0, 2e-9, 0.5e-12)
    slow, middle, fast = (0.3e-9, 3e10), (0.8e-9, 5e10), (1.3e-9, 8e10)
    for order, expected in (([slow, middle, fast], 1), ([middle, fast, slow], 0)):
        waves = [gate_falls([fall], time) for fall in order]
        index, crossing = measure.median_slope_fall(time, waves, 0.6, 0, 2e-9)
        assert index == expected and crossing == pytest.approx(0.8e-9, abs=1e-13)
    # A window that leaves the slow one out takes the upper median of the two left: the fast one.
    waves = [gate_falls([slow, middle], time), gate_falls([fast], time)]
    assert measure.median_slope_fall(time, waves, 0.6, 0.5e-9, 2e-9) == (1, pytest.approx(1.3e-9, abs=1e-13))


def test_the_median_slope_fall_refuses_no_fall_or_a_short_wave():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(measure.MeasureError, match="no wave falls"):
        measure.median_slope_fall(time, [np.full(time.size, 1.2)], 0.6, 0, 1e-9)
    with pytest.raises(measure.MeasureError, match="points"):
        measure.median_slope_fall(time, [np.ones(10)], 0.6, 0, 1e-9)

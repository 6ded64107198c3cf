import numpy as np
import pytest

from ikadem import measure
from model import clock_path
from model.clock_path import ClockPathError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
PERIOD = 5e-9
UI = PERIOD / 16


# SETTLING RULE

def windows(means_ps, window=clock_path.WINDOW_PERIODS, skip=clock_path.SKIP_PERIODS):
    """A period sequence whose windows have the given means, each window's periods spread about its mean."""
    spread = np.linspace(-0.2, 0.2, window)
    periods = [5100.0] * skip + [mean + s for mean in means_ps for s in spread]
    return np.array(periods) * 1e-12


def test_settles_at_the_first_pair_of_windows_within_20_ppm():
    # 1400, 600, then 10 ppm between successive windows
    found = clock_path.settled_period(windows([5010.0, 5003.0, 5000.0, 5000.05, 4990.0]))
    assert found is not None
    period, used = found
    assert period == pytest.approx(5000.05e-12, rel=1e-9)
    assert used == clock_path.SKIP_PERIODS + 4 * clock_path.WINDOW_PERIODS


def test_settles_the_same_way_from_below():
    period, used = clock_path.settled_period(windows([4990.0, 4997.0, 5000.0, 4999.95]))
    assert period == pytest.approx(4999.95e-12, rel=1e-9)
    assert used == clock_path.SKIP_PERIODS + 4 * clock_path.WINDOW_PERIODS


def test_windows_30_ppm_apart_never_settle():
    assert clock_path.settled_period(windows([5000.0, 5000.15, 5000.0, 5000.15, 5000.0])) is None


def test_the_skipped_start_is_not_judged():
    # The first periods after the reset would agree by accident; they must be skipped.
    periods = windows([5010.0, 5000.0, 5000.05])
    periods[: clock_path.SKIP_PERIODS] = 5000.05e-12
    period, _ = clock_path.settled_period(periods)
    assert period == pytest.approx(5000.05e-12, rel=1e-9)


def test_garbled_periods_are_refused():
    with pytest.raises(ClockPathError):
        clock_path.settled_period([5e-9, np.nan, 5e-9])
    with pytest.raises(ClockPathError):
        clock_path.settled_period([5e-9, -5e-9, 5e-9])


# RING EDGES

def test_ring_edges_come_once_a_period_on_the_rising_difference():
    time = np.linspace(0, 40e-9, 40001)
    plus = 0.6 + 0.5 * np.sin(2 * np.pi * time / PERIOD)
    minus = 0.6 - 0.5 * np.sin(2 * np.pi * time / PERIOD)
    edges = clock_path.ring_edges_s(time, plus, minus)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, PERIOD), rel=1e-6)
    assert edges[0] == pytest.approx(PERIOD, rel=1e-6)
    # Swapped taps give the opposite crossing, half a period away.
    assert clock_path.ring_edges_s(time, minus, plus)[0] == pytest.approx(PERIOD / 2, rel=1e-6)


def test_a_truncated_ring_file_fails():
    with pytest.raises(measure.MeasureError, match="columns"):
        clock_path.read_ring_edges(CASES / "clock_path_truncated_ring.txt")
    with pytest.raises(measure.MeasureError, match="cannot read"):
        clock_path.read_ring_edges(CASES / "no_such_ring.txt")


# SAMPLING INSTANTS

def gate_waves(fall_s, widths_ui=None, vdd=1.2):
    """Gate pulses that fall at the given instants with 20 ps edges, over three periods."""
    time = np.arange(0, 3 * PERIOD, 1e-12)
    widths_ui = np.full(len(fall_s), 2.0) if widths_ui is None else widths_ui
    waves = []
    for fall, width in zip(fall_s, widths_ui):
        # time left until the next fall
        left = np.mod(fall - time, PERIOD)
        high = np.clip(left / 20e-12, 0, 1) * np.clip((width * UI - left) / 20e-12, 0, 1)
        waves.append(vdd * high)
    return time, waves


def test_instants_are_read_on_the_falling_edge_against_the_data_grid():
    nominal = np.concatenate([np.arange(16), [7.5, 15.5]]) * UI
    error = np.zeros(18)
    error[3], error[16], error[17] = 4e-12, -6e-12, 2e-12
    origin = 1.3e-9
    # Unequal widths, so a rising edge read by mistake moves the channels apart.
    widths = np.full(18, 2.0)
    widths[5], widths[9] = 1.5, 2.5
    time, waves = gate_waves(origin + nominal + error, widths)
    instants, found = clock_path.instants_from_gates(time, waves, PERIOD, 1.2, 1e-9)
    expected = nominal + error - np.mean(error[:16])
    assert instants == pytest.approx(expected, abs=0.2e-12)
    # The 20 ps falls cross vdd/2 10 ps before the instant that the waves are drawn from.
    assert found == pytest.approx(origin + np.mean(error[:16]) - 10e-12, abs=0.2e-12)


def test_instants_need_all_eighteen_gates():
    time, waves = gate_waves(np.arange(17) * UI)
    with pytest.raises(ClockPathError, match="18"):
        clock_path.instants_from_gates(time, waves, PERIOD, 1.2, 0)


# TABLE

def test_power_law_fit_recovers_a_known_curve():
    codes = np.array([0, 32, 63])
    frequencies = 3.1e6 * (codes + 28.0) ** 0.62
    a, c0, power = clock_path.fit_coarse(codes, frequencies)
    assert (a, c0, power) == pytest.approx((3.1e6, 28.0, 0.62), rel=1e-4)


def test_table_refuses_a_falling_ring():
    with pytest.raises(ClockPathError, match="rise"):
        clock_path.fit_coarse([0, 32, 63], [200e6, 190e6, 230e6])


def test_thermometer_reads_its_own_coefficient():
    assert clock_path.thermometer_c(1.068) == pytest.approx(95.0)
    assert clock_path.thermometer_c(0.933) == pytest.approx(-40.0)


def test_runs_need_a_positive_count():
    with pytest.raises(ClockPathError, match="parallel"):
        clock_path.run_decks([], 0)


def test_local_table_runs_quick_steps_about_the_settled_anchor(monkeypatch):
    def ring_hz(coarse, fine):
        return 20e6 * (coarse + 28.0) ** 0.62 * (1 + 200e-6 * (fine - 128))

    asked = []

    def fake_runs(folder, points, parallel, quick=False, pads=True):
        asked.append((list(points), quick))
        # Quick runs read 0.2% slow, as the default time step makes them.
        scale = 0.998 if quick else 1.0
        return {point: type("Run", (), {"period_s": 1 / (scale * ring_hz(*point[1:]))})() for point in points}

    monkeypatch.setattr(clock_path, "_run_points", fake_runs)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    share = {}

    def fine_per_coarse(code):
        share["code"] = code
        return 200e-6 / np.log(ring_hz(code + 1, 128) / ring_hz(code, 128))

    table, anchor, centre = clock_path.local_table("unused", 95, fine_per_coarse)
    every = 20e6 * (np.arange(64) + 28.0) ** 0.62
    assert centre == int(np.argmin(np.abs(every - 200e6))) and share["code"] == centre
    settled = [points for points, quick in asked if not quick]
    assert settled == [[(95.0, centre, 128)]]
    assert anchor.period_s == pytest.approx(1 / ring_hz(centre, 128), rel=1e-12)
    for code in (centre - 1, centre, centre + 1):
        assert table.frequency_hz(code, 128) == pytest.approx(ring_hz(code, 128), rel=1e-9)
    assert table.fine_step_ppm == pytest.approx(200, rel=1e-6)


def test_quick_period_takes_the_last_periods_once_enough_are_seen():
    periods = [5.2e-9, 5.1e-9, 5.0e-9, 5.0e-9, 4.9e-9, 5.1e-9]
    assert clock_path.quick_period(periods, count=4, skip=2) == (pytest.approx(5.0e-9), 6)
    assert clock_path.quick_period(periods[:5], count=4, skip=2) is None


# LOCAL TABLE

def test_local_table_takes_the_anchor_and_the_quick_ratios():
    every = 150e6 * 1.02 ** np.arange(64)
    # quick runs read 0.2% long at every code and their steps are 2.1%, not the fit's 2%; the ratios win
    quick = np.array([5000e-12 * 1.021, 5000e-12, 5000e-12 / 1.021]) * 1.002
    table = clock_path.table_about(every, 20, 5000e-12, quick, 0.01)
    assert table.frequency_hz(20, 128) == pytest.approx(200e6, rel=1e-12)
    assert table.frequency_hz(21, 128) == pytest.approx(200e6 * 1.021, rel=1e-12)
    assert table.frequency_hz(19, 128) == pytest.approx(200e6 / 1.021, rel=1e-12)
    # codes away from the centre follow the fitted shape, scaled to the anchor
    assert table.frequency_hz(40, 128) == pytest.approx(200e6 * 1.02 ** 20, rel=1e-12)
    assert table.fine_step_ppm == pytest.approx(np.log(1.021) * 0.01 * 1e6, rel=1e-9)


def test_local_table_refuses_swapped_or_broken_runs():
    every = 150e6 * 1.02 ** np.arange(64)
    with pytest.raises(ClockPathError, match="rise"):
        clock_path.table_about(every, 20, 5000e-12, [4902e-12, 5000e-12, 5100e-12], 0.01)
    with pytest.raises(ClockPathError):
        clock_path.table_about(every, 20, 5000e-12, [5100e-12, np.nan, 4902e-12], 0.01)
    with pytest.raises(ClockPathError):
        clock_path.table_about(every, 63, 5000e-12, [5100e-12, 5000e-12, 4902e-12], 0.01)
    with pytest.raises(ClockPathError):
        clock_path.table_about(every, 20, 5000e-12, [5100e-12, 5000e-12, 4902e-12], 1.5)


def test_reset_release_is_the_last_fall():
    time = np.linspace(0, 10e-9, 10001)
    # a glitch at 1 ns and the real release at 3 ns
    ring_rst = np.where((time > 0.5e-9) & (time < 1e-9) | (time > 1.2e-9) & (time < 3e-9), 1.2, 0.0)
    assert clock_path.reset_release_s(time, ring_rst, 1.2) == pytest.approx(3e-9, abs=2e-12)
    with pytest.raises(ClockPathError):
        clock_path.reset_release_s(time, np.zeros_like(time), 1.2)

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ikadem import measure
from model import clock_path
from model.clock_path import ClockPathError

CASES = Path(__file__).parent / "cases"
BENCH = Path(__file__).resolve().parents[1] / "benches" / "ring_sampler.py"
PERIOD = 5e-9
UI = PERIOD / 16
GRID = np.concatenate([np.arange(16), [7.5, 15.5]])


def grid_falls(moves_s=None, origin=2.1e-9, periods=3, stretch=0.0):
    """Falls of the 18 gates on an ideal grid over several periods, each channel moved by its own amount.

    stretch lengthens every period by that share of the one before, as a ring that is still slowing down.
    """
    moves = np.zeros(18) if moves_s is None else np.asarray(moves_s, float)
    starts = [origin]
    lengths = []
    for index in range(periods + 1):
        lengths.append(PERIOD * (1 + stretch) ** index)
        starts.append(starts[-1] + lengths[-1])
    return [np.array([start + GRID[k] * length / 16 + moves[k] for start, length in zip(starts, lengths)])
            for k in range(18)]


def figures(falls):
    errors, periods = clock_path.grid_errors_s(falls)
    return clock_path.grid_figures_ui(errors, periods)


# GRID

def test_an_ideal_grid_reads_no_error_at_any_offset():
    for origin in (0.3e-9, 2.1e-9, 4.9e-9):
        errors, periods = clock_path.grid_errors_s(grid_falls(origin=origin))
        assert np.abs(errors).max() < 1e-16
        assert periods == pytest.approx(np.full(3, PERIOD), rel=1e-12)


def test_one_channel_moved_reads_its_move_less_the_mean():
    moves = np.zeros(18)
    moves[5] = 6e-12
    errors, _ = clock_path.grid_errors_s(grid_falls(moves))
    expected = moves - moves.mean()
    assert errors == pytest.approx(np.tile(expected, (3, 1)), abs=1e-16)
    instant, edge_data = clock_path.grid_figures_ui(errors, np.full(3, PERIOD))
    assert instant == pytest.approx(6e-12 * 17 / 18 / UI, rel=1e-9)
    assert edge_data == pytest.approx(6e-12 / UI, rel=1e-9)


def test_a_channel_on_the_wrong_tap_reads_whole_ui():
    moves = np.zeros(18)
    moves[9] = -2 * UI
    instant, _ = figures(grid_falls(moves))
    assert instant == pytest.approx(2 * 17 / 18, rel=1e-9)


def test_edge_early_and_data_late_in_both_orders():
    early_edge = np.zeros(18)
    early_edge[16], early_edge[4] = -3e-12, 5e-12
    late_edge = np.zeros(18)
    late_edge[17], late_edge[11] = 5e-12, -3e-12
    for moves in (early_edge, late_edge):
        _, edge_data = figures(grid_falls(moves))
        assert edge_data == pytest.approx(8e-12 / UI, rel=1e-9)


def test_the_larger_of_two_edge_errors_is_taken_in_either_order():
    for first, second in ((-4e-12, 7e-12), (7e-12, -4e-12)):
        moves = np.zeros(18)
        moves[16], moves[17] = first, second
        _, edge_data = figures(grid_falls(moves))
        assert edge_data == pytest.approx(7e-12 / UI, rel=1e-9)


def test_an_edge_moved_with_every_data_channel_reads_nothing():
    moves = np.zeros(18)
    moves[:17] = 4e-12
    _, edge_data = figures(grid_falls(moves))
    # Only E1 stays behind, by the whole move.
    assert edge_data == pytest.approx(4e-12 / UI, rel=1e-9)
    moves[17] = 4e-12
    instant, edge_data = figures(grid_falls(moves))
    assert instant < 1e-9 and edge_data < 1e-9


def test_a_ring_still_slowing_down_is_judged_on_its_own_periods():
    # 1% longer every period: against one mean UI the last taps of a period would read 0.08 UI late.
    instant, edge_data = figures(grid_falls(stretch=0.01))
    assert instant < 1e-9 and edge_data < 1e-9


def test_a_missing_sampling_edge_fails():
    falls = grid_falls()
    falls[12] = np.delete(falls[12], 1)
    with pytest.raises(ClockPathError, match="ck12"):
        clock_path.grid_errors_s(falls)


def test_a_gate_that_never_falls_fails():
    falls = grid_falls()
    falls[17] = np.array([])
    with pytest.raises(ClockPathError, match="ck17"):
        clock_path.grid_errors_s(falls)


def test_grid_needs_eighteen_gates_and_two_periods():
    with pytest.raises(ClockPathError, match="18"):
        clock_path.grid_errors_s(grid_falls()[:17])
    with pytest.raises(ClockPathError, match="twice"):
        clock_path.grid_errors_s([each[:1] for each in grid_falls()])


def test_garbled_errors_are_refused():
    errors, periods = clock_path.grid_errors_s(grid_falls())
    errors[1, 3] = np.nan
    with pytest.raises(ClockPathError):
        clock_path.grid_figures_ui(errors, periods)
    with pytest.raises(ClockPathError):
        clock_path.grid_figures_ui(errors[:, :17], periods)


# GATE WAVES

def gate_waves(falls_s, widths_ui, level_high=1.2, edge_s=20e-12):
    """Gate pulses with linear 20 ps edges that end at the given falls."""
    time = np.arange(0, 24e-9, 0.5e-12)
    waves = []
    for falls, width in zip(falls_s, widths_ui):
        high = np.zeros_like(time)
        for fall in falls:
            rise = fall - width * UI
            high = np.maximum(high, np.clip((time - rise) / edge_s, 0, 1) * np.clip((fall - time) / edge_s, 0, 1))
        waves.append(level_high * high)
    return time, waves


def test_instants_are_read_on_the_falling_edge_at_the_threshold():
    moves = np.zeros(18)
    moves[16] = -3e-12
    moves[6] = 5e-12
    falls = grid_falls(moves)
    # Unequal widths, so a rising edge read by mistake moves the channels apart.
    widths = np.full(18, 2.0)
    widths[3], widths[16] = 1.5, 2.5
    time, waves = gate_waves(falls, widths)
    found = clock_path.gate_falls_s(time, waves, 0.9, 1e-9, 24e-9)
    # A 20 ps fall crosses 0.9 V of 1.2 V 15 ps before it ends.
    for measured, drawn in zip(found, falls):
        assert measured == pytest.approx(drawn - 15e-12, abs=0.05e-12)
    _, edge_data = figures(found)
    assert edge_data == pytest.approx(8e-12 / UI, rel=1e-3)


def test_a_truncated_or_missing_gate_file_fails():
    with pytest.raises(measure.MeasureError, match="columns"):
        clock_path.read_gate_waves(CASES / "ring_sampler_short_row.txt")
    with pytest.raises(measure.MeasureError, match="not a row of numbers"):
        clock_path.read_gate_waves(CASES / "ring_sampler_garbled.txt")
    with pytest.raises(measure.MeasureError, match="cannot read"):
        clock_path.read_gate_waves(CASES / "ring_sampler_no_such_file.txt")


# BENCH

def load_bench():
    spec = importlib.util.spec_from_file_location("ring_sampler_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_bench_refuses_an_unknown_corner(monkeypatch, tmp_path):
    bench = load_bench()
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_hot")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ClockPathError, match="nokit_hot"):
        bench.corner()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(ClockPathError, match="signoff"):
        bench.corner()


def test_the_run_covers_the_measured_periods_at_the_slowest_ring():
    bench = load_bench()
    needed = clock_path.RESET_END_S + bench.GUARD_PULSE_S + bench.FIRST_FALL_S \
        + (bench.SKIPPED_PERIODS + bench.MEASURED_PERIODS) * 1e-6 / bench.RING_MHZ_LIMITS[0]
    assert bench.stop_s() >= needed


def test_the_nodeset_holds_outp_low_and_outn_high():
    line = clock_path.reset_nodeset(1.14)[0]
    assert line.startswith(".nodeset v(ring_rst)=1.14 ")
    assert "v(xclocks.ph0)=0 " in line and "v(xclocks.ph15)=0 " in line
    assert "v(xclocks.ph16)=1.14 " in line and line.endswith("v(xclocks.ph31)=1.14")

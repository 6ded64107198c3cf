from pathlib import Path

import numpy as np
import pytest

from ikadem.measure import MeasureError
from model import budget, front_end, ring_cells

CASES = Path(__file__).parent / "cases"
UI = 312.5e-12


def test_timing_margin_deducts_each_item_once():
    assert budget.timing_margin_ui(0.40, 0.03, 0.03, 0.01) == pytest.approx(0.27)
    with pytest.raises(MeasureError):
        budget.timing_margin_ui(0.40, 0.03, -0.03, 0.01)


def test_timing_lines_add_up_to_the_half_width_needed():
    lines = budget.timing_lines_ui()
    assert sum(lines.values()) == pytest.approx(budget.HALF_WIDTH_NEEDED_UI, abs=1e-12)
    assert budget.HALF_WIDTH_NEEDED_UI == pytest.approx(0.355)
    assert lines["sigma_delta"] == pytest.approx(0.035)
    assert lines["margin"] == budget.MARGIN_MIN_UI == pytest.approx(0.2)
    assert lines["edge_data"] == budget.EDGE_DATA_BOUND_UI
    assert lines["jitter"] == pytest.approx(budget.Q_1E12 * budget.JITTER_BUDGET_UI_RMS, abs=0.0005)


def test_offset_and_threshold_through_the_ramp():
    assert budget.offset_mv(-40) == pytest.approx(2.0)
    assert budget.offset_mv(95) == pytest.approx(5.0)
    assert budget.decision_threshold_mv(-5.0) == pytest.approx(12.0)
    assert budget.eye_height_net_mv(170.0, 5.0) == pytest.approx(146.0)
    with pytest.raises(MeasureError):
        budget.offset_mv(125)


def grid(shift_ui):
    instants = np.concatenate([np.arange(16), [7.5, 15.5]]) * UI + 1e-9
    for channel, shift in shift_ui.items():
        instants[channel] += shift * UI
    return instants


def test_edge_to_data_error_in_both_orders():
    assert budget.edge_data_error_ui(grid({16: 0.02, 3: -0.01})) == pytest.approx(0.03)
    assert budget.edge_data_error_ui(grid({17: -0.02, 3: 0.01})) == pytest.approx(0.03)
    assert budget.edge_data_error_ui(grid({3: 0.01, 16: 0.04})) == pytest.approx(0.04)
    wrapped = grid({16: 0.02, 3: -0.01})
    wrapped[0] += 16 * UI
    assert budget.edge_data_error_ui(wrapped) == pytest.approx(0.03)
    with pytest.raises(MeasureError):
        budget.edge_data_error_ui(grid({})[:17])


def test_ring_jitter_accumulates_as_a_random_walk():
    stage = ring_cells.stage_jitter_s(1e-3, 1e10)
    assert stage == pytest.approx(100e-15)
    assert ring_cells.period_jitter_s(stage) == pytest.approx(100e-15 * np.sqrt(32))
    assert ring_cells.tracking_periods(0.001, 0.004, 2.0) == pytest.approx(2.0)
    assert ring_cells.tracking_periods(0.02, 0.004, 2.0) == pytest.approx(25.0)
    assert ring_cells.jitter_rms_ui(0.001, 4.0) == pytest.approx(0.002)
    with pytest.raises(MeasureError):
        ring_cells.stage_jitter_s(1e-3, 0.0)


def test_ring_cell_figures_and_a_missing_one():
    text = (CASES / "model_ring_cells_no_slope.log").read_text()
    with pytest.raises(MeasureError, match="slope_v_per_s"):
        ring_cells.read_figures(text)
    cells = ring_cells.read_figures(text + "slope_v_per_s = 1.28244E+10\n")
    assert cells.pump_up_a == pytest.approx(45.6758e-9)
    assert cells.stage_jitter_s == pytest.approx(0.000754334 / 1.28244e10)
    with pytest.raises(MeasureError):
        ring_cells.read_figures(text.replace("4.56758e-08", "4.56758e-02") + "slope_v_per_s = 1e10\n")


def test_front_end_refuses_a_garbled_pulse_or_a_wrong_temperature():
    with pytest.raises(MeasureError):
        front_end.read_pulse(CASES / "model_pulse_garbled.txt")
    with pytest.raises(MeasureError):
        front_end.read_pulse(CASES / "no_such_pulse.txt")
    assert front_end.read_temperature("v(temp_probe) = -4.000000e+01\n", -40) == pytest.approx(-40)
    with pytest.raises(MeasureError):
        front_end.read_temperature("v(temp_probe) = 2.700000e+01\n", -40)
    with pytest.raises(MeasureError):
        front_end.read_temperature("no temperature here\n", -40)


def test_fine_dac_transfer_and_its_worst_step():
    units = ring_cells.read_dac(CASES / "model_fine_dac_short_msb.txt")
    lsb = 255 / (255 * 100 - 600)
    assert units[1] == pytest.approx(100 * lsb)
    assert units[255] == pytest.approx(255)
    assert ring_cells.fine_dnl_lsb(units) == pytest.approx((100 - 600) * lsb - 1, rel=1e-6)
    assert ring_cells.fine_dnl_lsb(np.arange(256.0)) == pytest.approx(0)
    rising = np.arange(256.0)
    rising[64:] += 3
    assert ring_cells.fine_dnl_lsb(rising) == pytest.approx(3)


def test_fine_dac_refuses_a_garbled_or_short_sweep():
    with pytest.raises(MeasureError):
        ring_cells.read_dac(CASES / "model_fine_dac_garbled.txt")
    with pytest.raises(MeasureError):
        ring_cells.fine_lsb(np.arange(100.0))
    with pytest.raises(MeasureError):
        ring_cells.fine_lsb(np.full(256, 1e-4))


def test_pump_weight_against_a_coarse_step():
    assert ring_cells.read_coarse_fraction("op\ncoarse_fraction = 8.72e-02\n") == pytest.approx(0.0872)
    for text in ("coarse_fraction = -0.1\n", "coarse_fraction = nan-ish\n", "no figure\n"):
        with pytest.raises(MeasureError):
            ring_cells.read_coarse_fraction(text)


def test_fine_step_is_the_coarse_step_times_the_lsb_share():
    coarse_hz = np.array([100e6, 101e6, 103e6])
    assert ring_cells.fine_step_ppm(coarse_hz, 0, 0.01) == pytest.approx(np.log(1.01) * 1e4, rel=1e-9)
    assert ring_cells.fine_step_ppm(coarse_hz, 1, 0.01) == pytest.approx(np.log(103 / 101) * 1e4, rel=1e-9)
    with pytest.raises(ring_cells.MeasureError):
        ring_cells.fine_step_ppm(coarse_hz[::-1], 0, 0.01)


def test_the_fine_share_is_read_by_its_own_name():
    text = "coarse_fraction = 8.72e-02\nfine_fraction = 1.15e-02\n"
    assert ring_cells.read_fraction(text, "fine_fraction") == pytest.approx(0.0115)
    assert ring_cells.read_coarse_fraction(text) == pytest.approx(0.0872)
    for broken in ("coarse_fraction = 8.72e-02\n", "fine_fraction = 1.2\n", "fine_fraction = x\n"):
        with pytest.raises(ring_cells.MeasureError):
            ring_cells.read_fraction(broken, "fine_fraction")


def test_hold_gain_is_read_and_checked():
    assert front_end.read_hold_gain("fall_plus = 9.7e-10\nhold_gain = 0.967816\n") == pytest.approx(0.967816)
    for text in ("no figure\n", "hold_gain = \n", "hold_gain = 2.1\n", "hold_gain = 0.2\n"):
        with pytest.raises(MeasureError):
            front_end.read_hold_gain(text)


# APERTURE
def aperture_runs(effective_s, gain=0.95, fall_s=0.95e-9, slope=1.2e9):
    """A ramp run whose gate falls through vdd/2 at fall_s and whose switch took the tracked ramp at
    effective_s (held times the gain), and the tracking run of the same ramp."""
    time = np.arange(0, 1.2e-9, 0.25e-12)
    tracked = slope * (time - fall_s)
    gate = np.clip(0.6 - 5e10 * (time - fall_s), 0, 1.2)
    held = np.where(time < effective_s, tracked, slope * (effective_s - fall_s)) * gain
    return (time, held, gate), (time, tracked, np.full(time.size, 1.2))


@pytest.mark.parametrize("effective_ps", [-12.0, 5.0])
def test_the_aperture_is_the_effective_instant_less_the_fall(effective_ps):
    ramp, track = aperture_runs(0.95e-9 + effective_ps * 1e-12)
    assert front_end.read_aperture_s(ramp, track, 1.2, 0.95) == pytest.approx(effective_ps * 1e-12, abs=0.05e-12)


def test_the_aperture_takes_the_hold_gain_out():
    # Read with twice the gain, the held value halves and the instant moves to half its distance from
    # the ramp's zero, which sits on the fall: -12 ps becomes -6 ps.
    ramp, track = aperture_runs(0.95e-9 - 12e-12, gain=0.95)
    assert front_end.read_aperture_s(ramp, track, 1.2, 0.95) == pytest.approx(-12e-12, abs=0.05e-12)
    ramp, track = aperture_runs(0.95e-9 - 12e-12, gain=1.0)
    assert front_end.read_aperture_s(ramp, track, 1.2, 0.5) == pytest.approx(-24e-12, abs=0.05e-12)


def test_the_aperture_refuses_bad_runs():
    ramp, track = aperture_runs(0.94e-9)
    time, held, gate = ramp
    with pytest.raises(MeasureError, match="gain"):
        front_end.read_aperture_s(ramp, track, 1.2, 2.0)
    with pytest.raises(MeasureError, match="0 times"):
        front_end.read_aperture_s((time, held, np.full(time.size, 1.2)), track, 1.2, 0.95)
    with pytest.raises(MeasureError, match="rise steadily"):
        front_end.read_aperture_s(ramp, (time, -track[1], track[2]), 1.2, 0.95)
    with pytest.raises(MeasureError, match="outside"):
        front_end.read_aperture_s((time, held + 1.0, gate), track, 1.2, 0.95)


def test_a_lane_gate_fall_is_moved_to_the_deck_fall():
    time = np.arange(0, 50e-9, 1e-12)
    gate = np.where(time < 30e-9, 1.2, 0.0)
    times, volts = front_end.gate_fall(time, gate, 30e-9)
    assert times[0] == 0 and volts[0] == 1.2
    assert np.interp(front_end.GATE_FALL_AT_S - 2e-12, times, volts) == 1.2
    assert np.interp(front_end.GATE_FALL_AT_S + 2e-12, times, volts) == 0.0
    with pytest.raises(MeasureError, match="end of the run"):
        front_end.gate_fall(time, gate, 49.9e-9)

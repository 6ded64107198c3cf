import numpy as np
import pytest

from ikadem.measure import MeasureError
from model import agreement, peak_distortion

UI = 312.5e-12
PEAK = 1e-9


def two_cursor_pulse(main=0.1, second=0.02, second_at=1):
    """Triangles one UI wide each side: cursors are exact at PEAK + k UI and linear between them."""
    time = np.arange(0, 8e-9, 0.25e-12)
    pulse = main * np.clip(1 - np.abs(time - PEAK) / UI, 0, None)
    pulse += second * np.clip(1 - np.abs(time - PEAK - second_at * UI) / UI, 0, None)
    return time, pulse


def test_eye_height_of_one_post_cursor():
    time, pulse = two_cursor_pulse()
    assert peak_distortion.eye_height_mv(time, pulse, PEAK) == pytest.approx(160, abs=0.1)
    assert peak_distortion.best_phase_s(time, pulse) == pytest.approx(PEAK, abs=0.5e-12)


def test_a_negative_or_early_cursor_closes_the_eye_as_much():
    for second, at in ((-0.02, 1), (0.02, -1), (-0.02, -1)):
        time, pulse = two_cursor_pulse(second=second, second_at=at)
        assert peak_distortion.eye_height_mv(time, pulse, PEAK) == pytest.approx(160, abs=0.1)


def test_half_widths_are_unequal_and_not_swapped():
    # Worked by hand: the worst one is 80 - 200 y/UI at y before the peak and 80 - 160 x/UI after it.
    time, pulse = two_cursor_pulse()
    early, late = peak_distortion.half_widths_ui(time, pulse, PEAK, 0.04)
    assert early == pytest.approx(0.2, abs=0.002)
    assert late == pytest.approx(0.25, abs=0.002)

    time, pulse = two_cursor_pulse(second_at=-1)
    early, late = peak_distortion.half_widths_ui(time, pulse, PEAK, 0.04)
    assert early == pytest.approx(0.25, abs=0.002)
    assert late == pytest.approx(0.2, abs=0.002)


def test_a_shut_eye_or_an_undecayed_pulse_fails():
    time, pulse = two_cursor_pulse(main=0.02, second=0.03)
    with pytest.raises(MeasureError):
        peak_distortion.half_widths_ui(time, pulse, PEAK, 0.001)
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(MeasureError):
        peak_distortion.best_phase_s(time, np.full(time.size, 0.1))
    with pytest.raises(MeasureError):
        peak_distortion.best_phase_s(time[:5], np.ones(5))


def test_edge_levels_of_a_repeating_pattern():
    time, pulse = two_cursor_pulse()
    table = peak_distortion.edge_waveforms_v(time, pulse, np.array([1, 1, 0, 0]), [PEAK])
    # level of bit j alone at its own peak: 100 mV times its sign, plus 20 mV times the bit before
    assert table[:, 0] * 1e3 == pytest.approx([100 - 20, 100 + 20, -100 + 20, -100 - 20])
    with pytest.raises(MeasureError):
        peak_distortion.edge_waveforms_v(time, pulse, np.array([1, 2, 0]), [PEAK])


def test_held_voltages_by_superposition():
    time, pulse = two_cursor_pulse()
    bits = np.array([1, 1, 0, 1, 0, 0])
    held = agreement.held_voltages_mv(time, pulse, bits, PEAK)
    assert held == pytest.approx([100, 120, -80, 80, -80, -120], abs=0.01)
    assert agreement.smallest_held_mv(time, pulse, bits, PEAK, compare_from=1) == pytest.approx(80, abs=0.01)

    time, pulse = two_cursor_pulse(second_at=-1)
    held = agreement.held_voltages_mv(time, pulse, bits, PEAK)
    assert held == pytest.approx([120, 80, -80, 80, -120, -100], abs=0.01)


def test_agreement_against_the_lane():
    bits = np.array([1, 0, 1])
    assert agreement.smallest_held_from_lane_mv([90.0, -70.0, 110.0], bits) == pytest.approx(70)
    assert agreement.smallest_held_from_lane_mv([90.0, 5.0, 110.0], bits) == pytest.approx(-5)
    assert agreement.margin_error_pct(80, 100) == pytest.approx(20)
    assert agreement.margin_error_pct(100, 80) == pytest.approx(25)
    with pytest.raises(MeasureError):
        agreement.smallest_held_from_lane_mv([1.0, 2.0], bits)
    with pytest.raises(MeasureError):
        agreement.held_voltages_mv(*two_cursor_pulse(), np.array([1, 0, 3]), PEAK)


def test_held_voltages_follow_each_sample_own_phase():
    time, pulse = two_cursor_pulse()
    bits = np.array([1, 1, 0, 1, 0, 0])
    sampled = np.array([1, 2, 4])
    # at one common phase the result is the sequence's own held levels
    same = agreement.held_at_instants_mv(time, pulse, bits, sampled, np.full(3, PEAK))
    assert same == pytest.approx(agreement.held_voltages_mv(time, pulse, bits, PEAK)[sampled], abs=0.01)
    # bit 2 (a zero) taken a whole UI late holds its own post-cursor (-20) and the next bit's peak (+100)
    late = agreement.held_at_instants_mv(time, pulse, bits, sampled, np.array([PEAK, PEAK + UI, PEAK]))
    assert late == pytest.approx([120, 80, -80], abs=0.01)
    with pytest.raises(MeasureError):
        agreement.held_at_instants_mv(time, pulse, bits, np.array([6]), np.array([PEAK]))
    with pytest.raises(MeasureError):
        agreement.held_at_instants_mv(time, pulse, bits, sampled, np.array([PEAK, np.nan, PEAK]))

import numpy as np
import pytest

from ikadem import prbs
from model import budget, loop, tracking

UI = 312.5e-12
RING_HZ = 1 / (16 * UI)


def ideal_eye(temp_c):
    """Triangle pulse of half a UI either side of its peak at one UI: no ISI, edges cross at 1.5 UI."""
    time = np.arange(0, 20 * UI, 0.25e-12)
    pulse = np.interp(time, [0, UI / 2, UI, 1.5 * UI], [0, 0, 0.1, 0])
    bits = prbs.prbs7(prbs.PERIOD)
    return tracking.Eye(temp_c, time, pulse, loop.EdgeTables.from_pulse(time, pulse, bits, 1.5 * UI))


def ring(fine):
    return RING_HZ * (1 + 200e-6 * (fine - 128))


PARAMETERS = loop.LoopParameters(2.5e-4, 2.5e-4)


def test_eye_edges_of_an_ideal_pulse():
    # The worst one is 100 mV (1 - 2|x|/UI), so it meets 9 mV at 0.455 UI either side of the peak.
    left, right = tracking.eye_edges_s(ideal_eye(-40), budget.offset_mv(-40))
    assert (UI - left) / UI == pytest.approx(0.455, abs=0.002)
    assert (right - UI) / UI == pytest.approx(0.455, abs=0.002)


def test_ramp_margin_of_an_ideal_pulse_and_a_drift_beyond_reach():
    cold, hot = ideal_eye(-40), ideal_eye(95)
    short_period = budget.RAMP_S / 4000
    held = tracking.ramp(PARAMETERS, ring, 128, cold, hot, -0.002, 1, 0.001, 0.03, short_period)
    # 0.44 UI at 95 C less 0.03, 7 x 0.001 and a dither of a few hundredths
    assert 0.33 < held.margin_early_ui < 0.41
    assert 0.33 < held.margin_late_ui < 0.41
    assert held.slips == 0
    assert held.fine[-1] > 128

    lost = tracking.ramp(PARAMETERS, ring, 250, cold, hot, -0.05, 1, 0.001, 0.03, short_period)
    assert lost.slips > 0
    assert min(lost.margin_early_ui, lost.margin_late_ui) < 0


def test_tracking_is_limited_by_the_weaker_pump_side():
    eye = ideal_eye(27)
    both, each = tracking.tracking_ppm(PARAMETERS, ring, 128, eye, limit_ppm=4000, resolution_ppm=50)
    weak_up = loop.LoopParameters(2.5e-5, 2.5e-4)
    weak, weak_each = tracking.tracking_ppm(weak_up, ring, 128, eye, limit_ppm=4000, resolution_ppm=50)
    assert both == min(each)
    assert weak < both
    assert weak_each[0] < weak_each[1]

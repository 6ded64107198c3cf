import numpy as np
import pytest

from ikadem import prbs
from ikadem.measure import MeasureError
from model import budget, loop, tracking
from model.fine_dynamics import Boundary, FineDynamics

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
    linear = {-40: 0.0, 27: -0.002 * 67 / 135, 95: -0.002}
    held = tracking.ramp(PARAMETERS, ring, loop.word_for(128), cold, hot, linear, 1, 0.001, 0.03, short_period)
    # 0.44 UI at 95 C less 0.03 and 7 x 0.001 leaves 0.403 UI each side. The dither takes a few hundredths
    # from both, and the integral path's lag behind the drift moves margin from the late side to the early.
    assert 0.33 < held.margin_early_ui < 0.43
    assert 0.33 < held.margin_late_ui < 0.43
    assert held.margin_early_ui + held.margin_late_ui < 2 * 0.403
    assert held.slips == 0
    assert held.fine[-1] > 128
    assert held.word[-1] / 256 == pytest.approx(138, abs=1)

    lost = tracking.ramp(PARAMETERS, ring, loop.word_for(250), cold, hot, {-40: 0, 27: -0.025, 95: -0.05}, 1, 0.001,
                         0.03, short_period)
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


def bowed(temp_c):
    """A drift with a known curve: 0 at -40 C, -6.231e-3 at 27 C, -3.375e-3 at 95 C."""
    return 1e-6 * (np.asarray(temp_c, float) + 40) * (np.asarray(temp_c, float) - 120)


def test_drift_runs_through_three_points_as_a_quadratic():
    points = {95: float(bowed(95)), -40: 0.0, 27: float(bowed(27))}
    temps = [-40, 0, 27, 60, 95]
    assert tracking.drift_fraction(points, temps) == pytest.approx([0, -4.8e-3, -6.231e-3, -6e-3, -3.375e-3], abs=1e-9)
    # Any middle point on the same curve gives the same drift.
    other = {-40: 0.0, 60: -6e-3, 95: -3.375e-3}
    assert tracking.drift_fraction(other, temps) == pytest.approx(bowed(temps), abs=1e-9)


def test_drift_points_that_are_missing_or_garbled_fail():
    for points in ({-40: 0.0, 95: -0.03},
                   {-40: 0.0, 27: float("nan"), 95: -0.03},
                   {-40: 0.0, 27: 0.01, 95: -0.03, 60: 0.0},
                   {-40: 0.0, 95: -0.03, 125: 0.01},
                   {-50: 0.0, 27: 0.01, 95: -0.03},
                   {-40: 0.0, 27: "warm", 95: -0.03},
                   [(-40, 0.0), (-40, 0.01), (95, -0.03)],
                   -0.03):
        with pytest.raises(MeasureError):
            tracking.drift_fraction(points, [-40, 95])


def test_ramp_follows_a_drift_that_returns():
    # The ring slows by 0.2% in the middle of the ramp and comes back: a straight line between the ends
    # would show no drift, and the word must rise by about 10 LSB and fall again.
    cold, hot = ideal_eye(-40), ideal_eye(95)
    points = {-40: 0.0, 27: -0.002, 95: 0.0}
    result = tracking.ramp(PARAMETERS, ring, loop.word_for(128), cold, hot, points, 1, 0.001, 0.03,
                           budget.RAMP_S / 20000)
    assert result.slips == 0
    assert result.fine.max() == pytest.approx(138, abs=1.5)
    assert result.fine[-1] == pytest.approx(128, abs=1.5)
    assert result.fine_high >= 138
    assert result.fine_low <= 129


def test_ramp_takes_the_fine_dac_dynamics():
    cold, hot = ideal_eye(-40), ideal_eye(95)
    points = {-40: 0.0, 27: -0.001, 95: -0.002}

    def run(**options):
        return tracking.ramp(PARAMETERS, ring, loop.word_for(128), cold, hot, points, 1, 0.001, 0.03,
                             budget.RAMP_S / 4000, **options)

    plain = run()
    ideal = run(dynamics=FineDynamics.ideal(), lsb_fraction=200e-6)
    assert np.array_equal(plain.word, ideal.word)
    assert (plain.margin_early_ui, plain.margin_late_ui) == (ideal.margin_early_ui, ideal.margin_late_ui)
    # Half an LSB more current while the code toggles, so the loop holds a lower word, and the other way round.
    fast = run(dynamics=FineDynamics([Boundary(127, 0.5, 0, 0)]), lsb_fraction=200e-6)
    slow = run(dynamics=FineDynamics([Boundary(127, -0.5, 0, 0)]), lsb_fraction=200e-6)
    assert fast.fine.mean() < plain.fine.mean() - 0.1 < slow.fine.mean() - 0.2
    with pytest.raises(MeasureError):
        run(dynamics=FineDynamics.ideal())

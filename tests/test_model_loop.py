import numpy as np
import pytest

from ikadem.measure import MeasureError
from model import loop

UI = 312.5e-12
RING_HZ = 1 / (16 * UI)


def ideal_tables(bits):
    """Triangle pulse peaking at one UI, so every transition crosses zero exactly at 1.5 UI."""
    time = np.arange(0, 20 * UI, 0.25e-12)
    pulse = np.interp(time, [0, UI / 2, UI, 1.5 * UI], [0, 0, 0.1, 0])
    return loop.EdgeTables.from_pulse(time, pulse, np.asarray(bits), 1.5 * UI)


def quiet(**extra):
    return loop.LoopParameters(2.5e-4, 2.5e-4, noise_mv=0, **extra)


def test_vote_step_of_the_pump():
    assert loop.proportional_step_ui(2.5e-4, 5e-9) == pytest.approx(0.004)


def test_limit_cycle_of_a_quiet_loop():
    # Worked by hand for a one-half-period latency: the phase cycles over three half-period pump steps.
    tables = ideal_tables([1, 0] * 20)
    parameters = quiet(vote_latency_halves=1, integral_threshold=10**6)
    result = loop.simulate(parameters, lambda fine: RING_HZ, 128, tables, drive=loop.Drive(words=400))
    phase = result.edge_phase_s[100:] / UI
    step = loop.proportional_step_ui(2.5e-4, 16 * UI)
    assert np.ptp(phase) == pytest.approx(1.5 * step, rel=0.05)
    assert not result.slipped


def test_a_longer_latency_dithers_more():
    tables = ideal_tables([1, 0] * 20)
    runs = []
    for latency in (1, 3):
        result = loop.simulate(quiet(vote_latency_halves=latency, integral_threshold=10**6), lambda fine: RING_HZ, 128,
                               tables, drive=loop.Drive(words=400))
        runs.append(np.ptp(result.edge_phase_s[100:]))
    assert runs[1] > 1.5 * runs[0]


def test_phase_walks_late_when_the_data_is_fast():
    # No transitions, so no votes: the phase walks 16 UI times the offset every word.
    tables = ideal_tables([1] * 40)
    result = loop.simulate(quiet(), lambda fine: RING_HZ, 128, tables, drive=loop.Drive(words=11, data_ppm=1000))
    walk = np.diff(result.edge_phase_s) / UI
    assert walk == pytest.approx(16 * (1 - 1 / 1.001), rel=1e-3)


def test_a_late_start_is_pulled_early():
    tables = ideal_tables([1, 0] * 20)
    start = 1.5 * UI + 0.2 * UI
    result = loop.simulate(quiet(), lambda fine: RING_HZ, 128, tables, drive=loop.Drive(words=200), phase_start_s=start)
    assert result.edge_phase_s[-1] < start - 0.15 * UI
    assert result.votes[:10].min() > 0


def test_integral_path_raises_fine_for_fast_data_and_slips_beyond_its_reach():
    tables = ideal_tables([1, 0] * 20)
    ring = lambda fine: RING_HZ * (1 + 200e-6 * (fine - 128))  # noqa: E731
    held = loop.simulate(quiet(integral_threshold=16), ring, 128, tables, drive=loop.Drive(words=20000, data_ppm=1000))
    assert not held.slipped
    assert held.fine[-1] - 128 == pytest.approx(5, abs=1)
    lost = loop.simulate(quiet(integral_threshold=16), ring, 128, tables, drive=loop.Drive(words=20000, data_ppm=-40000))
    assert lost.slipped


def test_bad_parameters_and_drives_fail():
    with pytest.raises(MeasureError):
        loop.LoopParameters(-1e-4, 2.5e-4)
    with pytest.raises(MeasureError):
        loop.LoopParameters(2.5e-4, float("nan"))
    with pytest.raises(MeasureError):
        loop.Drive(words=10, data_ppm=np.zeros(9)).series("data_ppm")

import numpy as np
import pytest

from ikadem.measure import MeasureError
from model import loop
from model.fine_dynamics import Boundary, FineDynamics

UI = 312.5e-12
RING_HZ = 1 / (16 * UI)
MID = loop.word_for(128)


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
    parameters = quiet(vote_latency_halves=1, integral=False)
    result = loop.simulate(parameters, lambda fine: RING_HZ, MID, tables, drive=loop.Drive(words=400))
    phase = result.edge_phase_s[100:] / UI
    step = loop.proportional_step_ui(2.5e-4, 16 * UI)
    assert np.ptp(phase) == pytest.approx(1.5 * step, rel=0.05)
    assert not result.slipped


def test_a_longer_latency_dithers_more():
    tables = ideal_tables([1, 0] * 20)
    runs = []
    for latency in (1, 3):
        result = loop.simulate(quiet(vote_latency_halves=latency, integral=False), lambda fine: RING_HZ, MID,
                               tables, drive=loop.Drive(words=400))
        runs.append(np.ptp(result.edge_phase_s[100:]))
    assert runs[1] > 1.5 * runs[0]


def test_phase_walks_late_when_the_data_is_fast():
    # No transitions, so no votes: the phase walks 16 UI times the offset every word.
    tables = ideal_tables([1] * 40)
    result = loop.simulate(quiet(), lambda fine: RING_HZ, MID, tables, drive=loop.Drive(words=11, data_ppm=1000))
    walk = np.diff(result.edge_phase_s) / UI
    assert walk == pytest.approx(16 * (1 - 1 / 1.001), rel=1e-3)


def test_a_late_start_is_pulled_early():
    tables = ideal_tables([1, 0] * 20)
    start = 1.5 * UI + 0.2 * UI
    result = loop.simulate(quiet(), lambda fine: RING_HZ, MID, tables, drive=loop.Drive(words=200), phase_start_s=start)
    assert result.edge_phase_s[-1] < start - 0.15 * UI
    assert result.votes[:10].min() > 0


def test_integral_path_sets_the_word_for_fast_data_and_slips_beyond_its_reach():
    # 150 ppm at 200 ppm an LSB is 0.75 LSB, so the word settles near 128.75 and the code dithers about it.
    tables = ideal_tables([1, 0] * 20)
    ring = lambda fine: RING_HZ * (1 + 200e-6 * (fine - 128))  # noqa: E731
    held = loop.simulate(quiet(), ring, MID, tables, drive=loop.Drive(words=40000, data_ppm=150))
    assert not held.slipped
    assert held.word[-8192:].mean() / 256 == pytest.approx(128.75, abs=0.05)
    assert held.fine[-8192:].mean() == pytest.approx(128.75, abs=0.05)
    lost = loop.simulate(quiet(), ring, MID, tables, drive=loop.Drive(words=20000, data_ppm=-40000))
    assert lost.slipped


def steady(word, periods=1024):
    """The loop at a constant word: no transitions, so no votes and no phase walk."""
    tables = ideal_tables([1] * 40)
    return loop.simulate(quiet(integral=False), lambda fine: RING_HZ, word, tables, drive=loop.Drive(words=periods))


@pytest.mark.parametrize("fine, fraction", [(0, 0), (0, 128), (127, 64), (254, 192)])
def test_sigma_delta_mean_follows_the_word(fine, fraction):
    word = loop.word_for(fine, fraction)
    result = steady(word)
    assert np.all(result.word == word)
    assert result.fine.mean() == pytest.approx(word / 256, abs=1 / 256)
    assert np.abs(np.diff(result.fine)).max() <= 1
    assert set(result.fine) <= {fine, fine + 1}


def test_sigma_delta_sequence_by_hand():
    # A quarter: the carry comes on every fourth edge, the first after three.
    modulator = loop.SigmaDelta()
    assert [modulator.step(loop.word_for(128, 64)) for _ in range(8)] == [128, 128, 128, 129] * 2
    assert list(steady(loop.WORD_MAX, 16).fine) == [255] * 16


@pytest.mark.parametrize("latency", [0, 5])
def test_fine_code_is_the_modulated_word_after_the_latency(latency):
    # The code of period n is the modulator's step on the word held during period n - latency.
    tables = ideal_tables([1, 0] * 20)
    ring = lambda fine: RING_HZ * (1 + 200e-6 * (fine - 128))  # noqa: E731
    result = loop.simulate(quiet(integral_latency_periods=latency), ring, MID, tables,
                           drive=loop.Drive(words=3000, data_ppm=150))
    assert np.ptp(result.word) > 100
    modulator = loop.SigmaDelta()
    expected = [modulator.step(int(result.word[max(n - latency, 0)])) for n in range(3000)]
    assert list(result.fine) == expected


def test_word_moves_once_a_clk100_word_by_its_net_vote():
    tables = ideal_tables([1, 0] * 20)
    ring = lambda fine: RING_HZ * (1 + 200e-6 * (fine - 128))  # noqa: E731
    result = loop.simulate(quiet(), ring, MID, tables, drive=loop.Drive(words=2000, data_ppm=150))
    word, votes = result.word.astype(int), result.votes.astype(int)
    assert np.all(word[1::2] == word[0::2])
    assert np.array_equal(word[2::2] - word[0:-2:2], votes[0:-2:2] + votes[1:-2:2])
    assert np.any(votes != 0)


def test_word_is_clamped_at_both_ends():
    # The ring cannot reach the data at either end of the fine range, so the net votes stay one-sided and
    # the word sits at its limit, leaving it only by a few steps of the bang-bang dither.
    tables = ideal_tables([1, 0] * 20)

    def ring(fine):
        assert 0 <= fine <= 255
        return RING_HZ * (1 + 200e-6 * (fine - 128))

    top = loop.simulate(quiet(), ring, loop.word_for(254, 128), tables,
                        drive=loop.Drive(words=6000, data_ppm=200e-6 * 127 * 1e6 + 100))
    assert not top.slipped
    assert top.word.max() == loop.WORD_MAX
    assert top.word[3000:].min() >= loop.WORD_MAX - 16
    assert np.mean(top.fine[3000:] == 255) > 0.95
    bottom = loop.simulate(quiet(), ring, loop.word_for(1, 128), tables,
                           drive=loop.Drive(words=6000, data_ppm=-200e-6 * 128 * 1e6 - 100))
    assert not bottom.slipped
    assert bottom.word.min() == 0
    assert bottom.word[3000:].max() <= 16
    assert np.mean(bottom.fine[3000:] == 0) > 0.95


def test_bad_words_fail():
    tables = ideal_tables([1, 0] * 20)
    for word in (loop.WORD_MAX + 1, -1, 128.0, True, "0x8000"):
        with pytest.raises(MeasureError):
            loop.simulate(quiet(), lambda fine: RING_HZ, word, tables, drive=loop.Drive(words=10))
    for fine, fraction in ((256, 0), (255, 1), (127.5, 0), (1, 256), (1, -1), (float("nan"), 0)):
        with pytest.raises(MeasureError):
            loop.word_for(fine, fraction)
    assert loop.word_for(255) == loop.WORD_MAX


def test_bad_parameters_and_drives_fail():
    with pytest.raises(MeasureError):
        loop.LoopParameters(-1e-4, 2.5e-4)
    with pytest.raises(MeasureError):
        loop.LoopParameters(2.5e-4, float("nan"))
    with pytest.raises(MeasureError):
        loop.Drive(words=10, data_ppm=np.zeros(9)).series("data_ppm")


# FINE DAC DYNAMICS
LSB = 2e-4


def quiet_run(word, periods, **options):
    """No transitions and a ring at exactly the data rate, so only the fine DAC's changes move the phase."""
    tables = ideal_tables([1] * 40)
    return loop.simulate(quiet(integral=False), lambda fine: RING_HZ, word, tables, drive=loop.Drive(words=periods),
                         **options)


@pytest.mark.parametrize("boundary, error", [(100, 0.05), (100, -0.05), (31, 0.2)])
def test_toggled_error_walks_the_phase_by_its_frequency_error(boundary, error):
    # Fraction 128 toggles the code every period. At 31/32 the kicks change each change's share but not
    # the pair's.
    dynamics = FineDynamics([Boundary(boundary, error, 0.3e-9, -0.1e-9)])
    # The last phase recorded follows the changes at the ends of periods 1 to 200, a walk of 0.13 UI at most.
    periods = 202
    ideal = quiet_run(loop.word_for(boundary, 128), periods)
    toggled = quiet_run(loop.word_for(boundary, 128), periods, dynamics=dynamics, lsb_fraction=LSB)
    assert set(toggled.fine) == {boundary, boundary + 1}
    assert np.all(np.diff(toggled.fine) != 0)
    assert not toggled.slipped
    pairs = 100
    walk_ui = (toggled.edge_phase_s[-1] - ideal.edge_phase_s[-1]) / UI
    assert walk_ui / pairs == pytest.approx(-2 * error * LSB * 16, rel=1e-6)


def test_positive_kick_moves_the_phase_early():
    # Up kick alone: the up change gains half the kick (the other half is shared back against the pair), the
    # down change loses it again.
    kick = 1e-9
    dynamics = FineDynamics([Boundary(31, 0.0, kick, 0.0)])
    ideal = quiet_run(loop.word_for(31, 128), 4)
    kicked = quiet_run(loop.word_for(31, 128), 4, dynamics=dynamics, lsb_fraction=LSB)
    assert list(kicked.fine) == [31, 32, 31, 32]
    shift = kicked.edge_phase_s - ideal.edge_phase_s
    assert shift[:2] == pytest.approx([0, 0], abs=1e-18)
    assert shift[2] == pytest.approx(-kick * LSB / 2, rel=1e-6)
    assert shift[3] == pytest.approx(0, abs=1e-18)


def test_ideal_dynamics_change_nothing():
    tables = ideal_tables([1, 0] * 20)
    ring = lambda fine: RING_HZ * (1 + 200e-6 * (fine - 128))  # noqa: E731
    drive = loop.Drive(words=3000, data_ppm=150)
    plain = loop.simulate(quiet(), ring, MID, tables, drive=drive)
    ideal = loop.simulate(quiet(), ring, MID, tables, drive=drive, dynamics=FineDynamics.ideal(), lsb_fraction=LSB)
    assert np.array_equal(plain.edge_phase_s, ideal.edge_phase_s)
    assert np.array_equal(plain.word, ideal.word)


def test_dynamics_need_an_lsb():
    dynamics = FineDynamics([Boundary(100, 0.05, 0, 0)])
    for options in ({"dynamics": dynamics}, {"dynamics": dynamics, "lsb_fraction": -LSB},
                    {"dynamics": "fine.txt", "lsb_fraction": LSB}):
        with pytest.raises(MeasureError):
            quiet_run(MID, 10, **options)

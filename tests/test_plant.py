import numpy as np
import pytest

from model import plant
from model.fine_dynamics import UI_S, Boundary, FineDynamics
from model.ring_table import FIRST_RING_TYPICAL

COARSE, FINE = 32, 128
MID_TRIMS = np.full(plant.CHANNELS, plant.TRIM_MID)


def quiet_plant(frequency_error, **options):
    settings = dict(offsets_mv=np.zeros(plant.CHANNELS), noise_mv_rms=0.0, vote_step_ui=0.0)
    settings.update(options)
    ring = plant.Plant(FIRST_RING_TYPICAL, **settings)
    nominal_hz = plant.BAUD_HZ / plant.SAMPLES_PER_PERIOD
    ring.set_drift((1 + frequency_error) * nominal_hz / FIRST_RING_TYPICAL.frequency_hz(COARSE, FINE) - 1)
    return ring


def data_stream(ring, periods):
    return np.concatenate([ring.step(COARSE, FINE, MID_TRIMS).decisions[:16] for _ in range(periods)])


def mean_run_samples(bits):
    changes = np.flatnonzero(np.diff(bits)) + 1
    return np.diff(changes).mean()


def transition_sample(word):
    changes = np.flatnonzero(np.diff(word)) + 1
    return changes[0] if changes.size == 1 else None


# RUN LENGTH AND WALK
@pytest.mark.parametrize("error", [0.01, -0.01])
def test_run_length_follows_the_frequency_error(error):
    bits = data_stream(quiet_plant(error), 800)
    assert mean_run_samples(bits) == pytest.approx(plant.run_length_samples(error), abs=0.03)
    assert plant.run_length_samples(error) == pytest.approx(16 + 16 * error)


@pytest.mark.parametrize("error", [0.01, -0.01])
def test_transition_walks_sixteen_e_samples_a_word(error):
    ring = quiet_plant(error, start_phase_ui=0.5)
    words, positions = [], []
    for index in range(60):
        word = ring.step(COARSE, FINE, MID_TRIMS).decisions[:16]
        position = transition_sample(word)
        if position is not None and 2 <= position <= 14:
            words.append(index)
            positions.append(position)
    slope = np.polyfit(words, np.unwrap(np.array(positions) * 2 * np.pi / 16) * 16 / (2 * np.pi), 1)[0]
    assert slope == pytest.approx(plant.walk_samples_per_word(error), abs=0.01)


# PROPORTIONAL PATH
def test_vote_is_up_when_the_clock_is_late():
    assert plant.early_late_vote(0, 1, 1) == 1
    assert plant.early_late_vote(1, 0, 0) == 1
    assert plant.early_late_vote(0, 0, 1) == -1
    assert plant.early_late_vote(1, 1, 0) == -1
    assert plant.early_late_vote(1, 0, 1) == 0


def test_late_clock_shortens_the_period_one_period_after_the_vote():
    # The transition sits 0.2 UI before E0's sample, so E0 already sees the new bit.
    ring = quiet_plant(0.0, start_phase_ui=16 - 7.3, vote_step_ui=0.01)
    nominal_s = 1 / FIRST_RING_TYPICAL.frequency_hz(COARSE, FINE) / (1 + ring.drift)
    first = ring.step(COARSE, FINE, MID_TRIMS)
    second = ring.step(COARSE, FINE, MID_TRIMS)
    assert first.decisions[16] == first.decisions[8] != first.decisions[7]
    assert first.period_s == pytest.approx(nominal_s, rel=1e-9)
    assert second.period_s == pytest.approx(nominal_s - 0.01 * ring.ui_s, rel=1e-6)
    assert ring.distance_to_edge_channel_ui() == pytest.approx(0.19, abs=1e-3)


def test_loop_pulls_the_transition_onto_an_edge_channel():
    ring = quiet_plant(0.0, start_phase_ui=16 - 7.0, vote_step_ui=0.01)
    for _ in range(200):
        ring.step(COARSE, FINE, MID_TRIMS)
    assert ring.distance_to_edge_channel_ui() < 0.03


# RING TABLE
def test_a_fractional_fine_code_is_its_mean_frequency():
    low, high = FIRST_RING_TYPICAL.frequency_hz(COARSE, 128), FIRST_RING_TYPICAL.frequency_hz(COARSE, 129)
    assert FIRST_RING_TYPICAL.frequency_hz(COARSE, 128.25) == pytest.approx(0.75 * low + 0.25 * high, rel=1e-12)
    assert FIRST_RING_TYPICAL.frequency_hz(COARSE, 0xff00 / 256) == FIRST_RING_TYPICAL.frequency_hz(COARSE, 255)
    with pytest.raises(ValueError):
        FIRST_RING_TYPICAL.frequency_hz(COARSE, 256.0)


# TRIM DAC
def test_trim_code_raises_the_channel_output():
    offsets = np.zeros(plant.CHANNELS)
    offsets[3] = 5.0
    ring = plant.Plant(FIRST_RING_TYPICAL, pattern="idle", offsets_mv=offsets, noise_mv_rms=0.0)
    codes = MID_TRIMS.copy()
    codes[0], codes[1], codes[3] = 17, 15, 16
    decisions = ring.step(COARSE, FINE, codes).decisions
    assert (decisions[0], decisions[1], decisions[3]) == (1, 0, 1)

    codes[3] = 12
    assert ring.step(COARSE, FINE, codes).decisions[3] == 0
    codes[3] = 13
    assert ring.step(COARSE, FINE, codes).decisions[3] == 1
    assert ring.residual_offsets_mv(codes)[3] == pytest.approx(5.0 - 3 * 1.36)


# RING GUARD
def test_reset_pulse_stops_the_clock_and_clears_the_flag():
    ring = quiet_plant(0.0)
    ring.mode_flag = True
    ring.ring_request()
    period = ring.step(COARSE, FINE, MID_TRIMS)
    assert period.stop_s == pytest.approx(2e-9)
    assert not ring.mode_flag
    assert ring.step(COARSE, FINE, MID_TRIMS).stop_s == 0


def test_three_wavefront_start_is_cleared_within_two_periods():
    ring = quiet_plant(0.0, harmonic_start=True)
    fundamental_s = 1 / ring.ring_hz(COARSE, FINE)
    periods = [ring.step(COARSE, FINE, MID_TRIMS) for _ in range(8)]
    fast = [period for period in periods if period.harmonic]
    assert len(fast) == 6
    assert fast[0].period_s == pytest.approx(fundamental_s / 3)
    assert ring.mode_flag
    assert periods[6].stop_s == pytest.approx(2e-9) and not periods[6].harmonic
    assert periods[7].period_s == pytest.approx(fundamental_s)


# FINE DAC DYNAMICS
def test_fine_change_kicks_the_ring_early_and_not_across_a_coarse_change():
    # Up kick alone at 31/32: the up change gains half of it, the down change gives it back.
    kick = 1e-9
    lsb = FIRST_RING_TYPICAL.fine_step_ppm * 1e-6
    ideal = quiet_plant(0.0)
    kicked = quiet_plant(0.0, dynamics=FineDynamics([Boundary(31, 0.0, kick, 0.0)]))
    codes = [(COARSE, 31), (COARSE, 32), (COARSE, 31), (COARSE + 1, 32), (COARSE, 31), (COARSE, 31)]
    gained = []
    for coarse, fine in codes:
        gained.append(ideal.step(coarse, fine, MID_TRIMS).period_s - kicked.step(coarse, fine, MID_TRIMS).period_s)
        if fine == 32 and coarse == COARSE:
            assert kicked.phase_ui - ideal.phase_ui == pytest.approx(-kick * lsb / 2 / ideal.ui_s, rel=1e-6)
    assert gained == pytest.approx([0, kick * lsb / 2, -kick * lsb / 2, 0, 0, 0], rel=1e-6, abs=1e-20)


def test_fine_dynamics_must_be_a_table():
    with pytest.raises(plant.PlantError, match="FineDynamics"):
        plant.Plant(FIRST_RING_TYPICAL, dynamics="fine.txt")


def test_a_jump_of_two_codes_is_two_changes():
    kick = 1e-9
    lsb = FIRST_RING_TYPICAL.fine_step_ppm * 1e-6
    ideal = quiet_plant(0.0)
    kicked = quiet_plant(0.0, dynamics=FineDynamics([Boundary(31, 0.1, kick, 0.0)]))
    for fine in (30, 32):
        gained = ideal.step(COARSE, fine, MID_TRIMS).period_s - kicked.step(COARSE, fine, MID_TRIMS).period_s
    # Each change carries 0.1 LSB for 16 UI of toggled error, and 31/32 adds half its kick.
    assert gained == pytest.approx(2 * 0.1 * lsb * 16 * UI_S + kick * lsb / 2, rel=1e-6)


# BAD INPUT
@pytest.mark.parametrize("options", [
    dict(pattern="prbs9"),
    dict(offsets_mv=[0.0] * 17),
    dict(transition_ui=0.0),
    dict(vote_step_ui=-0.01),
    dict(offsets_mv=[float("nan")] * 18),
])
def test_garbled_configuration_fails(options):
    with pytest.raises(plant.PlantError):
        plant.Plant(FIRST_RING_TYPICAL, **options)


def test_plant_needs_a_ring_table():
    with pytest.raises(plant.PlantError, match="RingTable"):
        plant.Plant({0: 155.9e6, 63: 230.8e6})


def test_bad_codes_fail():
    ring = quiet_plant(0.0)
    with pytest.raises(plant.PlantError):
        ring.step(COARSE, FINE, np.full(plant.CHANNELS, 32))
    with pytest.raises(plant.PlantError):
        ring.step(64, FINE, MID_TRIMS)
    with pytest.raises(plant.PlantError):
        ring.step(COARSE, FINE, MID_TRIMS[:17])


def test_training_needs_a_ring_table():
    from model import training

    with pytest.raises(training.TrainingError, match="RingTable"):
        training.train({32: 199.2e6}, "build/work/unused")

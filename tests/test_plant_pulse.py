"""The plant's hold-node pulse: its tables, a lone bit's width at the threshold, a pattern switch and a dead input's offset."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import plant
from model.ring_table import FIRST_RING_TYPICAL

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plant_pulse"
PER_UI = 16


def box_pulse(post=0.0):
    """A one-UI box and a post-cursor of the given fraction in the UI after it, on 16 points a UI."""
    ui = np.arange(-2 * PER_UI, 6 * PER_UI) / PER_UI
    values = np.where((ui >= 0) & (ui < 1), 1.0, 0.0) + np.where((ui >= 1) & (ui < 2), post, 0.0)
    return plant.Pulse(ui, values)


def quiet(pulse, pattern="prbs7", **options):
    settings = dict(offsets_mv=np.zeros(plant.CHANNELS), noise_mv_rms=0.0, vote_step_ui=0.0, pulse=pulse,
                    pattern=pattern)
    settings.update(options)
    return plant.Plant(FIRST_RING_TYPICAL, **settings)


def lone_bit_widths_ui(ring):
    """Width above or below the threshold of each lone bit of PRBS7, from the plant's own prbs7 table."""
    table = ring.tables["prbs7"]
    above = table > 0
    edges = np.flatnonzero(above != np.roll(above, 1))
    runs = np.diff(np.concatenate([edges, [edges[0] + table.size]])) / plant.TABLE_POINTS
    return runs[runs < 1.5]


# KNOWN ANSWERS
def test_a_long_run_settles_at_the_amplitude():
    ring = quiet(box_pulse(post=0.5), pattern="training")
    # Ten bits into the sixteen ones of the training pattern, well past the post-cursor.
    assert ring.input_mv([10.5])[0] == pytest.approx(plant.HELD_AMPLITUDE_MV)
    assert ring.input_mv([26.5])[0] == pytest.approx(-plant.HELD_AMPLITUDE_MV)


def test_a_box_pulse_keeps_a_lone_bit_one_ui_wide():
    widths = lone_bit_widths_ui(quiet(box_pulse()))
    assert widths.size == 32
    assert widths == pytest.approx(1.0, abs=1.5 / plant.TABLE_POINTS)


def test_a_post_cursor_lowers_a_lone_bit():
    # With a post-cursor of a third, a lone bit after a run of two or more holds (1 - 1/3)/(4/3) of the
    # amplitude, half of it.
    ring = quiet(box_pulse(post=1 / 3))
    levels = [ring.input_mv([k + 0.5])[0] for k in range(127)]
    bits = plant.PRBS7_SEQUENCE
    lone = [k for k in range(127) if bits[k] != bits[k - 1] and bits[k] != bits[(k + 1) % 127]
            and bits[k - 1] == bits[k - 2]]
    assert lone
    for k in lone:
        assert abs(levels[k]) == pytest.approx(plant.HELD_AMPLITUDE_MV / 2, rel=1e-6)


def test_the_transistors_pulse_narrows_lone_bits():
    ring = quiet(plant.Pulse.read(ROOT / "benches" / "logic" / "hold_pulse.txt"))
    widths = lone_bit_widths_ui(ring)
    assert widths.size == 32
    # The model bench's pulse at fast and 95 C: 0.983 UI on average, every one under 1.04 and over 0.9.
    assert widths.mean() == pytest.approx(0.983, abs=0.005)
    assert 0.9 < widths.min() and widths.max() < 1.04


def test_the_training_transition_is_put_on_position_zero():
    ring = quiet(plant.Pulse.read(ROOT / "benches" / "logic" / "hold_pulse.txt"), pattern="training")
    before, after = ring.input_mv([-0.02, 0.02])
    assert before < 0 < after


# PATTERN SWITCH AND DEAD INPUT
def test_a_switch_leaves_d0_on_the_old_pattern():
    ring = quiet(None, pattern="high")
    ring.pattern = "silent"
    decisions = ring.step(32, 128, np.full(plant.CHANNELS, plant.TRIM_MID)).decisions
    assert decisions[0] == 1
    assert decisions[1:] == [0] * (plant.CHANNELS - 1)
    later = ring.step(32, 128, np.full(plant.CHANNELS, plant.TRIM_MID)).decisions
    assert later == [0] * plant.CHANNELS


@pytest.mark.parametrize("shift", [0, 3, 24])
def test_a_shifted_pattern_puts_its_bit_0_shift_bits_later(shift):
    ring = quiet(None, pattern="training", transition_ui=0.2)
    ring.phase_ui = -1.0
    ring.switch_pattern("hop8", shift)
    # hop8 rises at its bit 0 and falls at its bit 16: read in the middle of the bits around both edges.
    held = ring.input_mv([shift - 0.5, shift + 0.5, shift + 15.5, shift + 16.5])
    assert [value > 0 for value in held] == [False, True, True, False]


def test_a_pattern_shift_refuses_a_fraction_of_a_bit():
    with pytest.raises(plant.PlantError, match="whole bits"):
        quiet(None).switch_pattern("hop8", 0.5)


@pytest.mark.parametrize("offset_mv, expected", [(2.0, 1), (-2.0, 0)])
def test_a_dead_input_carries_its_common_offset(offset_mv, expected):
    ring = quiet(None, pattern="idle", dead_offset_mv=offset_mv)
    decisions = ring.step(32, 128, np.full(plant.CHANNELS, plant.TRIM_MID)).decisions
    assert decisions == [expected] * plant.CHANNELS


# BAD INPUT
@pytest.mark.parametrize("name, match", [("garbled.txt", "not two numbers"), ("no_header.txt", "header"),
                                         ("missing.txt", "cannot read")])
def test_a_bad_pulse_file_fails(name, match):
    with pytest.raises(plant.PlantError, match=match):
        plant.Pulse.read(CASES / name)


@pytest.mark.parametrize("ui, values, match", [
    ([0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75], [0, 1, 1, 1, 0, 0, 0, float("nan")], "not a number"),
    ([0, 0.25, 0.5, 0.8, 1.0, 1.25, 1.5, 1.75], [0, 1, 1, 1, 0, 0, 0, 0], "equal steps"),
    ([0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1], [0, 1, 1, 1, 0, 0, 0, 0], "whole number"),
    ([0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75], [0, -1, -1, -1, 0, 0, 0, 0], "settle above zero"),
])
def test_a_garbled_pulse_fails(ui, values, match):
    with pytest.raises(plant.PlantError, match=match):
        plant.Pulse(ui, values)


def test_a_pulse_must_be_a_pulse():
    with pytest.raises(plant.PlantError, match="Pulse"):
        plant.Plant(FIRST_RING_TYPICAL, pulse=[1.0, 2.0])


def test_a_large_dead_offset_fails():
    with pytest.raises(plant.PlantError, match="small offset"):
        plant.Plant(FIRST_RING_TYPICAL, dead_offset_mv=100.0)


def test_make_pulse_fails_on_a_missing_deck_output(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "logic" / "make_pulse.py"), str(tmp_path / "none.txt"),
                          "nokit run"], capture_output=True, text=True)
    assert run.returncode != 0
    assert "make_pulse:" in run.stderr
    assert run.stdout == ""


def test_the_logic_bench_refuses_an_unknown_group():
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "nogroup"], capture_output=True, text=True)
    assert run.returncode == 2
    assert "usage" in run.stderr


# EDGE QUALITY COUNT ON THE PLANT ALONE
def slip_count():
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    import slip_count as module
    return module


def decisions_with(**bits):
    """18 decisions, all zero except the named channels (d7, e0, ...)."""
    names = [f"d{k}" for k in range(16)] + ["e0", "e1"]
    return [int(bits.get(name, 0)) for name in names]


def test_an_edge_off_two_equal_neighbours_counts_once():
    count = slip_count().off_edges
    assert count(None, decisions_with(e0=1)) == 1                    # D7 = D8 = 0, E0 = 1
    assert count(None, decisions_with(d7=1, d8=1, e0=1)) == 0        # all equal
    assert count(None, decisions_with(d8=1, e0=1)) == 0              # a transition: a vote, not a count
    assert count(None, decisions_with(d7=1, e0=0)) == 0              # and the other way round


def test_the_e1_count_takes_d15_and_e1_before_d0():
    count = slip_count().off_edges
    previous = decisions_with(d15=1, e1=0)
    assert count(previous, decisions_with(d0=1)) == 1                # D15 = D0' = 1, E1 = 0
    assert count(previous, decisions_with(d0=0)) == 0                # D15 != D0': a vote
    assert count(decisions_with(d15=1, e1=1), decisions_with(d0=1)) == 0
    # Both places in one period add.
    assert count(previous, decisions_with(d0=1, e0=1)) == 2


def test_a_locked_ring_never_counts_and_a_stepped_one_does():
    module = slip_count()
    pulse = plant.Pulse.read(ROOT / "benches" / "logic" / "hold_pulse.txt")
    assert module.periods_to_count(0.0, 3, 1, pulse, windows=4) is None
    assert module.periods_to_count(-0.01, 3, 1, pulse, windows=4) is not None


def test_slip_count_refuses_a_garbled_seed_count():
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "logic" / "slip_count.py"), "many"],
                         capture_output=True, text=True)
    assert run.returncode == 2

from pathlib import Path

import pytest

from ikadem.measure import MeasureError
from model.fine_dynamics import HEADER, UI_S, Boundary, FineDynamics

CASES = Path(__file__).resolve().parent / "cases" / "fine_dynamics"
LSB = 2e-4                               # 200 ppm of the ring frequency


def known():
    return FineDynamics.read(CASES / "known.txt")


# TOGGLED ERROR
def test_toggled_error_is_linear_between_boundaries():
    dynamics = known()
    assert dynamics.toggled_lsb(0) == pytest.approx(0.02)
    assert dynamics.toggled_lsb(31) == pytest.approx(0.1)
    assert dynamics.toggled_lsb(79) == pytest.approx(0.02)
    assert dynamics.toggled_lsb(175) == pytest.approx(0.12)
    assert dynamics.toggled_lsb(15) == pytest.approx(0.02 + 0.08 * 15 / 31)


def test_toggled_error_is_held_beyond_the_ends():
    dynamics = FineDynamics([Boundary(127, -0.06, 0, 0), Boundary(31, 0.1, 0, 0)])
    assert dynamics.toggled_lsb(0) == pytest.approx(0.1)
    assert dynamics.toggled_lsb(254) == pytest.approx(-0.06)
    with pytest.raises(MeasureError):
        dynamics.toggled_lsb(255)


# KICK
def test_only_thermometer_boundaries_kick():
    dynamics = known()
    # 0/1 is measured with kicks, but only a thermometer cell's change kicks.
    assert dynamics.kick_lsb_s(0, 1) == 0
    assert dynamics.kick_lsb_s(32, 33) == 0
    assert dynamics.kick_lsb_s(31, 32) == pytest.approx(0.08e-9)
    assert dynamics.kick_lsb_s(63, 64) == pytest.approx(0.08e-9)
    assert dynamics.kick_lsb_s(127, 128) == pytest.approx(0.05e-9)
    assert dynamics.kick_lsb_s(223, 224) == pytest.approx(0.16e-9)


def test_up_and_down_kicks_are_not_swapped():
    dynamics = known()
    assert dynamics.kick_lsb_s(32, 31) == pytest.approx(-0.02e-9)
    assert dynamics.kick_lsb_s(224, 223) == pytest.approx(0.04e-9)


@pytest.mark.parametrize("boundary, measured", [(63, 31), (95, 31), (127, 31), (159, 223), (191, 223), (223, 223)])
def test_kick_comes_from_the_nearest_thermometer_boundary(boundary, measured):
    # 127/128 lies 96 codes from both 31 and 223, and the tie goes to the lower. 0/1 is no thermometer
    # boundary, so its kicks are never used even where it is nearest.
    dynamics = FineDynamics([Boundary(0, 0, 9e-9, 9e-9), Boundary(31, 0, 1e-9, -1e-9), Boundary(223, 0, 2e-9, -2e-9)])
    expected = {31: 1e-9, 223: 2e-9}[measured]
    assert dynamics.kick_lsb_s(boundary, boundary + 1) == pytest.approx(expected)
    assert dynamics.kick_lsb_s(boundary + 1, boundary) == pytest.approx(-expected)


def test_kick_needs_a_measured_thermometer_boundary():
    dynamics = FineDynamics([Boundary(0, 0.1, 1e-9, 1e-9)])
    assert dynamics.kick_lsb_s(0, 1) == 0
    with pytest.raises(MeasureError, match="31/32"):
        dynamics.kick_lsb_s(31, 32)


@pytest.mark.parametrize("code_from, code_to", [(30, 32), (32, 30), (0, 255), (-1, 0), (255, 256), (31.0, 32)])
def test_changes_other_than_one_code_fail(code_from, code_to):
    with pytest.raises(MeasureError):
        known().kick_lsb_s(code_from, code_to)


def test_no_change_has_no_kick():
    assert known().kick_lsb_s(31, 31) == 0
    assert known().change_ui(31, 31, LSB) == 0


# PHASE OF A CHANGE
def test_change_by_hand():
    # Boundary 31: kicks 0.08 and -0.02 LSB ns give 0.256 and -0.064 LSB UI. The pair's mean kick over a
    # 16 UI period is 0.006 LSB, so the residual is 0.094 LSB, 3.008e-4 UI a change at 200 ppm.
    dynamics = known()
    assert dynamics.change_ui(31, 32, LSB) == pytest.approx(5.12e-5 + 3.008e-4, rel=1e-9)
    assert dynamics.change_ui(32, 31, LSB) == pytest.approx(-1.28e-5 + 3.008e-4, rel=1e-9)
    # No kick at 0/1, so each change carries half the toggled pair's gain.
    assert dynamics.change_ui(0, 1, LSB) == pytest.approx(0.02 * LSB * 16, rel=1e-9)
    assert dynamics.change_ui(1, 0, LSB, period_ui=8) == pytest.approx(0.02 * LSB * 8, rel=1e-9)


@pytest.mark.parametrize("boundary", [0, 31, 63, 100, 127, 223, 254])
def test_a_toggled_pair_gains_the_toggled_error(boundary):
    dynamics = known()
    pair = dynamics.change_ui(boundary, boundary + 1, LSB) + dynamics.change_ui(boundary + 1, boundary, LSB)
    assert pair == pytest.approx(2 * dynamics.toggled_lsb(boundary) * LSB * 16, rel=1e-9)


def test_a_move_of_two_codes_is_its_two_changes():
    dynamics = known()
    up = dynamics.change_ui(30, 31, LSB) + dynamics.change_ui(31, 32, LSB)
    down = dynamics.change_ui(33, 32, LSB) + dynamics.change_ui(32, 31, LSB)
    assert dynamics.move_ui(30, 32, LSB) == pytest.approx(up)
    assert dynamics.move_ui(33, 31, LSB) == pytest.approx(down)
    assert dynamics.move_ui(40, 40, LSB) == 0


@pytest.mark.parametrize("fraction", [0, -LSB, float("nan"), float("inf"), None])
def test_bad_lsb_fraction_fails(fraction):
    with pytest.raises(MeasureError):
        known().change_ui(31, 32, fraction)
    with pytest.raises(MeasureError):
        known().move_ui(40, 40, fraction)


def test_ideal_dac_moves_nothing():
    ideal = FineDynamics.ideal()
    assert all(ideal.move_ui(code, code + step, LSB) == 0 for code in range(1, 254) for step in (-1, 1))


# BUILD
@pytest.mark.parametrize("boundaries", [
    [],
    [Boundary(255, 0, 0, 0)],
    [Boundary(-1, 0, 0, 0)],
    [Boundary(31.5, 0, 0, 0)],
    [Boundary(31, 0, 0, 0), Boundary(31, 0.1, 0, 0)],
    [Boundary(31, float("nan"), 0, 0)],
    [Boundary(31, 0, float("inf"), 0)],
    [(31, 0, 0, 0)],
])
def test_bad_boundaries_fail(boundaries):
    with pytest.raises(MeasureError):
        FineDynamics(boundaries)


# TABLE
def test_table_round_trip(tmp_path):
    dynamics = known()
    path = tmp_path / "dynamics.txt"
    dynamics.write(path, generated_by="tests/test_fine_dynamics.py")
    lines = path.read_text().splitlines()
    assert lines[1] == HEADER and lines[2].split()[:2] == ["0", "0.02"]
    again = FineDynamics.read(path)
    assert [row.code for row in again.boundaries] == [0, 31, 127, 223]
    for read, written in zip(again.boundaries, dynamics.boundaries):
        assert (read.toggled_lsb, read.kick_up_lsb_s, read.kick_down_lsb_s) == pytest.approx(
            (written.toggled_lsb, written.kick_up_lsb_s, written.kick_down_lsb_s), rel=1e-9, abs=0)
    plain = tmp_path / "plain.txt"
    dynamics.write(plain)
    assert plain.read_text().splitlines()[0] == HEADER
    assert FineDynamics.read(plain).kick_lsb_s(31, 32) == pytest.approx(0.08e-9)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("no_header.txt", ":1:"),
    ("wrong_header.txt", ":1:"),
    ("comment_not_generated.txt", ":1:"),
    ("garbled.txt", ":3:"),
    ("short_line.txt", ":3:"),
    ("duplicate.txt", ":4:.*line 2"),
    ("empty.txt", "no boundary"),
    ("out_of_range.txt", ":2:"),
    ("not_finite.txt", ":2:"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(MeasureError, match=message) as error:
        FineDynamics.read(CASES / name)
    assert name in str(error.value)


def test_units_of_the_kick_part():
    # One LSB ns of kick at one LSB of 1e-3 is a ps of phase, half of it shared back over the pair.
    dynamics = FineDynamics([Boundary(31, 0, 1e-9, 0)])
    assert dynamics.change_ui(31, 32, 1e-3) * UI_S == pytest.approx(0.5e-12, rel=1e-9)
    assert dynamics.change_ui(32, 31, 1e-3) * UI_S == pytest.approx(-0.5e-12, rel=1e-9)

import numpy as np
import pytest

from ikadem import prbs


def test_prbs7_period_and_balance():
    bits = prbs.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    run = max(len(chunk) for chunk in "".join(map(str, bits[:127])).split("0"))
    assert run == 7


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)


def test_align_finds_the_lag_and_counts_errors():
    sent = prbs.prbs7(300)
    received = sent[40:140].copy()
    received[[3, 50, 99]] ^= 1
    assert prbs.align(received, sent) == (40, 3)


def test_align_picks_fewer_errors_in_either_order():
    sent = np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1])
    received = np.array([1, 1, 0, 1])
    # lag 1 matches exactly; lag 6 would give 3 errors
    assert prbs.align(received, sent) == (1, 0)
    flipped = sent[::-1]
    assert prbs.align(received[::-1], flipped) == (5, 0)


def test_align_counts_an_inverted_stream_as_errors():
    sent = prbs.prbs7(200)
    lag, errors = prbs.align(1 - sent[10:138], sent)
    assert errors > 40


def test_align_rejects_garbled_bits():
    with pytest.raises(ValueError):
        prbs.align([0, 2, 1], [0, 1, 1, 0])
    with pytest.raises(ValueError):
        prbs.align([], [0, 1])
    with pytest.raises(ValueError):
        prbs.align([0, 1, 1], [0, 1])


def test_pwl_edges_sit_on_the_bit_boundaries():
    points = prbs.pwl_points([0, 1, 1, 0], 100e-12, 20e-12, -1, 1, start_s=1e-9)
    assert points[0] == (0.0, -1)
    assert points[1] == pytest.approx((1.09e-9, -1))
    assert points[2] == pytest.approx((1.11e-9, 1))
    assert points[3] == pytest.approx((1.29e-9, 1))
    assert points[4] == pytest.approx((1.31e-9, -1))


def test_pwl_idle_start_rests_at_the_mean():
    points = prbs.pwl_points([1, 0], 100e-12, 20e-12, -1, 1, start_s=1e-9, idle=0.0)
    expected = [(0.0, 0.0), (0.99e-9, 0.0), (1.01e-9, 1), (1.09e-9, 1), (1.11e-9, -1)]
    assert len(points) == len(expected)
    for point, want in zip(points, expected):
        assert point == pytest.approx(want)

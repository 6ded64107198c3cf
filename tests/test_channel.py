import numpy as np
import pytest

from ikadem import channel


def test_fitted_ladder_loses_five_db_at_1g6():
    skin = channel.fit_skin()
    assert -20 * np.log10(abs(channel.ladder_s21(1.6e9, skin)[0])) == pytest.approx(5.0, abs=1e-3)


def test_ladder_follows_the_distributed_line():
    skin = channel.fit_skin()
    freq = np.array([0.4e9, 1.6e9, 3.2e9])
    ladder = 20 * np.log10(abs(channel.ladder_s21(freq, skin)))
    line = 20 * np.log10(abs(channel.line_s21(freq, skin)))
    assert ladder == pytest.approx(line, abs=0.5)


def test_loss_rises_with_frequency_and_skin():
    skin = channel.fit_skin()
    low, high = abs(channel.ladder_s21([0.8e9, 3.2e9], skin))
    assert high < low
    assert abs(channel.ladder_s21(1.6e9, 2 * skin)[0]) < abs(channel.ladder_s21(1.6e9, skin)[0])


def test_lossless_short_line_passes_dc():
    assert abs(channel.line_s21(1e6, 0.0, length_m=1e-4, load_f=0)) == pytest.approx(1.0, abs=1e-3)

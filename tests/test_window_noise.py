import numpy as np
import pytest

from cierzo.window_noise import difference_variance

SHOT = 2 * 1.602e-19 * 20e-9


def test_white_noise_of_two_independent_windows():
    frequency = np.geomspace(0.1, 1e9, 400)
    density = np.full_like(frequency, SHOT)
    variance = difference_variance(frequency, density, 160e-6, 320e-6)
    assert variance == pytest.approx(SHOT / 160e-6, rel=0.02)


def test_longer_windows_average_more():
    frequency = np.geomspace(0.1, 1e9, 400)
    density = np.full_like(frequency, SHOT)
    short = difference_variance(frequency, density, 160e-6, 320e-6)
    long = difference_variance(frequency, density, 320e-6, 640e-6)
    assert short == pytest.approx(2 * long, rel=0.02)


def test_slow_noise_cancels_between_close_windows():
    frequency = np.geomspace(0.1, 1e9, 400)
    pink = SHOT * 1e3 / frequency
    close = difference_variance(frequency, np.where(frequency < 10, pink, 0), 160e-6, 160e-6)
    assert close < 1e-3 * SHOT / 160e-6


@pytest.mark.parametrize(
    "frequency, density, window, spacing",
    [
        ([1, 2], [1e-27], 1e-4, 2e-4),
        ([2, 1], [1e-27, 1e-27], 1e-4, 2e-4),
        ([1, 2], [1e-27, -1e-27], 1e-4, 2e-4),
        ([1, 2], [1e-27, 1e-27], 2e-4, 1e-4),
    ],
)
def test_bad_spectrum_fails(frequency, density, window, spacing):
    with pytest.raises(ValueError):
        difference_variance(frequency, density, window, spacing)

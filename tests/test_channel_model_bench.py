import math

import numpy as np
import pytest

from kimtia import channel_model_bench as bench
from kimtia import model_fit

FREQUENCY = np.logspace(2, 10, 321)


def two_corners(first, second, gain=2.5):
    return gain * bench.highpass_response(FREQUENCY, (first, second))


def test_one_corner_is_3_db_down_at_its_frequency():
    response = bench.highpass_response(np.array([50e3]), (50e3,))
    assert abs(response[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert np.angle(response[0], deg=True) == pytest.approx(45.0, rel=1e-9)


@pytest.mark.parametrize("known, unknown", [(40e3, 90e3), (90e3, 40e3), (20e3, 20e3)])
def test_fit_finds_the_second_corner_in_either_order(known, unknown):
    corner = bench.fit_highpass(FREQUENCY, two_corners(known, unknown), 2.5, known=(known,))
    assert corner == pytest.approx(unknown, rel=1e-4)


def test_fit_of_a_lone_corner():
    assert bench.fit_highpass(FREQUENCY, 3.0 * bench.highpass_response(FREQUENCY, (70e3,)), 3.0) == \
        pytest.approx(70e3, rel=1e-4)


def test_a_wrong_gain_moves_the_corner():
    fitted = bench.fit_highpass(FREQUENCY, two_corners(40e3, 90e3), 2.0 * 2.5, known=(40e3,))
    assert not fitted == pytest.approx(90e3, rel=0.05)


def test_a_sweep_that_misses_the_low_band_fails():
    frequency = np.logspace(8, 10, 40)
    response = bench.highpass_response(frequency, (50e3,))
    with pytest.raises(model_fit.FitError):
        bench.fit_highpass(frequency, response, 1.0)

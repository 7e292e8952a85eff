import math

import numpy as np
import pytest

from kimtia import model_bench, model_fit

CASES = "tests/cases"
ZT0 = 1500.0
FREQUENCY = np.logspace(6, np.log10(20e9), 40 * 4 + 1)


def two_real_poles(frequency, f1, f2, delay=0.0):
    s = 2j * np.pi * frequency
    return ZT0 * np.exp(-s * delay) / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def test_two_real_poles_recovered():
    pair = model_fit.fit_pole_pair(FREQUENCY, two_real_poles(FREQUENCY, 1.2e9, 3.0e9), ZT0)
    assert pair.f0 == pytest.approx(math.sqrt(1.2e9 * 3.0e9), rel=1e-4)
    assert pair.q == pytest.approx(math.sqrt(1.2 * 3.0) / (1.2 + 3.0), rel=1e-4)
    low, high = pair.poles()
    assert low.real == pytest.approx(1.2e9, rel=1e-4) and abs(low.imag) < 1.0
    assert high.real == pytest.approx(3.0e9, rel=1e-4) and abs(high.imag) < 1.0
    assert pair.delay == pytest.approx(0.0, abs=1e-15)
    assert pair.error_pct < 1e-3


def test_complex_pair_recovered():
    response = model_fit.pole_pair_response(FREQUENCY, ZT0, 1.6e9, 0.9)
    pair = model_fit.fit_pole_pair(FREQUENCY, response, ZT0)
    assert pair.f0 == pytest.approx(1.6e9, rel=1e-4)
    assert pair.q == pytest.approx(0.9, rel=1e-4)
    low, high = pair.poles()
    assert low == pytest.approx(np.conj(high))
    assert abs(low) == pytest.approx(1.6e9, rel=1e-4)
    assert abs(low.imag) > 0.5e9


def test_delay_recovered_apart_from_the_poles():
    pair = model_fit.fit_pole_pair(FREQUENCY, two_real_poles(FREQUENCY, 1.5e9, 2.5e9, delay=30e-12), ZT0)
    assert pair.delay == pytest.approx(30e-12, rel=1e-3)
    assert pair.f0 == pytest.approx(math.sqrt(1.5e9 * 2.5e9), rel=1e-4)


def test_single_pole_bandwidth():
    # -3 dB from the response at 100 MHz, not from dc
    corner = 2e9
    response = 1 / (1 + 1j * FREQUENCY / corner)
    expected = corner * math.sqrt(1 + 2 * (100e6 / corner) ** 2)
    assert model_fit.bandwidth(FREQUENCY, response) == pytest.approx(expected, rel=1e-3)


def test_bandwidth_takes_the_last_fall():
    # peaking that dips below -3 dB once before its own corner
    response = np.where(FREQUENCY < 1e9, 1.0, 0.5) + 0j
    response[(FREQUENCY > 1.5e9) & (FREQUENCY < 3e9)] = 1.2
    assert model_fit.bandwidth(FREQUENCY, response) == pytest.approx(3e9, rel=0.05)


def test_highpass_corner():
    corner = 80e3
    frequency = np.logspace(2, np.log10(20e9), 40 * 8 + 1)
    response = model_fit.pole_pair_response(frequency, ZT0, 2e9, 1 / math.sqrt(2), fhp=corner)
    assert model_fit.highpass_corner(frequency, response) == pytest.approx(corner, rel=2e-3)
    assert model_fit.bandwidth(frequency, response) == pytest.approx(2e9, rel=2e-3)


def test_loop_highpass_known_answer():
    # Gm 12 uS, gm,sink 0.5 mS, RT 900 ohm, C 12 pF
    assert model_fit.highpass_from_loop(12e-6, 0.5e-3, 900.0, 12e-12) == pytest.approx(71.62e3, rel=1e-3)


@pytest.mark.parametrize("values", [
    (-12e-6, 0.5e-3, 900.0, 12e-12),
    (12e-6, 0.0, 900.0, 12e-12),
    (12e-6, 0.5e-3, math.nan, 12e-12),
    (12e-6, 0.5e-3, 900.0, -12e-12),
])
def test_loop_highpass_bad_values_fail(values):
    with pytest.raises(model_fit.FitError):
        model_fit.highpass_from_loop(*values)


def test_inverted_response_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.midband(FREQUENCY, -two_real_poles(FREQUENCY, 1.2e9, 3.0e9))


def test_response_that_never_falls_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.bandwidth(FREQUENCY, np.ones_like(FREQUENCY, dtype=complex))


def test_reference_outside_the_sweep_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.bandwidth(FREQUENCY[FREQUENCY > 200e6], two_real_poles(FREQUENCY[FREQUENCY > 200e6], 1e9, 2e9))


def test_fit_needs_points_in_band():
    coarse = np.array([1e6, 100e6, 1e9, 10e9])
    with pytest.raises(model_fit.FitError):
        model_fit.fit_pole_pair(coarse, two_real_poles(coarse, 1.2e9, 3.0e9), ZT0)


def test_read_ac():
    frequency, (gain,) = model_fit.read_ac(f"{CASES}/ac_good.dat", 1)
    assert list(frequency) == [1e6, 1e7, 1e8]
    assert gain[2] == 0.9 - 0.4j


@pytest.mark.parametrize("name", [
    "no_such_file.dat", "ac_three_columns.dat", "ac_not_finite.dat", "ac_garbled.dat",
    "ac_backwards.dat", "ac_one_row.dat",
])
def test_bad_ac_files_fail(name):
    with pytest.raises(model_fit.FitError):
        model_fit.read_ac(f"{CASES}/{name}", 1)


def test_ac_file_with_fewer_vectors_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.read_ac(f"{CASES}/ac_good.dat", 2)


def test_read_parameters():
    values = model_bench.read_parameters(f"{CASES}/model_parameters.txt")
    assert values["q"] == 0.934
    assert values["mean"] == 100e-6


@pytest.mark.parametrize("name", ["no_such_file.txt", "model_parameters_no_q.txt", "model_parameters_garbled.txt"])
def test_bad_parameter_files_fail(name):
    with pytest.raises(model_fit.FitError):
        model_bench.read_parameters(f"{CASES}/{name}")


def test_parameters_written_and_read_back(tmp_path):
    parameters = {"zt0": 1489.06, "f0": 1.965e9, "q": 0.934, "fhp": 90.8e3, "in_density": 7.67e-12,
                  "cin": 181e-15, "vcm": 0.718}
    model_bench.write_parameters(tmp_path / "parameters.txt", parameters)
    values = model_bench.read_parameters(str(tmp_path / "parameters.txt"))
    for name, value in parameters.items():
        assert values[name] == pytest.approx(value, rel=1e-9)

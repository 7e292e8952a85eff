import math

import pytest
from scipy.stats import norm

from kimtia import budget

ZT = 1500.0
NOISE = 0.41e-6
Q_1E12 = 7.034


def sensitivity_dbm(noise=NOISE, isi=0.0, offset=0.0, zt=ZT):
    return budget.dbm(budget.sensitivity(noise * zt, zt, isi, offset))


def test_noise_only_known_answer():
    oma = budget.sensitivity(NOISE * ZT, ZT, 0.0, 0.0)
    assert oma == pytest.approx(2 * Q_1E12 * NOISE, rel=1e-3)
    assert budget.dbm(oma) == pytest.approx(-22.4, abs=0.02)


def test_transimpedance_cancels_without_offset():
    assert sensitivity_dbm(zt=800.0) == pytest.approx(sensitivity_dbm(zt=3000.0), abs=1e-6)


def test_twice_the_noise_costs_3db():
    assert sensitivity_dbm(noise=2 * NOISE) - sensitivity_dbm() == pytest.approx(3.01, abs=0.01)


def test_half_eye_costs_3db():
    isi = budget.isi_from_eye(0.5 * budget.SWING * ZT, ZT)
    assert isi == pytest.approx(0.5)
    assert sensitivity_dbm(isi=isi) - sensitivity_dbm() == pytest.approx(3.01, abs=0.01)


def test_full_eye_is_no_isi():
    assert budget.isi_from_eye(budget.SWING * ZT, ZT) == pytest.approx(0.0, abs=1e-12)


def test_offset_costs_the_same_either_sign():
    sigma = NOISE * ZT
    positive = sensitivity_dbm(offset=3 * sigma)
    negative = sensitivity_dbm(offset=-3 * sigma)
    assert positive == pytest.approx(negative, abs=1e-9)
    assert positive > sensitivity_dbm() + 1.0


def test_large_offset_known_answer():
    # the far level's term is negligible, so one Q() carries the whole 1e-12
    sigma = NOISE * ZT
    offset = 10 * sigma
    expected = 2 * (offset + sigma * norm.isf(2e-12)) / ZT
    assert budget.sensitivity(sigma, ZT, 0.0, offset) == pytest.approx(expected, rel=1e-4)
    assert budget.sensitivity(sigma, ZT, 0.0, -offset) == pytest.approx(expected, rel=1e-4)


def test_solution_meets_the_target():
    sigma = NOISE * ZT
    oma = budget.sensitivity(sigma, ZT, 0.2, 2e-3)
    assert budget.bit_error_rate(oma, sigma, ZT, 0.2, 2e-3) == pytest.approx(1e-12, rel=1e-6)
    assert budget.bit_error_rate(1.05 * oma, sigma, ZT, 0.2, 2e-3) < 1e-12


def test_dbm_of_one_milliwatt():
    assert budget.dbm(1e-3) == pytest.approx(0.0, abs=1e-12)
    assert budget.dbm(1e-6) == pytest.approx(-30.0, abs=1e-12)


@pytest.mark.parametrize("sigma, zt, isi, offset", [
    (0.0, ZT, 0.0, 0.0),
    (-1e-4, ZT, 0.0, 0.0),
    (1e-4, 0.0, 0.0, 0.0),
    (1e-4, ZT, 1.0, 0.0),
    (1e-4, ZT, 1.5, 0.0),
    (math.nan, ZT, 0.0, 0.0),
    (1e-4, ZT, 0.0, math.inf),
])
def test_bad_inputs_fail(sigma, zt, isi, offset):
    with pytest.raises(budget.BudgetError):
        budget.sensitivity(sigma, zt, isi, offset)


def parse(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_cli_from_figures(capsys):
    # 615 uV over 1500 Ohm is 0.41 uA, and 60 mV is the full 40 uA swing
    assert budget.main(["--figures", "tests/cases/budget_figures.txt"]) == 0
    figures = parse(capsys.readouterr().out)
    assert figures["sensitivity_dbm"] == pytest.approx(-22.4, abs=0.02)
    assert figures["isi"] == pytest.approx(0.0, abs=1e-6)


def test_cli_offset_overrides_the_figures(capsys):
    assert budget.main(["--figures", "tests/cases/budget_figures.txt", "--offset-mv", "6.15"]) == 0
    shifted = parse(capsys.readouterr().out)
    assert shifted["offset_mv"] == pytest.approx(6.15)
    expected = budget.dbm(2 * (6.15e-3 + 615e-6 * norm.isf(2e-12)) / 1500)
    assert shifted["sensitivity_dbm"] == pytest.approx(expected, abs=0.01)


def test_cli_from_arguments(capsys):
    argv = ["--noise-uv", "615", "--zt-ohm", "1500", "--eye-mv", "30", "--offset-mv", "0"]
    assert budget.main(argv) == 0
    assert parse(capsys.readouterr().out)["sensitivity_dbm"] == pytest.approx(-22.4 + 3.01, abs=0.02)


@pytest.mark.parametrize("case", ["budget_missing_offset.txt", "budget_garbled.txt", "budget_no_equals.txt", "absent.txt"])
def test_bad_figures_fail(case):
    assert budget.main(["--figures", f"tests/cases/{case}"]) == 1
    with pytest.raises(budget.BudgetError):
        budget.inputs(f"tests/cases/{case}")


def test_no_inputs_fail():
    assert budget.main([]) == 1


def test_closed_eye_fails():
    assert budget.main(["--noise-uv", "615", "--zt-ohm", "1500", "--eye-mv", "-5", "--offset-mv", "0"]) == 1

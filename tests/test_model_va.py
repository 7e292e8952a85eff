import math
import shutil
import subprocess

import numpy as np
import pytest
from ngspice_case import printed, simulate
from scipy import signal

from kimtia import eye, model_fit

CASES = "tests/cases"
PARAMETERS = {"zt0": 1000.0, "f0": 2e9, "q": 0.9, "fhp": 100e3, "in_density": 10e-12,
              "cin": 200e-15, "rin": 10.0, "vcm": 0.6}
STEP = 10e-6
STEP_AT = 1e-9


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_va")
    subprocess.run(["openvaf", "model/frontend.va", "-o", str(folder / "frontend.osdi")], check=True,
                   capture_output=True)
    card = " ".join(f"{name}={value:.9g}" for name, value in PARAMETERS.items())
    (folder / "model_card.inc").write_text(f".model frontend_va kimtia_frontend {card}\n")
    for deck in ("model_va_ac.sp", "model_va_step.sp"):
        shutil.copy(f"{CASES}/{deck}", folder)
    return folder


def equation():
    """Numerator and denominator of Zt(s), with the input pole of rin and cin."""
    w0 = 2 * math.pi * PARAMETERS["f0"]
    whp = 2 * math.pi * PARAMETERS["fhp"]
    numerator = [PARAMETERS["zt0"], 0.0]
    denominator = np.polymul(np.polymul([1.0, whp], [1 / w0 ** 2, 1 / (PARAMETERS["q"] * w0), 1.0]),
                             [PARAMETERS["rin"] * PARAMETERS["cin"], 1.0])
    return numerator, denominator


def test_ac_matches_the_equation(folder):
    output = simulate(folder, "model_va_ac.sp")
    frequency, (zt,) = model_fit.read_ac(str(folder / "ac.dat"), 1)
    numerator, denominator = equation()
    s = 2j * np.pi * frequency
    expected = np.polyval(numerator, s) / np.polyval(denominator, s)
    assert np.allclose(zt, expected, rtol=1e-4, atol=0)
    assert model_fit.bandwidth(frequency, zt) == pytest.approx(model_fit.bandwidth(frequency, expected), rel=1e-4)

    # flat input noise, and the common mode at the operating point
    assert printed(output, "inoise_total") == pytest.approx(PARAMETERS["in_density"] * math.sqrt(1e9 - 1e3), rel=0.01)
    assert printed(output, "v(outp)") == pytest.approx(PARAMETERS["vcm"], abs=1e-9)
    assert printed(output, "v(outn)") == pytest.approx(PARAMETERS["vcm"], abs=1e-9)


def test_step_matches_the_equation(folder):
    simulate(folder, "model_va_step.sp")
    time, value = eye.read_waveform(str(folder / "step.dat"))

    # partial fractions of Zt(s)/s give the step response at any time
    numerator, denominator = equation()
    residues, poles, _ = signal.residue(numerator, np.polymul(denominator, [1.0, 0.0]))
    after = time > STEP_AT + 1e-12
    elapsed = time[after] - STEP_AT - 0.5e-12
    expected = STEP * np.real(np.exp(np.outer(elapsed, poles)) @ residues)

    settled = STEP * PARAMETERS["zt0"]
    assert np.interp(STEP_AT + 10e-9, time, value) == pytest.approx(settled, rel=0.01)
    assert np.max(np.abs(value[after] - expected)) < 0.005 * settled
    assert np.all(np.abs(value[time < STEP_AT]) < 1e-9)

    # the offset loop takes the step away: e^-1 after 1/whp
    droop = np.interp(STEP_AT + 1 / (2 * math.pi * PARAMETERS["fhp"]), time, value)
    assert droop == pytest.approx(STEP * PARAMETERS["zt0"] / math.e, rel=0.01)

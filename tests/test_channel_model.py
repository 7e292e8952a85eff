"""The channel's Verilog-A model, compiled by OpenVAF, against its own equations."""

import math
import shutil
import subprocess

import numpy as np
import pytest
from ngspice_case import printed, simulate

from kimtia import model_fit

CASES = "tests/cases"
PARAMETERS = {"vcm": 0.7, "idd": 3e-3, "cvdd": 100e-12, "tau_start": 2e-6, "rbias": 16e3,
              "ldo_dc": 2e-3, "ldo_fz": 20e3, "ldo_f0": 8e6, "ldo_q": 0.4, "fe_gain": 0.25, "fe_fc": 50e6,
              "stage_gain": 2.5, "stage_f0": 4e9, "stage_q": 0.7, "fcouple": 40e3, "ftrim": 20e3}
ENABLE_AT = 10e-6


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_va")
    subprocess.run(["openvaf", "model/channel.va", "-o", str(folder / "channel.osdi")], check=True,
                   capture_output=True)
    card = " ".join(f"{name}={value:.9g}" for name, value in PARAMETERS.items())
    (folder / "channel_card.inc").write_text(f".model channel_va kimtia_channel {card}\n")
    for deck in ("channel_va_ac.sp", "channel_va_enable.sp"):
        shutil.copy(f"{CASES}/{deck}", folder)
    return folder


def rejection(frequency):
    """VDDH to OUTP minus OUTN: the ldo's ripple on VDD, the front end's high-pass, then the gain stage."""
    s = 2j * np.pi * frequency
    wz = 2 * math.pi * PARAMETERS["ldo_fz"]
    wl = 2 * math.pi * PARAMETERS["ldo_f0"]
    wf = 2 * math.pi * PARAMETERS["fe_fc"]
    ws = 2 * math.pi * PARAMETERS["stage_f0"]
    ldo = PARAMETERS["ldo_dc"] * (1 + s / wz) / (1 + s / (PARAMETERS["ldo_q"] * wl) + (s / wl) ** 2)
    highpass = s / (s + 2 * math.pi * PARAMETERS["fcouple"]) * s / (s + 2 * math.pi * PARAMETERS["ftrim"])
    stage = PARAMETERS["stage_gain"] * highpass / (1 + s / (PARAMETERS["stage_q"] * ws) + (s / ws) ** 2)
    return ldo * PARAMETERS["fe_gain"] * s / (s + wf) * stage


def test_enabled_operating_point(folder):
    output = simulate(folder, "channel_va_ac.sp")
    assert printed(output, "current") == pytest.approx(PARAMETERS["idd"], rel=1e-6)
    assert printed(output, "common") == pytest.approx(PARAMETERS["vcm"], rel=1e-6)
    assert printed(output, "v(ibias)") == pytest.approx(20e-6 * PARAMETERS["rbias"], rel=1e-6)


def test_rejection_matches_the_equation(folder):
    simulate(folder, "channel_va_ac.sp")
    frequency, (gain,) = model_fit.read_ac(str(folder / "ac.dat"), 1)
    expected = rejection(frequency)
    assert np.allclose(np.abs(gain), np.abs(expected), rtol=1e-3)


def test_outputs_and_current_are_zero_while_en_is_low(folder):
    simulate(folder, "channel_va_enable.sp")
    data = np.loadtxt(folder / "enable.dat", skiprows=1)
    time, outp, outn, current = data.T
    off = time < ENABLE_AT
    assert np.max(np.abs(outp[off])) < 1e-9
    assert np.max(np.abs(outn[off])) < 1e-9
    assert np.max(np.abs(current[off])) < 1e-12


def test_enable_rises_with_the_soft_start(folder):
    simulate(folder, "channel_va_enable.sp")
    data = np.loadtxt(folder / "enable.dat", skiprows=1)
    time, outp, outn, current = data.T
    common = (outp + outn) / 2
    # awake is min(share / 0.8, 1) with share = 1 - exp(-t / tau)
    for delay in (1e-6, 2e-6):
        share = 1 - math.exp(-delay / PARAMETERS["tau_start"])
        expected = min(share / 0.8, 1.0) * PARAMETERS["vcm"]
        assert np.interp(ENABLE_AT + delay, time, common) == pytest.approx(expected, rel=0.02)
    assert common[-1] == pytest.approx(PARAMETERS["vcm"], rel=1e-3)
    assert current[-1] == pytest.approx(PARAMETERS["idd"], rel=1e-3)

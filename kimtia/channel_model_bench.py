"""Channel model testbench: block runs of the front end and the gain stage at one corner, the fit
of the channel's model, and the compiled model against the whole channel."""

import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from kimtia import model_bench, model_fit, spice

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "channel.osdi"
PARAMETERS = "channel_model_parameters.txt"
FIGURES = "channel_model_figures.txt"
NAMES = ("zt0", "f0", "q", "fhp", "stage_gain", "stage_f0", "stage_q", "fcouple", "ftrim", "vcm")
MODEL_MEAN = 100e-6
LOW_BAND = (100.0, 10e6)

SimulationError = spice.SimulationError
need = spice.need


def highpass_response(frequency, corners):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    response = np.ones_like(s)
    for corner in corners:
        response = response * s / (s + 2 * np.pi * corner)
    return response


def fit_highpass(frequency, ratio, gain, known=()):
    """One more first-order high-pass corner in Hz that, with the known corners, fits the ratio's low band."""
    chosen = (frequency >= LOW_BAND[0]) & (frequency <= LOW_BAND[1])
    if np.count_nonzero(chosen) < 4:
        raise model_fit.FitError("fewer than four frequencies in the low band")
    f = frequency[chosen]
    h = ratio[chosen] / gain
    start = model_fit.highpass_corner(frequency, ratio)

    def residual(parameters):
        error = (highpass_response(f, list(known) + [math.exp(parameters[0])]) - h) / np.abs(h)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, [math.log(start)], method="lm", xtol=1e-12, ftol=1e-12)
    corner = math.exp(result.x[0])
    if not (result.success and math.isfinite(corner) and corner > 0):
        raise model_fit.FitError("the high-pass fit did not converge")
    return corner


def build(folder, header, netlist):
    includes = (header, netlist)

    # the front end and the stage, each at its own ports
    blocks = model_bench.simulate("channel_model_blocks", folder, includes, mean=MODEL_MEAN)
    ctrl = need(blocks, "ctrl_v", "channel_model_blocks")
    vcm = need(blocks, "vcm_v", "channel_model_blocks")
    frequency, (frontend, channel) = model_fit.read_ac(str(folder / "channel_model_blocks.dat"), 2)
    zt0 = model_fit.midband(frequency, frontend)
    pair = model_fit.fit_pole_pair(frequency, frontend, zt0)
    fhp = model_fit.highpass_corner(frequency, frontend)
    stage = channel / frontend
    stage_gain = model_fit.midband(frequency, stage)
    stage_pair = model_fit.fit_pole_pair(frequency, stage, stage_gain)

    # the couplers alone, with the stage's loop held, then the loop's own corner
    model_bench.simulate("channel_model_coupling", folder, includes, mean=MODEL_MEAN, ctrl=ctrl)
    held_frequency, (held_frontend, held_channel) = model_fit.read_ac(str(folder / "channel_model_coupling.dat"), 2)
    held = held_channel / held_frontend
    fcouple = fit_highpass(held_frequency, held, model_fit.midband(held_frequency, held))
    ftrim = fit_highpass(frequency, stage, stage_gain, known=(fcouple,))

    parameters = {"zt0": zt0, "f0": pair.f0, "q": pair.q, "fhp": fhp, "stage_gain": stage_gain,
                  "stage_f0": stage_pair.f0, "stage_q": stage_pair.q, "fcouple": fcouple, "ftrim": ftrim,
                  "vcm": vcm}
    figures = {
        "zt0_dbohm": 20 * math.log10(zt0),
        "f0_ghz": pair.f0 / 1e9,
        "q": pair.q,
        "hp_khz": fhp / 1e3,
        "stage_gain_db": 20 * math.log10(stage_gain),
        "stage_f0_ghz": stage_pair.f0 / 1e9,
        "stage_q": stage_pair.q,
        "stage_fit_error_pct": stage_pair.error_pct,
        "fit_error_pct": pair.error_pct,
        "couple_khz": fcouple / 1e3,
        "trim_khz": ftrim / 1e3,
        "corner_sum_khz": (fhp + fcouple + ftrim) / 1e3,
        "vcm_v": vcm,
    }
    return parameters, figures


def compare(folder, header, netlist, parameters):
    model_bench.simulate("channel_model_ac", folder, (header, netlist), mean=MODEL_MEAN, **parameters)
    frequency, (channel, model) = model_fit.read_ac(str(folder / "channel_model_ac.dat"), 2)
    bw_channel = model_fit.bandwidth(frequency, channel)
    bw_model = model_fit.bandwidth(frequency, model)
    zt_channel = model_fit.midband(frequency, channel)
    zt_model = model_fit.midband(frequency, model)
    return {
        "bw_error_pct": abs(bw_model - bw_channel) / bw_channel * 100,
        "bw_model_ghz": bw_model / 1e9,
        "bw_channel_ghz": bw_channel / 1e9,
        "zt_error_db": abs(20 * math.log10(zt_model / zt_channel)),
        "hp_model_khz": model_fit.highpass_corner(frequency, model) / 1e3,
        "hp_channel_khz": model_fit.highpass_corner(frequency, channel) / 1e3,
    }


def main():
    environment = spice.signoff_environment("channel_model")
    if environment is None:
        return 2
    if not OSDI.is_file():
        print(f"channel_model: {OSDI} is not built (make model)", file=sys.stderr)
        return 1
    folder, header, netlist = environment

    try:
        parameters, figures = build(folder, header, netlist)
        model_bench.write_parameters(folder / PARAMETERS, parameters, MODEL_MEAN)
        figures.update(compare(folder, header, netlist, parameters))
    except (SimulationError, model_fit.FitError) as error:
        print(f"channel_model: {error}", file=sys.stderr)
        return 1

    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    (folder / FIGURES).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

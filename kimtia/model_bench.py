"""Model testbench: block runs at one corner, the model fit, and the model against the whole front end."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from kimtia import model_fit, spice

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "frontend.osdi"
PARAMETERS = "model_parameters.txt"
FIGURES = "model_figures.txt"

MODEL_MEAN = 100e-6
NOISE_MEAN = 200e-6
NOISE_BAND = (1e3, 2e9)
OTA_GM_AT = 1e3
OTA_CAP_AT = 10e3
INPUT_CAP_AT = 100e6

SimulationError = spice.SimulationError
need = spice.need


def top_extraction(netlist):
    """Devices and wiring capacitance of the front end's own subcircuit in the netlist.

    The schematic front end only wires the leaf cells, so a front end with no device of its
    own means that the whole-circuit run would miss the drawn top and its routes.
    """
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {netlist}: {error}") from error
    inside, devices, wiring = False, 0, 0.0
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "frontend"
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "xX" and any(word.startswith("sg13_lv_") for word in words):
            devices += 1
        elif inside and words[0][0] in "cC" and len(words) >= 4:
            try:
                wiring += float(words[3])
            except ValueError as error:
                raise SimulationError(f"{netlist}: unreadable capacitor '{line.strip()}'") from error
    if devices == 0:
        raise SimulationError(f"{netlist}: the front end is not extracted, it only wires the leaf cells")
    return devices, wiring * 1e15


def simulate(name, folder, includes, suffix="", **parameters):
    """Runs one deck in the run folder and returns the figures that it printed."""
    data = folder / f"{name}.dat"
    if data.exists():
        data.unlink()
    text = spice.deck_text(ROOT / "benches" / f"{name}.sp", includes, parameters)
    return spice.run(text, folder, name + suffix)


def nearest(frequency, at):
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    if abs(math.log(frequency[index] / at)) > 0.01:
        raise model_fit.FitError(f"no frequency near {at:.4g} Hz in the sweep")
    return index


def build(folder, header, netlist):
    """Block runs and the fit. Returns the model parameters and the figures to print."""
    def run(name, suffix="", **parameters):
        return simulate(name, folder, (header, netlist), suffix, **parameters)

    # sink balance points
    sink = run("model_sink", mean=MODEL_MEAN)
    ctrl = need(sink, "ctrl_v", "model_sink")
    vm = need(sink, "vm_v", "model_sink")
    sink_gm = need(sink, "gm_sink_us", "model_sink") * 1e-6
    sink_noise = run("model_sink", "_noise_mean", mean=NOISE_MEAN)
    ctrl_noise = need(sink_noise, "ctrl_v", "model_sink")
    vm_noise = need(sink_noise, "vm_v", "model_sink")

    # tia and s2d, combined
    run("model_tia", mean=MODEL_MEAN, ctrl=ctrl, vm=vm)
    frequency, (tia, _) = model_fit.read_ac(str(folder / "model_tia.dat"), 2)
    s2d = run("model_s2d", vm=vm)
    vcm = need(s2d, "vcm_v", "model_s2d")
    s2d_frequency, (gain,) = model_fit.read_ac(str(folder / "model_s2d.dat"), 1)
    if len(s2d_frequency) != len(frequency) or not np.allclose(s2d_frequency, frequency, rtol=1e-9):
        raise model_fit.FitError("model_tia and model_s2d were swept on different frequencies")
    combined = tia * gain
    tia_ohm = abs(model_fit.value_at(frequency, tia, model_fit.MIDBAND))
    s2d_gain = abs(model_fit.value_at(frequency, gain, model_fit.MIDBAND))
    zt0 = model_fit.midband(frequency, combined)
    pair = model_fit.fit_pole_pair(frequency, combined, zt0)

    # input capacitance
    run("model_input", ctrl=ctrl, vm=vm)
    input_frequency, (admittance,) = model_fit.read_ac(str(folder / "model_input.dat"), 1)
    index = nearest(input_frequency, INPUT_CAP_AT)
    cin = admittance[index].imag / (2 * math.pi * input_frequency[index])
    if not cin > 0:
        raise model_fit.FitError(f"input capacitance {cin:.4g} F is not positive")

    # offset loop
    run("model_ota", vm=vm, ctrl=ctrl)
    ota_frequency, (transfer, output) = model_fit.read_ac(str(folder / "model_ota.dat"), 2)
    ota_gm = abs(transfer[nearest(ota_frequency, OTA_GM_AT)])
    index = nearest(ota_frequency, OTA_CAP_AT)
    capacitance = output[index].imag / (2 * math.pi * ota_frequency[index])
    fhp = model_fit.highpass_from_loop(ota_gm, sink_gm, tia_ohm, capacitance)

    # input noise
    noise = run("model_noise", mean=NOISE_MEAN, ctrl=ctrl_noise, vm=vm_noise)
    in_rms = need(noise, "noise_in_rms_ua", "model_noise") * 1e-6
    if not in_rms > 0:
        raise model_fit.FitError(f"input noise {in_rms:.4g} A is not positive")
    in_density = in_rms / math.sqrt(NOISE_BAND[1] - NOISE_BAND[0])

    parameters = {"zt0": zt0, "f0": pair.f0, "q": pair.q, "fhp": fhp, "in_density": in_density,
                  "cin": cin, "vcm": vcm}
    figures = {
        "fit_error_pct": pair.error_pct,
        "zt0_dbohm": 20 * math.log10(zt0),
        "f0_ghz": pair.f0 / 1e9,
        "q": pair.q,
        "delay_ps": pair.delay * 1e12,
        "hp_khz": fhp / 1e3,
        "in_density_pa": in_density * 1e12,
        "in_rms_ua": in_rms * 1e6,
        "cin_ff": cin * 1e15,
        "tia_ohm": tia_ohm,
        "s2d_gain": s2d_gain,
        "gm_ota_us": ota_gm * 1e6,
        "gm_sink_us": sink_gm * 1e6,
        "c_int_pf": capacitance * 1e12,
        "bw_blocks_ghz": model_fit.bandwidth(frequency, combined) / 1e9,
    }
    return parameters, figures


def compare(folder, header, netlist, parameters):
    """Bandwidth of the compiled model and of the whole front end at the model mean."""
    simulate("model_ac", folder, (header, netlist), mean=MODEL_MEAN, **parameters)
    frequency, (model,) = model_fit.read_ac(str(folder / "model_ac.dat"), 1)
    simulate("model_frontend", folder, (header, netlist), mean=MODEL_MEAN)
    circuit_frequency, (circuit,) = model_fit.read_ac(str(folder / "model_frontend.dat"), 1)

    bw_model = model_fit.bandwidth(frequency, model)
    bw_circuit = model_fit.bandwidth(circuit_frequency, circuit)
    zt_model = model_fit.midband(frequency, model)
    zt_circuit = model_fit.midband(circuit_frequency, circuit)
    return {
        "bw_error_pct": abs(bw_model - bw_circuit) / bw_circuit * 100,
        "bw_model_ghz": bw_model / 1e9,
        "bw_circuit_ghz": bw_circuit / 1e9,
        "zt_error_db": abs(20 * math.log10(zt_model / zt_circuit)),
        "hp_model_khz": model_fit.highpass_corner(frequency, model) / 1e3,
        "hp_circuit_khz": model_fit.highpass_corner(circuit_frequency, circuit) / 1e3,
    }


def write_parameters(path, parameters, mean=MODEL_MEAN):
    with open(path, "w") as handle:
        handle.write(f"mean = {mean:.9g}\n")
        for name, value in parameters.items():
            handle.write(f"{name} = {value:.9g}\n")


def read_values(path, required=()):
    """Lines of 'name = value' from a file, every value finite and every required name present."""
    if not os.path.isfile(path):
        raise model_fit.FitError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = spice.FIGURE.match(line)
            if not match:
                raise model_fit.FitError(f"{path}:{number}: not 'name = value': {line.strip()!r}")
            try:
                value = float(match.group(2))
            except ValueError:
                raise model_fit.FitError(f"{path}:{number}: not a number: {match.group(2)!r}")
            if not math.isfinite(value):
                raise model_fit.FitError(f"{path}:{number}: {match.group(1)} is not finite")
            values[match.group(1)] = value
    missing = [name for name in required if name not in values]
    if missing:
        raise model_fit.FitError(f"{path}: missing {', '.join(missing)}")
    return values


def read_parameters(path):
    """Model parameters written by the model testbench."""
    return read_values(path, ("mean", "zt0", "f0", "q", "fhp", "in_density", "cin", "vcm"))


def main():
    environment = spice.signoff_environment("model")
    if environment is None:
        return 2
    if not OSDI.is_file():
        print(f"model: {OSDI} is not built (make model)", file=sys.stderr)
        return 1
    folder, header, netlist = environment

    try:
        devices, wiring = top_extraction(netlist)
        parameters, figures = build(folder, header, netlist)
        write_parameters(folder / PARAMETERS, parameters)
        figures.update(compare(folder, header, netlist, parameters))
    except (SimulationError, model_fit.FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    lines = [f"model_mean_ua = {MODEL_MEAN * 1e6:g}", f"noise_mean_ua = {NOISE_MEAN * 1e6:g}",
             f"frontend_transistors = {devices}", f"frontend_wiring_ff = {wiring:.6g}"]
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    (folder / FIGURES).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

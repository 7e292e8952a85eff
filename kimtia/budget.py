"""OMA sensitivity from output noise, intersymbol interference and residual offset."""

import argparse
import math
import os
import sys

import numpy as np
from scipy.optimize import brentq
from scipy.stats import norm

SWING = 40e-6
TARGET_BER = 1e-12
RESPONSIVITY = 1.0
INPUTS = ("noise_uv", "zt_ohm", "eye_mv", "offset_mv")


class BudgetError(ValueError):
    pass


def q(x):
    return norm.sf(x)


def isi_from_eye(eye, zt, swing=SWING):
    """ISI = 1 - eye / (swing x Zt0), with the eye in V and Zt0 in Ohm."""
    return 1.0 - eye / (swing * zt)


def signal(oma, zt, isi):
    """s = OMA x Zt0 x (1 - ISI) / 2, the distance of either level from the centre."""
    return oma * zt * (1.0 - isi) / 2.0


def bit_error_rate(oma, sigma, zt, isi, offset):
    """BER = 0.5 [Q((s - Vos)/sigma) + Q((s + Vos)/sigma)]."""
    s = signal(oma, zt, isi)
    return 0.5 * (q((s - offset) / sigma) + q((s + offset) / sigma))


def check(sigma, zt, isi, offset, target):
    for name, value in (("noise", sigma), ("transimpedance", zt), ("isi", isi), ("offset", offset)):
        if not np.isfinite(value):
            raise BudgetError(f"{name} is not a finite number: {value}")
    if sigma <= 0:
        raise BudgetError(f"output noise must be positive, got {sigma} V")
    if zt <= 0:
        raise BudgetError(f"transimpedance must be positive, got {zt} Ohm")
    if isi >= 1:
        raise BudgetError(f"the eye is closed (ISI = {isi:.3f})")
    if not 0 < target < 0.25:
        raise BudgetError(f"target bit error rate out of range: {target}")


def sensitivity(sigma, zt, isi, offset, target=TARGET_BER):
    """OMA (A of photocurrent, W of light at 1 A/W) at which the BER equals the target.

    The root is bracketed in s between |Vos|, where the BER is at least 0.25,
    and |Vos| + 10 sigma, where it is below 1e-23, and found on log BER so that
    the solver sees a smooth function.
    """
    check(sigma, zt, isi, offset, target)
    gain = zt * (1.0 - isi) / 2.0

    def excess(oma):
        return math.log(bit_error_rate(oma, sigma, zt, isi, offset)) - math.log(target)

    low = abs(offset) / gain
    high = (abs(offset) + 10.0 * sigma) / gain
    return brentq(excess, low, high, xtol=1e-15, rtol=1e-12)


def dbm(oma, responsivity=RESPONSIVITY):
    return 10.0 * math.log10(oma / responsivity / 1e-3)


def read_figures(path):
    """name = value lines, as the budget testbench writes them."""
    if not os.path.isfile(path):
        raise BudgetError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            name = name.strip()
            if not equals or not name.isidentifier():
                raise BudgetError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
            try:
                figures[name] = float(value)
            except ValueError:
                raise BudgetError(f"{path}:{number}: not a number: {line.strip()!r}")
    return figures


def inputs(path=None, **given):
    """The budget inputs from a figures file, each overridden where given."""
    values = read_figures(path) if path else {}
    values.update({name: value for name, value in given.items() if value is not None})
    missing = [name for name in INPUTS if name not in values]
    if missing:
        raise BudgetError("missing input: " + ", ".join(missing))
    return [values[name] for name in INPUTS]


def evaluate(noise_uv, zt_ohm, eye_mv, offset_mv, target=TARGET_BER):
    """The budget in the units the testbenches print, as name and value pairs."""
    sigma = noise_uv * 1e-6
    isi = isi_from_eye(eye_mv * 1e-3, zt_ohm)
    oma = sensitivity(sigma, zt_ohm, isi, offset_mv * 1e-3, target)
    return {
        "noise_uv": noise_uv,
        "zt_ohm": zt_ohm,
        "eye_mv": eye_mv,
        "isi": isi,
        "offset_mv": offset_mv,
        "oma_uw": oma * 1e6,
        "sensitivity_dbm": dbm(oma),
    }


def print_figures(figures, stream=None):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream or sys.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="OMA sensitivity at 1e-12 BER from the error budget inputs")
    parser.add_argument("--figures", help="file of 'name = value' lines with " + ", ".join(INPUTS))
    parser.add_argument("--noise-uv", type=float, help="output rms noise (uV)")
    parser.add_argument("--zt-ohm", type=float, help="mid-band differential transimpedance (Ohm)")
    parser.add_argument("--eye-mv", type=float, help="vertical eye for 40 uA peak-to-peak (mV)")
    parser.add_argument("--offset-mv", type=float, help="residual differential output offset (mV)")
    parser.add_argument("--ber", type=float, default=TARGET_BER, help="target bit error rate")
    args = parser.parse_args(argv)

    try:
        given = {name: getattr(args, name) for name in INPUTS}
        figures = evaluate(*inputs(args.figures, **given), target=args.ber)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

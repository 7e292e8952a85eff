"""Vertical eye and decision errors of a PRBS7 run, judged against the sent bits."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from kimtia import prbs, spice

PHASE_STEPS = 40
MAX_LATENCY_UI = 2.0


class WaveformError(ValueError):
    pass


@dataclass
class Eye:
    height: float
    errors: int
    latency: float
    judged: int


def read_waveform(path):
    """Time and differential output from an ngspice wrdata file with one vector."""
    data = spice.read_columns(path, "time", 2, WaveformError)
    time, value = data[:, 0], data[:, 1]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    if not np.all(np.isfinite(value)):
        raise WaveformError(f"{path}: value is not finite")
    return time, value


def measure(time, value, bits, ui=prbs.UI, start=prbs.START, skip=prbs.PERIOD,
            max_latency=MAX_LATENCY_UI, phase_steps=PHASE_STEPS):
    """Widest opening over sampling phases, decisions at 0 V against the sent bits.

    Bit k is sampled at start + k*ui + latency, for every latency from 0 to
    max_latency unit intervals in steps of ui/phase_steps. Bits before skip
    are the settling period and are not judged. The phase is chosen on the
    opening of either polarity, so an inverted output is sampled at its own
    eye centre and every decision counts as an error; the height returned is
    that of the sent polarity and is negative for an inverted output.
    """
    bits = np.asarray(bits, dtype=bool)
    judged = np.arange(skip, len(bits))
    if len(judged) == 0 or bits[judged].all() or not bits[judged].any():
        raise WaveformError("the judged bits need both ones and zeros")
    last_sample = start + judged[-1] * ui + max_latency * ui
    if time[0] > start + judged[0] * ui or time[-1] < last_sample:
        raise WaveformError(
            f"waveform covers {time[0]:.4g} to {time[-1]:.4g} s, bits need up to {last_sample:.4g} s")

    ones = bits[judged]
    best = None
    for latency in np.arange(0.0, max_latency * ui, ui / phase_steps):
        samples = np.interp(start + judged * ui + latency, time, value)
        height = samples[ones].min() - samples[~ones].max()
        opening = max(height, samples[~ones].min() - samples[ones].max())
        if best is None or opening > best[0]:
            best = (opening, height, latency, samples)
    _, height, latency, samples = best
    errors = int(np.count_nonzero((samples > 0) != ones))
    return Eye(height=float(height), errors=errors, latency=float(latency), judged=len(judged))


def worst(eyes):
    """The narrowest eye and the errors of every run together."""
    if not eyes:
        raise WaveformError("no runs to judge")
    return min(eye.height for eye in eyes), sum(eye.errors for eye in eyes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="eye height and decision errors of PRBS7 runs")
    parser.add_argument("files", nargs="+", help="wrdata files, relative to --dir")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--eye-name", default="eye_mv", help="name under which the narrowest eye is printed")
    parser.add_argument("--periods", type=int, default=prbs.PERIODS)
    args = parser.parse_args(argv)
    if not args.dir:
        print("eye: no run folder (set SIGNOFF_DIR or --dir)", file=sys.stderr)
        return 2

    bits = prbs.prbs7(prbs.PERIOD * args.periods)
    eyes = []
    try:
        for name in args.files:
            time, value = read_waveform(os.path.join(args.dir, name))
            eye = measure(time, value, bits)
            stem = os.path.splitext(os.path.basename(name))[0]
            print(f"{stem}_eye_mv = {eye.height * 1e3:.3f}")
            print(f"{stem}_errors = {eye.errors}")
            print(f"{stem}_latency_ps = {eye.latency * 1e12:.1f}")
            eyes.append(eye)
    except WaveformError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    height, errors = worst(eyes)
    print(f"{args.eye_name} = {height * 1e3:.3f}")
    print(f"errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

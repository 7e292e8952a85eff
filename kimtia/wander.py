"""Baseline wander of a long PRBS31 segment through the compiled model, at every corner."""

import argparse
import math
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kimtia import config, eye, model_bench, model_fit, prbs

ROOT = model_bench.ROOT
CORNERS = tuple(config.corner_names("signoff/frontend.toml"))
BITS = 1 << 18
MEAN = 100e-6
SKIP = 64
WINDOW = 256
LENGTHS = (1 << 10, 1 << 12, 1 << 14, 1 << 16, 1 << 18)
SOURCE = "prbs31_source.txt"
MODEL_RUNS = ROOT / "build" / "signoff" / "frontend.sim.model" / "spec" / "model"


class WanderError(RuntimeError):
    pass


@dataclass
class Record:
    corner: str
    bits: int
    figures: dict = field(default_factory=dict)
    eye_mv: float = math.nan
    errors: int = -1
    drift_mv: float = math.nan
    span_mv: float = math.nan
    eye_by_length: dict = field(default_factory=dict)
    failure: str = ""


def source_text(bits):
    """filesource lines of time and data current in uA, zero at t = 0."""
    return "".join(f"{time:.6e} {value * 1e6:.4f}\n" for time, value in prbs.pwl_points(bits))


def eye_centres(samples, bits, window=WINDOW):
    """Midpoint between the mean one and the mean zero in each whole window of bits."""
    samples = np.asarray(samples, dtype=float)
    bits = np.asarray(bits, dtype=bool)
    if len(samples) != len(bits):
        raise WanderError(f"{len(samples)} samples against {len(bits)} bits")
    count = len(bits) // window
    if count == 0:
        raise WanderError(f"fewer bits ({len(bits)}) than one window ({window})")
    centres = []
    for k in range(count):
        ones = bits[k * window:(k + 1) * window]
        values = samples[k * window:(k + 1) * window]
        if ones.all() or not ones.any():
            raise WanderError(f"window {k} holds only one level")
        centres.append((values[ones].mean() + values[~ones].mean()) / 2)
    return np.array(centres)


def analyse(time, value, bits, record):
    whole = eye.measure(time, value, bits, skip=SKIP)
    record.eye_mv = whole.height * 1e3
    record.errors = whole.errors

    sampled = np.interp(prbs.START + np.arange(len(bits)) * prbs.UI + whole.latency, time, value)
    centres = eye_centres(sampled[SKIP:], bits[SKIP:])
    record.drift_mv = float(np.abs(centres).max()) * 1e3
    record.span_mv = float(centres.max() - centres.min()) * 1e3

    for length in LENGTHS:
        if length <= len(bits):
            record.eye_by_length[length] = eye.measure(time, value, bits[:length], skip=SKIP).height * 1e3


def run_corner(corner, folder, bits, source):
    """Model testbench at the corner, then the pattern through the model with its parameters."""
    record = Record(corner, len(bits))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        command = ["signoff", "sim", "signoff/frontend.toml", "model", "--corner", corner, "--samples", "0"]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (folder / "signoff.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise WanderError(f"{' '.join(command)} exited with {result.returncode}, see {folder / 'signoff.log'}")
        for name in (model_bench.PARAMETERS, model_bench.FIGURES):
            shutil.copy(MODEL_RUNS / corner / name, folder / name)
        parameters = model_bench.read_parameters(str(folder / model_bench.PARAMETERS))
        record.figures = model_bench.read_values(str(folder / model_bench.FIGURES), ("bw_error_pct",))

        shutil.copy(source, folder / SOURCE)
        model = {name: parameters[name] for name in ("zt0", "f0", "q", "fhp", "in_density", "cin", "vcm")}
        stop = prbs.START + (len(bits) + eye.MAX_LATENCY_UI) * prbs.UI
        model_bench.simulate("wander", folder, (), mean=MEAN, stop=stop, **model)
        time, value = eye.read_waveform(str(folder / "wander.dat"))
        analyse(time, value, bits, record)
    except (OSError, WanderError, model_bench.SimulationError, model_fit.FitError, eye.WaveformError) as error:
        record.failure = str(error)
    return record


def commit():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    name = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if not line.endswith("doc/wander.rst")]
    return name + (" with uncommitted changes" if changed else "")


def simple_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule]) + "\n"


def number(value, digits):
    return "failed" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def document(records, revision, bits):
    main_rows, length_rows, failures = [], [], []
    for record in records:
        figures = record.figures
        main_rows.append([
            record.corner,
            number(figures.get("zt0_dbohm"), 2),
            number(figures.get("f0_ghz"), 3),
            number(figures.get("q"), 3),
            number(figures.get("hp_khz"), 1),
            number(figures.get("bw_error_pct"), 2),
            number(record.eye_mv, 2),
            str(record.errors) if record.errors >= 0 else "failed",
            number(record.drift_mv, 3),
            number(record.span_mv, 3),
        ])
        length_rows.append([record.corner] + [number(record.eye_by_length.get(length), 2)
                                              if length <= record.bits else "not run" for length in LENGTHS])
        if record.failure:
            failures.append(f"- {record.corner}: {record.failure}")

    text = [
        "Baseline wander",
        "===============",
        "",
        "This file is generated by ``make wander`` and was last written on commit",
        f"{revision}. At each corner the model testbench",
        "(``signoff sim signoff/frontend.toml model --corner CORNER --samples 0``)",
        f"fits the Verilog-A model to block runs at that corner, and {bits} bits of",
        "PRBS31 (x^31 + x^28 + 1 from the all-ones state) at 2.5 Gb/s, 40 uA",
        "peak-to-peak with 50 ps edges on a 100 uA mean, are then run through the",
        "compiled model in ngspice with those parameters. The model is noiseless in",
        "transient, because ngspice devices and Verilog-A noise sources are silent",
        "there, so the record is deterministic. Each corner's run folder is",
        "``build/wander/CORNER``.",
        "",
        "The eye is measured by ``kimtia.eye`` over the whole segment after the",
        f"first {SKIP} bits. The eye centre is the midpoint between the mean of the",
        f"sampled ones and the mean of the sampled zeros in each window of {WINDOW} bits,",
        "at the sampling phase of the widest eye. Its drift is its largest distance",
        "from the 0 V decision threshold, and its span is the distance between its",
        "highest and lowest window.",
        "",
        simple_table(["Corner", "Zt0 (dBOhm)", "f0 (GHz)", "q", "hp (kHz)", "bw error (%)", "Eye (mV)",
                      "Errors", "Centre drift (mV)", "Centre span (mV)"], main_rows),
        "Eye height in mV over the first N bits of the same run:",
        "",
        simple_table(["Corner"] + [f"N = 2^{int(math.log2(length))}" for length in LENGTHS], length_rows),
        "Failed runs:",
        "",
    ]
    text += failures if failures else ["- none"]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="baseline wander of PRBS31 through the compiled model")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--output", default=str(ROOT / "doc" / "wander.rst"))
    parser.add_argument("--dir", default=str(ROOT / "build" / "wander"))
    args = parser.parse_args(argv)
    if not model_bench.OSDI.is_file():
        print(f"wander: {model_bench.OSDI} is not built (make model)", file=sys.stderr)
        return 1

    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    bits = prbs.prbs31(args.bits)
    source = folder / SOURCE
    source.write_text(source_text(bits))

    records = []
    for corner in args.corners:
        record = run_corner(corner, folder / corner, bits, source)
        print(f"{corner}: " + (f"failed: {record.failure}" if record.failure else
                               f"eye_mv = {record.eye_mv:.3f}, errors = {record.errors}, "
                               f"drift_mv = {record.drift_mv:.3f}, span_mv = {record.span_mv:.3f}"))
        records.append(record)

    Path(args.output).write_text(document(records, commit(), args.bits))
    return 1 if any(record.failure for record in records) else 0


if __name__ == "__main__":
    sys.exit(main())

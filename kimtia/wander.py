"""Baseline wander of a long PRBS31 segment through the compiled model, at every corner."""

import argparse
import math
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kimtia import channel_model_bench, config, eye, model_bench, model_fit, prbs

ROOT = model_bench.ROOT
BITS = 1 << 18
MEAN = 100e-6
SKIP = 64
WINDOW = 256
LENGTHS = (1 << 10, 1 << 12, 1 << 14, 1 << 16, 1 << 18)
SOURCE = "prbs31_source.txt"


@dataclass(frozen=True)
class Design:
    """Where a design's model testbench runs and how its model is run on the pattern."""
    config: str
    bench: str
    parameters: str
    figures: str
    names: tuple
    deck: str
    osdi: Path
    output: str
    folder: str


DESIGNS = {
    "frontend": Design("signoff/frontend.toml", "model", model_bench.PARAMETERS, model_bench.FIGURES,
                       ("zt0", "f0", "q", "fhp", "in_density", "cin", "vcm"), "wander", model_bench.OSDI,
                       "doc/wander.rst", "build/wander"),
    "channel": Design("signoff/channel.toml", "channel_fit", channel_model_bench.PARAMETERS,
                      channel_model_bench.FIGURES, channel_model_bench.NAMES, "channel_wander",
                      channel_model_bench.OSDI, "doc/wander_channel.rst", "build/wander_channel"),
}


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


def run_corner(design, corner, folder, bits, source):
    """Model testbench at the corner, then the pattern through the model with its parameters."""
    record = Record(corner, len(bits))
    folder.mkdir(parents=True, exist_ok=True)
    runs = ROOT / "build" / "signoff" / f"{Path(design.config).stem}.sim.{design.bench}" / "spec" / design.bench
    try:
        command = ["signoff", "sim", design.config, design.bench, "--corner", corner, "--samples", "0"]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (folder / "signoff.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise WanderError(f"{' '.join(command)} exited with {result.returncode}, see {folder / 'signoff.log'}")
        for name in (design.parameters, design.figures):
            shutil.copy(runs / corner / name, folder / name)
        parameters = model_bench.read_values(str(folder / design.parameters), design.names)
        record.figures = model_bench.read_values(str(folder / design.figures), ("bw_error_pct",))

        shutil.copy(source, folder / SOURCE)
        model = {name: parameters[name] for name in design.names}
        stop = prbs.START + (len(bits) + eye.MAX_LATENCY_UI) * prbs.UI
        model_bench.simulate(design.deck, folder, (), mean=MEAN, stop=stop, **model)
        time, value = eye.read_waveform(str(folder / f"{design.deck}.dat"))
        analyse(time, value, bits, record)
    except (OSError, WanderError, model_bench.SimulationError, model_fit.FitError, eye.WaveformError) as error:
        record.failure = str(error)
    return record


def commit():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    name = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if not line.endswith(("doc/wander.rst", "doc/wander_channel.rst"))]
    return name + (" with uncommitted changes" if changed else "")


def simple_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule]) + "\n"


def number(value, digits):
    return "failed" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def droop_pct(corner_sum_hz, bits=31):
    """Droop of a run of equal bits through first-order high-pass corners whose sum is given."""
    return 2 * math.pi * corner_sum_hz * bits * prbs.UI * 100


def model_columns(design, figures):
    if design is DESIGNS["channel"]:
        corner_sum = figures.get("corner_sum_khz")
        return ["Front end Zt0 (dBOhm)", "Stage gain (dB)", "Corner sum (kHz)", "31-bit droop (%)"], [
            number(figures.get("zt0_dbohm"), 2),
            number(figures.get("stage_gain_db"), 2),
            number(corner_sum, 1),
            number(None if corner_sum is None else droop_pct(corner_sum * 1e3), 2),
        ]
    return ["Zt0 (dBOhm)", "f0 (GHz)", "q", "hp (kHz)"], [
        number(figures.get("zt0_dbohm"), 2),
        number(figures.get("f0_ghz"), 3),
        number(figures.get("q"), 3),
        number(figures.get("hp_khz"), 1),
    ]


def document(records, revision, bits, design=DESIGNS["frontend"]):
    channel = design is DESIGNS["channel"]
    main_rows, length_rows, failures = [], [], []
    header = model_columns(design, {})[0]
    for record in records:
        figures = record.figures
        main_rows.append([record.corner] + model_columns(design, figures)[1] + [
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

    title = "Baseline wander of the channel" if channel else "Baseline wander"
    command = f"signoff sim {design.config} {design.bench} --corner CORNER --samples 0"
    text = [
        title,
        "=" * len(title),
        "",
        "This file is generated by ``make wander`` and was last written on commit",
        f"{revision}. At each corner the model testbench",
        f"(``{command}``)",
        f"fits the Verilog-A model to block runs at that corner, and {bits} bits of",
        "PRBS31 (x^31 + x^28 + 1 from the all-ones state) at 2.5 Gb/s, 40 uA",
        "peak-to-peak with 50 ps edges on a 100 uA mean, are then run through the",
        "compiled model in ngspice with those parameters. The model is noiseless in",
        "transient, because ngspice devices and Verilog-A noise sources are silent",
        "there, so the record is deterministic. Each corner's run folder is",
        f"``{design.folder}/CORNER``.",
        "",
    ]
    if channel:
        text += [
            "The channel's model carries the front end's loop, the couplers and the",
            "gain stage's loop as three high-pass corners in series. A run of equal",
            "bits droops by 2 pi times their sum times its length, which the table",
            "gives for the 31 bits of PRBS31's longest run.",
            "",
        ]
    text += [
        "The eye is measured by ``kimtia.eye`` over the whole segment after the",
        f"first {SKIP} bits. The eye centre is the midpoint between the mean of the",
        f"sampled ones and the mean of the sampled zeros in each window of {WINDOW} bits,",
        "at the sampling phase of the widest eye. Its drift is its largest distance",
        "from the 0 V decision threshold, and its span is the distance between its",
        "highest and lowest window.",
        "",
        simple_table(["Corner"] + header + ["bw error (%)", "Eye (mV)", "Errors", "Centre drift (mV)",
                                            "Centre span (mV)"], main_rows),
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
    parser.add_argument("--design", choices=sorted(DESIGNS), default="frontend")
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--output")
    parser.add_argument("--dir")
    args = parser.parse_args(argv)
    design = DESIGNS[args.design]
    corners = args.corners or config.corner_names(design.config)
    output = args.output or str(ROOT / design.output)
    if not design.osdi.is_file():
        print(f"wander: {design.osdi} is not built (make model)", file=sys.stderr)
        return 1

    folder = Path(args.dir or ROOT / design.folder)
    folder.mkdir(parents=True, exist_ok=True)
    bits = prbs.prbs31(args.bits)
    source = folder / SOURCE
    source.write_text(source_text(bits))

    records = []
    for corner in corners:
        record = run_corner(design, corner, folder / corner, bits, source)
        print(f"{corner}: " + (f"failed: {record.failure}" if record.failure else
                               f"eye_mv = {record.eye_mv:.3f}, errors = {record.errors}, "
                               f"drift_mv = {record.drift_mv:.3f}, span_mv = {record.span_mv:.3f}"))
        records.append(record)

    Path(output).write_text(document(records, commit(), args.bits, design))
    return 1 if any(record.failure for record in records) else 0


if __name__ == "__main__":
    sys.exit(main())

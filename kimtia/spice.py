"""Runs an ngspice deck in a run folder and reads the figures that it prints."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PATH_LINE = re.compile(r"^(\.include|pre_osdi)\s+(\S+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def signoff_environment(who):
    """The run folder, header and netlist that signoff hands a command testbench, or None after
    saying which are missing."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        print(f"{who}: not run by signoff, missing " + ", ".join(missing), file=sys.stderr)
        return None
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def deck_text(deck, includes, parameters=None):
    """The deck with its parameters and includes after its title line, its own paths made absolute."""
    lines = Path(deck).read_text().splitlines()
    text = [lines[0]]
    if parameters:
        text.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in parameters.items()))
    text += [f".include {path}" for path in includes]
    for line in lines[1:]:
        match = PATH_LINE.match(line.strip())
        if match and not os.path.isabs(match.group(2)):
            line = f"{match.group(1)} {ROOT / match.group(2)}"
        text.append(line)
    return "\n".join(text) + "\n"


def run(text, folder, stem):
    """Writes the deck as STEM.sp in the folder, runs it and returns the figures that it printed."""
    deck = folder / f"{stem}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log = folder / f"{stem}.log"
    log.write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{stem}: ngspice exited with {result.returncode}, see {log}")
    for line in output.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise SimulationError(f"{stem}: {line.strip()}, see {log}")

    return printed(result.stdout)


def printed(text):
    """The 'name = number' lines of a run's output, the last value of each name; other lines are passed over."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def read_columns(path, first, columns, error):
    """Rows of numbers from an ngspice wrdata file, as an array of COLUMNS columns and at least two rows.

    A first line that starts with FIRST is the vector names and is skipped. Anything else that is not
    a row of COLUMNS numbers raises ERROR.
    """
    if not os.path.isfile(path):
        raise error(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if number == 1 and fields[0] == first:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise error(f"{path}:{number}: not a number: {line.strip()!r}")
            if len(values) != columns:
                raise error(f"{path}:{number}: expected {columns} columns, got {len(values)}")
            rows.append(values)
    if len(rows) < 2:
        raise error(f"{path}: fewer than two rows")
    return np.array(rows)


def need(figures, name, deck):
    """A finite figure that the deck must have printed."""
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise SimulationError(f"{deck}: no finite '{name} = number' in its output")
    return value

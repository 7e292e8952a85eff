"""Error budget testbench: runs the noise, eye and offset testbenches at one corner and feeds the budget."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from kimtia import budget, eye, prbs

ROOT = Path(__file__).resolve().parents[1]
DECKS = {
    "noise": "benches/noise.sp",
    "eye": "benches/eye.sp",
    "offset": "benches/offset.sp",
}
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def deck_text(bench, header, netlist):
    """The testbench with the corner header and the cells after its title line."""
    lines = (ROOT / DECKS[bench]).read_text().splitlines()
    text = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {ROOT / match.group(1)}"
        text.append(line)
    return "\n".join(text) + "\n"


def simulate(bench, folder, header, netlist):
    deck = folder / f"{bench}.sp"
    deck.write_text(deck_text(bench, header, netlist))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{bench}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{bench}: ngspice exited with {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if line.lstrip().lower().startswith("error"):
            raise SimulationError(f"{bench}: {line.strip()}, see {log}")

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def need(figures, name, bench):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise SimulationError(f"{bench}: no finite '{name} = number' in its output")
    return value


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        print("budget: not run by signoff, missing " + ", ".join(missing), file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    try:
        noise = simulate("noise", folder, header, netlist)
        noise_uv = need(noise, "onoise_total_uv", "noise")
        zt_ohm = need(noise, "zt_ohm", "noise")

        simulate("eye", folder, header, netlist)
        time, value = eye.read_waveform(str(folder / "pattern.dat"))
        opening = eye.measure(time, value, prbs.prbs7(prbs.PERIOD * prbs.PERIODS))

        offset = simulate("offset", folder, header, netlist)
        offset_mv = need(offset, "offset_mv", "offset")

        figures = budget.evaluate(noise_uv, zt_ohm, opening.height * 1e3, offset_mv)
    except (SimulationError, eye.WaveformError, budget.BudgetError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    with open(folder / "budget.txt", "w") as handle:
        budget.print_figures(figures, handle)
    budget.print_figures(figures)
    print(f"eye_errors = {opening.errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Error budget testbench: runs the noise, eye and offset testbenches at one corner and feeds the budget."""

import argparse
import sys
from pathlib import Path

from kimtia import budget, eye, prbs, spice

ROOT = Path(__file__).resolve().parents[1]
DECKS = {
    "frontend": {
        "noise": "benches/noise.sp",
        "eye": "benches/eye.sp",
        "offset": "benches/offset.sp",
    },
    "channel": {
        "noise": "benches/channel_noise.sp",
        "eye": "benches/channel_eye.sp",
        "offset": "benches/channel_offset.sp",
    },
}
SimulationError = spice.SimulationError
need = spice.need


def simulate(decks, bench, folder, header, netlist):
    return spice.run(spice.deck_text(ROOT / decks[bench], (header, netlist)), folder, bench)


def main(argv=None):
    parser = argparse.ArgumentParser(description="error budget from the noise, eye and offset testbenches")
    parser.add_argument("--design", choices=sorted(DECKS), default="frontend",
                        help="the front end's testbenches or the channel's")
    args = parser.parse_args(argv)
    decks = DECKS[args.design]

    environment = spice.signoff_environment("budget")
    if environment is None:
        return 2
    folder, header, netlist = environment

    try:
        noise = simulate(decks, "noise", folder, header, netlist)
        noise_uv = need(noise, "onoise_total_uv", "noise")
        zt_ohm = need(noise, "zt_ohm", "noise")

        simulate(decks, "eye", folder, header, netlist)
        time, value = eye.read_waveform(str(folder / "pattern.dat"))
        opening = eye.measure(time, value, prbs.prbs7(prbs.PERIOD * prbs.PERIODS))

        offset = simulate(decks, "offset", folder, header, netlist)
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

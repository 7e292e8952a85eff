# Generated-file writer: draws the datasheet's curves in doc/ from the run folders of
# `signoff run signoff/frontend.toml` and `signoff run signoff/channel.toml` and, for the
# supply curves before the local supplies, of the psrr testbench on commit 4f9b032
# (`make supply-before`).
# Run as: python3 scripts/datasheet_plots.py [RUNS] [DOC] [BEFORE], RUNS being build/signoff
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kimtia import config, prbs  # noqa: E402

RUNS = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
RUN = RUNS / "frontend" / "spec"
DOC = Path(sys.argv[2] if len(sys.argv) > 2 else "doc")
BEFORE = Path(sys.argv[3] if len(sys.argv) > 3 else "build/before/build/signoff/frontend.sim.psrr/spec")
CHANNEL = RUNS / "channel" / "spec"
CORNERS = tuple(config.corner_names("signoff/frontend.toml"))
CHANNEL_CORNERS = tuple(config.corner_names("signoff/channel.toml"))
SIZE = (6.0, 3.6)


def table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not path.is_file():
        sys.exit(f"datasheet plots: no {path}; run signoff first")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or len(data) < 2:
        sys.exit(f"datasheet plots: {path} is not a table of {len(names)} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=100)
    plt.close(figure)
    print(f"wrote {DOC / name}")


def transimpedance():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in ("slow_cold", "ss_0c_1v08_bcs", "typical", "fast_cold"):
        curve = table(RUN / "ac" / corner / "zt_100u")
        axes.semilogx(curve["frequency"], 20 * np.log10(curve["zt"]), label=corner)
    axes.set_xlim(1e4, 2e10)
    axes.set_ylim(30, 70)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBohm)")
    axes.set_title("differential transimpedance at a 100 uA mean")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, "plot_transimpedance.png")


def folded_eye(path, title, name):
    wave = table(path)
    time, value = wave["time"], wave["vdiff"]
    figure, axes = plt.subplots(figsize=SIZE)
    start = prbs.START + prbs.PERIOD * prbs.UI
    for first in np.arange(start, time[-1] - 2 * prbs.UI, prbs.UI):
        window = (time >= first) & (time <= first + 2 * prbs.UI)
        axes.plot((time[window] - first) * 1e12, value[window] * 1e3, color="tab:blue", alpha=0.15, linewidth=0.8)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    save(figure, name)


def eye():
    folded_eye(RUN / "eye" / "slow_cold" / "pattern.dat", "eye at slow_cold, 40 uA peak-to-peak on 100 uA",
               "plot_eye_slow_cold.png")


def loop():
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    for mean, label in (("0", "0 uA"), ("100u", "100 uA"), ("200u", "200 uA")):
        curve = table(RUN / "loop" / "slow_cold" / f"loop_{mean}")
        gain_axes.semilogx(curve["frequency"], 20 * np.log10(curve["gain"]), label=label)
        phase_axes.semilogx(curve["frequency"], curve["phase"])
    gain_axes.axhline(0, color="black", linewidth=0.6)
    gain_axes.set_ylabel("loop gain (dB)")
    gain_axes.set_title("offset loop at slow_cold")
    gain_axes.legend()
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    save(figure, "plot_loop_slow_cold.png")


def startup():
    curve = table(RUN / "startup" / "slow_cold" / "startup_0")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(curve["time"] * 1e6, curve["vdiff"] * 1e3, label="|OUTP - OUTN|")
    axes.plot(curve["time"] * 1e6, curve["v(vdd)"] * 1e3, label="VDD", alpha=0.6)
    axes.axhline(15, color="black", linewidth=0.6, linestyle="--")
    axes.set_yscale("symlog", linthresh=10)
    axes.set_ylim(0, 2000)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("mV")
    axes.set_title("start-up at 0 uA, mean steps at 110 and 220 us, slow_cold")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, "plot_startup_slow_cold.png")


def supply():
    figure, axes = plt.subplots(figsize=(6.0, 4.2))
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        before = table(BEFORE / "psrr" / corner / "psrr.dat")
        after = table(RUN / "psrr" / corner / "psrr.dat")
        axes.semilogx(before["frequency"], before["gain_db"], color=color, linestyle=":", linewidth=1.0)
        axes.semilogx(after["frequency"], after["gain_db"], color=color, label=corner)
    axes.axhline(-6, color="black", linewidth=0.6, linestyle="--")
    axes.set_ylim(-80, 20)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("OUTP - OUTN over VDD (dB)")
    axes.set_title("supply to differential output at 100 uA (dotted: 4f9b032)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "plot_supply.png")


def channel_supply():
    figure, (ldo_axes, channel_axes) = plt.subplots(2, 1, figsize=(6.0, 6.0), sharex=True)
    for index, corner in enumerate(CHANNEL_CORNERS):
        curve = table(CHANNEL / "ldo_psrr" / corner / "ldo_psrr.dat")
        ldo_axes.semilogx(curve["frequency"], curve["ldo_gain_db"], color=f"C{index}", label=corner)
        channel_axes.semilogx(curve["frequency"], curve["channel_gain_db"], color=f"C{index}", label=corner)
    ldo_axes.plot([1e3, 1e5], [-30, -30], color="black", linewidth=0.6, linestyle="--")
    channel_axes.axhline(-20, color="black", linewidth=0.6, linestyle="--")
    ldo_axes.set_ylabel("VDD over VDDH (dB)")
    ldo_axes.set_title("ldo and channel supply rejection at 100 uA")
    channel_axes.set_ylabel("OUTP - OUTN over VDDH (dB)")
    channel_axes.set_xlabel("frequency (Hz)")
    channel_axes.set_ylim(-160, 0)
    for axes in (ldo_axes, channel_axes):
        axes.grid(True, which="both", alpha=0.3)
    ldo_axes.legend(fontsize=8)
    save(figure, "plot_channel_supply.png")


def channel_enable():
    figure, (supply_axes, offset_axes) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    for index, corner in enumerate(CHANNEL_CORNERS):
        for mean, style in (("0", "-"), ("200u", ":")):
            curve = table(CHANNEL / "enable" / corner / f"enable_{mean}")
            label = corner if mean == "0" else None
            supply_axes.plot(curve["time"] * 1e6, curve["vdd"], color=f"C{index}", linestyle=style, label=label)
            offset_axes.plot(curve["time"] * 1e6, curve["offset"], color=f"C{index}", linestyle=style)
    supply_axes.axhline(1.32, color="black", linewidth=0.6, linestyle="--")
    offset_axes.axhline(15, color="black", linewidth=0.6, linestyle="--")
    offset_axes.set_yscale("symlog", linthresh=10)
    offset_axes.set_ylim(0, 1000)
    supply_axes.set_ylabel("VDD (V)")
    supply_axes.set_title("enable at 1 us, 0 uA (solid) and 200 uA (dotted)")
    offset_axes.set_ylabel("|OUTP - OUTN| (mV)")
    offset_axes.set_xlabel("time (us)")
    for axes in (supply_axes, offset_axes):
        axes.grid(True, alpha=0.3)
    supply_axes.legend(fontsize=8)
    save(figure, "plot_channel_enable.png")


def channel_transimpedance():
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CHANNEL_CORNERS):
        curve = table(CHANNEL / "channel_ac" / corner / "channel_zt_100u")
        axes.semilogx(curve["frequency"], 20 * np.log10(curve["zt"]), color=f"C{index}", label=corner)
    axes.axhline(67, color="black", linewidth=0.6, linestyle="--")
    axes.set_xlim(1e3, 2e10)
    axes.set_ylim(40, 85)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBohm)")
    axes.set_title("channel transimpedance at a 100 uA mean")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "plot_channel_transimpedance.png")


def channel_eye():
    folded_eye(CHANNEL / "channel_eye" / "slow_cold" / "pattern.dat",
               "eye at the sampler, slow_cold, 40 uA peak-to-peak on 100 uA", "plot_channel_eye_slow_cold.png")


if __name__ == "__main__":
    DOC.mkdir(exist_ok=True)
    transimpedance()
    eye()
    loop()
    startup()
    supply()
    channel_supply()
    channel_enable()
    channel_transimpedance()
    channel_eye()

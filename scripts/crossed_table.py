# Generated-file writer: doc/crossed.rst, the figures of the testbenches that
# `make crossed` runs at the crossed corners of corners/crossed.toml and
# corners/crossed_channel.toml, read from the run folders that `signoff sim` leaves
# in build/signoff. Run as:
# python3 scripts/crossed_table.py --commit HASH [--run build/signoff] [--output doc/crossed.rst]
# or, for the Makefile, with --corners or --channel-corners (the corner names, with
# commas) or --channel-benches (each bench that a channel row names, and its samples)
import argparse
import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet_tables import CHANNEL_ROWS, TableError, figures, need, numbers_under, table  # noqa: E402

from kimtia import config  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "corners" / "crossed.toml"
CHANNEL_CONFIG = ROOT / "corners" / "crossed_channel.toml"
CHANNEL = ROOT / "signoff" / "channel.toml"
SAMPLES = 30
LOGS = ("run.log", "post.log", "command.log")

# (bench, figure, log, heading, digits, least, most): a bound of None is not judged here
SIGNAL = (
    ("ac", "zt_dbohm", "run.log", "Zt (dBOhm)", 2, 60, None),
    ("ac", "bw_ghz", "run.log", "BW (GHz)", 3, 1.4, None),
    ("ac", "tia_peaking_db", "run.log", "Peaking (dB)", 2, None, 2),
    ("noise", "in_rms_ua", "run.log", "Noise (uA)", 3, None, 1.2),
    ("eye", "eye_mv", "post.log", "Eye (mV)", 1, 25, None),
    ("function", "errors", "post.log", "Errors", 0, None, 0),
    ("eye", "power_mw", "run.log", "Power (mW)", 2, None, None),
)
LOOP = (
    ("offset", "offset_mv", "run.log", "Offset (mV)", 2, None, 15),
    ("offset", "mismatch", "run.log", f"Offset, {SAMPLES} seeds (mV)", 2, None, 15),
    ("loop", "pm_deg", "run.log", "PM (deg)", 1, 60, None),
    ("ac", "hp_khz", "run.log", "HP (kHz)", 1, None, 200),
    ("startup", "settle_us", "run.log", "Start-up (us)", 1, None, 100),
    ("replica", "peaking_db", "run.log", "Replica peaking (dB)", 2, None, 2),
    ("range", "margin_low_mv", "run.log", "Sink margin low (mV)", 0, 50, None),
    ("range", "margin_high_mv", "run.log", "Sink margin high (mV)", 0, 50, None),
)


def corners():
    """Corner names of corners/crossed.toml, the locked ones first."""
    try:
        return config.corner_names(CONFIG)
    except config.ConfigError as error:
        raise TableError(str(error)) from error


def channel_corners():
    """The crossings of corners/crossed_channel.toml, without the channel's own corners."""
    try:
        own = config.corner_names(CHANNEL)
        return [name for name in config.corner_names(CHANNEL_CONFIG) if name not in own]
    except config.ConfigError as error:
        raise TableError(str(error)) from error


def channel_rows(path=CHANNEL):
    """The [[spec]] rows of the channel's configuration, in its order."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from error
    for row in rows:
        if "." not in row.get("figure", "") or not row.keys() & {"min", "max"}:
            raise TableError(f"{path}: row {row.get('name')} needs a figure BENCH.NAME and a bound")
    return rows


def channel_benches(rows):
    """Each bench that a row names, in order, with the most samples that a row of it asks for."""
    benches = {}
    for row in rows:
        bench = row["figure"].split(".")[0]
        benches[bench] = max(benches.get(bench, 0), row.get("samples", 0))
    return benches


def printed(folder, name, where):
    """Every value printed under the name in a run folder's logs."""
    found = [number for log in LOGS if (folder / log).is_file() for number in numbers_under(folder / log, name)]
    if not found or not all(math.isfinite(number) for number in found):
        raise TableError(f"{where}: no figure {name} in {folder}")
    return found


def channel_values(run, row, corner):
    bench, name = row["figure"].split(".")
    folder = run / f"{CHANNEL_CONFIG.stem}.sim.{bench}" / "spec" / bench
    if row.get("samples"):
        return [number for seed in range(1, row["samples"] + 1)
                for number in printed(folder / f"{corner}_sample_{seed}", name, f"{row['name']} at {corner} sample {seed}")]
    return printed(folder / corner, name, f"{row['name']} at {corner}")


def channel_label(row):
    """Heading, limit and digits of a row, from the datasheet's where it has them."""
    known = {entry[0]: entry for entry in CHANNEL_ROWS}
    unit = row.get("unit", "")
    label, digits = (known[row["name"]][1], known[row["name"]][3]) if row["name"] in known else (f"{row['name']} ({unit})", 3)
    if "min" in row and "max" in row:
        limit = f"{row['min']:g} to {row['max']:g}"
    else:
        limit = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
    if typical_only(row):
        limit += " at typical, not judged"
    elif row.get("stretch"):
        limit += ", stretch"
    return label, limit, digits


def typical_only(row):
    return row.get("corners") == ["typical"]


def channel_section(run, names, rows, misses):
    """A row of the table for each channel row, a column for each crossing."""
    lines = []
    for row in rows:
        label, limit, digits = channel_label(row)
        line = [label, limit]
        for corner in names:
            found = channel_values(run, row, corner)
            least, most = min(found), max(found)
            if "min" in row and "max" in row:
                text = f"{_text(least, digits)} to {_text(most, digits)}"
            else:
                text = _text(least if "min" in row else most, digits)
            missed = not typical_only(row) and (least < row.get("min", -math.inf) or most > row.get("max", math.inf))
            if missed:
                misses.append(f"{label} at {corner}: {text}")
            line.append(text + " *" if missed else text)
        lines.append(line)
    return table(["Row", "Limit"] + list(names), lines)


def _text(number, digits):
    return f"{0.0 if round(number, digits) == 0 else number:.{digits}f}"


def value(run, bench, name, log, corner):
    folder = run / f"crossed.sim.{bench}" / "spec" / bench
    if name == "mismatch":
        samples = [need(figures(folder / f"{corner}_sample_{seed}" / log), "offset_mv", f"{corner} sample {seed}")
                   for seed in range(1, SAMPLES + 1)]
        return max(abs(sample) for sample in samples)
    return need(figures(folder / corner / log), name, f"{bench} at {corner}")


def judged(number, digits, least, most):
    """The figure as text, with an asterisk where it misses its bound."""
    text = _text(number, digits)
    missed = (least is not None and number < least) or (most is not None and number > most)
    return text + " *" if missed else text, missed


def section(run, names, columns, misses):
    rows = []
    for corner in names:
        row = [corner]
        for bench, name, log, heading, digits, least, most in columns:
            text, missed = judged(value(run, bench, name, log, corner), digits, least, most)
            row.append(text)
            if missed:
                misses.append(f"{heading} at {corner}: {text.rstrip(' *')}")
        rows.append(row)
    return table(["Corner"] + [column[3] for column in columns], rows)


def frontend_document(run, commit, names=None):
    names = names or corners()
    misses = []
    signal = section(run, names, SIGNAL, misses)
    loop = section(run, names, LOOP, misses)
    text = [
        ".. Generated by scripts/crossed_table.py from the runs of make crossed-frontend; do not edit.",
        "",
        "Crossed corners of the front end",
        "================================",
        "",
        f"The figures below come from ``make crossed-frontend`` on commit {commit}.",
        "Each testbench of ``corners/crossed.toml`` is run by ``signoff sim`` at every corner on the",
        f"extracted cells and top level, without mismatch, and the offset testbench also on {SAMPLES}",
        "fixed mismatch seeds at every corner. The first four corners are the locked ones; the others",
        "cross process, supply, temperature and passives. An asterisk marks a figure past the",
        "specification's bound, or past the design target of 50 mV of sink-gate margin at each end",
        "of the OTA output range. Noise is held to 1.2 uA and mismatch to 15 mV at every corner here,",
        "though the specification sets them at slow_hot and at slow_cold; power is bound at typical",
        "only and is not marked. The channel's crossings are in ``doc/crossed_channel.rst``.",
        "",
        signal,
        loop,
        "Figures past their bound:",
        "",
    ]
    text += [f"- {miss}" for miss in misses] if misses else ["- none"]
    return "\n".join(text) + "\n"


def channel_document(run, commit, channel_names=None, rows=None):
    channel_names = channel_names or channel_corners()
    rows = channel_rows() if rows is None else rows
    channel_misses = []
    channel = channel_section(run, channel_names, rows, channel_misses)
    text = [
        ".. Generated by scripts/crossed_table.py from the runs of make crossed-channel; do not edit.",
        "",
        "Crossed corners of the channel",
        "==============================",
        "",
        f"The figures below come from ``make crossed-channel`` on commit {commit}.",
        "Each testbench that a row of ``signoff/channel.toml`` names is run by ``signoff sim`` through",
        "``corners/crossed_channel.toml`` on the extracted channel, at the crossings of process,",
        "VDDH, temperature and passives that the channel's own five corners leave out, with VREF at",
        "0.6 V. A row with mismatch samples is taken over its fixed seeds at every crossing. Every",
        "row is judged at every crossing, also a row that the channel's configuration sets at one",
        "other corner, except a row bound at typical only, which is printed and not judged. A row",
        "with two bounds gives the lowest and highest value, and an asterisk marks a figure past",
        "its row's bound. The front end's crossings are in ``doc/crossed.rst``.",
        "",
        channel,
        "Figures past their bound:",
        "",
    ]
    text += [f"- {miss}" for miss in channel_misses] if channel_misses else ["- none"]
    return "\n".join(text) + "\n"


def document(run, commit, names=None, channel_names=None, rows=None):
    """Both parts, front end first."""
    return frontend_document(run, commit, names) + "\n" + channel_document(run, commit, channel_names, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of the crossed-corner runs")
    parser.add_argument("--commit")
    parser.add_argument("--corners", action="store_true", help="print the corner names, with commas between them")
    parser.add_argument("--channel-corners", action="store_true", help="print the channel's crossings, with commas between them")
    parser.add_argument("--channel-benches", action="store_true", help="print each bench that a channel row names and its samples")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--part", choices=("frontend", "channel"), help="write one part's document only")
    parser.add_argument("--output", default=str(ROOT / "doc" / "crossed.rst"))
    parser.add_argument("--channel-output", default=str(ROOT / "doc" / "crossed_channel.rst"))
    args = parser.parse_args(argv)
    try:
        if args.corners:
            print(",".join(corners()))
            return 0
        if args.channel_corners:
            print(",".join(channel_corners()))
            return 0
        if args.channel_benches:
            for bench, samples in channel_benches(channel_rows()).items():
                print(bench, samples)
            return 0
    except TableError as error:
        print(f"crossed_table: {error}", file=sys.stderr)
        return 1
    if not args.commit:
        parser.error("--commit is required")
    parts = [args.part] if args.part else ["frontend", "channel"]
    try:
        texts = {part: (frontend_document if part == "frontend" else channel_document)(Path(args.run), args.commit)
                 for part in parts}
    except TableError as error:
        print(f"crossed_table: {error}", file=sys.stderr)
        return 1
    for part, text in texts.items():
        Path(args.output if part == "frontend" else args.channel_output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

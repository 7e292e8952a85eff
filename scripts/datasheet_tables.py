# Generated-file writer: the tables of doc/results.rst, read from the run folders that
# `signoff run` and `signoff sim ... input_range` leave in build/signoff. Run as:
# python3 scripts/datasheet_tables.py --commit HASH [--run build/signoff] [--output doc/results.rst]
import argparse
import csv
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kimtia import budget, config, spice  # noqa: E402

CORNERS = tuple(config.corner_names("signoff/frontend.toml"))
CHANNEL_CORNERS = tuple(config.corner_names("signoff/channel.toml"))
CHANNEL_CELLS = ("ldo_amp", "ldo_pass", "ldo_decap", "ldo_divider", "ldo_hold", "gmzt_gm", "gmzt_zt", "gmzt_loop",
                 "channel")
CELLS = ("tia", "tia_replica", "supply_filter", "dcoc_sink", "s2d", "dcoc_ota", "lowpass", "bias")
ROWS = (
    ("transimpedance", "transimpedance (dBOhm)", "at least 60", 2),
    ("bandwidth", "bandwidth (GHz)", "at least 1.4", 3),
    ("noise", "input noise at 200 uA (uA rms)", "at most 1.2", 3),
    ("eye", "eye, 40 uA peak-to-peak (mV)", "at least 25", 1),
    ("offset", "offset, 0 to 200 uA (mV)", "at most 15", 2),
    ("offset_mismatch", "offset, 30 mismatch samples (mV)", "at most 15", 2),
    ("loop_phase_margin", "loop phase margin (deg)", "at least 60", 1),
    ("power", "power (mW)", "at most 9 at typical", 2),
    ("function_typical", "function at typical (errors)", "0", 0),
    ("function", "function (errors)", "0", 0),
    ("tia_peaking", "TIA peaking (dB)", "at most 2", 2),
    ("replica_peaking", "replica peaking (dB)", "at most 2", 2),
    ("startup", "start-up and settling (us)", "at most 100", 1),
    ("model_agreement", "model bandwidth error (%)", "at most 15", 2),
    ("sensitivity", "sensitivity, stretch (dBm OMA)", "at most -18", 2),
    ("highpass_corner", "high-pass corner, stretch (kHz)", "at most 200", 1),
    ("supply_rejection", "supply gain, project's own (dB)", "at most -6", 1),
)
SOURCES = {
    "offset_mismatch": "extracted top, 30 seeds",
    "model_agreement": "model against extracted top",
    "sensitivity": "error budget on extracted top",
}
GROUPS = (
    ("in_rf_ua", "feedback resistor RF"),
    ("in_inverter_ua", "TIA inverter"),
    ("in_sink_source_ua", "sink, its degeneration and the 20 uA source"),
    ("in_s2d_ua", "S2D pair, loads, tails and degeneration"),
    ("in_resistors_elsewhere_ua", "poly resistors elsewhere (low-pass, bias, replica, supply filters)"),
    ("in_transistors_elsewhere_ua", "transistors elsewhere (replica, OTA, bias, supply decoupling)"),
)
CHANNEL_ROWS = (
    ("vdd_regulated", "VDD at 0 to 200 uA (V)", "1.115 to 1.185", 4, "range"),
    ("vdd_regulated_mismatch", "VDD, 30 mismatch samples (V)", "1.115 to 1.185", 4, "range"),
    ("ldo_phase_margin", "ldo phase margin (deg)", "at least 60", 1, "min"),
    ("ldo_rejection", "VDDH to VDD, 1 to 100 kHz (dB)", "at most -30", 1, "max"),
    ("channel_rejection", "VDDH to OUTP - OUTN (dB)", "at most -20", 1, "max"),
    ("channel_transimpedance", "transimpedance at 100 MHz (dBOhm)", "at least 67", 2, "min"),
    ("channel_bandwidth", "bandwidth (GHz)", "at least 1.4", 3, "min"),
    ("channel_highpass", "high-pass corner (kHz)", "at most 200", 1, "max"),
    ("channel_eye", "eye, 40 uA peak-to-peak (mV)", "at least 75", 1, "min"),
    ("channel_function", "function (errors)", "0", 0, "max"),
    ("channel_noise", "noise over the front end's own (x)", "at most 1.1", 3, "max"),
    ("enable_settling", "VDD 20 us after EN (% from final)", "at most 1", 3, "max"),
    ("enable_peak", "VDD peak after EN (V)", "at most 1.32", 3, "max"),
    ("enable_offset", "offset 100 to 120 us after EN (mV)", "at most 15", 2, "max"),
    ("quiescent", "ldo quiescent current (uA)", "at most 100", 1, "max"),
    ("powerdown", "VDDH current, EN low (uA)", "at most 5 at fast_hot", 3, "max"),
    ("powerdown_vdd", "VDD, EN low (mV)", "at most 50 at fast_hot", 3, "max"),
    ("channel_overload", "errors at full extinction", "0", 0, "max"),
    ("channel_offset", "offset, 0 to 200 uA (mV)", "at most 15", 3, "max"),
    ("channel_offset_mismatch", "offset, 30 mismatch samples (mV)", "at most 15", 2, "max"),
    ("gmzt_phase_margin", "stage loop phase margin (deg)", "at least 60", 1, "min"),
    ("channel_power", "power from VDDH (mW)", "at most 9 at typical", 2, "max"),
    ("gmzt_gain", "stage gain at 100 MHz (dB)", "6.75 to 8.25", 2, "range"),
    ("gmzt_gain_mismatch", "stage gain, 30 mismatch samples (dB)", "6.75 to 8.25", 2, "range"),
    ("gmzt_rail_margin", "stage rail phase margin (deg)", "at least 60", 1, "min"),
    ("gmzt_rail_peak", "VST peak, enable runs (V)", "at most 1.26", 3, "max"),
    ("gmzt_rail_limit", "VST peak, rail loop at its limit (V)", "at most 1.26", 3, "max"),
    ("gmzt_rail_dropout", "VDDH minus VST (mV)", "at least 150", 0, "min"),
    ("gmzt_power", "stage power from VDDH (mW)", "at most 3 at typical", 2, "max"),
    ("channel_model_agreement", "model bandwidth error (%)", "at most 15 at typical", 2, "max"),
    ("channel_model_rejection", "model supply gain error (dB)", "at most 6 at typical", 2, "max"),
    ("channel_sensitivity", "sensitivity, stretch (dBm OMA)", "at most -18", 2, "max"),
)
MEANS = ("0u", "100u", "200u")
SWINGS = ("400u", "200u")


class TableError(RuntimeError):
    pass


def figures(path):
    """The 'name = value' lines that a testbench printed, last value of each name."""
    if not path.is_file():
        raise TableError(f"no {path}")
    return spice.printed(path.read_text(errors="replace"))


def need(found, name, where):
    if name not in found or not math.isfinite(found[name]):
        raise TableError(f"{where}: no figure {name}")
    return found[name]


def bench(run, name, corner, log="run.log", config="frontend"):
    return figures(run / config / "spec" / name / corner / log)


def table(header, rows):
    """An RST simple table."""
    cells = [header] + rows
    widths = [max(len(str(row[column])) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule, ""])


def specification(run):
    path = run / "frontend" / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"no {path}")
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            where = record["where"]
            corner = where.split(" sample")[0]
            key = (record["row"], corner)
            value = float(record["value"])
            if " sample" in where:
                sample = int(where.split()[-1])
                if key not in values or abs(value) > abs(values[key][0]):
                    values[key] = (value, sample)
            else:
                values[key] = (value, None)
    return values


def performance(run, values):
    rows = []
    for name, label, limit, digits in ROWS:
        row = [label, limit]
        for corner in CORNERS:
            if name == "power":
                value = need(bench(run, "eye", corner), "power_mw", f"eye at {corner}")
                row.append(f"{value:.{digits}f}")
            elif (name, corner) in values:
                value, sample = values[(name, corner)]
                text = f"{0.0 if round(value, digits) == 0 else value:.{digits}f}"
                row.append(text + (f" (seed {sample})" if sample else ""))
            else:
                row.append("")
        if all(cell == "" for cell in row[2:]):
            raise TableError(f"row {name} has no figure in the run")
        row.append(SOURCES.get(name, "extracted top"))
        rows.append(row)
    return table(["Row", "Limit"] + list(CORNERS) + ["Source"], rows)


def extra(run):
    rows = []
    for corner in CORNERS:
        ac = bench(run, "ac", corner)
        loop = bench(run, "loop", corner)
        eye = bench(run, "eye", corner, "run.log")
        rows.append([corner,
                     f"{need(ac, 'tia_peaking_hf_db', 'ac'):.2f}",
                     f"{need(loop, 'crossover_khz', 'loop'):.1f}",
                     f"{need(eye, 'op_offset_mv', 'eye'):.2f}"])
    return table(["Corner", "TIA peaking above 100 MHz (dB)", "loop crossover (kHz)",
                  "eye run operating-point offset (mV)"], rows)


def noise_groups(run):
    found = bench(run, "noise", "slow_hot", "post.log")
    total = need(bench(run, "noise", "slow_hot"), "in_rms_ua", "noise")
    rows = [[label, f"{need(found, name, 'noise groups'):.3f}"] for name, label in GROUPS]
    rows.append(["all devices", f"{total:.3f}"])
    resistors = int(need(found, "poly_resistors", "noise groups"))
    silent = int(need(found, "silent_poly_resistors", "noise groups"))
    text = table(["Device group", "input noise at slow_hot (uA rms)"], rows)
    return text, resistors, silent


def supply(run):
    rows = []
    for corner in CORNERS:
        found = bench(run, "psrr", corner)
        rows.append([corner] + [f"{need(found, name, 'psrr ' + corner):.1f}" for name in (
            "supply_gain_1mhz_db", "supply_gain_100mhz_db", "supply_gain_1ghz_db", "supply_gain_max_db")])
    return table(["Corner", "at 1 MHz (dB)", "at 100 MHz (dB)", "at 1 GHz (dB)", "highest, 1 kHz to 10 GHz (dB)"], rows)


def common_mode(run):
    rows = []
    for corner in CORNERS:
        found = bench(run, "offset", corner)
        rows.append([corner] + [f"{need(found, f'out_cm_mv_{mean}', 'offset ' + corner):.1f}" for mean in MEANS])
    return table(["Corner", "at 0 uA (mV)", "at 100 uA (mV)", "at 200 uA (mV)"], rows)


def input_range(run):
    rows = []
    for corner in CORNERS:
        found = figures(run / "frontend.sim.input_range" / "spec" / "input_range" / corner / "post.log")
        row = [corner]
        for swing in SWINGS:
            where = f"input_range {corner}"
            row.append(f"{need(found, f'swing_{swing}_errors', where):.0f}")
            row.append(f"{need(found, f'swing_{swing}_eye_mv', where):.1f}")
        rows.append(row)
    return table(["Corner", "errors at 400 uA", "eye at 400 uA (mV)", "errors at 200 uA", "eye at 200 uA (mV)"], rows)


def budget_table(folders, largest):
    """The error budget of each corner's budget.txt at its own offset and at the largest mismatch offset."""
    rows = []
    for corner, folder in folders:
        try:
            noise_uv, zt_ohm, eye_mv, offset_mv = budget.inputs(str(folder / corner / "budget.txt"))
            own = budget.evaluate(noise_uv, zt_ohm, eye_mv, offset_mv)
            worst = budget.evaluate(noise_uv, zt_ohm, eye_mv, abs(largest))
        except budget.BudgetError as error:
            raise TableError(str(error)) from error
        rows.append([corner, f"{noise_uv:.0f}", f"{zt_ohm:.0f}", f"{own['isi']:.3f}", f"{offset_mv:.3f}",
                     f"{own['sensitivity_dbm']:.2f}", f"{worst['sensitivity_dbm']:.2f}"])
    header = ["Corner", "output noise (uV rms)", "Zt0 (Ohm)", "ISI", "own offset (mV)",
              "at own offset (dBm)", f"at {abs(largest):.2f} mV (dBm)"]
    return table(header, rows)


def sensitivity(run, values):
    largest = max((value for (row, corner), (value, sample) in values.items() if row == "offset_mismatch"),
                  key=abs, default=None)
    if largest is None:
        raise TableError("no mismatch offsets in the run")
    folder = run / "frontend" / "spec" / "budget"
    return budget_table([(corner, folder) for corner in CORNERS], largest), abs(largest)


def model(run):
    names = (("zt0_dbohm", 2), ("f0_ghz", 3), ("q", 3), ("hp_khz", 1), ("in_density_pa", 2), ("cin_ff", 0),
             ("bw_model_ghz", 3), ("bw_circuit_ghz", 3), ("bw_error_pct", 2), ("fit_error_pct", 2))
    rows = []
    for corner in CORNERS:
        found = bench(run, "model", corner, "model_figures.txt")
        rows.append([corner] + [f"{need(found, name, 'model ' + corner):.{digits}f}" for name, digits in names])
    header = ["Corner", "Zt0 (dBOhm)", "f0 (GHz)", "q", "hp (kHz)", "i_n (pA/rtHz)", "Cin (fF)",
              "model bw (GHz)", "circuit bw (GHz)", "bw error (%)", "fit error (%)"]
    return table(header, rows)


def channel_values(run):
    """Every value of each channel row at each corner, the mismatch samples under their corner."""
    path = run / "channel" / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"no {path}")
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(" sample")[0]
            values.setdefault((record["row"], corner), []).append(float(record["value"]))
    return values


def channel_performance(run):
    values = channel_values(run)
    rows = []
    for name, label, limit, digits, kind in CHANNEL_ROWS:
        row = [label, limit]
        for corner in CHANNEL_CORNERS:
            found = values.get((name, corner))
            if not found:
                row.append("")
            elif kind == "range":
                row.append(f"{min(found):.{digits}f} to {max(found):.{digits}f}")
            else:
                value = min(found) if kind == "min" else max(found)
                row.append(f"{0.0 if round(value, digits) == 0 else value:.{digits}f}")
        if all(cell == "" for cell in row[2:]):
            raise TableError(f"channel row {name} has no figure in the run")
        rows.append(row)
    return table(["Row", "Limit"] + list(CHANNEL_CORNERS), rows)


def channel_power(run):
    rows = []
    for corner in CHANNEL_CORNERS:
        eye = bench(run, "channel_eye", corner, config="channel")
        power = bench(run, "ldo_power", corner, config="channel")
        own = ""
        if corner in CORNERS:
            own = f"{need(bench(run, 'eye', corner), 'power_mw', 'eye ' + corner):.2f}"
        rows.append([corner, f"{need(eye, 'power_mw', 'channel_eye ' + corner):.2f}", own,
                     f"{need(power, 'quiescent_ua', 'ldo_power ' + corner):.1f}",
                     f"{need(power, 'powerdown_ua', 'ldo_power ' + corner):.3f}",
                     f"{need(power, 'powerdown_vdd_mv', 'ldo_power ' + corner):.3f}"])
    header = ["Corner", "channel from VDDH (mW)", "front end alone (mW)", "ldo quiescent (uA)",
              "EN low, VDDH (uA)", "EN low, VDD (mV)"]
    return table(header, rows)


def channel_supply(run):
    rows = []
    for corner in CHANNEL_CORNERS:
        found = bench(run, "ldo_psrr", corner, config="channel")
        loop = bench(run, "ldo_loop", corner, config="channel")
        rows.append([corner] + [f"{need(found, name, 'ldo_psrr ' + corner):.1f}" for name in (
            "ldo_gain_max_db", "ldo_gain_10mhz_db", "channel_gain_max_db")]
            + [f"{need(loop, 'pm_deg', 'ldo_loop ' + corner):.1f}"])
    return table(["Corner", "VDDH to VDD, 1 to 100 kHz (dB)", "VDDH to VDD at 10 MHz (dB)",
                  "VDDH to OUTP - OUTN, highest (dB)", "ldo phase margin (deg)"], rows)


def numbers_under(path, name):
    """The numbers printed under one name in a log, in order; a value that is no number fails."""
    found = []
    for match in map(spice.FIGURE.match, path.read_text(errors="replace").splitlines()):
        if match and match.group(1) == name:
            try:
                found.append(float(match.group(2)))
            except ValueError as error:
                raise TableError(f"{path}: {name} is not a number: {match.group(2)}") from error
    return found


def every_value(path, name):
    """Every value printed under one name in a testbench's log."""
    if not path.is_file():
        raise TableError(f"no {path}")
    found = numbers_under(path, name)
    if not found or not all(math.isfinite(value) for value in found):
        raise TableError(f"{path}: no finite figure {name}")
    return found


def channel_power_up(run):
    rows = []
    for corner in CHANNEL_CORNERS:
        path = run / "channel" / "spec" / "enable" / corner / "run.log"
        peaks = every_value(path, "tied_peak_v")
        offsets = every_value(path, "tied_offset_mv")
        final = need(figures(path), "vdd_final_v", "enable " + corner)
        rows.append([corner, f"{len(peaks)}", f"{max(peaks):.4f}", f"{final:.4f}", f"{max(offsets):.3f}"])
    return table(["Corner", "runs", "VDD peak (V)", "final VDD at 200 uA, EN rising (V)",
                  "offset 100 to 110 us (mV)"], rows)


def channel_enable(run):
    rows = []
    for corner in CHANNEL_CORNERS:
        found = bench(run, "enable", corner, config="channel")
        rows.append([corner] + [f"{need(found, name, 'enable ' + corner):.{digits}f}" for name, digits in (
            ("noload_error_pct", 3), ("noload_peak_v", 3), ("noload_final_v", 4))])
    return table(["Corner", "no load: VDD 20 us after EN (% from final)", "no load: VDD peak (V)",
                  "no load: final VDD (V)"], rows)


def channel_model(run):
    found = bench(run, "channel_model", "typical", config="channel")
    names = ("rejection_channel_max_db", "rejection_model_max_db", "rejection_error_db", "enable_cm_error_mv",
             "on_current_channel_ma", "on_current_model_ma", "off_current_channel_ua", "off_current_model_ua")
    return table(["Figure", "typical"], [[name, f"{need(found, name, 'channel_model') or 0.0:.3f}"] for name in names])


def channel_stage(run):
    rows = []
    for corner in CHANNEL_CORNERS:
        ac = bench(run, "channel_ac", corner, config="channel")
        margin = bench(run, "gmzt_margin", corner, config="channel")
        eye = bench(run, "channel_eye", corner, "post.log", config="channel")
        gain = bench(run, "gmzt_gain", corner, config="channel")
        rail = bench(run, "gmzt_rail_loop", corner, config="channel")
        rows.append([corner,
                     f"{need(gain, 'vst_v', 'gmzt_gain ' + corner):.3f}",
                     f"{need(gain, 'output_cm_v', 'gmzt_gain ' + corner) * 1000:.0f}",
                     f"{need(rail, 'crossover_mhz', 'gmzt_rail_loop ' + corner):.2f}",
                     f"{need(ac, 'peaking_db', 'channel_ac ' + corner):.2f}",
                     f"{need(ac, 'hp_khz', 'channel_ac ' + corner):.1f}",
                     f"{need(margin, 'crossover_khz', 'gmzt_margin ' + corner):.1f}",
                     f"{need(eye, 'pattern_latency_ps', 'channel_eye ' + corner):.0f}"])
    return table(["Corner", "VST (V)", "output common mode (mV)", "rail loop crossover (MHz)", "peaking (dB)",
                  "high-pass corner, all three (kHz)", "stage loop crossover (kHz)", "eye latency (ps)"], rows)


def channel_fit(run):
    found = bench(run, "channel_fit", "typical", "channel_model_figures.txt", config="channel")
    names = (("zt0_dbohm", "front end Zt0 at 1.15 V (dBOhm)", 2), ("f0_ghz", "front end f0 (GHz)", 3),
             ("q", "front end q", 3), ("hp_khz", "front end loop corner (kHz)", 1),
             ("stage_gain_db", "stage gain (dB)", 2), ("stage_f0_ghz", "stage f0 (GHz)", 3),
             ("stage_q", "stage q", 3), ("couple_khz", "couplers' corner (kHz)", 1),
             ("trim_khz", "stage loop corner (kHz)", 1), ("corner_sum_khz", "sum of the three corners (kHz)", 1),
             ("bw_model_ghz", "model bandwidth (GHz)", 3), ("bw_channel_ghz", "channel bandwidth (GHz)", 3),
             ("bw_error_pct", "bandwidth error (%)", 2))
    return table(["Figure", "typical"], [[label, f"{need(found, name, 'channel_fit'):.{digits}f}"]
                                         for name, label, digits in names])


def channel_sensitivity(run):
    samples = channel_values(run).get(("channel_offset_mismatch", "slow_cold"))
    if not samples:
        raise TableError("no channel mismatch offsets in the run")
    largest = max(samples, key=abs)
    folder = run / "channel" / "spec" / "channel_budget"
    return budget_table([(corner, folder) for corner in CHANNEL_CORNERS], largest), abs(largest)


def channel_cells(run):
    result = report(run, "channel")
    checks = result["checks"]
    rows = []
    for cell in CHANNEL_CELLS:
        area = result["figures"].get(f"{cell}.area_um2")
        wiring = checks["pex"]["figures"].get(f"{cell}.wiring_fF", {}).get("value")
        if area is None or wiring is None:
            raise TableError(f"channel: no area or wiring of {cell}")
        rows.append([cell, f"{area:.0f}", item(checks, "drc", cell)["text"], item(checks, "lvs", cell)["text"],
                     f"{wiring:.1f}"])
    rows.append(["verdict of signoff/channel.toml", "", "", "", result["verdict"]])
    return table(["Cell", "Area (um2)", "DRC", "LVS", "Wiring (fF)"], rows)


def report(run, name):
    path = run / name / "report.json"
    if not path.is_file():
        raise TableError(f"no {path}")
    return json.loads(path.read_text())


def item(checks, check, name):
    for entry in checks[check]["items"]:
        if entry["name"] == name:
            return entry
    raise TableError(f"no {check} item {name}")


def drawn(run):
    rows = []
    for cell in CELLS + ("frontend",):
        config = "frontend_top" if cell == "frontend" else cell
        result = report(run, config)
        checks = result["checks"]
        area = result["figures"].get(f"{cell}.area_um2")
        wiring = checks["pex"]["figures"].get(f"{cell}.wiring_fF", {}).get("value")
        held = [(name[len("spec."):], value) for name, value in result["figures"].items() if name.startswith("spec.")]
        if area is None or wiring is None or len(held) != 1:
            raise TableError(f"{config}: no area, wiring or single row of {cell}")
        row, value = held[0]
        rows.append([cell, f"{area:.0f}", item(checks, "drc", cell)["text"], item(checks, "lvs", cell)["text"],
                     f"{wiring:.1f}", f"{row}, {value:.4g}", result["verdict"]])
    return table(["Cell", "Area (um2)", "DRC", "LVS", "Wiring (fF)", "Row held, worst corner", "Verdict"], rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--commit", required=True, help="the commit that the runs were made on")
    parser.add_argument("--run", default="build/signoff")
    parser.add_argument("--output", default="doc/results.rst")
    args = parser.parse_args()
    run = Path(args.run)

    try:
        values = specification(run)
        groups, resistors, silent = noise_groups(run)
        frontend_budget, largest = sensitivity(run, values)
        channel_budget_table, channel_largest = channel_sensitivity(run)
        parts = [
            "Results\n=======\n",
            f"This file is generated by ``scripts/datasheet_tables.py`` from the run folders of\n"
            f"``signoff run`` on every configuration in ``signoff/``, of the ``input_range``\n"
            f"testbench (``signoff sim signoff/frontend.toml input_range --samples 0``), all on\n"
            f"commit {args.commit}. Extracted top means the cell frontend extracted as one\n"
            f"cell with its routes. Each drawn cell's configuration holds its row with the eight leaf\n"
            f"cells extracted and joined by the schematic's wiring, and frontend_top holds the function\n"
            f"row on the extracted top.\n",
            "Specification rows\n------------------\n", performance(run, values),
            "Other figures of the same testbenches\n-------------------------------------\n", extra(run),
            "Noise contributors\n------------------\n", groups,
            f"All {resistors} poly resistors of the extracted front end make noise in this run "
            f"({silent} silent).\n",
            "Supply to differential output\n-----------------------------\n",
            "The gain from VDD to OUTP minus OUTN at a 100 uA mean (``psrr`` testbench).\n",
            supply(run),
            "Output common mode by corner\n----------------------------\n",
            "The mean of OUTP and OUTN at the operating points of the ``offset`` testbench.\n",
            common_mode(run),
            "Input range by corner\n---------------------\n",
            "Decision errors and eye of PRBS7 at full extinction (``input_range`` testbench), 400 uA\n"
            "peak-to-peak on a 200 uA mean and 200 uA peak-to-peak on a 100 uA mean.\n",
            input_range(run),
            "Sensitivity by corner\n---------------------\n",
            "The error budget at each corner's own residual offset, and at the largest offset of the\n"
            f"30 mismatch samples at slow_cold ({largest:.2f} mV).\n",
            frontend_budget,
            "Model parameters\n----------------\n",
            "Fitted by the ``model`` testbench from block runs at a 100 uA mean (noise at 200 uA).\n",
            model(run),
            "Drawn cells\n-----------\n", drawn(run),
            "Channel rows\n------------\n",
            "The rows of ``signoff/channel.toml`` at its own corners, on the extracted channel (the\n"
            "two loop rows on the drawn cells joined by the schematic's wiring).\n",
            channel_performance(run),
            "Gain stage by corner\n--------------------\n",
            "From the ``gmzt_gain`` (VST and the output common mode at a 100 uA mean), ``gmzt_rail_loop``,\n"
            "``channel_ac``, ``gmzt_margin`` and ``channel_eye`` testbenches.\n",
            channel_stage(run),
            "Channel sensitivity by corner\n-----------------------------\n",
            "The error budget through the channel (``channel_budget`` testbench) at each corner's own\n"
            "residual offset, and at the largest offset of the 30 mismatch samples at slow_cold\n"
            f"({channel_largest:.2f} mV).\n",
            channel_budget_table,
            "Channel model parameters\n------------------------\n",
            "Fitted by the ``channel_fit`` testbench from block runs of the front end and the gain\n"
            "stage on a 1.15 V supply at a 100 uA mean, and the compiled model against the channel.\n",
            channel_fit(run),
            "Channel power\n-------------\n",
            "Power from VDDH during the eye run of the channel, beside the front end's own from its\n"
            "direct supply at the corner of the same name, where VDD is 1.20 V at typical, 1.08 V at\n"
            "slow_cold and slow_hot and 1.32 V at fast_cold (``eye`` testbench of ``signoff/frontend.toml``),\n"
            "and the figures of the ``ldo_power`` testbench.\n",
            channel_power(run),
            "Channel rejection by corner\n---------------------------\n",
            "From the ``ldo_psrr`` testbench at a 100 uA mean and the ``ldo_loop`` testbench.\n",
            channel_supply(run),
            "Power-up with EN tied high\n--------------------------\n",
            "The ``enable`` testbench with EN tied to VDDH and VDDH ramped from 0 in 1 us and in 10 us,\n"
            "at means of 0 and 200 uA, VREF and IBIAS present from the start: the highest VDD and the\n"
            "largest output offset of the four runs.\n",
            channel_power_up(run),
            "Enable with no load\n-------------------\n",
            "The ldo alone in the ``enable`` testbench, printed and not judged.\n",
            channel_enable(run),
            "Channel model against the extracted channel\n-------------------------------------------\n",
            "From the ``channel_model`` testbench at typical, which holds the row channel_model_rejection.\n"
            "The rejection error is the largest\n"
            "difference at 1 MHz, 10 MHz, 100 MHz and 1 GHz, and the common-mode error the largest\n"
            "from 5 to 50 us after EN rises at 1 us.\n",
            channel_model(run),
            "Channel cells\n-------------\n", channel_cells(run),
        ]
    except TableError as error:
        sys.exit(f"datasheet tables: {error}")
    Path(args.output).write_text("\n".join(parts))
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()

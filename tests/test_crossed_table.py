"""The crossed-corner tables: each figure read from its run folder, misses marked, a missing figure fatal."""

import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossed_table  # noqa: E402

from kimtia import config  # noqa: E402

GOOD = {
    ("ac", "run.log"): "zt_dbohm = 61.5\nbw_ghz = 1.68\ntia_peaking_db = 0.35\nhp_khz = 81.7\n",
    ("noise", "run.log"): "in_rms_ua = 0.466\n",
    ("eye", "post.log"): "eye_mv = 47.5\nerrors = 0\n",
    ("eye", "run.log"): "power_mw = 1.62\n",
    ("function", "post.log"): "errors = 0\n",
    ("offset", "run.log"): "offset_mv = 1.25\n",
    ("loop", "run.log"): "pm_deg = 77.9\n",
    ("startup", "run.log"): "settle_us = 23.7\n",
    ("replica", "run.log"): "peaking_db = 0\n",
    ("range", "run.log"): "margin_low_mv = 181\nmargin_high_mv = 71\n",
}


def write_run(root, corner, changes=None, seeds=(1.0,) * crossed_table.SAMPLES):
    files = dict(GOOD)
    files.update(changes or {})
    for (bench, log), text in files.items():
        if text is None:
            continue
        folder = root / f"crossed.sim.{bench}" / "spec" / bench / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / log).write_text(text)
    for seed, offset in enumerate(seeds, start=1):
        folder = root / "crossed.sim.offset" / "spec" / "offset" / f"{corner}_sample_{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text(f"offset_mv = {offset}\n")


# a few of the channel's rows, and one that the datasheet does not know
ROWS = [
    {"name": "channel_transimpedance", "figure": "channel_ac.zt_dbohm", "min": 67, "unit": "dBOhm"},
    {"name": "vdd_regulated_mismatch", "figure": "ldo_dc.vdd_v", "min": 1.115, "max": 1.185, "unit": "V",
     "samples": 30, "corners": ["slow_cold"]},
    {"name": "channel_eye", "figure": "channel_eye.eye_mv", "min": 75, "unit": "mV"},
    {"name": "channel_power", "figure": "channel_eye.power_mw", "max": 9, "unit": "mW", "corners": ["typical"]},
    {"name": "rail_headroom", "figure": "gmzt_rail.headroom_mv", "min": 150, "unit": "mV"},
]
CHANNEL_GOOD = {
    ("channel_ac", "run.log"): "zt_dbohm = 71.5\nzt_dbohm = 70.8\nzt_dbohm = 71.2\n",
    ("channel_eye", "run.log"): "power_avg = 0.00748\npower_mw = 7.48\n",
    ("channel_eye", "post.log"): "pattern_eye_mv = 140.2\neye_mv = 140.2\nerrors = 0\n",
    ("gmzt_rail", "run.log"): "headroom_mv = 182\n",
}
CROSSING = "ss_0c_1v35_bcs"


def write_channel_run(root, corner=CROSSING, changes=None, samples=(1.15,) * crossed_table.SAMPLES):
    files = dict(CHANNEL_GOOD)
    files.update(changes or {})
    for (bench, log), text in files.items():
        if text is None:
            continue
        folder = root / f"crossed_channel.sim.{bench}" / "spec" / bench / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / log).write_text(text)
    for seed, vdd in enumerate(samples, start=1):
        folder = root / "crossed_channel.sim.ldo_dc" / "spec" / "ldo_dc" / f"{corner}_sample_{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text(f"vdd_v = {vdd}\nvdd_v = {vdd + 0.001}\n")


def document(root, corner, channel=None, samples=(1.15,) * crossed_table.SAMPLES):
    write_channel_run(root, changes=channel, samples=samples)
    return crossed_table.document(root, "abc1234", [corner], [CROSSING], ROWS)


def channel_part(text):
    return text[text.index("Crossed corners of the channel\n"):]


def test_a_corner_within_every_bound_has_no_miss(tmp_path):
    write_run(tmp_path, "slow_cold")
    text = document(tmp_path, "slow_cold")
    assert "commit abc1234" in text
    assert " *" not in text
    assert text.count("- none") == 2


def test_a_low_transimpedance_is_marked_and_listed(tmp_path):
    write_run(tmp_path, "ss_0c_1v08_bcs", {("ac", "run.log"): GOOD[("ac", "run.log")].replace("61.5", "58.76")})
    text = document(tmp_path, "ss_0c_1v08_bcs")
    assert "58.76 *" in text
    assert "- Zt (dBOhm) at ss_0c_1v08_bcs: 58.76" in text


def test_the_largest_seed_of_either_sign_is_taken(tmp_path):
    seeds = [1.0] * (crossed_table.SAMPLES - 1) + [-16.5]
    write_run(tmp_path, "ff_100c_1v08_wcs", seeds=seeds)
    text = document(tmp_path, "ff_100c_1v08_wcs")
    assert "16.50 *" in text
    assert "at ff_100c_1v08_wcs: 16.50" in text


def test_a_negative_sink_margin_is_marked(tmp_path):
    write_run(tmp_path, "ff_100c_1v32_wcs", {("range", "run.log"): "margin_low_mv = -50\nmargin_high_mv = 258\n"})
    text = document(tmp_path, "ff_100c_1v32_wcs")
    assert "-50 *" in text


def test_a_missing_figure_fails(tmp_path):
    write_run(tmp_path, "typical", {("loop", "run.log"): "pm_deg = nothing\n"})
    with pytest.raises(crossed_table.TableError):
        document(tmp_path, "typical")


def test_a_missing_run_fails(tmp_path):
    write_run(tmp_path, "typical", {("startup", "run.log"): None})
    with pytest.raises(crossed_table.TableError):
        document(tmp_path, "typical")


def test_a_missing_seed_fails(tmp_path):
    write_run(tmp_path, "typical", seeds=[1.0] * (crossed_table.SAMPLES - 1))
    with pytest.raises(crossed_table.TableError):
        document(tmp_path, "typical")


def test_the_corners_are_the_locked_ones_then_the_crossings():
    names = crossed_table.corners()
    assert names[:4] == ["typical", "slow_cold", "slow_hot", "fast_cold"]
    assert len(names) == len(set(names)) == 25
    assert "ss_0c_1v08_bcs" in names


def test_the_channel_takes_the_worst_of_every_print(tmp_path):
    write_run(tmp_path, "typical")
    text = channel_part(document(tmp_path, "typical"))
    assert "70.80" in text
    assert "1.1500 to 1.1510" in text
    assert "140.2" in text
    assert text.rstrip().endswith("- none")


def test_a_low_channel_transimpedance_is_marked_and_listed(tmp_path):
    write_run(tmp_path, "typical")
    low = {("channel_ac", "run.log"): "zt_dbohm = 68.1\nzt_dbohm = 66.42\nzt_dbohm = 67.3\n"}
    text = channel_part(document(tmp_path, "typical", low))
    assert "66.42 *" in text
    assert f"- transimpedance at 100 MHz (dBOhm) at {CROSSING}: 66.42" in text


def test_a_sample_outside_the_range_is_marked(tmp_path):
    write_run(tmp_path, "typical")
    samples = [1.15] * (crossed_table.SAMPLES - 1) + [1.11]
    text = channel_part(document(tmp_path, "typical", samples=samples))
    assert "1.1100 to 1.1510 *" in text


def test_a_row_bound_at_typical_is_printed_and_not_judged(tmp_path):
    write_run(tmp_path, "typical")
    text = channel_part(document(tmp_path, "typical", {("channel_eye", "run.log"): "power_mw = 9.6\n"}))
    assert "9.60" in text and "9.60 *" not in text
    assert "at most 9 at typical, not judged" in text
    assert text.rstrip().endswith("- none")


def test_a_row_unknown_to_the_datasheet_is_named_by_its_row(tmp_path):
    write_run(tmp_path, "typical")
    text = channel_part(document(tmp_path, "typical", {("gmzt_rail", "run.log"): "headroom_mv = 120\n"}))
    assert "rail_headroom (mV)" in text
    assert "120.000 *" in text


def test_a_missing_channel_figure_fails(tmp_path):
    write_run(tmp_path, "typical")
    with pytest.raises(crossed_table.TableError):
        document(tmp_path, "typical", {("channel_eye", "post.log"): "eye_mv = nothing\n"})


def test_a_missing_channel_sample_fails(tmp_path):
    write_run(tmp_path, "typical")
    with pytest.raises(crossed_table.TableError):
        document(tmp_path, "typical", samples=[1.15] * (crossed_table.SAMPLES - 1))


def test_the_channel_crossings_leave_out_its_own_corners():
    names = crossed_table.channel_corners()
    assert len(names) == len(set(names)) == 8
    assert not set(names) & set(config.corner_names("signoff/channel.toml"))
    assert {"ss_0c_1v35_bcs", "ff_0c_1v5_bcs", "sf_100c_1v5_bcs", "fs_0c_1v35_wcs"} <= set(names)
    settings = tomllib.loads(Path("corners/crossed_channel.toml").read_text())
    assert settings["include"] == "signoff/channel.toml"
    assert all(corner["params"] == {"vref": 0.6} for corner in settings["corner"])
    assert all(1.35 <= corner["vdd"] <= 1.5 for corner in settings["corner"])


def test_every_channel_row_names_a_bench_of_the_channel():
    rows = crossed_table.channel_rows()
    benches = crossed_table.channel_benches(rows)
    declared = {bench["name"] for bench in tomllib.loads(Path("signoff/channel.toml").read_text())["bench"]}
    assert set(benches) <= declared
    assert benches["ldo_dc"] == benches["channel_offset"] == crossed_table.SAMPLES
    assert benches["channel_ac"] == 0
    assert {row["name"] for row in rows if crossed_table.typical_only(row)} >= {"channel_power", "gmzt_power"}

"""The crossed-corner tables: each figure read from its run folder, misses marked, a missing figure fatal."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossed_table  # noqa: E402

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


def test_a_corner_within_every_bound_has_no_miss(tmp_path):
    write_run(tmp_path, "slow_cold")
    text = crossed_table.document(tmp_path, "abc1234", ["slow_cold"])
    assert "commit abc1234" in text
    assert " *" not in text
    assert text.rstrip().endswith("- none")


def test_a_low_transimpedance_is_marked_and_listed(tmp_path):
    write_run(tmp_path, "ss_0c_1v08_bcs", {("ac", "run.log"): GOOD[("ac", "run.log")].replace("61.5", "58.76")})
    text = crossed_table.document(tmp_path, "abc1234", ["ss_0c_1v08_bcs"])
    assert "58.76 *" in text
    assert "- Zt (dBOhm) at ss_0c_1v08_bcs: 58.76" in text


def test_the_largest_seed_of_either_sign_is_taken(tmp_path):
    seeds = [1.0] * (crossed_table.SAMPLES - 1) + [-16.5]
    write_run(tmp_path, "ff_100c_1v08_wcs", seeds=seeds)
    text = crossed_table.document(tmp_path, "abc1234", ["ff_100c_1v08_wcs"])
    assert "16.50 *" in text
    assert "at ff_100c_1v08_wcs: 16.50" in text


def test_a_negative_sink_margin_is_marked(tmp_path):
    write_run(tmp_path, "ff_100c_1v32_wcs", {("range", "run.log"): "margin_low_mv = -50\nmargin_high_mv = 258\n"})
    text = crossed_table.document(tmp_path, "abc1234", ["ff_100c_1v32_wcs"])
    assert "-50 *" in text


def test_a_missing_figure_fails(tmp_path):
    write_run(tmp_path, "typical", {("loop", "run.log"): "pm_deg = nothing\n"})
    with pytest.raises(crossed_table.TableError):
        crossed_table.document(tmp_path, "abc1234", ["typical"])


def test_a_missing_run_fails(tmp_path):
    write_run(tmp_path, "typical", {("startup", "run.log"): None})
    with pytest.raises(crossed_table.TableError):
        crossed_table.document(tmp_path, "abc1234", ["typical"])


def test_a_missing_seed_fails(tmp_path):
    write_run(tmp_path, "typical", seeds=[1.0] * (crossed_table.SAMPLES - 1))
    with pytest.raises(crossed_table.TableError):
        crossed_table.document(tmp_path, "abc1234", ["typical"])


def test_the_corners_are_the_locked_ones_then_the_crossings():
    names = crossed_table.corners()
    assert names[:4] == ["typical", "slow_cold", "slow_hot", "fast_cold"]
    assert len(names) == len(set(names)) == 25
    assert "ss_0c_1v08_bcs" in names

"""The common-mode and input-range tables: read from the run folders, a missing run or figure fatal."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_tables  # noqa: E402

OFFSET = "offset_mv = 1.54\nout_cm_mv_0u = 694.87\nout_cm_mv_100u = 695.25\nout_cm_mv_200u = 695.52\n"
RANGE = ("swing_400u_eye_mv = 651.747\nswing_400u_errors = 0\nswing_200u_eye_mv = 346.725\n"
         "swing_200u_errors = 0\neye_min_mv = 346.725\nerrors = 0\n")


def write_runs(root, offset=OFFSET, swings=RANGE, skip=None):
    for corner in datasheet_tables.CORNERS:
        if corner == skip:
            continue
        folder = root / "frontend" / "spec" / "offset" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(offset)
        folder = root / "frontend.sim.input_range" / "spec" / "input_range" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(swings)


def rows(text):
    split = [line.split() for line in text.splitlines()]
    return [row for row in split if row and row[0] in datasheet_tables.CORNERS]


def test_common_mode_at_every_corner(tmp_path):
    write_runs(tmp_path)
    found = rows(datasheet_tables.common_mode(tmp_path))
    assert [row[0] for row in found] == list(datasheet_tables.CORNERS)
    assert all(row[1:] == ["694.9", "695.2", "695.5"] for row in found)


def test_input_range_at_every_corner(tmp_path):
    write_runs(tmp_path)
    found = rows(datasheet_tables.input_range(tmp_path))
    assert [row[0] for row in found] == list(datasheet_tables.CORNERS)
    assert all(row[1:] == ["0", "651.7", "0", "346.7"] for row in found)


def test_errors_are_printed_as_counted(tmp_path):
    write_runs(tmp_path, swings=RANGE.replace("swing_400u_errors = 0", "swing_400u_errors = 3"))
    assert all(row[1] == "3" for row in rows(datasheet_tables.input_range(tmp_path)))


@pytest.mark.parametrize("offset", [
    OFFSET.replace("out_cm_mv_100u = 695.25\n", ""),
    OFFSET.replace("695.25", "nan"),
    OFFSET.replace("695.25", "found"),
])
def test_a_missing_common_mode_fails(tmp_path, offset):
    write_runs(tmp_path, offset=offset)
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.common_mode(tmp_path)


def test_a_missing_eye_fails(tmp_path):
    write_runs(tmp_path, swings=RANGE.replace("swing_200u_eye_mv = 346.725\n", ""))
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.input_range(tmp_path)


def test_a_missing_corner_fails(tmp_path):
    write_runs(tmp_path, skip=datasheet_tables.CORNERS[-1])
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.common_mode(tmp_path)
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.input_range(tmp_path)


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.input_range(tmp_path)


def write_channel_values(root, skip_row=None):
    folder = root / "channel" / "spec"
    folder.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for name, *_ in datasheet_tables.CHANNEL_ROWS:
        if name == skip_row:
            continue
        for corner in datasheet_tables.CHANNEL_CORNERS:
            lines.append(f"{name},{corner},1.0,x,layout")
            lines.append(f"{name},{corner} sample 3,2.0,x,layout")
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


def test_channel_rows_show_the_worst_value_or_the_range(tmp_path):
    write_channel_values(tmp_path)
    text = datasheet_tables.channel_performance(tmp_path)
    assert "1.0000 to 2.0000" in text
    eye = next(line for line in text.splitlines() if line.startswith("eye,"))
    assert eye.split()[-1] == "1.0"
    quiescent = next(line for line in text.splitlines() if line.startswith("ldo quiescent"))
    assert quiescent.split()[-1] == "2.0"


def test_a_channel_row_missing_from_the_run_fails(tmp_path):
    write_channel_values(tmp_path, skip_row="enable_peak")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.channel_performance(tmp_path)

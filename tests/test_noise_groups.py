import shutil
from pathlib import Path

import pytest

from kimtia import noise_groups

CASE = Path(__file__).parent / "cases" / "noise_groups"
EXPECTED = {
    "in_rf_ua": 0.6,
    "in_inverter_ua": 0.5,
    "in_sink_source_ua": 0.3,
    "in_s2d_ua": 0.3,
    "in_resistors_elsewhere_ua": 0.12,
    "in_transistors_elsewhere_ua": 0.05,
}


def run(contributions):
    subcircuits, top = noise_groups.read_netlist(CASE / "deck.sp")
    return noise_groups.evaluate(noise_groups.read_values(contributions), subcircuits, top)


def edited(tmp_path, old, new):
    text = (CASE / "contributions.txt").read_text()
    assert old in text
    path = tmp_path / "contributions.txt"
    path.write_text(text.replace(old, new))
    return path


def test_groups_of_the_case():
    figures, silent = run(CASE / "contributions.txt")
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, rel=1e-6), name
    assert figures["poly_resistors"] == 5
    assert figures["silent_poly_resistors"] == 0
    assert silent == []


def test_device_total_is_found_in_either_order(tmp_path):
    # the inverter pmos lists a source before its total, the nmos after it
    text = (CASE / "contributions.txt").read_text().splitlines()
    path = tmp_path / "contributions.txt"
    path.write_text("\n".join(reversed(text)) + "\n")
    figures, silent = run(path)
    assert figures["in_inverter_ua"] == pytest.approx(0.5, rel=1e-6)


def test_silent_resistor_is_counted(tmp_path):
    path = edited(tmp_path, "xfe.xs2d.xtail.nr1 = 1.0000000e-04", "xfe.xs2d.xtail.nr1 = 0")
    text = path.read_text().replace("onoise_total = 8.9827612e-04", "onoise_total = 8.9269256e-04")
    text = text.replace("in_rms_ua = 8.9827612e-01", "in_rms_ua = 8.9269256e-01")
    path.write_text(text)
    figures, silent = run(path)
    assert figures["silent_poly_resistors"] == 1
    assert silent == ["xfe.xs2d.xtail"]


def test_missing_device_fails(tmp_path):
    path = edited(tmp_path, "onoise_total_n.xfe.xmirror.nsg13_lv_pmos = 5.0000000e-05\n", "")
    with pytest.raises(noise_groups.NoiseGroupError, match="xmirror"):
        run(path)


def test_groups_that_miss_the_total_fail(tmp_path):
    path = edited(tmp_path, "onoise_total = 8.9827612e-04", "onoise_total = 9.5e-04")
    with pytest.raises(noise_groups.NoiseGroupError, match="add up"):
        run(path)


def test_garbled_line_fails(tmp_path):
    path = edited(tmp_path, "onoise_total_n.xfe.xs2d.xload.nr1 = 2.0000000e-04", "onoise_total_n.xfe.xs2d.xload.nr1 2e-4")
    with pytest.raises(noise_groups.NoiseGroupError, match="unreadable"):
        run(path)


def test_missing_total_fails(tmp_path):
    path = edited(tmp_path, "in_rms_ua = 8.9827612e-01\n", "")
    with pytest.raises(noise_groups.NoiseGroupError, match="in_rms_ua"):
        run(path)


def test_missing_netlist_fails(tmp_path):
    shutil.copy(CASE / "deck.sp", tmp_path / "deck.sp")
    with pytest.raises(noise_groups.NoiseGroupError, match="cannot read"):
        noise_groups.read_netlist(tmp_path / "deck.sp")

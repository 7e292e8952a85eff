"""Joining the parallel fingers of an extracted netlist (scripts/join_fingers.py)."""

import subprocess
import sys

import pytest

sys.path.insert(0, "scripts")
import join_fingers  # noqa: E402

CASE = "tests/cases/fingers_extracted.spice"


def instances(lines):
    return [line.split() for line in lines if line.startswith("X")]


def parameters(words):
    return dict(word.split("=", 1) for word in words[6:] if "=" in word)


def test_equal_fingers_become_one_instance_with_their_total_junctions():
    lines = open(CASE).read().splitlines()
    output, fingers, count = join_fingers.join(lines)
    assert (fingers, count) == (5, 2)
    joined = parameters(instances(output)[0])
    assert joined["m"] == "4"
    assert float(joined["ad"]) * 4 == pytest.approx(6e-12)
    assert float(joined["as"]) * 4 == pytest.approx(4e-12)
    assert float(joined["pd"]) * 4 == pytest.approx(20e-6)


def test_a_finger_of_another_width_stays_apart():
    output, _, _ = join_fingers.join(open(CASE).read().splitlines())
    widths = sorted(parameters(words)["w"] for words in instances(output) if words[5].startswith("sg13"))
    assert widths == ["2u", "4u"]


def test_other_lines_are_copied_in_place():
    lines = open(CASE).read().splitlines()
    output, _, _ = join_fingers.join(lines)
    assert "X5 A B VSS rppd w=1u l=10u" in output
    assert output.index("C0 A VSS 1.5f") > output.index("X5 A B VSS rppd w=1u l=10u")
    assert output[-1] == ".ends cell"


def test_continuation_lines_fail():
    with pytest.raises(join_fingers.JoinError):
        join_fingers.join(["X0 A B VSS VSS sg13_lv_nmos w=2u", "+ l=0.13u"])


def test_a_finger_without_a_length_fails():
    with pytest.raises(join_fingers.JoinError):
        join_fingers.join(["X0 A B VSS VSS sg13_lv_nmos ad=1p w=2u"])


def test_a_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "plain.spice"
    source.write_text("C0 A VSS 1f\n")
    result = subprocess.run([sys.executable, "scripts/join_fingers.py", str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no MOS instance" in result.stderr

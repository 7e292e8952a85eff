import numpy as np
import pytest

from kimtia import eye, prbs

BITS = prbs.prbs7(prbs.PERIOD * prbs.PERIODS)
STEP = 5e-12


def pulse_train(amplitude, delay, bits=BITS):
    """Each bit a half sine of +-amplitude, so the eye is widest at one phase only."""
    time = np.arange(0, prbs.START + (len(bits) + 3) * prbs.UI, STEP)
    position = (time - prbs.START - delay) / prbs.UI
    index = np.floor(position).astype(int)
    inside = (index >= 0) & (index < len(bits))
    sign = np.where(bits[np.clip(index, 0, len(bits) - 1)] == 1, 1.0, -1.0)
    value = np.where(inside, sign * amplitude * np.sin(np.pi * (position - index)), 0.0)
    return time, value


def test_known_height_and_latency():
    time, value = pulse_train(0.030, 130e-12)
    result = eye.measure(time, value, BITS)
    assert result.height == pytest.approx(0.060, rel=0.01)
    assert result.latency == pytest.approx(130e-12 + prbs.UI / 2, abs=prbs.UI / eye.PHASE_STEPS)
    assert result.errors == 0
    assert result.judged == prbs.PERIOD


def test_inverted_output_is_every_bit_wrong():
    time, value = pulse_train(0.030, 130e-12)
    result = eye.measure(time, -value, BITS)
    assert result.errors == result.judged
    assert result.height < 0


def test_amplitude_scales_height():
    time, small = pulse_train(0.010, 60e-12)
    _, large = pulse_train(0.020, 60e-12)
    ratio = eye.measure(time, large, BITS).height / eye.measure(time, small, BITS).height
    assert ratio == pytest.approx(2.0, rel=0.01)


def test_offset_closes_decisions():
    time, value = pulse_train(0.010, 60e-12)
    result = eye.measure(time, value + 0.015, BITS)
    assert result.height == pytest.approx(0.020, rel=0.01)
    assert result.errors > 0


def test_worst_in_both_orders():
    narrow = eye.Eye(height=0.010, errors=2, latency=0.0, judged=127)
    wide = eye.Eye(height=0.050, errors=0, latency=0.0, judged=127)
    assert eye.worst([narrow, wide]) == (0.010, 2)
    assert eye.worst([wide, narrow]) == (0.010, 2)
    with pytest.raises(eye.WaveformError):
        eye.worst([])


def write(path, time, value, header=True):
    with open(path, "w") as handle:
        if header:
            handle.write(" time vdiff\n")
        for t, v in zip(time, value):
            handle.write(f" {t:.6e} {v:.6e}\n")


def test_cli_prints_figures(tmp_path, capsys):
    time, value = pulse_train(0.030, 130e-12)
    write(tmp_path / "run.dat", time, value)
    assert eye.main(["--dir", str(tmp_path), "run.dat"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["eye_mv"]) == pytest.approx(60.0, rel=0.01)
    assert lines["errors"] == "0"


def test_cli_sums_errors_and_takes_narrowest(tmp_path, capsys):
    time, value = pulse_train(0.030, 130e-12)
    write(tmp_path / "good.dat", time, value)
    write(tmp_path / "bad.dat", time, -value * 0.5)
    assert eye.main(["--dir", str(tmp_path), "--eye-name", "eye_min_mv", "good.dat", "bad.dat"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["eye_min_mv"]) < 0
    assert int(lines["errors"]) == len(BITS) - prbs.PERIOD


def test_missing_file_fails(tmp_path):
    assert eye.main(["--dir", str(tmp_path), "absent.dat"]) == 1
    with pytest.raises(eye.WaveformError):
        eye.read_waveform(str(tmp_path / "absent.dat"))


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert eye.main(["run.dat"]) == 2


@pytest.mark.parametrize("case", ["garbled_waveform.dat", "garbled_header.dat", "three_columns.dat", "one_sample.dat"])
def test_garbled_file_fails(case):
    with pytest.raises(eye.WaveformError):
        eye.read_waveform(f"tests/cases/{case}")
    assert eye.main(["--dir", "tests/cases", case]) == 1


def test_short_waveform_fails():
    time, value = pulse_train(0.030, 130e-12)
    keep = time < prbs.START + 200 * prbs.UI
    with pytest.raises(eye.WaveformError):
        eye.measure(time[keep], value[keep], BITS)

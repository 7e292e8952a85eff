import numpy as np
import pytest

from kimtia import prbs, wander


def test_centres_of_known_offsets():
    bits = np.tile([1, 0, 0, 1], 128).astype(bool)
    offsets = np.repeat([2e-3, -1e-3, 0.5e-3, 0.0], 128)
    samples = np.where(bits, 30e-3, -30e-3) + offsets
    centres = wander.eye_centres(samples, bits, window=128)
    assert np.allclose(centres, [2e-3, -1e-3, 0.5e-3, 0.0], rtol=0, atol=1e-12)


def test_centres_ignore_unequal_counts_of_ones_and_zeros():
    bits = np.array([1, 1, 1, 0] * 64, dtype=bool)
    samples = np.where(bits, 25e-3, -35e-3)
    assert wander.eye_centres(samples, bits, window=256) == pytest.approx([-5e-3])
    assert wander.eye_centres(samples[::-1], bits[::-1], window=256) == pytest.approx([-5e-3])


def test_centres_drop_the_partial_window():
    bits = np.tile([1, 0], 300).astype(bool)
    assert len(wander.eye_centres(np.where(bits, 1.0, -1.0), bits, window=256)) == 2


@pytest.mark.parametrize("samples, bits", [
    (np.zeros(256), np.ones(256, dtype=bool)),
    (np.zeros(255), np.tile([1, 0], 128).astype(bool)),
    (np.zeros(100), np.tile([1, 0], 50).astype(bool)),
])
def test_centres_bad_input_fails(samples, bits):
    with pytest.raises(wander.WanderError):
        wander.eye_centres(samples, bits, window=256)


def test_source_starts_at_zero_and_holds_the_levels():
    bits = prbs.prbs31(200)
    rows = np.array([[float(field) for field in line.split()] for line in wander.source_text(bits).splitlines()])
    assert rows[0].tolist() == [0.0, 0.0]
    assert np.all(np.diff(rows[:, 0]) > 0)
    middle = prbs.START + (np.arange(len(bits)) + 0.5) * prbs.UI
    levels = np.interp(middle, rows[:, 0], rows[:, 1])
    assert np.allclose(levels, np.where(bits == 1, 20.0, -20.0))


def test_document_keeps_failures():
    passed = wander.Record("typical", 1 << 18, figures={"zt0_dbohm": 63.46, "bw_error_pct": 10.0},
                           eye_mv=56.8, errors=0, drift_mv=1.9, span_mv=2.9,
                           eye_by_length={length: 57.0 for length in wander.LENGTHS})
    failed = wander.Record("slow_cold", 1 << 18, failure="model_sink: no balance point for the sink")
    text = wander.document([passed, failed], "abc1234", 1 << 18)
    assert "abc1234" in text
    assert "- slow_cold: model_sink: no balance point for the sink" in text
    row = next(line for line in text.splitlines() if line.startswith("slow_cold"))
    assert "failed" in row and "56.80" not in row


def test_droop_of_the_corner_sum_over_31_bits():
    # 2 pi x 100 kHz x 31 x 400 ps
    assert wander.droop_pct(100e3) == pytest.approx(0.7791, rel=1e-3)
    assert wander.droop_pct(200e3) == pytest.approx(2 * wander.droop_pct(100e3), rel=1e-12)


def test_channel_document_gives_the_corner_sum_and_keeps_failures():
    passed = wander.Record("typical", 1 << 12, figures={"zt0_dbohm": 63.5, "stage_gain_db": 7.1,
                                                         "corner_sum_khz": 150.0, "bw_error_pct": 2.0},
                           eye_mv=150.0, errors=0, drift_mv=3.0, span_mv=4.0,
                           eye_by_length={length: 150.0 for length in wander.LENGTHS})
    failed = wander.Record("fast_cold", 1 << 12, failure="channel_fit: no crossover")
    text = wander.document([passed, failed], "abc1234", 1 << 12, wander.DESIGNS["channel"])
    assert text.startswith("Baseline wander of the channel")
    assert "signoff sim signoff/channel.toml channel_fit" in text
    row = next(line for line in text.splitlines() if line.startswith("typical"))
    assert "150.0" in row and "1.17" in row
    assert "- fast_cold: channel_fit: no crossover" in text

import re
from pathlib import Path

import numpy as np
import pytest

from kimtia import eye, prbs


def test_known_start():
    # b[n] = b[n-7] ^ b[n-6] from all ones, worked by hand
    expected = "1111111" "000000" "1" "0000011"
    bits = "".join(str(bit) for bit in prbs.prbs7(len(expected)))
    assert bits == expected


def test_period_and_balance():
    bits = prbs.prbs7(3 * prbs.PERIOD)
    assert np.array_equal(bits[:prbs.PERIOD], bits[prbs.PERIOD:2 * prbs.PERIOD])
    assert np.count_nonzero(bits[:prbs.PERIOD]) == 64
    for shift in range(1, prbs.PERIOD):
        assert not np.array_equal(bits[:prbs.PERIOD], np.roll(bits[:prbs.PERIOD], shift))


def value_at(points, time):
    times, values = zip(*points)
    return np.interp(time, times, values)


def test_zero_at_start_and_first_edge_later():
    points = prbs.pwl_points(prbs.prbs7(prbs.PERIOD))
    assert points[0] == (0.0, 0.0)
    assert points[1][1] == 0.0
    assert points[1][0] > 0.0
    assert value_at(points, 0.0) == 0.0
    assert value_at(points, prbs.START) == 0.0


def test_levels_and_edges():
    bits = prbs.prbs7(prbs.PERIOD)
    points = prbs.pwl_points(bits)
    middle = prbs.START + (np.arange(len(bits)) + 0.5) * prbs.UI
    levels = value_at(points, middle)
    expected = np.where(bits == 1, prbs.AMPLITUDE / 2, -prbs.AMPLITUDE / 2)
    assert np.allclose(levels, expected, rtol=0, atol=1e-12)
    rises = [b[0] - a[0] for a, b in zip(points[1:], points[2:]) if b[1] > a[1]]
    assert np.allclose(rises, prbs.EDGE)


def test_data_mean_within_one_bit_share():
    bits = prbs.prbs7(prbs.PERIOD * prbs.PERIODS)
    times, values = zip(*prbs.pwl_points(bits))
    share = prbs.AMPLITUDE / 2 / prbs.PERIOD

    # one PRBS7 period holds one more one than zeros
    begin = prbs.START + prbs.PERIOD * prbs.UI
    end = prbs.START + len(bits) * prbs.UI
    grid = np.linspace(begin, end, 200001)
    steady = np.trapezoid(np.interp(grid, times, values), grid) / (end - begin)
    assert steady == pytest.approx(share, rel=1e-3)

    grid = np.linspace(0.0, end, 400001)
    whole = np.trapezoid(np.interp(grid, times, values), grid) / end
    assert 0 < whole < 1.1 * share


def test_committed_source_is_current():
    with open("benches/prbs7_data.inc") as handle:
        assert handle.read() == prbs.subcircuit()


def test_prbs31_known_start():
    # b[n] = b[n-31] ^ b[n-28] from all ones, worked by hand
    expected = "1" * 31 + "0" * 28 + "111" + "0" * 25 + "111111" + "0"
    bits = "".join(str(bit) for bit in prbs.prbs31(len(expected)))
    assert bits == expected


def test_prbs31_blocks_follow_the_recurrence():
    bits = prbs.prbs31(5000)
    reference = np.ones(5000, dtype=np.int8)
    for n in range(31, 5000):
        reference[n] = reference[n - 31] ^ reference[n - 28]
    assert np.array_equal(bits, reference)
    assert np.array_equal(prbs.prbs31(100), bits[:100])
    assert np.array_equal(prbs.prbs31(12), np.ones(12))


def deck_times(text):
    """Stop times of the transients and the power windows of a deck, in seconds."""
    units = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    stops = [float(value) * units[unit] for value, unit in re.findall(r"^\s*tran \S+ ([\d.]+)([pnu])", text, re.M)]
    windows = [(float(a) * units[ua], float(b) * units[ub])
               for a, ua, b, ub in re.findall(r"from=([\d.]+)([pnu]) to=([\d.]+)([pnu])", text)]
    return stops, windows


def test_decks_judge_the_whole_pattern():
    last_sample = prbs.START + (prbs.PERIOD * prbs.PERIODS - 1 + eye.MAX_LATENCY_UI) * prbs.UI
    judged = (prbs.START + prbs.PERIOD * prbs.UI, prbs.START + prbs.PERIOD * prbs.PERIODS * prbs.UI)
    decks = [path for path in sorted(Path("benches").glob("*.sp")) if "prbs7_data.inc" in path.read_text()]
    assert len(decks) >= 6
    for path in decks:
        stops, windows = deck_times(path.read_text())
        assert stops, path
        for stop in stops:
            assert last_sample < stop < last_sample + 2 * prbs.UI, path
        for window in windows:
            assert window == pytest.approx(judged, abs=1e-13), path

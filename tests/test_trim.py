"""Trim search and ngspice output parsing."""

import pytest

from dobtoa.ngspice import SimulationError, parse_values
from dobtoa.trim import bisect_threshold, trim_search


def linear_threshold(offset_fc, lsb_fc):
    """Threshold of a channel whose code-16 threshold is offset_fc."""
    calls = []

    def threshold_at(code):
        calls.append(code)
        return offset_fc + lsb_fc * (code - 16)

    return threshold_at, calls


@pytest.mark.parametrize("offset, lsb, expected", [
    (2.70, 0.20, 12),      # high threshold: code must fall
    (1.30, 0.20, 20),      # low threshold: code must rise
    (2.00, 0.19, 16),
    (3.10, 0.23, 11),      # LSB 15 % above the guess
])
def test_search_finds_closest_code(offset, lsb, expected):
    threshold_at, calls = linear_threshold(offset, lsb)
    code, threshold, untrimmed, _ = trim_search(threshold_at)
    target_error = abs(threshold - 2.0)
    print(f"offset {offset} lsb {lsb}: code {code}, error {target_error:.3f}, {len(calls)} codes")
    assert abs(threshold - (offset + lsb * (code - 16))) < 1e-12
    assert untrimmed == pytest.approx(offset)
    assert target_error <= lsb / 2 + 1e-9
    assert code == expected or abs(threshold_at(expected) - 2.0) == pytest.approx(target_error)
    assert len(set(calls)) <= 5


def test_search_stops_at_the_end_of_the_range():
    threshold_at, _ = linear_threshold(9.0, 0.2)
    code, threshold, _, _ = trim_search(threshold_at)
    assert code == 0
    assert threshold == pytest.approx(9.0 - 16 * 0.2)


def test_search_survives_a_dead_code():
    # codes under 6 hold HIT high, so their threshold reads as zero
    def threshold_at(code):
        return max(0.0, 0.2 * (code - 5.6))

    code, threshold, _, _ = trim_search(threshold_at)
    assert code == 16 and threshold == pytest.approx(2.08)


def test_bisection_finds_a_known_threshold():
    threshold = 1.234
    found = bisect_threshold(lambda q: q >= threshold, 0.0, 5.0, steps=12)
    assert found == pytest.approx(threshold, abs=5.0 / 2**12)
    # a swapped comparison must not give the same answer
    with pytest.raises(ValueError):
        bisect_threshold(lambda q: q < threshold, 2.0, 5.0, steps=12)


def test_bisection_reports_hits_at_the_low_end():
    assert bisect_threshold(lambda q: True, 0.5, 5.0, steps=8) == 0.5


def test_parse_values_reads_the_last_print():
    text = "before = 1.0e-3\nafter = 1.7500e+00\nafter = 1.79e+00\n"
    values = parse_values(text, ["before", "after"])
    assert values == {"before": 1.0e-3, "after": 1.79}


@pytest.mark.parametrize("text", [
    "",
    "before = 1.0\n",
    "before = 1.0\nafter = nan\n",
    "before = 1.0\nafter = 1.2V\n",
    "before = 1.0\nafter =\n",
])
def test_parse_values_rejects_missing_or_garbled(text):
    with pytest.raises(SimulationError):
        parse_values(text, ["before", "after"])

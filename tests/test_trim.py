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


def dac_line(lsb_mv, offset_codes=5.4):
    return [lsb_mv * (code - offset_codes) for code in range(32)]


def test_effective_steps_take_the_measured_gain():
    from dobtoa.dac import effective_steps
    dac = dac_line(1.2)
    codes = (11, 16, 21, 26, 31)
    # gain 6 mV/fC with 0.6 fC of overdrive: 0.2 fC a code, not 1.2 / 6.44 at the peak gain
    thresholds = [dac[code] / 6.0 + 0.6 for code in codes]
    steps, gains = effective_steps(dac, codes, thresholds)
    print(f"steps {steps.min():.4f} to {steps.max():.4f} fC, span {steps.sum():.3f} fC")
    assert steps == pytest.approx([0.2] * 31, rel=1e-9)
    assert gains == pytest.approx([6.0] * 4, rel=1e-9)
    assert steps.sum() == pytest.approx(6.2, rel=1e-9)


def test_effective_steps_follow_each_segment_and_a_large_step():
    from dobtoa.dac import effective_steps
    dac = dac_line(1.0)
    dac[16:] = [value + 0.5 for value in dac[16:]]       # a large step from code 15 to 16
    codes = (11, 16, 21, 26, 31)
    gains_true = [5.0, 5.0, 4.0, 4.0]                    # gain falls towards the top codes
    thresholds = [1.0]
    for index in range(1, len(codes)):
        thresholds.append(thresholds[-1] + (dac[codes[index]] - dac[codes[index - 1]]) / gains_true[index - 1])
    steps, gains = effective_steps(dac, codes, thresholds)
    print(f"largest step {steps.max():.4f} fC at code {steps.argmax()}")
    assert gains == pytest.approx(gains_true, rel=1e-9)
    assert steps.argmax() == 15 and steps.max() == pytest.approx(1.5 / 5.0, rel=1e-9)
    assert steps[0] == pytest.approx(1.0 / 5.0, rel=1e-9)       # below code 11: first segment's gain
    assert steps[30] == pytest.approx(1.0 / 4.0, rel=1e-9)
    # the same data with the segments in the other order gives the mirrored largest step
    flipped = [-value for value in dac[::-1]]
    thresholds_flipped = [-value for value in thresholds[::-1]]
    steps_flipped, _ = effective_steps(flipped, [31 - code for code in codes[::-1]], thresholds_flipped)
    assert steps_flipped.argmax() == 15 and steps_flipped.max() == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("dac, codes, thresholds", [
    ([1.0], (0,), [1.0]),
    (dac_line(1.2), (11,), [1.0]),
    (dac_line(1.2), (11, 16), [2.0, 1.0]),                   # falling threshold: swapped sign
    (dac_line(1.2), (16, 11), [1.0, 2.0]),
    (dac_line(1.2), (11, 40), [1.0, 2.0]),
    (dac_line(1.2)[:-1] + [float("nan")], (11, 16), [1.0, 2.0]),
    (dac_line(1.2), (11, 16), [1.0, float("nan")]),
    (dac_line(1.2), (11, 16, 21), [1.0, 2.0]),
])
def test_effective_steps_reject_bad_input(dac, codes, thresholds):
    from dobtoa.dac import effective_steps
    print(f"codes {codes}, thresholds {thresholds}")
    with pytest.raises(ValueError):
        effective_steps(dac, codes, thresholds)


def test_code_bits_put_trim4_first():
    from dobtoa.dac import code_bits
    assert code_bits(16) == [1, 0, 0, 0, 0]
    assert code_bits(5) == [0, 0, 1, 0, 1]
    assert code_bits(31) == [1, 1, 1, 1, 1]

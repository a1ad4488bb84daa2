"""Tests of the waveform measurements."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

# Import the package from this checkout, however pytest is started.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dobtoa.measure import (crossing, integrate, match_hits, pulses, read_table,  # noqa: E402
                            rise_time, slope_at, worst)

CASES = ROOT / "tests" / "cases"
NS = 1e-9


def near(expected, rel=1e-9):
    """Relative comparison only, since pytest's default 1e-12 floor would pass any fC or ns figure."""
    return pytest.approx(expected, rel=rel, abs=0)


def ramp(slope, delay, top, stop=10 * NS, count=1001):
    """Zero until delay, then slope up to top."""
    t = np.linspace(0, stop, count)
    return t, np.clip(slope * (t - delay), 0, top)


def trapezoid_pulse():
    """0 to 1 V from 2 to 3 ns, back to 0 V from 7 to 9 ns."""
    t = np.array([0, 2, 3, 7, 9, 12]) * NS
    v = np.array([0, 0, 1, 1, 0, 0], dtype=float)
    return t, v


# ramp of known slope and delay

def test_crossing_of_ramp():
    t, v = ramp(slope=0.4 / NS, delay=1.3 * NS, top=1.8)
    assert crossing(t, v, 0.9) == near(1.3 * NS + 0.9 / (0.4 / NS))


def test_slope_of_ramp():
    t, v = ramp(slope=0.4 / NS, delay=1.3 * NS, top=1.8)
    assert slope_at(t, v, 0.9) == near(0.4 / NS, rel=1e-9)


def test_rise_time_of_ramp():
    t, v = ramp(slope=0.4 / NS, delay=1.3 * NS, top=1.8)
    assert rise_time(t, v) == near(0.8 * 1.8 / (0.4 / NS), rel=1e-9)


# rising and falling edges

def test_rising_and_falling_crossing():
    t, v = trapezoid_pulse()
    assert crossing(t, v, 0.5, "rise") == near(2.5 * NS)
    assert crossing(t, v, 0.5, "fall") == near(8.0 * NS)


def test_slope_sign_follows_edge():
    t, v = trapezoid_pulse()
    assert slope_at(t, v, 0.5, "rise") == near(1.0 / NS)
    assert slope_at(t, v, 0.5, "fall") == near(-0.5 / NS)


def test_second_edge_of_train():
    t = np.array([0, 1, 2, 3, 4, 5, 6]) * NS
    v = np.array([0, 1, 0, 0, 1, 1, 0], dtype=float)
    assert crossing(t, v, 0.25, "rise", index=1) == near(3.25 * NS)
    assert crossing(t, v, 0.25, "fall", index=1) == near(5.75 * NS)


def test_missing_edge_raises():
    t, v = trapezoid_pulse()
    with pytest.raises(ValueError):
        crossing(t, v, 0.5, "rise", index=1)
    with pytest.raises(ValueError):
        crossing(t, v, 1.5, "rise")
    with pytest.raises(ValueError):
        crossing(t, v, 0.5, "up")


def test_rise_time_of_exponential_step():
    tau = 0.4 * NS
    t = np.linspace(0, 10 * NS, 20001)
    v = 0.3 + 1.2 * (1 - np.exp(-t / tau))
    assert rise_time(t, v) == near(tau * math.log(9), rel=1e-3)


def test_rise_time_of_negative_pulse():
    tau = 0.4 * NS
    t = np.linspace(0, 10 * NS, 20001)
    v = 0.9 - 0.5 * (1 - np.exp(-t / tau))
    assert rise_time(t, v) == near(tau * math.log(9), rel=1e-3)


def test_rise_time_ignores_tail_after_peak():
    t = np.array([0, 1, 2, 3, 4, 8]) * NS
    v = np.array([0, 0, 1, 0.5, 0.95, 0], dtype=float)
    assert rise_time(t, v) == near(0.8 * NS)


# pulses

def test_pulses_of_train():
    t = np.array([0, 1, 2, 3, 4, 5, 6, 7]) * NS
    v = np.array([0, 1, 1, 0, 0, 1, 1, 1], dtype=float)
    found = pulses(t, v, 0.5)
    assert len(found) == 2
    assert found[0] == near((0.5 * NS, 2.5 * NS))
    assert found[1][0] == near(4.5 * NS)
    assert found[1][1] is None


def test_pulses_of_quiet_signal():
    t, v = trapezoid_pulse()
    assert pulses(t, v, 1.5) == []


# charge

def test_integrate_constant_current():
    t = np.linspace(0, 10 * NS, 11)
    i = np.full_like(t, 2e-6)
    assert integrate(t, i, 1.5 * NS, 4.5 * NS) == near(6e-15)


def test_integrate_triangle_and_sign():
    t = np.array([0, 1, 2, 3]) * NS
    i = np.array([0, 4e-6, 0, 0])
    assert integrate(t, i, 0, 3 * NS) == near(4e-15)
    assert integrate(t, -i, 0, 3 * NS) == near(-4e-15)
    assert integrate(t, i, 0.5 * NS, 1 * NS) == near(1.5e-15)


def test_integrate_outside_raises():
    t = np.array([0, 1, 2, 3]) * NS
    i = np.zeros(4)
    with pytest.raises(ValueError):
        integrate(t, i, 0, 4 * NS)
    with pytest.raises(ValueError):
        integrate(t, i, 2 * NS, 1 * NS)


# worst-case picks

def test_worst_in_both_orders():
    assert worst([0.7, 1.4, 1.1], "max") == 1.4
    assert worst([1.1, 1.4, 0.7], "max") == 1.4
    assert worst([0.7, 1.4, 1.1], "min") == 0.7
    assert worst([1.1, 1.4, 0.7], "min") == 0.7


def test_worst_rejects_bad_input():
    with pytest.raises(ValueError):
        worst([], "max")
    with pytest.raises(ValueError):
        worst([1.0, float("nan")], "max")
    with pytest.raises(ValueError):
        worst([1.0, float("inf")], "min")
    with pytest.raises(ValueError):
        worst([1.0, 2.0], "mean")


# files and garbled input

def test_read_table_values():
    time, vectors = read_table(CASES / "wrdata_two_vectors.txt", ["ramp", "drop"])
    assert time == near(np.arange(5) * NS)
    assert vectors["ramp"] == near([0, 0.2, 0.6, 1.0, 1.0])
    assert vectors["drop"] == near([1.8, 1.8, 0.9, 0, 0])
    assert crossing(time, vectors["drop"], 0.9, "fall") == near(2 * NS)


def test_read_table_of_ngspice_rc_step():
    # ngspice wrdata of v(a), v(b) for a 1 V step at 1 ns into 1 kohm and 1 pF
    time, vectors = read_table(CASES / "wrdata_rc_step.txt", ["a", "b"])
    assert crossing(time, vectors["b"], 0.5) == near((1.0005 + math.log(2)) * NS, rel=3e-3)


@pytest.mark.parametrize("name", ["wrdata_nan_value.txt", "wrdata_text_field.txt",
                                  "wrdata_truncated.txt", "wrdata_time_backwards.txt",
                                  "wrdata_empty.txt", "no_such_file.txt"])
def test_read_table_rejects(name):
    with pytest.raises(ValueError):
        read_table(CASES / name, ["ramp", "drop"])


def test_read_table_rejects_wrong_column_count():
    with pytest.raises(ValueError):
        read_table(CASES / "wrdata_two_vectors.txt", ["ramp"])
    with pytest.raises(ValueError):
        read_table(CASES / "wrdata_two_vectors.txt", ["ramp", "drop", "extra"])


def test_garbled_signal_raises():
    t, v = trapezoid_pulse()
    bad = v.copy()
    bad[2] = np.nan
    with pytest.raises(ValueError):
        crossing(t, bad, 0.5)
    with pytest.raises(ValueError):
        crossing(t[:-1], v, 0.5)
    with pytest.raises(ValueError):
        slope_at(t, bad, 0.5)
    with pytest.raises(ValueError):
        rise_time(t, bad)
    with pytest.raises(ValueError):
        pulses(t, bad, 0.5)
    with pytest.raises(ValueError):
        integrate(t, bad, 0, 5 * NS)
    with pytest.raises(ValueError):
        crossing(t[::-1], v, 0.5)


# hit matching for the wake-up bench

MATCH = dict(window_ns=20.0, arrival_ref=3.0, width_ref=10.0, arrival_tol=0.05, width_tol=0.1)


def test_clean_train():
    injections = [1200.0, 1400.0, 1600.0]
    hits = [(inj + 3.01, 10.2) for inj in injections]
    first, spurious, details = match_hits(hits, injections, **MATCH)
    assert first == 1200.0
    assert spurious == 0
    assert [detail["verdict"] for detail in details] == ["correct"] * 3


def test_false_second_edge_behind_injection():
    injections = [1200.0, 1400.0]
    hits = [(1203.0, 10.0), (1214.0, 1.0), (1403.0, 10.0)]
    first, spurious, details = match_hits(hits, injections, **MATCH)
    assert first == 1200.0
    assert spurious == 1
    assert details[1]["verdict"] == "no injection"


def test_hit_with_no_injection():
    injections = [1200.0, 1400.0]
    hits = [(800.0, 10.0), (1203.0, 10.0), (1403.0, 10.0)]
    first, spurious, details = match_hits(hits, injections, **MATCH)
    assert first == 1200.0
    assert spurious == 1
    assert details[0]["injection"] is None


def test_each_hit_serves_one_injection():
    injections = [1200.0, 1202.0]
    hits = [(1203.0, 10.0), (1205.0, 10.0)]
    first, spurious, details = match_hits(hits, injections, **MATCH)
    assert first == 1200.0
    assert spurious == 0
    assert [detail["injection"] for detail in details] == injections


def test_hit_200ps_late():
    injections = [1200.0, 1400.0]
    hits = [(1203.2, 10.0), (1403.0, 10.0)]
    first, spurious, details = match_hits(hits, injections, **MATCH)
    assert first == 1400.0
    assert spurious == 1
    assert details[0]["verdict"] == "arrival"


def test_hit_200ps_early():
    hits = [(1202.8, 10.0)]
    first, spurious, _ = match_hits(hits, [1200.0], **MATCH)
    assert first is None
    assert spurious == 1


def test_hit_of_wrong_width():
    injections = [1200.0, 1400.0]
    hits = [(1203.0, 11.5), (1403.0, 9.5)]
    first, spurious, details = match_hits(hits, injections, **MATCH)
    assert first == 1400.0
    assert spurious == 1
    assert details[0]["verdict"] == "width"


def test_hit_still_high_at_end():
    first, spurious, details = match_hits([(1203.0, None)], [1200.0], **MATCH)
    assert first is None
    assert spurious == 1
    assert details[0]["verdict"] == "width"


def test_no_hits():
    assert match_hits([], [1200.0], **MATCH) == (None, 0, [])


def test_match_hits_rejects_garbled_input():
    with pytest.raises(ValueError):
        match_hits([(float("nan"), 10.0)], [1200.0], **MATCH)
    with pytest.raises(ValueError):
        match_hits([(1203.0, 10.0)], [1200.0], **dict(MATCH, window_ns=0.0))

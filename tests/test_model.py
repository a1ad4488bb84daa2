"""Tests of the model of errors and noise."""

import dataclasses
import math

import numpy as np
import pytest
from scipy import signal

from dobtoa import model
from dobtoa.model_bench import largest_gap, pad_charges, pwl_points

FEEDBACK = 21e3


def known_transimpedance():
    """Rf with a 50 MHz pole, a 300 MHz pair at zeta 0.45 and a 1.3 GHz zero."""
    w1 = 2 * np.pi * 50e6
    w0 = 2 * np.pi * 300e6
    wz = 2 * np.pi * 1.3e9
    num = FEEDBACK * np.array([1 / wz, 1.0])
    den = np.polymul([1 / w1, 1.0], [1 / w0**2, 2 * 0.45 / w0, 1.0])
    return model.Transimpedance(num, den)


def fast_gain(gain=1e4, pole=1e14):
    """Almost a plain transimpedance, so the output follows the current."""
    return model.Transimpedance(np.array([gain * pole]), np.array([1.0, pole]))


# pad current

def test_drift_current_carries_its_charge():
    t = np.arange(0, 3e-9, 1e-13)
    current = model.drift_current(t, 10e-15, 1e-9)
    assert np.trapezoid(current, t) == pytest.approx(10e-15, rel=1e-3)
    assert current.max() == pytest.approx(2 * 10e-15 / 550e-12, rel=1e-3)
    assert t[np.argmax(current)] == pytest.approx(1.05e-9, abs=2e-13)
    assert np.all(current[t < 1e-9] == 0)


def test_drift_current_refuses_negative_charge():
    with pytest.raises(ValueError):
        model.drift_current(np.arange(0, 1e-9, 1e-12), -1e-15, 0.1e-9)


# transimpedance

def test_fit_recovers_a_known_transimpedance():
    truth = known_transimpedance()
    freq = np.geomspace(1e5, 5e9, 200)
    fit = model.fit_transimpedance(freq, truth.at(freq), zeros=1, poles=3)
    assert fit.dc == pytest.approx(FEEDBACK, rel=1e-4)
    assert model.fit_error(fit, freq, truth.at(freq)) < 1e-4
    assert sorted(abs(fit.poles())) == pytest.approx(sorted(abs(truth.poles())), rel=1e-3)


def test_fit_refuses_garbled_or_short_data():
    truth = known_transimpedance()
    freq = np.geomspace(1e5, 5e9, 50)
    response = truth.at(freq)
    garbled = response.copy()
    garbled[7] = np.nan
    with pytest.raises(ValueError):
        model.fit_transimpedance(freq, garbled)
    with pytest.raises(ValueError):
        model.fit_transimpedance(freq[:5], response[:5])
    with pytest.raises(ValueError):
        model.fit_transimpedance(freq[::-1], response[::-1])


def test_response_of_one_pole_to_a_current_step():
    tau = 1e-9
    single = model.Transimpedance(np.array([FEEDBACK]), np.array([tau, 1.0]))
    t = np.arange(0, 5e-9, 1e-12)
    out = single.response(t, np.full_like(t, 1e-6))
    expected = 1e-6 * FEEDBACK * (1 - np.exp(-t / tau))
    assert np.max(np.abs(out - expected)) < 1e-3 * 1e-6 * FEEDBACK


# delay law

def test_delay_law_fit_recovers_known_law_in_either_order():
    truth = model.DelayLaw(450e-12, 60e-12 * 1e-3**0.4, 0.4)
    overdrive = np.array([4e-3, 8e-3, 16e-3, 33e-3, 66e-3, 130e-3, 320e-3])
    delay = truth(overdrive)
    for order in (slice(None), slice(None, None, -1)):
        fit = model.fit_delay_law(overdrive[order], delay[order])
        assert fit(overdrive) == pytest.approx(delay, abs=0.05e-12)
        assert fit.p == pytest.approx(0.4, abs=1e-3)


def test_delay_law_refuses_bad_points():
    overdrive = np.array([4e-3, 8e-3, 16e-3, 33e-3])
    with pytest.raises(ValueError):
        model.fit_delay_law(overdrive[:3], np.ones(3) * 5e-10)
    with pytest.raises(ValueError):
        model.fit_delay_law(-overdrive, np.ones(4) * 5e-10)
    with pytest.raises(ValueError):
        model.fit_delay_law(overdrive, np.array([5e-10, np.nan, 4e-10, 3e-10]))
    with pytest.raises(ValueError):
        model.DelayLaw(4e-10, 1e-12, 0.5)(np.array([0.0]))


# falling edge

def triangle(peak, rise=1e-9, fall=4e-9, step=1e-12):
    """Pulse up in `rise` and down in `fall` from 1 ns, with the time axis."""
    t = np.arange(0, 12e-9, step)
    return t, np.interp(t, [1e-9, 1e-9 + rise, 1e-9 + rise + fall], [0, peak, 0], left=0, right=0)


def test_fall_law_fit_recovers_hysteresis_and_delays():
    threshold = 13e-3
    truth = model.FallLaw(4e-3, 1.2e-9, 0.15e-9)
    pulses = [triangle(peak) for peak in (17e-3, 25e-3, 40e-3, 80e-3, 160e-3, 320e-3)]
    falls = [truth.time(t, v, threshold) for t, v in pulses]
    fit = model.fit_fall_law(pulses, threshold, falls)
    assert fit.hysteresis == pytest.approx(4e-3, abs=2e-5)
    assert fit.delay == pytest.approx(1.2e-9, abs=2e-12)
    assert fit.recovery == pytest.approx(0.15e-9, abs=2e-12)


def test_fall_law_times_the_falling_edge_not_the_rising_one():
    t, v = triangle(26e-3)
    law = model.FallLaw(3e-3, 0.0, 0.0)

    # falls through 10 mV on the 4 ns tail that starts at 2 ns: 2 + 4 * 16/26 ns
    assert law.time(t, v, 13e-3) == pytest.approx(2e-9 + 4e-9 * 16 / 26, abs=2e-12)


def test_fall_law_refuses_pulses_under_the_threshold():
    pulses = [triangle(peak) for peak in (10e-3, 25e-3, 40e-3, 80e-3)]
    with pytest.raises(ValueError):
        model.fit_fall_law(pulses, 13e-3, [5e-9] * 4)
    with pytest.raises(ValueError):
        model.fit_fall_law(pulses[1:], 13e-3, [5e-9, np.nan, 6e-9])


# channel

def test_channel_hit_on_a_known_edge():
    # 10 kOhm and the 10 fC drift pulse: 364 mV peak at 50 ps, 7.27 V/ns up
    channel = model.Channel(fast_gain(), threshold=0.1, rise_delay=model.DelayLaw(500e-12, 0.0, 1.0),
                            fall=model.FallLaw(0.0, 0.0, 0.0), noise=1e-3, step=0.5e-12, span=4e-9)
    arrival, width, slope = channel.hit(10e-15)
    peak = 1e4 * 2 * 10e-15 / 550e-12
    rise = 50e-12 * 0.1 / peak
    fall = 50e-12 + 500e-12 * (1 - 0.1 / peak)
    assert slope == pytest.approx(peak / 50e-12, rel=2e-3)
    assert arrival == pytest.approx(rise + 500e-12, abs=0.5e-12)
    assert width == pytest.approx(fall - rise - 500e-12, abs=1e-12)
    assert channel.jitter(10e-15) == pytest.approx(1e-3 / slope, rel=1e-9)


def test_channel_refuses_a_charge_under_its_threshold():
    channel = model.Channel(fast_gain(), threshold=0.1, rise_delay=model.DelayLaw(0.0, 0.0, 1.0),
                            fall=model.FallLaw(0.0, 0.0, 0.0), noise=1e-3, span=4e-9)
    with pytest.raises(ValueError):
        channel.hit(1e-15)


def test_saturation_holds_the_output_and_stretches_the_pulse():
    preamp = known_transimpedance()
    t = np.arange(0, 60e-9, 2e-12)
    per_charge = model.preamp_pulse(preamp, 10e-15, t, 2e-9).max() / 10e-15
    swing = 0.4
    saturation = model.Saturation(swing, FEEDBACK)
    kept, held = saturation.hold(100e-15, per_charge)
    assert kept == pytest.approx(swing / per_charge)
    assert held == pytest.approx((100e-15 - kept) * FEEDBACK / swing)
    assert saturation.hold(10e-15, per_charge) == (10e-15, 0.0)

    # the clipped pulse is wider than the largest linear one by the hold time
    clipped = model.preamp_pulse(preamp, 100e-15, t, 2e-9, saturation)
    largest = model.preamp_pulse(preamp, kept, t, 2e-9)
    assert clipped.max() == pytest.approx(swing, rel=1e-6)
    level = 0.05
    width_largest = t[largest > level][-1] - t[largest > level][0]
    width_clipped = t[clipped > level][-1] - t[clipped > level][0]
    assert width_clipped - width_largest == pytest.approx(held, rel=0.05)


# walk correction

def test_walk_correction_leaves_nothing_of_a_polynomial():
    width = np.geomspace(3e-9, 12e-9, 25)
    arrival = 1e-9 - 0.2e-9 * np.log(width / 3e-9) + 0.01e-9 * np.log(width / 3e-9) ** 2
    _, residual = model.walk_correction(width, arrival)
    assert residual < 1e-15


def test_walk_correction_reports_what_it_cannot_follow():
    width = np.geomspace(3e-9, 12e-9, 25)
    arrival = 1e-9 + 10e-12 * (np.arange(25) % 2 * 2 - 1)
    _, residual = model.walk_correction(width, arrival)
    assert 8e-12 < residual < 10.5e-12


def test_walk_correction_refuses_bad_widths():
    with pytest.raises(ValueError):
        model.walk_correction(np.array([1e-9, -1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9]), np.zeros(7))
    with pytest.raises(ValueError):
        model.walk_correction(np.ones(3) * 1e-9, np.zeros(3))


# threshold spread

def test_pair_offset_from_the_kit_figure():
    assert model.pair_offset("nfet_01v8", 1.0, 1.0) == pytest.approx(math.sqrt(2) * 3.36e-3)
    assert model.pair_offset("pfet_01v8_lvt", 57.2, 0.35, count=2) == pytest.approx(
        math.sqrt(2) * 10.89e-3 / math.sqrt(40.04))
    with pytest.raises(ValueError):
        model.pair_offset("nfet_nokit", 1.0, 1.0)
    with pytest.raises(ValueError):
        model.pair_offset("nfet_01v8", 0.0, 1.0)


def test_threshold_spread_adds_in_quadrature_in_either_order():
    gain = 6.4e-3 / 1e-15
    first = model.threshold_spread({"a": 3e-3, "b": 4e-3}, gain)
    second = model.threshold_spread({"b": 4e-3, "a": 3e-3}, gain)
    assert first == second == pytest.approx(5e-3 / gain)
    with pytest.raises(ValueError):
        model.threshold_spread({"a": -3e-3}, gain)
    with pytest.raises(ValueError):
        model.threshold_spread({"a": float("nan")}, gain)


# bench functions

def test_largest_gap_takes_the_worst_of_either_sign_in_either_order():
    modelled = {4.0: 1.470e-9, 10.0: 1.085e-9, 50.0: 0.790e-9}
    simulated = {4.0: 1.469e-9, 10.0: 1.088e-9, 50.0: 0.798e-9}
    assert largest_gap(modelled, simulated) == pytest.approx(8e-12)
    assert largest_gap(simulated, modelled) == pytest.approx(8e-12)
    with pytest.raises(ValueError):
        largest_gap(modelled, {4.0: 1.469e-9})
    with pytest.raises(ValueError):
        largest_gap({4.0: float("nan")}, {4.0: 1e-9})


def test_pad_charges_put_peaks_at_the_overdrives():
    charges = pad_charges(13e-3, 6.4e-3 / 1e-15)
    assert charges[0] == pytest.approx(13e-3 * 1.3 / 6.4e12)
    assert all(b > a for a, b in zip(charges, charges[1:]))


def test_pwl_points_place_pulses_one_period_apart():
    t = np.arange(0, 20e-9, 1e-12)
    v = np.where((t > 1e-9) & (t < 2e-9), 0.1, 0.0)
    text = pwl_points([(t, v), (t, 2 * v)], 0.6, 25e-9, 10e-9)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(values[:, 0]) > 0)
    assert values[0, 1] == 0.6
    assert values[:, 1].max() == pytest.approx(0.8)
    late = values[values[:, 1] > 0.75, 0]
    assert late.min() > 35e-9


def test_pad_deck_places_the_drift_pulse():
    from dobtoa.ngspice import pad_deck
    text = pad_deck("title", "h.spice", "n.spice", "/root", start_ns=5, charge="2f")
    assert text.startswith("title\n")
    assert "Ipad in 0 pwl(0 0 5n 0 5.05n {2*qpad/550p} 5.55n 0)" in text
    assert ".param qpad=2f" in text
    small = pad_deck("title", "h.spice", "n.spice", "/root", start_ns=2, options=".option sparse", ac=True)
    assert "Ipad in 0 dc 0 ac 1 pwl(0 0 2n 0 2.05n {2*qpad/550p} 2.55n 0)" in small
    assert ".option sparse" in small


def test_effective_threshold_of_a_known_channel():
    # output follows the current: peak 1e4 * 2 Q / 550 ps, crossing at 50 ps * Vth / peak
    delay = model.DelayLaw(0.0, 20e-12 * 0.01, 1.0)       # 20 ps at 10 mV of overdrive
    channel = model.Channel(fast_gain(), threshold=0.1, rise_delay=delay,
                            fall=model.FallLaw(0.0, 0.0, 0.0), noise=1e-3, step=0.5e-12, span=4e-9)
    window = 1e-9
    charges = np.linspace(2.7e-15, 3.2e-15, 50001)
    peaks = 1e4 * 2 * charges / 550e-12
    arrivals = 50e-12 * 0.1 / peaks + 20e-12 * 0.01 / (peaks - 0.1)
    expected = charges[np.argmax(arrivals < window)]
    found = channel.effective_threshold(window)
    print(f"effective threshold {found * 1e15:.4f} fC, expected {expected * 1e15:.4f} fC")
    assert found == pytest.approx(expected, rel=2e-3)
    assert found > 0.1 * 550e-12 / 2e4                     # above the static threshold of 2.75 fC


def test_effective_threshold_rises_with_a_shorter_window_and_a_higher_threshold():
    delay = model.DelayLaw(0.0, 20e-12 * 0.01, 1.0)
    channel = model.Channel(fast_gain(), threshold=0.1, rise_delay=delay,
                            fall=model.FallLaw(0.0, 0.0, 0.0), noise=1e-3, step=0.5e-12, span=4e-9)
    long_window, short_window = channel.effective_threshold(2e-9), channel.effective_threshold(0.3e-9)
    higher = dataclasses.replace(channel, threshold=0.11).effective_threshold(2e-9)
    print(f"{long_window * 1e15:.4f}, {short_window * 1e15:.4f}, {higher * 1e15:.4f} fC")
    assert short_window > long_window
    assert (higher - long_window) == pytest.approx(0.01 * 550e-12 / 2e4, rel=0.05)


def test_effective_threshold_refuses_a_window_nothing_meets():
    delay = model.DelayLaw(5e-9, 0.0, 1.0)
    channel = model.Channel(fast_gain(), threshold=0.1, rise_delay=delay,
                            fall=model.FallLaw(0.0, 0.0, 0.0), noise=1e-3, span=4e-9)
    with pytest.raises(ValueError):
        channel.effective_threshold(1e-9)

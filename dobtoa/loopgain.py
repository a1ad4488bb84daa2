"""Loop gain from double injection and its phase margin."""

import numpy as np


def double_injection(tv, ti):
    """Middlebrook's loop gain T = (Tv Ti - 1) / (Tv + Ti + 2).

    tv is -v(driver side) / v(load side) with a series voltage injected at the
    break, ti is i(into driver side) / i(into load side) with a current injected
    at the same node. Both are complex arrays over frequency.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape or tv.ndim != 1:
        raise ValueError("voltage and current ratios differ in shape")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise ValueError("non-finite injection ratio")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, loop):
    """Phase margin in degrees and unity-gain frequency of a loop gain T(f).

    The loop must start above unity gain with a phase near 0 degrees (negative
    feedback already taken out of T) and fall through unity gain once.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop.shape or len(freq) < 2:
        raise ValueError("frequency and loop gain differ in shape")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency does not increase")

    # first fall through unity, interpolated on log axes
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise ValueError("loop gain never falls below unity")
    k = below[0]
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    unity = np.exp(np.log(freq[k - 1]) + share * (np.log(freq[k]) - np.log(freq[k - 1])))

    # unwrapped phase at unity; margin is its distance from -180 degrees
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    at_unity = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180 + at_unity, unity

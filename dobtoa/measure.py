"""Waveform measurements for the benches."""

import math
from pathlib import Path

import numpy as np


def read_table(path, columns):
    """Read an ngspice wrdata file written without a header.

    wrdata writes a time column and a value column for every vector, so a
    file of n vectors has 2n columns. `columns` names the vectors in the
    order they were written. Returns (time, {name: values}).
    """
    names = list(columns)
    if not names:
        raise ValueError("no columns named")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    # parse every non-blank line
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field") from None
    if not rows:
        raise ValueError(f"{path}: empty")

    # check the values and the shared time axis
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    time = table[:, 0]
    if np.any(table[:, 0::2] != time[:, None]):
        raise ValueError(f"{path}: time columns disagree")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return time, {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and value differ in shape")
    if len(t) < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def _segment(v, level, edge, index):
    if edge == "rise":
        found = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif edge == "fall":
        found = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if index < 0 or index >= len(found):
        raise ValueError(f"no {edge} crossing {index} of {level:g}")
    return found[index]


def crossing(t, v, level, edge="rise", index=0):
    """Time at which v crosses level on the index-th edge of that sense, by linear interpolation."""
    t, v = _checked(t, v)
    k = _segment(v, level, edge, index)
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def slope_at(t, v, level, edge="rise", index=0):
    """dv/dt of the sample interval in which that crossing lies."""
    t, v = _checked(t, v)
    k = _segment(v, level, edge, index)
    return (v[k + 1] - v[k]) / (t[k + 1] - t[k])


def rise_time(t, v, low=0.1, high=0.9):
    """Time from the low to the high fraction of a pulse's step from its first sample to its peak.

    The peak is the sample farthest from the first one, so a negative
    pulse is timed on its falling edge.
    """
    t, v = _checked(t, v)
    if not 0 <= low < high <= 1:
        raise ValueError("fractions must satisfy 0 <= low < high <= 1")
    base = v[0]
    peak = int(np.argmax(np.abs(v - base)))
    step = v[peak] - base
    if step == 0:
        raise ValueError("flat signal")

    # time both levels on the leading edge only
    edge = "rise" if step > 0 else "fall"
    lead_t, lead_v = t[: peak + 1], v[: peak + 1]
    return (crossing(lead_t, lead_v, base + high * step, edge)
            - crossing(lead_t, lead_v, base + low * step, edge))


def pulses(t, v, level):
    """(rise, fall) times of every excursion of v above level.

    An excursion already above level at the first sample starts at t[0].
    One still above level at the last sample has fall None.
    """
    t, v = _checked(t, v)
    above = v > level
    found = []
    rise = t[0] if above[0] else None
    for k in range(len(v) - 1):
        if not above[k] and above[k + 1]:
            rise = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
        elif above[k] and not above[k + 1]:
            fall = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
            found.append((rise, fall))
            rise = None
    if rise is not None:
        found.append((rise, None))
    return found


def integrate(t, i, t0, t1):
    """Charge of current i from t0 to t1 by the trapezoid rule, ends interpolated."""
    t, i = _checked(t, i)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:g} to {t1:g} outside {t[0]:g} to {t[-1]:g} or empty")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    currents = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    return float(np.trapezoid(currents, times))


def worst(values, sense):
    """Largest of values for sense "max", smallest for sense "min"."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("non-finite value")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")


def match_hits(hits, injections, window_ns, arrival_ref, width_ref, arrival_tol, width_tol):
    """Sort hits into correct and spurious against the injections that caused them.

    Times are in ns. hits are (rise, width) pairs, where width may be None
    for a hit still high at the end. Each injection takes at most one hit,
    the first free one whose rise lies in [inj, inj + window_ns]. That hit
    is correct when rise - inj lies within arrival_tol of arrival_ref and
    its width within the fraction width_tol of width_ref. Every other hit
    is spurious.

    Returns (time of the first injection with a correct hit or None,
    number of spurious hits, one dict per hit in order of rise).
    """
    for name, value in (("window_ns", window_ns), ("arrival_ref", arrival_ref),
                        ("width_ref", width_ref), ("arrival_tol", arrival_tol),
                        ("width_tol", width_tol)):
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    if window_ns <= 0 or width_ref <= 0 or arrival_tol < 0 or width_tol < 0:
        raise ValueError("window and width reference must be positive, tolerances not negative")
    for rise, width in hits:
        if not math.isfinite(rise) or (width is not None and not math.isfinite(width)):
            raise ValueError("non-finite hit")
    if not all(math.isfinite(inj) for inj in injections):
        raise ValueError("non-finite injection time")

    details = [{"rise": rise, "width": width, "injection": None, "verdict": "no injection"}
               for rise, width in sorted(hits, key=lambda hit: hit[0])]

    # give each injection its first free hit inside the window
    for inj in sorted(injections):
        for detail in details:
            if detail["injection"] is None and inj <= detail["rise"] <= inj + window_ns:
                detail["injection"] = inj
                break

    # judge arrival and width of every matched hit
    first_correct = None
    for detail in details:
        inj = detail["injection"]
        if inj is None:
            continue
        width = detail["width"]
        if abs(detail["rise"] - inj - arrival_ref) > arrival_tol:
            detail["verdict"] = "arrival"
        elif width is None or abs(width - width_ref) > width_tol * width_ref:
            detail["verdict"] = "width"
        else:
            detail["verdict"] = "correct"
            if first_correct is None or inj < first_correct:
                first_correct = inj

    spurious = sum(detail["verdict"] != "correct" for detail in details)
    return first_correct, spurious, details

"""Figures from the waveforms that the channel and wakeup benches write."""

import os
import pathlib
import sys

import numpy as np

from dobtoa.measure import match_hits, pulses, read_table

CHANNEL_PAD_NS = 50.0
CHANNEL_CAL_NS = 150.0
HIT_WINDOW_NS = 20.0

TOT_CHARGES_FC = (4, 6, 10, 20, 30, 50, 70, 100)

WAKE_ENABLE_NS = 100.0
WAKE_FIRST_CAL_NS = 150.0
WAKE_PERIOD_NS = 100.0
WAKE_SETTLED_HITS = 5
ARRIVAL_TOLERANCE_NS = 0.05
WIDTH_TOLERANCE = 0.10


def environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise ValueError(f"missing {' '.join(missing)}")
    return pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def hit_pulses(folder, vdd):
    t, vectors = read_table(folder / "hit.txt", ["hit"])
    found = pulses(t * 1e9, vectors["hit"], 0.5 * vdd)
    for rise, fall in found:
        print(f"post: HIT rises at {rise:.3f} ns, falls at {fall if fall is None else round(fall, 3)} ns")
    return found, t[-1] * 1e9


def channel(folder, vdd):
    found, _ = hit_pulses(folder, vdd)

    # a HIT already high at the start is no edge, and counts as none
    edges = [(rise, fall) for rise, fall in found if rise > 0.0]
    print(f"hits = {len(edges)}")
    for name, start in (("10fc", CHANNEL_PAD_NS), ("4fc", CHANNEL_CAL_NS)):
        inside = [(rise, fall) for rise, fall in edges if start <= rise <= start + HIT_WINDOW_NS]
        if len(inside) == 1 and inside[0][1] is not None:
            rise, fall = inside[0]
            print(f"toa_{name}_ns = {rise - start:.4f}")
            print(f"tot_{name}_ns = {fall - rise:.4f}")


def clean_width(t, hit, vdd):
    """Width in ns of the one clean HIT pulse of a run, with the pulse count.

    The width is None unless there is exactly one pulse that rises after the
    start and falls before the end, so a stuck or chattering HIT never reads
    as a width.
    """
    found = pulses(t * 1e9, hit, 0.5 * vdd)
    if len(found) == 1 and found[0][0] > t[0] * 1e9 and found[0][1] is not None:
        return found[0][1] - found[0][0], 1
    return None, len(found)


def tot(folder, vdd):
    widths = []
    for charge in TOT_CHARGES_FC:
        t, vectors = read_table(folder / f"tot_{charge}.txt", ["hit"])
        width, count = clean_width(t, vectors["hit"], vdd)
        widths.append(width)
        if width is None:
            print(f"post: {charge} fC gives {count} HIT pulses, no clean width")
        else:
            print(f"tot_{charge}fc_ns = {width:.4f}")
    clean = all(width is not None for width in widths)
    rising = clean and all(later > earlier for earlier, later in zip(widths, widths[1:]))
    print(f"monotonic = {int(rising)}")


def wakeup(folder, vdd):
    found, stop = hit_pulses(folder, vdd)
    t, vectors = read_table(folder / "hit_en.txt", ["hit_en"])
    armed = [rise for rise, _ in pulses(t * 1e9, vectors["hit_en"], 0.5 * vdd)]
    if not armed:
        raise ValueError("HIT_EN never rises")
    print(f"armed_us = {(armed[0] - WAKE_ENABLE_NS) * 1e-3:.4f}")
    injections = np.arange(WAKE_FIRST_CAL_NS, stop - HIT_WINDOW_NS, WAKE_PERIOD_NS)
    hits = [(rise, None if fall is None else fall - rise) for rise, fall in found]

    # settled arrival and width from the last hits of the run
    matched = []
    for injection in injections[-WAKE_SETTLED_HITS:]:
        inside = [hit for hit in hits if injection <= hit[0] <= injection + HIT_WINDOW_NS]
        if len(inside) != 1:
            raise ValueError(f"no single settled hit behind the injection at {injection:.1f} ns")
        if inside[0][1] is None:
            raise ValueError(f"HIT still high at the end after the injection at {injection:.1f} ns")
        matched.append((inside[0][0] - injection, inside[0][1]))
    arrival_ref = float(np.median([arrival for arrival, _ in matched]))
    width_ref = float(np.median([width for _, width in matched]))
    print(f"arrival_settled_ns = {arrival_ref:.4f}")
    print(f"width_settled_ns = {width_ref:.4f}")

    first, spurious, details = match_hits(hits, injections, HIT_WINDOW_NS, arrival_ref, width_ref,
                                    ARRIVAL_TOLERANCE_NS, WIDTH_TOLERANCE)
    for detail in details:
        if detail["verdict"] != "correct":
            print(f"post: spurious hit at {detail['rise']:.3f} ns ({detail['verdict']})")
    if first is None:
        raise ValueError("no correct hit in the run")
    first_hit = [hit for hit in hits if first <= hit[0] <= first + HIT_WINDOW_NS][0]
    print(f"first_hit_us = {(first_hit[0] - WAKE_ENABLE_NS) * 1e-3:.4f}")
    print(f"spurious_hits = {spurious}")


def main():
    benches = {"channel": channel, "tot": tot, "wakeup": wakeup}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: python3 -m dobtoa.posts {'|'.join(benches)}")
    try:
        folder, vdd = environment()
        benches[sys.argv[1]](folder, vdd)
    except (OSError, ValueError) as error:
        sys.exit(f"post: {error}")


if __name__ == "__main__":
    main()

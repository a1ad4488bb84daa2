"""Datasheet plots from the runs of doc/datasheet_runs.py."""

import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import NullFormatter

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
from datasheet_runs import CORNERS, DRIFT_NS, RESULTS, jitter_formula  # noqa: E402

STYLE = {"typical": ("tab:blue", "o"), "slow_cold": ("tab:green", "s"), "fast_hot": ("tab:red", "^")}
DPI = 90


def per_corner(results, step):
    data = results.get(step)
    if not data:
        raise ValueError(f"no {step} results in {RESULTS}")
    missing = [corner for corner in CORNERS if corner not in data]
    if missing:
        raise ValueError(f"{step} has no results at {', '.join(missing)}")
    return data


def save(figure, name):
    out = ROOT / "doc" / name
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    size = out.stat().st_size
    print(f"plot: wrote doc/{name}, {size // 1024} kB")
    if size > 100_000:
        raise ValueError(f"doc/{name} is {size} bytes")


def tot_plot(results):
    data = per_corner(results, "tot")
    figure, axes = plt.subplots(figsize=(6, 3.8))
    for corner in CORNERS:
        charges = sorted(data[corner], key=float)
        color, marker = STYLE[corner]
        axes.plot([float(q) for q in charges], [data[corner][q] for q in charges], marker=marker,
                  color=color, label=corner)
    axes.set_xscale("log")
    axes.set_xticks([3, 5, 10, 20, 50, 100], ["3", "5", "10", "20", "50", "100"])
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("pad charge (fC)")
    axes.set_ylabel("time over threshold (ns)")
    axes.set_title("HIT width, trim code 16, extracted core", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    save(figure, "tot_vs_charge.png")


def jitter_charge_plot(results):
    data = per_corner(results, "slope")
    figure, axes = plt.subplots(figsize=(6, 3.8))
    for corner in CORNERS:
        jitter = data[corner]["jitter_s"]
        charges = sorted(jitter, key=float)
        color, marker = STYLE[corner]
        axes.plot([float(q) for q in charges], [jitter[q] * 1e12 for q in charges], marker=marker,
                  color=color, label=corner)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xticks([3, 5, 10, 20, 50], ["3", "5", "10", "20", "50"])
    axes.set_yticks([5, 10, 20, 50, 100], ["5", "10", "20", "50", "100"])
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("pad charge (fC)")
    axes.set_ylabel("jitter (ps rms)")
    axes.set_title("Estimate from .noise: rms noise over the PA_OUT slope at 2 fC, extracted core",
                   fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    save(figure, "jitter_vs_charge.png")


def jitter_rise_plot(results):
    noise = per_corner(results, "noise")
    front = per_corner(results, "frontend")
    rise = np.linspace(0.3e-9, 2e-9, 60)
    figure, axes = plt.subplots(figsize=(6, 3.8))
    for corner in CORNERS:
        color, marker = STYLE[corner]
        en, cin = noise[corner]["en"], noise[corner]["cin_f"]
        formula = [jitter_formula(en, cin, 10e-15, tr, DRIFT_NS * 1e-9) * 1e12 for tr in rise]
        axes.plot(rise * 1e9, formula, color=color,
                  label=f"{corner}: formula, e_n {en * 1e9:.2f} nV/rtHz, Cin {cin * 1e12:.2f} pF")
        axes.plot(front[corner]["rise_ns"], front[corner]["jitter_10fc_ps"], marker=marker, color=color,
                  markersize=8, linestyle="none", markeredgecolor="black", label=f"{corner}: frontend bench")
    axes.set_xlabel("preamplifier rise time tr, 10 to 90 % (ns)")
    axes.set_ylabel("jitter at 10 fC (ps rms)")
    axes.set_title(f"sigma_t = (e_n Cin / Q) sqrt((tr^2 + td^2) / (2 tr)), td = {DRIFT_NS:g} ns", fontsize=10)
    axes.set_xlim(0.3, 2.0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "jitter_vs_rise.png")


def trim_plot(results):
    data = results.get("trim") or {}
    corners = [corner for corner in CORNERS if corner in data]
    if not corners:
        raise ValueError(f"no trim results in {RESULTS}")
    figure, axes = plt.subplots(figsize=(6, 3.8))
    for place, corner in enumerate(corners):
        color, marker = STYLE[corner]
        before = np.array(data[corner]["untrimmed_fc"])
        after = np.array(data[corner]["trimmed_fc"])
        offsets = np.linspace(-0.08, 0.08, len(before))
        axes.plot(place - 0.2 + offsets, before, marker=marker, color=color, linestyle="none",
                  fillstyle="none")
        axes.plot(place + 0.2 + offsets, after, marker=marker, color=color, linestyle="none")
        for x_before, x_after, y_before, y_after in zip(place - 0.2 + offsets, place + 0.2 + offsets,
                                                        before, after):
            axes.plot([x_before, x_after], [y_before, y_after], color=color, alpha=0.25, linewidth=0.8)
    axes.axhline(2.0, color="black", linewidth=0.8, linestyle="--")

    # the trim bench reports 0 where HIT fires with no pad charge at all
    axes.set_ylim(bottom=-0.7)
    axes.text(0.5, 0.02, "at 0 fC, HIT fires with no charge", transform=axes.transAxes, ha="center", fontsize=7)
    ticks = [place + side for place in range(len(corners)) for side in (-0.2, 0.2)]
    labels = [f"{corner}\n{stage}" for corner in corners for stage in ("code 16", "trimmed")]
    axes.set_xticks(ticks, labels, fontsize=8)
    axes.set_ylabel("effective threshold (fC)")
    samples = len(data[corners[0]]["untrimmed_fc"])
    axes.set_title(f"{samples} mismatch samples per corner, extracted core", fontsize=10)
    axes.grid(alpha=0.3, axis="y")
    save(figure, "threshold_trim.png")


def main():
    if not (ROOT / RESULTS).is_file():
        sys.exit(f"plot: no {RESULTS}, run doc/datasheet_runs.py first")
    results = json.loads((ROOT / RESULTS).read_text())
    failed = []
    for plot in (tot_plot, jitter_charge_plot, jitter_rise_plot, trim_plot):
        try:
            plot(results)
        except (KeyError, ValueError) as error:
            print(f"plot: {plot.__name__} failed: {error}")
            failed.append(plot.__name__)
    if failed:
        sys.exit(f"plot: failed: {', '.join(failed)}")


if __name__ == "__main__":
    main()

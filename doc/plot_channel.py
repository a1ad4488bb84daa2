"""Plot PA_OUT, VREF and HIT of the channel bench at typical into doc/channel_typical.png."""

import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from dobtoa.measure import read_table  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/plot/spec/channel/typical"
WINDOWS = (("10 fC pad pulse", 48.0, 62.0), ("4 fC calibration pulse", 148.0, 162.0))


def main():
    # run the channel bench at typical into its own folder
    print("plot: running the channel bench at typical", flush=True)
    subprocess.run(["signoff", "sim", "signoff/channel.toml", "channel", "--corner", "typical",
                    "--out", "build/signoff/plot"], cwd=ROOT, check=True)

    t, front = read_table(RUN / "front.txt", ["pa_out", "vref"])
    t_hit, hit = read_table(RUN / "hit.txt", ["hit"])

    # draw each pulse with PA_OUT over VREF and HIT below
    figure, axes = plt.subplots(2, 2, figsize=(8, 4.5), sharex="col",
                                gridspec_kw={"height_ratios": [2, 1]})
    for column, (title, start, stop) in enumerate(WINDOWS):
        top, bottom = axes[0][column], axes[1][column]
        top.plot(t * 1e9, front["pa_out"] * 1e3, label="PA_OUT")
        top.plot(t * 1e9, front["vref"] * 1e3, "--", label="VREF")
        bottom.plot(t_hit * 1e9, hit["hit"], color="black")
        top.set_title(title, fontsize=10)
        top.set_xlim(start, stop)
        bottom.set_xlabel("time (ns)")
        top.grid(alpha=0.3)
        bottom.grid(alpha=0.3)
    axes[0][0].set_ylabel("mV")
    axes[1][0].set_ylabel("HIT (V)")
    axes[0][0].legend(fontsize=8)
    figure.suptitle("dobtoa channel bench, typical corner, preamp and disc_front extracted", fontsize=10)
    figure.tight_layout()
    out = ROOT / "doc/channel_typical.png"
    figure.savefig(out, dpi=90)
    print(f"plot: wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

"""Threshold spread bench: effective threshold of one mismatch sample at the middle code, before trim."""

import sys

from dobtoa.ngspice import SimulationError, Simulator
from dobtoa.trim import MID_CODE, ChannelThreshold, bench_environment, search_deck

GAIN_GUESS_MV_FC = 5.5
OVERDRIVE_GUESS_FC = 0.5
BASELINE_MARGIN_MV = 0.5

def main():
    workdir, vdd = bench_environment("spread")
    deck = workdir / "spread.sp"
    deck.write_text(search_deck("dobtoa threshold spread"))

    try:
        with Simulator(str(deck), cwd=workdir) as simulator:
            channel = ChannelThreshold(simulator, vdd)

            # static trip on a slow ramp, up from below
            static = channel.static_trip(MID_CODE)
            print(f"spread: static trip {static:.3f} mV above the baseline", flush=True)

            # effective threshold from the no-hit state, seeded by the static trip
            # One bisection step leaves 0.06 fC rms of rounding, which adds 0.3 % to a 0.7 fC spread.
            if static > BASELINE_MARGIN_MV:
                guess = static / GAIN_GUESS_MV_FC + OVERDRIVE_GUESS_FC
                threshold = channel.threshold_at(MID_CODE, guess=guess, width=0.2, steps=1)
            else:
                # HIT rises at the baseline, so no charge has a threshold: estimate it at the peak gain
                gain = channel.peak_gain(MID_CODE)
                threshold = static / gain
                print(f"spread: threshold below the baseline, estimated at {gain:.3f} mV/fC", flush=True)
            (workdir / "ngspice.log").write_text("".join(simulator.log))
    except (SimulationError, ValueError) as error:
        sys.exit(f"spread: {error}")

    print(f"static_mv = {static:.4f}")
    print(f"threshold_fc = {threshold:.4f}")
    print(f"transients = {channel.transients}")

if __name__ == "__main__":
    main()

"""Trim DAC bench: threshold step and span in charge at which HIT fires."""

import sys

import numpy as np

from dobtoa.ngspice import SimulationError, Simulator, parse_values
from dobtoa.trim import CODES, MID_CODE, ChannelThreshold, bench_environment, search_deck

SEARCH_CODES = (11, 16, 21, 26, 31)
GAIN_GUESS_MV_FC = 5.5

def code_bits(code):
    """Trim pin levels of one code, TRIM4 first."""
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]

def effective_steps(dac_mv, codes, thresholds_fc):
    """Threshold step of every adjacent code pair in fC, each DAC step taken at its segment's gain.

    dac_mv holds VREF - VBASE at every code; thresholds_fc the charge at which HIT fires at each
    of the rising search codes. A step below the first search code takes the first segment's gain.
    """
    dac = np.asarray(dac_mv, dtype=float)
    codes = np.asarray(codes, dtype=int)
    thresholds = np.asarray(thresholds_fc, dtype=float)
    if dac.ndim != 1 or len(dac) < 2 or not np.all(np.isfinite(dac)):
        raise ValueError("the DAC voltages must be a finite list of two or more codes")
    if len(codes) < 2 or len(codes) != len(thresholds) or not np.all(np.isfinite(thresholds)):
        raise ValueError("need a finite threshold at two or more search codes")
    if np.any(np.diff(codes) <= 0) or codes[0] < 0 or codes[-1] >= len(dac):
        raise ValueError("search codes must rise inside the DAC range")
    gains = np.diff(dac[codes]) / np.diff(thresholds)
    if np.any(gains <= 0):
        raise ValueError("the threshold does not rise with the code")
    steps = np.diff(dac)
    segment = np.clip(np.searchsorted(codes, np.arange(len(steps)), side="right") - 1, 0, len(gains) - 1)
    return steps / gains[segment], gains

def main():
    workdir, vdd = bench_environment("dac")
    deck = workdir / "dac.sp"
    deck.write_text(search_deck("dobtoa dac: threshold step and span in charge"))

    try:
        with Simulator(str(deck), cwd=workdir) as simulator:
            # VREF - VBASE at every code from operating points, without the settling pull
            simulator.command("alterparam ipull=0", "reset")
            dac_mv = []
            for code in CODES:
                alters = [f"alter vt{4 - k} dc = {bit * vdd:.4f}" for k, bit in enumerate(code_bits(code))]
                text = simulator.command(*alters, "op",
                                         "let vdac = (v(xch.vref) - v(xch.xdac.vbase))*1e3",
                                         "let vreplica = (v(xch.xdac.vbase) - v(xch.pa_out))*1e3",
                                         "print vdac vreplica", "destroy all")
                values = parse_values(text, ["vdac", "vreplica"])
                dac_mv.append(values["vdac"])
                if code == MID_CODE:
                    replica_mv = values["vreplica"]
            print(f"dac: VREF - VBASE from {dac_mv[0]:.3f} to {dac_mv[-1]:.3f} mV", flush=True)
            simulator.command("alterparam ipull=1.5u")

            # charge at which HIT fires at the search codes
            channel = ChannelThreshold(simulator, vdd)
            thresholds = []
            gain = GAIN_GUESS_MV_FC
            for index, code in enumerate(SEARCH_CODES):
                if index == 0:
                    guess = 2.0 + (dac_mv[code] - dac_mv[MID_CODE]) / gain
                else:
                    guess = thresholds[-1] + (dac_mv[code] - dac_mv[SEARCH_CODES[index - 1]]) / gain
                thresholds.append(channel.threshold_at(code, guess=guess, width=0.3, steps=6))
                print(f"dac: code {code} fires at {thresholds[-1]:.3f} fC", flush=True)
                if index > 0:
                    gain = (dac_mv[code] - dac_mv[SEARCH_CODES[0]]) / (thresholds[-1] - thresholds[0])
            peak = channel.peak_gain(MID_CODE)
            (workdir / "ngspice.log").write_text("".join(simulator.log))
    except (SimulationError, ValueError) as error:
        sys.exit(f"dac: {error}")

    steps, gains = effective_steps(dac_mv, SEARCH_CODES, thresholds)
    span = float(np.sum(steps))
    for code, step in enumerate(steps):
        print(f"dac: step {code} to {code + 1} is {step:.4f} fC", flush=True)
    print(f"step_fc = {np.max(steps):.4f}")
    print(f"span_fc = {span:.4f}")
    print(f"static_step_mv = {np.max(np.diff(dac_mv)):.4f}")
    print(f"threshold_16_fc = {thresholds[SEARCH_CODES.index(MID_CODE)]:.4f}")
    print(f"effective_gain_mv_fc = {(dac_mv[SEARCH_CODES[-1]] - dac_mv[SEARCH_CODES[0]]) / (thresholds[-1] - thresholds[0]):.4f}")
    print(f"gain_mv_fc = {peak:.4f}")
    print(f"vref_minus_base_16_mv = {dac_mv[MID_CODE]:.4f}")
    print(f"replica_offset_mv = {replica_mv:.4f}")
    print(f"transients = {channel.transients}")

if __name__ == "__main__":
    main()

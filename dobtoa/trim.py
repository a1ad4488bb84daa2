"""Trim search bench: effective threshold of one mismatch sample before and after trim."""

import os
import pathlib
import sys

from dobtoa.ngspice import SimulationError, Simulator, pad_deck, parse_values

TARGET_FC = 2.0
MID_CODE = 16
LSB_GUESS_FC = 0.197
CODES = range(32)

def bisect_threshold(hits_at, low, high, steps):
    """Smallest charge that gives a hit, by bisection between low and high (fC)."""
    if hits_at(low):
        return low
    if not hits_at(high):
        raise ValueError(f"no hit at {high} fC, the threshold is above the search window")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if hits_at(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)

def trim_search(threshold_at, target=TARGET_FC, mid=MID_CODE, lsb=LSB_GUESS_FC, codes=CODES, rounds=4):
    """Pick the code whose threshold lies closest to target; the threshold rises with the code."""
    measured = {}

    def measure(code):
        if code not in measured:
            measured[code] = threshold_at(code)
        return measured[code]

    code = mid
    for _ in range(rounds):
        threshold = measure(code)
        others = [c for c in measured if c != code]
        if others:
            other = min(others, key=lambda c: abs(c - code))
            slope = (threshold - measured[other]) / (code - other)
            if slope <= 0:
                slope = lsb
        else:
            slope = lsb
        step = round((target - threshold) / slope)
        candidate = min(max(code + step, codes[0]), codes[-1])
        if candidate == code or candidate in measured:
            break
        code = candidate

    best = min(measured, key=lambda c: abs(measured[c] - target))
    neighbour = best + 1 if measured[best] < target else best - 1
    if neighbour in codes and neighbour not in measured:
        measure(neighbour)
        best = min(measured, key=lambda c: abs(measured[c] - target))
    return best, measured[best], measure(mid), measured

# settling pull and static ramp at IN
# Every transient starts from an operating point with PA_OUT 30 mV under its
# baseline and releases it 20 ns before the pulse, so HIT starts low even where
# an operating point at the baseline would land latched inside the hysteresis.
SEARCH_SOURCES = """
* settling pull into IN, released before the pulse
Ipull 0 in pwl(0 {ipull} 10n {ipull} 20n 0)
* static ramp of the pad current, up from below through zero at 200 ns
Iramp in 0 pwl(0 {-iramp} 50n {-iramp} 350n {iramp})
.param ipull=1.5u iramp=0
"""
START_NS = 40
WINDOW_NS = 8
RAMP_UA = 2.0
RAMP_ZERO_NS = 200

class ChannelThreshold:
    """Effective threshold of the channel in one ngspice process."""

    def __init__(self, simulator, vdd):
        self.simulator = simulator
        self.vdd = vdd
        self.transients = 0
        self.results = {}

    def hits_at(self, charge_fc, code):
        key = (round(charge_fc, 6), code)
        if key not in self.results:
            self.results[key] = self._simulate(charge_fc, code)
        return self.results[key]

    def _simulate(self, charge_fc, code):
        self.transients += 1
        text = self.simulator.command(
            f"alterparam qpad={charge_fc:.6f}f",
            f"alterparam code={code}",
            "reset",
            f"tran 100p {START_NS + WINDOW_NS}n",
            f"meas tran before max v(hit) from={START_NS - 5}n to={START_NS - 0.1}n",
            f"meas tran after max v(hit) from={START_NS + 0.2}n to={START_NS + WINDOW_NS}n",
            "print before after",
            "destroy all")
        values = parse_values(text, ["before", "after"])
        if values["before"] > 0.5 * self.vdd:
            # HIT high at the baseline from the no-hit state: the threshold lies below zero charge
            return True
        return values["after"] > 0.5 * self.vdd

    def static_trip(self, code):
        """PA_OUT above its baseline where HIT rises on a slow ramp of the pad current (mV)."""
        text = self.simulator.command(
            "alterparam qpad=0",
            f"alterparam code={code}",
            "alterparam ipull=0",
            f"alterparam iramp={RAMP_UA}u",
            "reset",
            "save hit xch.pa_out",
            "tran 1n 350n 0 2n",
            f"meas tran vbase find v(xch.pa_out) at={RAMP_ZERO_NS}n",
            f"meas tran vtrip find v(xch.pa_out) when v(hit)={0.5 * self.vdd:.4f} rise=1",
            "print vbase vtrip",
            "destroy all",
            "alterparam iramp=0",
            "alterparam ipull=1.5u",
            "save all")
        values = parse_values(text, ["vbase", "vtrip"])
        return (values["vtrip"] - values["vbase"]) * 1e3

    def peak_gain(self, code, charge_fc=4.0):
        """Peak of PA_OUT over its baseline for one pulse, per fC (mV/fC)."""
        text = self.simulator.command(
            f"alterparam qpad={charge_fc:.6f}f",
            f"alterparam code={code}",
            "reset",
            f"tran 10p {START_NS + WINDOW_NS}n",
            f"meas tran vbase avg v(xch.pa_out) from={START_NS - 5}n to={START_NS - 0.1}n",
            f"meas tran vpeak max v(xch.pa_out) from={START_NS}n to={START_NS + WINDOW_NS}n",
            "print vbase vpeak",
            "destroy all")
        values = parse_values(text, ["vbase", "vpeak"])
        return (values["vpeak"] - values["vbase"]) * 1e3 / charge_fc

    def threshold_at(self, code, guess=TARGET_FC, width=0.6, steps=4):
        low, high = max(guess - width, 0.0), guess + width
        for _ in range(4):
            low_hits = self.hits_at(low, code) if low > 0 else False
            high_hits = self.hits_at(high, code)
            if low_hits:
                high, low = low, max(low - 2 * width, 0.0)
            elif not high_hits:
                low, high = high, high + 2 * width
            else:
                break
        return bisect_threshold(lambda q: self.hits_at(q, code), low, high, steps)

def search_deck(title):
    """Pad deck of the channel with the settling pull and the static ramp."""
    return pad_deck(title, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], pathlib.Path.cwd(),
                    start_ns=START_NS, charge="2f", extra=SEARCH_SOURCES)

def bench_environment(name):
    """Working folder and supply of a command bench run, which signoff sets."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [key for key in names if not os.environ.get(key)]
    if missing:
        sys.exit(f"{name}: missing {' '.join(missing)}")
    return pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])

def main():
    workdir, vdd = bench_environment("trim")
    deck = workdir / "trim.sp"
    deck.write_text(search_deck("dobtoa trim search"))

    # search one sample in one ngspice process, so its mismatch draw stays fixed
    print(f"trim: sample {os.environ.get('SIGNOFF_SEED', '?')} at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    try:
        with Simulator(str(deck), cwd=workdir) as simulator:
            channel = ChannelThreshold(simulator, vdd)
            estimates = {}

            def threshold_at(code):
                guess = estimates.get(code, TARGET_FC)
                value = channel.threshold_at(code, guess=guess)
                print(f"trim: code {code} threshold {value:.3f} fC", flush=True)
                for other in CODES:
                    estimates.setdefault(other, value + LSB_GUESS_FC * (other - code))
                return value

            code, threshold, untrimmed, measured = trim_search(threshold_at)
            (workdir / "ngspice.log").write_text("".join(simulator.log))
    except (SimulationError, ValueError) as error:
        sys.exit(f"trim: {error}")

    print(f"trim_code = {code}")
    print(f"trimmed_fc = {threshold:.4f}")
    print(f"untrimmed_fc = {untrimmed:.4f}")
    print(f"threshold_error_fc = {abs(threshold - TARGET_FC):.4f}")
    print(f"code_margin_low = {code}")
    print(f"code_margin_high = {CODES[-1] - code}")
    print(f"transients = {channel.transients}")

if __name__ == "__main__":
    main()

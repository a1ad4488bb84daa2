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
            "tran 100p 20n",
            "meas tran before max v(hit) from=0 to=4.9n",
            "meas tran after max v(hit) from=5.2n to=20n",
            "print before after",
            "destroy all")
        values = parse_values(text, ["before", "after"])
        if values["before"] > 0.5 * self.vdd:
            # HIT already high at the baseline: the threshold lies at or below zero charge
            return True
        return values["after"] > 0.5 * self.vdd

    def threshold_at(self, code, guess=TARGET_FC, width=0.6, steps=5):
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

def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"trim: missing {' '.join(missing)}")
    root = pathlib.Path.cwd()
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = workdir / "trim.sp"
    deck.write_text(pad_deck("dobtoa trim search", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                             root, start_ns=5, charge="2f"))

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
    print(f"transients = {channel.transients}")

if __name__ == "__main__":
    main()

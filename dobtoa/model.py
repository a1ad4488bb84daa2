"""Model of errors and noise of the timing channel."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

from dobtoa.measure import crossing, slope_at

ELECTRON_DRIFT = 550e-12
DRIFT_RISE = 50e-12

# Threshold mismatch of one device, sigma(Vt) x sqrt(W L) in V um, from the kit's models_global.spice
PELGROM = {
    "nfet_01v8": 3.36e-3,
    "nfet_01v8_lvt": 5.46e-3,
    "pfet_01v8": 5.86e-3,
    "pfet_01v8_lvt": 10.89e-3,
}


def drift_current(t, charge, start):
    """Pad current of a charge: up in 50 ps, then down to zero at 550 ps, as the benches drive it."""
    t = np.asarray(t, dtype=float)
    if charge < 0:
        raise ValueError("charge must not be negative")
    peak = 2 * charge / ELECTRON_DRIFT
    return np.interp(t, [start, start + DRIFT_RISE, start + ELECTRON_DRIFT], [0.0, peak, 0.0],
                     left=0.0, right=0.0)


@dataclass
class Transimpedance:
    """Z(s) = num(s) / den(s) from the pad current to PA_OUT, coefficients highest power first."""

    num: np.ndarray
    den: np.ndarray

    @property
    def dc(self):
        return self.num[-1] / self.den[-1]

    def poles(self):
        return np.roots(self.den)

    def zeros(self):
        return np.roots(self.num)

    def at(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        return np.polyval(self.num, s) / np.polyval(self.den, s)

    def response(self, t, current):
        """Output for a current sampled on the uniform grid t, linear between samples."""
        _, out, _ = signal.lsim(signal.lti(self.num, self.den), current, t)
        return out


def fit_transimpedance(freq, response, zeros=2, poles=4, rounds=30, scale=2 * np.pi * 1e9):
    """Rational fit of an AC response by Sanathanan-Koerner iteration, weighted for relative error."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape or len(freq) < zeros + poles + 2:
        raise ValueError("too few or mismatched AC points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise ValueError("non-finite AC point")
    if np.any(np.diff(freq) <= 0) or np.any(response == 0):
        raise ValueError("frequencies must increase and the response must not vanish")

    # iterate the linearised fit in s normalised to 1 Grad/s
    s = 2j * np.pi * freq / scale
    weight = 1 / np.abs(response)
    den = np.array([1.0])
    for _ in range(rounds):
        previous = np.polyval(den[::-1], s)
        columns = [s**k for k in range(zeros + 1)] + [-response * s**k for k in range(1, poles + 1)]
        matrix = np.array(columns).T * (weight / previous)[:, None]
        target = response * weight / previous
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        num = solution[: zeros + 1]
        den = np.concatenate([[1.0], solution[zeros + 1:]])

    # back to s in rad/s, highest power first
    num = (num / scale ** np.arange(zeros + 1))[::-1]
    den = (den / scale ** np.arange(poles + 1))[::-1]
    fit = Transimpedance(num, den)
    if np.any(fit.poles().real >= 0):
        raise ValueError("the fitted transimpedance has an unstable pole")
    return fit


def fit_error(fit, freq, response):
    """Largest relative error of the fit over the AC points."""
    return float(np.max(np.abs(fit.at(freq) - response) / np.abs(response)))


@dataclass
class Saturation:
    """Output swing limit; above it Rf drains the excess charge at a constant current."""

    swing: float
    feedback: float

    def hold(self, charge, peak_per_charge):
        """Charge that stays linear and the time the output is held at the limit."""
        linear = self.swing / peak_per_charge
        if charge <= linear:
            return charge, 0.0
        return linear, (charge - linear) * self.feedback / self.swing


def preamp_pulse(model, charge, t, start, saturation=None):
    """PA_OUT above its baseline for a pad charge."""
    linear = model.response(t, drift_current(t, charge, start))
    if saturation is None:
        return linear
    peak_per_charge = linear.max() / charge
    kept, held = saturation.hold(charge, peak_per_charge)
    if held == 0:
        return linear

    # rise as the linear pulse, clip at the swing, then fall as the largest linear pulse
    kept_pulse = linear * kept / charge
    top = int(np.argmax(kept_pulse))
    out = np.minimum(linear, saturation.swing)
    shifted = np.interp(t - held, t, kept_pulse, left=kept_pulse[0])
    late = t >= t[top] + held
    out[late] = shifted[late]
    out[(t > t[top]) & ~late] = saturation.swing
    return out


@dataclass
class DelayLaw:
    """Discriminator delay against overdrive, t_d = t_inf + a / V_od^p."""

    t_inf: float
    a: float
    p: float

    def __call__(self, overdrive):
        overdrive = np.asarray(overdrive, dtype=float)
        if np.any(overdrive <= 0):
            raise ValueError("overdrive must be positive")
        return self.t_inf + self.a / overdrive**self.p


def fit_delay_law(overdrive, delay):
    """Least-squares fit of the delay law to block runs at several overdrives."""
    overdrive = np.asarray(overdrive, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if overdrive.shape != delay.shape or len(overdrive) < 4:
        raise ValueError("at least four overdrive points are needed")
    if not (np.all(np.isfinite(overdrive)) and np.all(np.isfinite(delay))) or np.any(overdrive <= 0):
        raise ValueError("overdrives must be positive and finite")
    order = np.argsort(overdrive)
    overdrive, delay = overdrive[order], delay[order]

    # fit in ps and mV, so the three unknowns are of one size
    volts, seconds = overdrive / 1e-3, delay / 1e-12

    def residual(x):
        return x[0] + x[1] / volts**x[2] - seconds

    guess = [seconds[-1], (seconds[0] - seconds[-1]) * volts[0], 1.0]
    fit = optimize.least_squares(residual, guess, bounds=([-np.inf, 0, 0.05], [np.inf, np.inf, 4]))
    if not fit.success:
        raise ValueError(f"delay law fit failed: {fit.message}")
    t_inf, a, p = fit.x
    return DelayLaw(t_inf * 1e-12, a * 1e-12 * 1e-3**p, p)


@dataclass
class FallLaw:
    """HIT falls after the pulse falls through the threshold less the hysteresis.

    The delay grows with the log of the overdrive, because a deeper
    overdrive leaves the discriminator's stages further in saturation.
    """

    hysteresis: float
    delay: float
    recovery: float

    def time(self, t, v, threshold):
        level = threshold - self.hysteresis
        peak = int(np.argmax(v))
        overdrive = v[peak] - threshold
        if overdrive <= 0:
            raise ValueError("the pulse stays under the threshold")
        return (crossing(t[peak:], v[peak:], level, "fall") + self.delay
                + self.recovery * math.log(overdrive / threshold))


def fit_fall_law(pulses, threshold, falls):
    """Hysteresis and delay law that best place HIT's falling edges of block runs.

    pulses are (t, v) above the baseline, falls the times HIT fell on each
    pulse's own time axis.
    """
    falls = np.asarray(falls, dtype=float)
    if len(pulses) != len(falls) or len(falls) < 4 or not np.all(np.isfinite(falls)):
        raise ValueError("at least four pulses with a falling edge each are needed")
    if threshold <= 0 or min(v.max() for _, v in pulses) <= threshold:
        raise ValueError("a pulse stays under the threshold")
    depth = np.log(np.array([v.max() - threshold for _, v in pulses]) / threshold)
    basis = np.vstack([np.ones_like(depth), depth]).T

    def delays(hysteresis):
        law = FallLaw(hysteresis, 0.0, 0.0)
        offsets = np.array([fall - law.time(t, v, threshold) for (t, v), fall in zip(pulses, falls)])
        coefficients, *_ = np.linalg.lstsq(basis, offsets, rcond=None)
        return coefficients, offsets - basis @ coefficients

    # search the hysteresis, with the delay law fitted at each try
    span = 0.95 * threshold
    fit = optimize.minimize_scalar(lambda h: np.sum(delays(h)[1] ** 2), bounds=(-span, span),
                                   method="bounded", options={"xatol": 1e-6})
    (delay, recovery), _ = delays(fit.x)
    return FallLaw(float(fit.x), float(delay), float(recovery))


@dataclass
class Channel:
    """Preamp, threshold and discriminator of one corner."""

    preamp: Transimpedance
    threshold: float
    rise_delay: DelayLaw
    fall: FallLaw
    noise: float
    saturation: Saturation = None
    step: float = 2e-12
    span: float = 40e-9
    start: float = 2e-9

    def pulse(self, charge):
        t = np.arange(0.0, self.span, self.step)
        return t, preamp_pulse(self.preamp, charge, t, self.start, self.saturation)

    def hit(self, charge):
        """Time of arrival after the pad pulse starts, time over threshold, slope at the threshold."""
        t, v = self.pulse(charge)
        overdrive = v.max() - self.threshold
        if overdrive <= 0:
            raise ValueError(f"{charge * 1e15:.3g} fC stays under the threshold")
        rise = crossing(t, v, self.threshold, "rise") + float(self.rise_delay(overdrive))
        slope = slope_at(t, v, self.threshold, "rise")
        return rise - self.start, self.fall.time(t, v, self.threshold) - rise, slope

    def fires_within(self, charge, window):
        """True when HIT rises within window of the start of the pad pulse."""
        t, v = self.pulse(charge)
        overdrive = v.max() - self.threshold
        if overdrive <= 0:
            return False
        rise = crossing(t, v, self.threshold, "rise") + float(self.rise_delay(overdrive))
        return rise - self.start < window

    def effective_threshold(self, window, high=20e-15, steps=24):
        """Smallest charge whose HIT rises within window of the pad pulse, by bisection."""
        if not self.fires_within(high, window):
            raise ValueError(f"{high * 1e15:.3g} fC does not fire within {window * 1e9:.3g} ns")
        low = 0.0
        for _ in range(steps):
            middle = 0.5 * (low + high)
            if self.fires_within(middle, window):
                high = middle
            else:
                low = middle
        return high

    def jitter(self, charge):
        """Noise over slope at the threshold."""
        _, _, slope = self.hit(charge)
        return self.noise / slope


def walk_correction(width, arrival, degree=5):
    """Fit of arrival against log width, and the rms residual after subtracting it."""
    width = np.asarray(width, dtype=float)
    arrival = np.asarray(arrival, dtype=float)
    if width.shape != arrival.shape or len(width) < degree + 2:
        raise ValueError("too few points for the correction")
    if np.any(width <= 0) or not (np.all(np.isfinite(width)) and np.all(np.isfinite(arrival))):
        raise ValueError("widths must be positive and finite")
    coefficients = np.polyfit(np.log(width), arrival, degree)
    residual = arrival - np.polyval(coefficients, np.log(width))
    return coefficients, float(np.sqrt(np.mean(residual**2)))


def pair_offset(kind, width, length, count=1):
    """Sigma of a pair's threshold difference, each side `count` separate devices of W x L."""
    if kind not in PELGROM:
        raise ValueError(f"no mismatch figure for {kind}")
    if width <= 0 or length <= 0 or count < 1:
        raise ValueError("sizes must be positive")
    return math.sqrt(2) * PELGROM[kind] / math.sqrt(width * length * count)


def threshold_spread(terms, gain):
    """Quadrature sum of offset terms at PA_OUT (V), in charge (C) at the gain (V/C)."""
    if gain <= 0:
        raise ValueError("gain must be positive")
    values = np.asarray(list(terms.values()), dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("offset terms must be finite and not negative")
    return float(np.sqrt(np.sum(values**2))) / gain

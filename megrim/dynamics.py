import math

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
DISCARDED = 1000
LONGEST_PERIOD = 64
PERIOD_WINDOW = 256
PERIOD_TOLERANCE = 1e-4


class DynamicsError(Exception):
    pass


def hold_noise_rms(temperature, capacitances):
    """rms of the kT/C charges sampled on the holds, in V; an estimate, since ngspice's transient is noiseless."""
    kelvin = temperature + ZERO_CELSIUS
    return math.sqrt(sum(BOLTZMANN * kelvin / capacitance for capacitance in capacitances))


class SweptMap:
    """f from a DC sweep, linear between the swept points."""

    def __init__(self, x, f):
        x = np.asarray(x, dtype=float)
        f = np.asarray(f, dtype=float)
        if x.ndim != 1 or x.shape != f.shape or len(x) < 3:
            raise DynamicsError("the sweep needs at least three points of x and f of one length")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(f))):
            raise DynamicsError("the sweep holds a value that is not a number")
        steps = np.diff(x)
        if np.any(steps <= 0):
            raise DynamicsError("x does not increase along the sweep")
        if np.max(steps) > 1.01 * np.min(steps):
            raise DynamicsError("x is not evenly spaced along the sweep")
        self.x = x
        self.f = f
        self.slopes = np.diff(f) / steps
        self.low = float(x[0])
        self.high = float(x[-1])
        self.step = (self.high - self.low) / (len(x) - 1)

    def pieces(self, values):
        """Index of the sweep interval that holds each value."""
        index = np.floor((np.asarray(values) - self.low) / self.step).astype(int)
        return np.clip(index, 0, len(self.slopes) - 1)

    def slope(self, values):
        return self.slopes[self.pieces(values)]

    def orbit(self, start, count, noise_rms=0.0, seed=1, output_rms=None):
        """x(0) = start, x(n + 1) = f(x(n) + e1(n)) + e2(n), with e1 and e2 drawn from one seeded normal law.

        Without output_rms e2 is zero and e1 alone is drawn; with it, e1 and then e2 are drawn, both always."""
        generator = np.random.default_rng(seed)
        if output_rms is None:
            e1 = generator.normal(0.0, noise_rms, count) if noise_rms > 0 else np.zeros(count)
            e2 = np.zeros(count)
        else:
            e1 = generator.normal(0.0, noise_rms, count)
            e2 = generator.normal(0.0, output_rms, count)
        low, high, step = self.low, self.high, self.step
        last = len(self.slopes) - 1
        f = self.f.tolist()
        slopes = self.slopes.tolist()
        points = [0.0] * count
        value = float(start)
        for n, (kick, added) in enumerate(zip(e1.tolist(), e2.tolist())):
            points[n] = value
            value = min(max(value + kick, low), high)
            index = min(int((value - low) / step), last)
            value = f[index] + slopes[index] * (value - low - index * step) + added
        return np.array(points)


def settled(orbit, discarded):
    kept = np.asarray(orbit)[discarded:]
    if len(kept) == 0:
        raise DynamicsError(f"an orbit of {len(orbit)} iterations leaves none after {discarded} discarded")
    return kept


def lyapunov(swept, orbit, discarded=DISCARDED):
    """Mean of ln |f'| along the orbit after the discarded iterations, nats per iteration."""
    kept = settled(orbit, discarded)
    with np.errstate(divide="ignore"):
        logs = np.log(np.abs(swept.slope(kept)))
    return float(np.mean(logs))


def ones_fraction(orbit, threshold, discarded=DISCARDED):
    return float(np.mean(settled(orbit, discarded) > threshold))


def shortest_period(sequence, window=PERIOD_WINDOW, longest=LONGEST_PERIOD, tolerance=PERIOD_TOLERANCE):
    """Shortest p for which the last window values repeat within tolerance, or 0 when none up to longest does."""
    tail = np.asarray(sequence)[-window:]
    if len(tail) <= longest:
        raise DynamicsError(f"{len(tail)} values cannot show a period of up to {longest}")
    for period in range(1, longest + 1):
        if np.all(np.abs(tail[period:] - tail[:-period]) < tolerance):
            return period
    return 0

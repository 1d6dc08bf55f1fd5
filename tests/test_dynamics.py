import math

import numpy as np
import pytest

from megrim import dynamics
from megrim.dynamics import DynamicsError, SweptMap


def grid(low=0.0, high=1.0, step=1e-3):
    return np.linspace(low, high, int(round((high - low) / step)) + 1)


def symmetric_tent(x, slope):
    return slope * np.minimum(x, 1.0 - x)


@pytest.mark.parametrize("slope", [1.5, 1.8, 1.95])
def test_tent_exponent_is_log_of_slope(slope):
    swept = SweptMap(grid(), symmetric_tent(grid(), slope))
    orbit = swept.orbit(0.3, 200_000, noise_rms=1e-5, seed=3)
    assert dynamics.lyapunov(swept, orbit) == pytest.approx(math.log(slope), abs=0.01)


def test_skew_tent_exponent_and_ones():
    # rising 0.85 and falling -3.0 from a peak at 1.0 V, 300 mV high
    x = grid(0.0, 2.0)
    f = np.where(x <= 1.0, 1.3 - 0.85 * (1.0 - x), 1.3 - 3.0 * (x - 1.0))
    swept = SweptMap(x, f)
    orbit = swept.orbit(0.9, 300_000, noise_rms=1e-4, seed=1)
    ones = dynamics.ones_fraction(orbit, 1.0)
    exponent = dynamics.lyapunov(swept, orbit)
    assert 0.46 < ones < 0.50
    assert exponent == pytest.approx(ones * math.log(3.0) + (1 - ones) * math.log(0.85), abs=0.005)


def test_period_two_is_flagged():
    assert dynamics.shortest_period(np.resize([0.6, 1.2], 400)) == 2
    flipped = SweptMap(grid(), 1.0 - grid())
    assert dynamics.shortest_period(flipped.orbit(0.3, 2000)) == 2


def test_chaotic_orbit_has_no_period():
    swept = SweptMap(grid(), symmetric_tent(grid(), 1.9))
    assert dynamics.shortest_period(swept.orbit(0.3, 2000)) == 0


def test_stable_fixed_point_has_period_one_and_negative_exponent():
    swept = SweptMap(grid(), 0.5 + 0.5 * (grid() - 0.5))
    orbit = swept.orbit(0.1, 3000)
    assert dynamics.shortest_period(orbit) == 1
    assert dynamics.lyapunov(swept, orbit) == pytest.approx(math.log(0.5), abs=1e-9)


def test_period_needs_enough_values():
    with pytest.raises(DynamicsError, match="cannot show a period"):
        dynamics.shortest_period(np.zeros(30))


def test_ones_fraction_of_known_bias():
    bits = np.resize([1.2, 0.4, 1.1, 1.3], 4000)
    assert dynamics.ones_fraction(bits, 1.0, discarded=0) == pytest.approx(0.75)
    assert dynamics.ones_fraction(bits, 1.15, discarded=0) == pytest.approx(0.5)


def test_orbit_is_seeded():
    swept = SweptMap(grid(), symmetric_tent(grid(), 1.9))
    first = swept.orbit(0.3, 5000, noise_rms=1e-4, seed=7)
    assert np.array_equal(first, swept.orbit(0.3, 5000, noise_rms=1e-4, seed=7))
    assert not np.array_equal(first, swept.orbit(0.3, 5000, noise_rms=1e-4, seed=8))


def test_hold_noise_of_one_picofarad():
    assert dynamics.hold_noise_rms(27.0, [1e-12]) == pytest.approx(64.4e-6, rel=1e-3)
    assert dynamics.hold_noise_rms(27.0, [1e-12, 1e-12]) == pytest.approx(91.0e-6, rel=2e-3)


@pytest.mark.parametrize("x, f, message", [
    (grid()[:2], grid()[:2], "at least three"),
    (grid(), grid()[:-1], "one length"),
    (grid()[::-1], grid(), "does not increase"),
    (np.append(grid(), 1.5), np.append(grid(), 1.0), "evenly spaced"),
    (grid(), np.where(grid() > 0.5, np.nan, grid()), "not a number"),
])
def test_bad_sweeps_fail(x, f, message):
    with pytest.raises(DynamicsError, match=message):
        SweptMap(x, f)


def test_too_short_orbit_fails():
    swept = SweptMap(grid(), symmetric_tent(grid(), 1.9))
    with pytest.raises(DynamicsError, match="leaves none"):
        dynamics.lyapunov(swept, swept.orbit(0.3, 500))

"""Tap group delay model"""

import math
import numbers
from collections import namedtuple

import numpy as np

BAND_HZ = (1.7e9, 2.2e9)
BAND_STEP_HZ = 5e6

Band = namedtuple("Band", "least largest spread_pct")


def _checked(name, value):
    # Look at the items as given, because numpy would quietly turn bools and numeric strings into numbers.
    if isinstance(value, np.ndarray) and value.dtype.kind in "iuf":
        number = value.astype(float)
    else:
        try:
            items = np.asarray(value, dtype=object)
        except ValueError as error:
            raise ValueError(f"{name} must be a number, got {value!r}") from error
        if any(isinstance(item, (bool, np.bool_)) or not isinstance(item, numbers.Real) for item in items.flat):
            raise ValueError(f"{name} must be a number, got {value!r}")
        number = items.astype(float)
    if number.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(number)):
        raise ValueError(f"{name} must be finite, got {value!r}")
    if np.any(number <= 0):
        raise ValueError(f"{name} must be positive, got {value!r}")
    return number if number.ndim else float(number)


def time_constant(resistance, capacitance):
    return _checked("resistance", resistance) * _checked("capacitance", capacitance)


def attenuation(c1, capacitance):
    c1 = _checked("c1", c1)
    return c1 / (c1 + 4 * _checked("capacitance", capacitance))


def first_order(frequency, tau):
    omega = 2 * math.pi * _checked("frequency", frequency)
    tau = _checked("tau", tau)
    return 2 * tau / (1 + (omega * tau) ** 2)


def lattice(frequency, tau, k):
    omega = 2 * math.pi * _checked("frequency", frequency)
    tau = _checked("tau", tau)
    k = _checked("k", k)
    if np.any(np.asarray(k) > 1):
        raise ValueError(f"k must not exceed 1, got {k!r}")
    return tau / (1 + (omega * tau) ** 2) + k * tau / (1 + (omega * k * tau) ** 2)


def follower(frequency, tau_b):
    omega = 2 * math.pi * _checked("frequency", frequency)
    tau_b = _checked("tau_b", tau_b)
    return tau_b / (1 + (omega * tau_b) ** 2)


def follower_time_constant(gm, load):
    return _checked("load", load) / _checked("gm", gm)


def cell(frequency, resistance, capacitance, c1, gm, load):
    tau = time_constant(resistance, capacitance)
    k = attenuation(c1, capacitance)
    tau_b = follower_time_constant(gm, load)
    return lattice(frequency, tau, k) + follower(frequency, tau_b)


def band_frequencies(step=BAND_STEP_HZ):
    low, high = BAND_HZ
    count = int(round((high - low) / _checked("step", step))) + 1
    return np.linspace(low, high, count)


def band_figures(delays):
    values = np.atleast_1d(_checked("delays", delays))
    least = float(values.min())
    largest = float(values.max())
    return Band(least, largest, 100 * (largest - least) / float(values.mean()))


def verdicts(band, limits):
    """Pass or fail for least_min, largest_max and spread_max_pct, in the band's own units"""
    found = {}
    if "least_min" in limits:
        found["least"] = band.least >= limits["least_min"]
    if "largest_max" in limits:
        found["largest"] = band.largest <= limits["largest_max"]
    if "spread_max_pct" in limits:
        found["spread"] = band.spread_pct <= limits["spread_max_pct"]
    return found

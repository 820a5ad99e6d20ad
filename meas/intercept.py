#!/usr/bin/env python3
# ----------------------------------------------------------------------
# intercept.py    two-tone third-order intercept from a stepped record
# ----------------------------------------------------------------------
import math

import numpy as np

from meas import fourier
from meas.p1db import available_dbm
from meas.spicedata import MeasurementError

POINTS_PER_PERIOD = 16
FLAT_DB = 0.1          # fundamental within this of its first level
SLOPE_TOLERANCE = (0.05, 0.3)
LEAST_POINTS = 3


def tone(time, signal, frequency, start, window):
    """Complex amplitude at frequency over a window of whole periods."""
    periods = frequency * window
    if abs(periods - round(periods)) > 1e-6:
        raise MeasurementError(f"{window:g} s holds {periods:g} periods of {frequency:g} Hz")
    return fourier.fundamental(time, signal, frequency, start, int(round(periods)), POINTS_PER_PERIOD)


def tones(time, source, output, low, high, slot, window, levels):
    """Per level: available power of one tone, and the output's lower
    fundamental and lower third-order product, both in dB of volts."""
    if low >= high:
        raise MeasurementError("the tones are not in order")
    product = 2 * low - high
    power, fundamental, third = [], [], []
    for level in range(levels):
        start = (level + 1) * slot - window
        emf = abs(tone(time, source, low, start, window))
        if emf <= 0:
            raise MeasurementError(f"no tone at level {level}")
        out = abs(tone(time, output, low, start, window))
        im3 = abs(tone(time, output, product, start, window))
        if out <= 0 or im3 <= 0:
            raise MeasurementError(f"no output tone at level {level}")
        power.append(available_dbm(emf))
        fundamental.append(20 * math.log10(out))
        third.append(20 * math.log10(im3))
    return np.array(power), np.array(fundamental), np.array(third)


def slope(x, y):
    return np.polyfit(x, y, 1)[0]


def intercept(power_dbm, fundamental_db, third_db):
    """Input intercept of the slope-1 and slope-3 lines, fitted over the
    levels where the fundamental is still flat."""
    power_dbm = np.asarray(power_dbm, float)
    fundamental_db = np.asarray(fundamental_db, float)
    third_db = np.asarray(third_db, float)
    if power_dbm.size < LEAST_POINTS or np.any(np.diff(power_dbm) <= 0):
        raise MeasurementError("input levels do not rise step by step")
    gain = fundamental_db - power_dbm
    small = np.abs(gain - gain[0]) <= FLAT_DB
    count = int(np.argmin(small)) if not small.all() else small.size
    if count < LEAST_POINTS:
        raise MeasurementError(f"only {count} levels lie in the small-signal range")
    x = power_dbm[:count]
    fundamental_slope = slope(x, fundamental_db[:count])
    third_slope = slope(x, third_db[:count])
    if abs(fundamental_slope - 1) > SLOPE_TOLERANCE[0]:
        raise MeasurementError(f"fundamental rises {fundamental_slope:.3g} dB per dB")
    if abs(third_slope - 3) > SLOPE_TOLERANCE[1]:
        raise MeasurementError(f"third-order product rises {third_slope:.3g} dB per dB")
    linear = np.mean(fundamental_db[:count] - x)
    cubic = np.mean(third_db[:count] - 3 * x)
    return (linear - cubic) / 2, count

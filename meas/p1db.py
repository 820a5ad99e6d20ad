#!/usr/bin/env python3
# ----------------------------------------------------------------------
# p1db.py    input 1 dB compression of a power sweep
# ----------------------------------------------------------------------
import math
import os

import numpy as np

from meas.fourier import fundamental
from meas.spicedata import (FREQUENCY_HZ, SOURCE_OHM, MeasurementError, read_values,
                            read_vectors)

LEVEL_PERIODS = 64     # stepped record of the model
SETTLE_PERIODS = 110   # one level alone, as in benches/p1db.sp
WINDOW_PERIODS = 20
REFERENCE_LEVELS = 3


def available_dbm(emf_amplitude):
    return 10 * math.log10(emf_amplitude ** 2 / (8 * SOURCE_OHM) / 1e-3)


def reference_gain(power_dbm, gain_db, reference_levels):
    """The levels as arrays and the small-signal gain over the first ones,
    which must rise step by step and lie flat."""
    power_dbm, gain_db = np.asarray(power_dbm), np.asarray(gain_db)
    if np.any(np.diff(power_dbm) <= 0):
        raise MeasurementError("input levels do not rise step by step")
    spread = np.ptp(gain_db[:reference_levels])
    if spread > 0.1:
        raise MeasurementError(f"small-signal gain is not flat over the first levels ({spread:.3g} dB)")
    return power_dbm, gain_db, np.mean(gain_db[:reference_levels])


def compression_point(power_dbm, gain_db, reference_levels=REFERENCE_LEVELS):
    """Input power where the gain falls 1 dB under its small-signal value."""
    power_dbm, gain_db, small_signal = reference_gain(power_dbm, gain_db, reference_levels)
    drop = small_signal - gain_db
    beyond = np.nonzero(drop >= 1.0)[0]
    if beyond.size == 0:
        raise MeasurementError(f"gain never falls 1 dB up to {power_dbm[-1]:.3g} dBm")
    k = beyond[0]
    if k == 0:
        raise MeasurementError("gain is already compressed at the first level")
    share = (1.0 - drop[k - 1]) / (drop[k] - drop[k - 1])
    return power_dbm[k - 1] + share * (power_dbm[k] - power_dbm[k - 1]), small_signal


def deviation_point(power_dbm, gain_db, reference_levels=REFERENCE_LEVELS):
    """Input power where the gain first departs 1 dB from its small-signal
    value, falling or rising, and the sign of that departure (-1 where it
    compresses first, +1 where it expands first)."""
    power_dbm, gain_db, small_signal = reference_gain(power_dbm, gain_db, reference_levels)
    departure = np.abs(gain_db - small_signal)
    beyond = np.nonzero(departure >= 1.0)[0]
    if beyond.size == 0:
        raise MeasurementError(f"gain never departs 1 dB up to {power_dbm[-1]:.3g} dBm")
    k = beyond[0]
    if k == 0:
        raise MeasurementError("gain already departs 1 dB at the first level")
    share = (1.0 - departure[k - 1]) / (departure[k] - departure[k - 1])
    point = power_dbm[k - 1] + share * (power_dbm[k] - power_dbm[k - 1])
    return point, small_signal, float(np.sign(gain_db[k] - small_signal))


def curve(folder):
    """Available input power and gain at each level of the stepped tone."""
    time, source, output = read_vectors(folder, "tran.txt", ["time", "v(src)", "v(rfout)"])
    slot = LEVEL_PERIODS / FREQUENCY_HZ
    levels = int(round(time[-1] / slot))
    if levels < REFERENCE_LEVELS + 2:
        raise MeasurementError(f"run holds only {levels} levels")
    power, gain = [], []
    for level in range(levels):
        start = (level + 1) * slot - WINDOW_PERIODS / FREQUENCY_HZ
        emf = abs(fundamental(time, source, FREQUENCY_HZ, start, WINDOW_PERIODS))
        out = abs(fundamental(time, output, FREQUENCY_HZ, start, WINDOW_PERIODS))
        if emf <= 0:
            raise MeasurementError(f"no tone at level {level}")
        power.append(available_dbm(emf))
        gain.append(20 * math.log10(out / (emf / 2)))
    return power, gain


def level_point(folder, settle_periods=SETTLE_PERIODS):
    """Available input power and gain of one level run alone, read over the
    window after it settles, and the gain step between the window's halves."""
    time, source, output = read_vectors(folder, "tran.txt", ["time", "v(src)", "v(rfout)"])
    start = settle_periods / FREQUENCY_HZ
    half = WINDOW_PERIODS // 2
    emf = abs(fundamental(time, source, FREQUENCY_HZ, start, WINDOW_PERIODS))
    if emf <= 0:
        raise MeasurementError(f"{folder}: no tone")
    gains = []
    for begin, periods in ((start, WINDOW_PERIODS), (start, half), (start + half / FREQUENCY_HZ, half)):
        out = abs(fundamental(time, output, FREQUENCY_HZ, begin, periods))
        gains.append(20 * math.log10(out / (emf / 2)))
    return available_dbm(emf), gains[0], abs(gains[1] - gains[2])


def ac_gain_db(folder):
    ac_gain = read_values(os.path.join(folder, "ac.txt"), ["ac_gain"])["ac_gain"]
    if ac_gain <= 0:
        raise MeasurementError(f"{folder}: no small-signal gain at 2.2 GHz")
    return 20 * math.log10(ac_gain)


def measure(folders):
    """Compression point of the levels, one run folder each in rising order,
    with the small-signal gain against the ac point of the first level."""
    if len(folders) < REFERENCE_LEVELS + 2:
        raise MeasurementError(f"the sweep holds only {len(folders)} levels")
    power, gain, halves = zip(*(level_point(folder) for folder in folders))
    ip1db, small_signal = compression_point(power, gain)
    reference = ac_gain_db(folders[0])
    # settling is judged up to the first level past the compression point
    judged = [step for level, step in zip(power, halves) if level <= ip1db + 2.0]
    return {"ip1db_dbm": ip1db, "gain_db": small_signal, "ac_gain_db": reference,
            "ac_delta_db": abs(small_signal - reference), "halves_db": max(judged)}, (power, gain)

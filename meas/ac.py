#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ac.py    input match and gain from the ac bench
# ----------------------------------------------------------------------
import os

import numpy as np
import skrf

from meas.spicedata import (FREQUENCY_HZ, SOURCE_OHM, MeasurementError, check_current,
                            interpolate, main, read_values, read_vectors)

BAND_HZ = (2.0e9, 2.5e9)
AVAILABLE_V = 1.0
ZERO_START_TOLERANCE = 0.02
LEAST_STACK_A = 50e-6


def s11_of(zin):
    return skrf.network.z2s(zin.reshape(-1, 1, 1), z0=SOURCE_OHM)[:, 0, 0]


def band_worst(frequency, values_db, band=BAND_HZ):
    """Worst (largest) value over the band, edges included by interpolation."""
    inside = (frequency > band[0]) & (frequency < band[1])
    points = [interpolate(frequency, values_db, band[0]), interpolate(frequency, values_db, band[1])]
    candidates = list(zip(frequency[inside], values_db[inside])) + list(zip(band, points))
    return max(candidates, key=lambda pair: pair[1])


def check_start(live, zero):
    if abs(live) < LEAST_STACK_A:
        raise MeasurementError(f"live operating point carries only {live * 1e6:.3g} uA in the stack")
    check_current(zero, live, ZERO_START_TOLERANCE, "stack current from the zero state")


def measure(folder):
    live = read_values(os.path.join(folder, "op_live.txt"), ["stack_a", "cgg_mn", "cgg_mp"])
    zero = read_values(os.path.join(folder, "op_zero.txt"), ["stack_a"])
    frequency, vin, isrc, vout, vgn, vxs = read_vectors(
        folder, "ac.txt", ["frequency", "v(rfin)", "i(vsrc)", "v(rfout)",
                           "v(xdut.xcore.gn)", "v(xdut.xcore.xstack.xs)"])
    frequency = frequency.real
    if np.any(isrc == 0):
        raise MeasurementError("ac.txt: source current is zero")
    stack = live["stack_a"]
    check_start(stack, zero["stack_a"])

    zin = vin / -isrc
    s11_db = 20 * np.log10(np.abs(s11_of(zin)))
    worst_hz, worst_db = band_worst(frequency, s11_db)
    gain = abs(interpolate(frequency, vout, FREQUENCY_HZ)) / AVAILABLE_V
    gn_ratio = abs(interpolate(frequency, vgn, FREQUENCY_HZ) / interpolate(frequency, vxs, FREQUENCY_HZ))
    return {
        "s11_max_db": worst_db,
        "s11_worst_ghz": worst_hz / 1e9,
        "gain_db": 20 * np.log10(gain),
        "zin_re_2g2_ohm": interpolate(frequency, zin.real, FREQUENCY_HZ),
        "zin_re_min_ohm": float(zin.real.min()),
        "gn_over_xs": gn_ratio,
        "stack_ua": abs(stack) * 1e6,
        "cgg_mn_ff": live["cgg_mn"] * 1e15,
        "cgg_mp_ff": live["cgg_mp"] * 1e15,
    }


if __name__ == "__main__":
    main(measure)

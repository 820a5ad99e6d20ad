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
PAD_F = 100e-15        # the pad estimate in himra
XS_CAP_HZ = 0.3e9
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


def input_impedance(vin, isrc, where):
    if np.any(isrc == 0):
        raise MeasurementError(f"{where}: source current is zero")
    return vin / -isrc


def xs_admittance(vin, isrc, vxs, frequency):
    """Admittance from XS to ground: the current through Cin, which is the
    input current less the pad's, over the voltage at XS."""
    core_current = -isrc - 2j * np.pi * frequency * PAD_F * vin
    if np.any(vxs == 0):
        raise MeasurementError("XS does not move")
    return core_current / vxs


def spot(folder):
    """The single point of the sweep taken at exactly 2.2 GHz."""
    vectors = read_vectors(folder, "ac_2g2.txt", ["frequency", "v(rfin)", "i(vsrc)", "v(rfout)",
                                                  "v(xdut.xcore.gn)", "v(xdut.xcore.xstack.xs)"])
    frequency = vectors[0].real
    if frequency.size != 1 or abs(frequency[0] - FREQUENCY_HZ) > 1.0:
        raise MeasurementError(f"ac_2g2.txt: expected one point at {FREQUENCY_HZ:g} Hz")
    return [vector[0] for vector in vectors[1:]]


def measure(folder):
    live = read_values(os.path.join(folder, "op_live.txt"), ["stack_a"])
    zero = read_values(os.path.join(folder, "op_zero.txt"), ["stack_a"])
    stack = live["stack_a"]
    check_start(stack, zero["stack_a"])

    # band
    frequency, vin, isrc, vxs = read_vectors(folder, "ac.txt", ["frequency", "v(rfin)", "i(vsrc)",
                                                                "v(xdut.xcore.xstack.xs)"])
    frequency = frequency.real
    zin = input_impedance(vin, isrc, "ac.txt")
    s11_db = 20 * np.log10(np.abs(s11_of(zin)))
    worst_hz, worst_db = band_worst(frequency, s11_db)

    # XS capacitance well below the band, where the tanks hold the drains
    # at AC ground and add no reactance of their own
    yxs = interpolate(frequency, xs_admittance(vin, isrc, vxs, frequency), XS_CAP_HZ)

    # 2.2 GHz
    vin0, isrc0, vout0, vgn0, vxs0 = spot(folder)
    zin0 = input_impedance(vin0, isrc0, "ac_2g2.txt")
    return {
        "s11_max_db": worst_db,
        "s11_worst_ghz": worst_hz / 1e9,
        "gain_db": 20 * np.log10(abs(vout0) / AVAILABLE_V),
        "zin_re_2g2_ohm": float(zin0.real),
        "zin_re_min_ohm": float(zin.real.min()),
        "xs_cap_ff": float(yxs.imag / (2 * np.pi * XS_CAP_HZ)) * 1e15,
        "xs_res_ohm": float(1 / yxs.real),
        "gn_over_xs": float(abs(vgn0 / vxs0)),
        "stack_ua": abs(stack) * 1e6,
    }


if __name__ == "__main__":
    main(measure)

#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bypass.py    input match, gain and guards of the bypass bench
# ----------------------------------------------------------------------
import os

import numpy as np

from meas.ac import AVAILABLE_V, band_worst, input_impedance, s11_of
from meas.spicedata import (FREQUENCY_HZ, MeasurementError, check_current, interpolate, main,
                            read_values, read_vectors)

EDGES_HZ = (2.0e9, 2.5e9)
ZERO_START_TOLERANCE = 0.02
LEAST_SUPPLY_A = 100e-6     # the buffer alone draws about 250 uA at tt
MOST_STACK_A = 1e-6


def check_stack_off(stack, where="in bypass"):
    if abs(stack) > MOST_STACK_A:
        raise MeasurementError(f"the stack carries {abs(stack) * 1e6:.3g} uA {where}")


def check_live(live):
    """The stack is off in bypass, so the live operating point's supply
    current (reference and buffer) shows whether the reference has
    started."""
    if live["supply_a"] < LEAST_SUPPLY_A:
        raise MeasurementError(f"live operating point draws only {live['supply_a'] * 1e6:.3g} uA "
                               "in bypass, so the buffer is not running")
    check_stack_off(live["stack_a"])


def check_start(live, zero):
    check_live(live)
    check_current(zero["supply_a"], live["supply_a"], ZERO_START_TOLERANCE,
                  "supply current from the zero state")


def measure(folder):
    names = ["stack_a", "supply_a", "rfout_v"]
    live = read_values(os.path.join(folder, "op_live.txt"), names)
    zero = read_values(os.path.join(folder, "op_zero.txt"), names)
    check_start(live, zero)

    # band
    frequency, vin, isrc, vout = read_vectors(folder, "ac.txt", ["frequency", "v(rfin)", "i(vsrc)",
                                                                 "v(rfout)"])
    frequency = frequency.real
    s11_db = 20 * np.log10(np.abs(s11_of(input_impedance(vin, isrc, "ac.txt"))))
    worst_hz, worst_db = band_worst(frequency, s11_db)
    gain_db = 20 * np.log10(np.abs(vout) / AVAILABLE_V)

    # 2.2 GHz
    spot = read_vectors(folder, "ac_2g2.txt", ["frequency", "v(rfin)", "i(vsrc)", "v(rfout)"])
    if spot[0].size != 1 or abs(spot[0][0].real - FREQUENCY_HZ) > 1.0:
        raise MeasurementError(f"ac_2g2.txt: expected one point at {FREQUENCY_HZ:g} Hz")
    zin0 = input_impedance(spot[1][0], spot[2][0], "ac_2g2.txt")
    return {
        "s11_max_db": worst_db,
        "s11_worst_ghz": worst_hz / 1e9,
        "gain_db": 20 * np.log10(abs(spot[3][0]) / AVAILABLE_V),
        "gain_2g0_db": interpolate(frequency, gain_db, EDGES_HZ[0]),
        "gain_2g5_db": interpolate(frequency, gain_db, EDGES_HZ[1]),
        "zin_re_2g2_ohm": float(zin0.real),
        "zin_im_2g2_ohm": float(zin0.imag),
        "supply_ua": live["supply_a"] * 1e6,
        "stack_ua": abs(live["stack_a"]) * 1e6,
        "rfout_v": live["rfout_v"],
    }


if __name__ == "__main__":
    main(measure)

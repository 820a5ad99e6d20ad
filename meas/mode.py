#!/usr/bin/env python3
# ----------------------------------------------------------------------
# mode.py    bypass entry, exit, power and standby
# ----------------------------------------------------------------------
import os

import numpy as np

from meas.bypass import check_stack_off
from meas.power import LIVE_TOLERANCE, window_mean
from meas.spicedata import MeasurementError, check_current, main, read_values, read_vectors
from meas.startup import edges, enable_settle, time_inside

STANDBY_WINDOW_S = (20e-9, 140e-9)   # EN low, BYP high
SETTLED_S = 0.2e-6          # level windows end at the next edge
ENTRY_SHARE = 0.01
GLITCH_WINDOW_S = 1e-6
RFOUT_BAND_V = 0.01


def entry_time(time, stack, start, stop, amplifier):
    """Time from start until the stack current stays under ENTRY_SHARE of
    its amplifier-mode value, up to stop; a current still above it at stop
    counts as the whole window."""
    return time_inside(time, stack, start, stop, lambda i: np.abs(i) > ENTRY_SHARE * abs(amplifier))


def level(time, values, stop):
    return window_mean(time, values, (stop - SETTLED_S, stop))


def glitch(time, values, edge, before):
    """Largest excursion from the level before an edge, within
    GLITCH_WINDOW_S after it."""
    inside = (time >= edge) & (time <= edge + GLITCH_WINDOW_S)
    if inside.sum() < 2:
        raise MeasurementError(f"no samples after the edge at {edge:g} s")
    return float(np.max(np.abs(values[inside] - before)))


def recovery_time(time, values, start, stop, final, band=RFOUT_BAND_V):
    """Time from start until values stay within band of final, up to stop."""
    return time_inside(time, values, start, stop, lambda v: np.abs(v - final) > band)


def measure(folder):
    names = ["stack_a", "supply_a", "rfout_v"]
    amplifier = read_values(os.path.join(folder, "op_amplifier.txt"), names)
    bypass = read_values(os.path.join(folder, "op_bypass.txt"), names)
    check_stack_off(bypass["stack_a"], "in the bypass operating point")
    time, enable, bypass_pin, stack, supply, rfout = read_vectors(
        folder, "tran.txt", ["time", "v(en)", "v(byp)", "stack_a", "supply_a", "v(rfout)"])
    vdd = float(np.max(enable))

    enables, _ = edges(time, enable, vdd / 2)
    rises, falls = edges(time, bypass_pin, vdd / 2)
    if len(enables) != 1 or len(falls) != 2 or len(rises) != 1 \
            or not falls[0] < enables[0] < rises[0] < falls[1]:
        raise MeasurementError("expected BYP to fall, EN to rise, then BYP to rise and fall")
    entry_at, exit_at = rises[0], falls[1]
    end = float(time[-1])

    # amplifier mode after the enable
    amplifier_stack = level(time, stack, entry_at)
    check_current(amplifier_stack, amplifier["stack_a"], LIVE_TOLERANCE, "stack current")

    # in bypass after the entry
    # The guard takes the supply current, since the stack is off by design.
    bypass_supply = level(time, supply, exit_at)
    check_current(bypass_supply, bypass["supply_a"], LIVE_TOLERANCE, "supply current in bypass")
    check_stack_off(level(time, stack, exit_at))
    power = level(time, supply * vdd, exit_at)
    entry_settle = entry_time(time, stack, entry_at, exit_at, amplifier_stack)

    # exit
    exit_settle, exit_live = enable_settle(time, stack, exit_at, end, amplifier["stack_a"])
    if not exit_live:
        raise MeasurementError("the stack does not reach its live current after BYP falls")

    # RFOUT's level in each mode and its excursion at each change
    rfout_amplifier = level(time, rfout, entry_at)
    rfout_bypass = level(time, rfout, exit_at)
    rfout_back = level(time, rfout, end)
    return {
        "standby_ua": window_mean(time, supply, STANDBY_WINDOW_S) * 1e6,
        "power_mw": power * 1e3,
        "supply_ua": bypass_supply * 1e6,
        "entry_us": entry_settle * 1e6,
        "exit_us": exit_settle * 1e6,
        "rfout_bypass_v": rfout_bypass,
        "rfout_entry_step_mv": (rfout_bypass - rfout_amplifier) * 1e3,
        "rfout_exit_step_mv": (rfout_back - rfout_bypass) * 1e3,
        "rfout_entry_glitch_mv": glitch(time, rfout, entry_at, rfout_amplifier) * 1e3,
        "rfout_exit_glitch_mv": glitch(time, rfout, exit_at, rfout_bypass) * 1e3,
        "rfout_entry_recovery_us": recovery_time(time, rfout, entry_at, exit_at, rfout_bypass) * 1e6,
        "rfout_exit_recovery_us": recovery_time(time, rfout, exit_at, end, rfout_back) * 1e6,
    }


if __name__ == "__main__":
    main(measure)

#!/usr/bin/env python3
# ----------------------------------------------------------------------
# function_bypass.py    transient gain of the whole LNA in bypass
# ----------------------------------------------------------------------
import os

from meas.bypass import check_stack_off
from meas.function import BIAS_WINDOW_S, tone_figures
from meas.power import window_mean
from meas.spicedata import check_current, main, read_values, read_vectors

LIVE_TOLERANCE = 0.05


def check_bypass(supply, stack, live):
    """The stack is off in bypass, so the guard takes the supply current,
    which is the reference's and the buffer's."""
    check_current(supply, live["supply_a"], LIVE_TOLERANCE, "supply current in bypass")
    check_stack_off(stack)


def measure(folder):
    small_signal = read_values(os.path.join(folder, "ac.txt"), ["ac_gain"])
    live = read_values(os.path.join(folder, "op_live.txt"), ["supply_a", "stack_a"])
    time, source, output, supply, stack = read_vectors(
        folder, "tran.txt", ["time", "v(src)", "v(rfout)", "supply_a", "stack_a"])
    check_bypass(window_mean(time, supply, BIAS_WINDOW_S), window_mean(time, stack, BIAS_WINDOW_S),
                 live)

    return tone_figures(time, source, output, small_signal["ac_gain"])

if __name__ == "__main__":
    main(measure)

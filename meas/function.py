#!/usr/bin/env python3
# ----------------------------------------------------------------------
# function.py    transient gain of the whole LNA
# ----------------------------------------------------------------------
import math
import os

from meas.fourier import fundamental
from meas.power import check_live, window_mean
from meas.spicedata import FREQUENCY_HZ, MeasurementError, main, read_values, read_vectors

TONE_START_S = 2.3e-6
BIAS_WINDOW_S = (2.2e-6, 2.29e-6)
WINDOW_DELAY_S = 10e-9
WINDOW_PERIODS = 20


def window_gain(time, source, output, start, periods):
    emf = abs(fundamental(time, source, FREQUENCY_HZ, start, periods))
    if emf <= 0:
        raise MeasurementError(f"no tone at the source from {start:g} s")
    out = abs(fundamental(time, output, FREQUENCY_HZ, start, periods))
    return 20 * math.log10(out / (emf / 2))


def measure(folder):
    small_signal = read_values(os.path.join(folder, "ac.txt"), ["ac_gain"])
    live = read_values(os.path.join(folder, "op_live.txt"), ["stack_a"])
    time, source, output, stack = read_vectors(folder, "tran.txt",
                                               ["time", "v(src)", "v(rfout)", "stack_a"])
    check_live(window_mean(time, stack, BIAS_WINDOW_S), live["stack_a"])

    return tone_figures(time, source, output, small_signal["ac_gain"])


def tone_figures(time, source, output, ac_gain):
    """Gain over the window after the tone starts, the step between its
    halves, and the gain against the same run's small-signal gain."""
    start = TONE_START_S + WINDOW_DELAY_S
    half = WINDOW_PERIODS // 2
    gain = window_gain(time, source, output, start, WINDOW_PERIODS)
    first = window_gain(time, source, output, start, half)
    second = window_gain(time, source, output, start + half / FREQUENCY_HZ, half)
    ac_gain_db = 20 * math.log10(ac_gain)
    return {
        "gain_db": gain,
        "halves_db": abs(second - first),
        "ac_gain_db": ac_gain_db,
        "ac_delta_db": abs(gain - ac_gain_db),
    }


if __name__ == "__main__":
    main(measure)

#!/usr/bin/env python3
# ----------------------------------------------------------------------
# buffer_loop.py    buffer feed loop gain and phase margin
# ----------------------------------------------------------------------
import numpy as np

from meas.loop import loop_gain, margin
from meas.spicedata import MeasurementError, main, read_vectors

# driver side, load side, probe current
VECTORS = ["frequency", "v(feed)", "v(bias)", "i(vinj)"]
NAMES = {"v(feed)": "v(amp)", "v(bias)": "v(gn)", "i(vinj)": "i(vinj)"}


def read_run(folder, name):
    values = dict(zip(VECTORS, read_vectors(folder, name, VECTORS)))
    return values["frequency"].real, {NAMES[key]: values[key] for key in NAMES}


def measure(folder):
    frequency, voltage_run = read_run(folder, "voltage.txt")
    other, current_run = read_run(folder, "current.txt")
    if not np.array_equal(frequency, other):
        raise MeasurementError("the two injections were swept at different frequencies")
    gain = loop_gain(voltage_run, current_run)
    crossover, phase_margin = margin(frequency, gain)
    return {
        "pm_deg": phase_margin,
        "crossover_mhz": crossover / 1e6,
        "dc_gain_db": 20 * np.log10(abs(gain[0])),
    }


if __name__ == "__main__":
    main(measure)

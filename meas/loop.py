#!/usr/bin/env python3
# ----------------------------------------------------------------------
# loop.py    loop gain and phase margin by double injection
# ----------------------------------------------------------------------
"""Tian's double injection, with the probe VINJ from the load side (gn)
to the driver side (amp) and IINJ into the load side.  With voltage
injection Tv = -v(amp)/v(gn); with current injection the driver's
current into the load is i_a = -i(vinj) and Ti = -i_a/(i_a + 1).  The
loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2).
"""
import numpy as np

from meas.spicedata import MeasurementError, main, read_vectors

VECTORS = ["frequency", "v(amp)", "v(gn)", "i(vinj)"]


def loop_gain(voltage_run, current_run):
    tv = -voltage_run["v(amp)"] / voltage_run["v(gn)"]
    driver = -current_run["i(vinj)"]
    ti = -driver / (driver + 1.0)
    return (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, gain):
    """Crossover frequency and phase margin; the gain must start above 1."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain at {frequency[0]:g} Hz is {magnitude[0]:.3g}, not above 1")
    if gain[0].real <= 0:
        raise MeasurementError("loop gain at the lowest frequency is not positive: the feedback is not negative")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls below 1")
    k = below[0]
    share = np.log(magnitude[k - 1]) / np.log(magnitude[k - 1] / magnitude[k])
    crossover = np.exp(np.log(frequency[k - 1]) + share * np.log(frequency[k] / frequency[k - 1]))
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return crossover, 180 + np.degrees(at)


def measure(folder, names=None):
    """Loop gain and phase margin; names maps the bench's driver side, load
    side and probe vectors onto v(amp), v(gn) and i(vinj)."""
    names = names or {name: name for name in VECTORS[1:]}
    runs = []
    for run in ("voltage.txt", "current.txt"):
        values = dict(zip(["frequency", *names], read_vectors(folder, run, ["frequency", *names])))
        runs.append({"frequency": values["frequency"], **{names[key]: values[key] for key in names}})
    frequency = runs[0]["frequency"].real
    if not np.array_equal(frequency, runs[1]["frequency"].real):
        raise MeasurementError("the two injections were swept at different frequencies")
    gain = loop_gain(*runs)
    crossover, phase_margin = margin(frequency, gain)
    return {
        "pm_deg": phase_margin,
        "crossover_mhz": crossover / 1e6,
        "dc_gain_db": 20 * np.log10(abs(gain[0])),
    }


if __name__ == "__main__":
    main(measure)

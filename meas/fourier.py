# ----------------------------------------------------------------------
# fourier.py    fundamental of a tone over whole periods
# ----------------------------------------------------------------------
import numpy as np

from meas.spicedata import MeasurementError

POINTS_PER_PERIOD = 64


def fundamental(time, signal, frequency, start, periods, points_per_period=POINTS_PER_PERIOD):
    """Complex amplitude of the tone over whole periods from start."""
    stop = start + periods / frequency
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the run "
                               f"({time[0]:.4g} to {time[-1]:.4g} s)")
    count = periods * points_per_period
    grid = start + np.arange(count) / (frequency * points_per_period)
    samples = np.interp(grid, time, signal)
    phasor = np.exp(-2j * np.pi * frequency * (grid - start))
    return 2 * np.mean(samples * phasor)

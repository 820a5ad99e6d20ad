# ----------------------------------------------------------------------
# fourier.py    fundamental of a tone over whole periods
# ----------------------------------------------------------------------
import numpy as np

from meas.spicedata import MeasurementError

POINTS_PER_PERIOD = 64


def fundamental(time, signal, frequency, start, periods):
    """Complex amplitude of the tone over whole periods from start."""
    stop = start + periods / frequency
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the run "
                               f"({time[0]:.4g} to {time[-1]:.4g} s)")
    count = periods * POINTS_PER_PERIOD
    grid = start + np.arange(count) / (frequency * POINTS_PER_PERIOD)
    samples = np.interp(grid, time, signal)
    phasor = np.exp(-2j * np.pi * frequency * (grid - start))
    return 2 * np.mean(samples * phasor)

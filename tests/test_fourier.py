# ----------------------------------------------------------------------
# test_fourier.py    fundamental of a tone over whole periods
# ----------------------------------------------------------------------
import numpy as np
import pytest

from meas.fourier import fundamental
from meas.spicedata import MeasurementError

FREQUENCY = 2.2e9


def uneven_time(periods, seed=1):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, size=periods * 80) / (FREQUENCY * 80)
    return np.concatenate([[0.0], np.cumsum(steps)])


def test_amplitude_and_sign():
    time = uneven_time(30)
    tone = 0.3 * np.sin(2 * np.pi * FREQUENCY * time)
    value = fundamental(time, tone, FREQUENCY, 2e-9, 20)
    assert abs(value) == pytest.approx(0.3, rel=2e-3)
    inverted = fundamental(time, -tone, FREQUENCY, 2e-9, 20)
    assert abs(value + inverted) < 1e-3
    assert abs(np.angle(inverted / value)) == pytest.approx(np.pi, abs=1e-3)


def test_harmonics_and_offset_ignored():
    time = uneven_time(30)
    phase = 2 * np.pi * FREQUENCY * time
    tone = 0.5 + 0.1 * np.cos(phase) + 0.05 * np.cos(2 * phase) + 0.02 * np.sin(3 * phase)
    assert abs(fundamental(time, tone, FREQUENCY, 1e-9, 20)) == pytest.approx(0.1, rel=2e-3)


def test_window_outside_run():
    time = uneven_time(10)
    with pytest.raises(MeasurementError, match="outside"):
        fundamental(time, np.sin(time), FREQUENCY, 2e-9, 20)

#!/usr/bin/env python3
# ----------------------------------------------------------------------
# noise.py    noise figure from the noise bench
# ----------------------------------------------------------------------
import math
import os

import numpy as np

from meas.spicedata import (BOLTZMANN, FREQUENCY_HZ, SOURCE_OHM, T0_KELVIN, MeasurementError,
                            interpolate, main, read_values, read_vectors)

BUFFER = "xdut.xcore.xbuffer."
TOTAL = "onoise_spectrum"
SWEEP = "noise_sweep.txt"
SWEEP_HZ = (1e9, 4e9)
SWEEP_POINTS = 31
SWEEP_AGREEMENT_DB = 0.01


def device_totals(values):
    """Output noise densities of whole devices, leaving out their parts."""
    names = [name for name in values if name.startswith("onoise_") and name != TOTAL]
    return {name: values[name] for name in names
            if not any(name != other and name.startswith(other + "_") for other in names)}


def noise_factor(output_density, emf_gain):
    if emf_gain <= 0:
        raise MeasurementError(f"gain from the source is {emf_gain:g}")
    source = 4 * BOLTZMANN * T0_KELVIN * SOURCE_OHM * emf_gain ** 2
    return 1 + output_density ** 2 / source


def sweep(folder):
    """Frequency and noise figure in dB of the 1 to 4 GHz sweep."""
    frequency, total, emf_gain = read_vectors(folder, SWEEP, ["frequency", TOTAL, "emf_gain"])
    frequency = frequency.real
    if (frequency.size != SWEEP_POINTS or abs(frequency[0] - SWEEP_HZ[0]) > 1.0
            or abs(frequency[-1] - SWEEP_HZ[1]) > 1.0):
        raise MeasurementError(f"{SWEEP}: expected {SWEEP_POINTS} points from "
                               f"{SWEEP_HZ[0]:g} to {SWEEP_HZ[1]:g} Hz")
    nf_db = [10 * math.log10(noise_factor(density, abs(gain)))
             for density, gain in zip(total.real, emf_gain.real)]
    return frequency, np.array(nf_db)


def spot(folder, share_prefix=BUFFER):
    """Noise figure and gain of the analysis at exactly 2.2 GHz."""
    values = read_values(os.path.join(folder, "noise.txt"), [TOTAL])
    gain = read_values(os.path.join(folder, "gain.txt"), ["emf_gain"])
    emf_gain = abs(gain["emf_gain"])
    total = values[TOTAL]
    figures = {"nf_db": 10 * math.log10(noise_factor(total, emf_gain)),
               "gain_db": 20 * math.log10(2 * emf_gain)}
    if share_prefix:
        parts = [density for name, density in device_totals(values).items()
                 if share_prefix in name]
        if not parts:
            raise MeasurementError(f"no noise source under {share_prefix}")
        share = sum(part ** 2 for part in parts)
        figures["buffer_share"] = noise_factor(math.sqrt(share), emf_gain) - 1
    return figures


def measure(folder, share_prefix=BUFFER):
    figures = spot(folder, share_prefix)

    # the sweep must meet the spot analysis at 2.2 GHz
    frequency, nf_db = sweep(folder)
    spread = abs(interpolate(frequency, nf_db, FREQUENCY_HZ) - figures["nf_db"])
    if spread > SWEEP_AGREEMENT_DB:
        raise MeasurementError(f"{SWEEP}: noise figure at 2.2 GHz is {spread:.3g} dB off "
                               "the spot analysis")
    return figures


if __name__ == "__main__":
    main(measure)

#!/usr/bin/env python3
# ----------------------------------------------------------------------
# noise.py    noise figure from the noise bench
# ----------------------------------------------------------------------
import math
import os

from meas.spicedata import (BOLTZMANN, SOURCE_OHM, T0_KELVIN, MeasurementError,
                            main, read_values)

BUFFER = "xdut.xcore.xbuffer."
TOTAL = "onoise_spectrum"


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


def measure(folder, share_prefix=BUFFER):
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


if __name__ == "__main__":
    main(measure)

#!/usr/bin/env python3
# ----------------------------------------------------------------------
# power.py    supply power and standby current from the power bench
# ----------------------------------------------------------------------
import os
import sys

import numpy as np

from meas.spicedata import (MeasurementError, check_current, main, read_values,
                            read_vectors)

STANDBY_WINDOW_S = (50e-9, 190e-9)
POWER_WINDOW_S = (2.2e-6, 3.2e-6)
LIVE_TOLERANCE = 0.15
BLOCKS = ("stack", "ref", "bias", "buffer", "pd", "bypass")


def window_mean(time, values, window):
    """Time average over the window by the trapezoidal rule."""
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 2 or time[inside][0] > window[0] + 0.1 * (window[1] - window[0]) \
            or time[inside][-1] < window[1] - 0.1 * (window[1] - window[0]):
        raise MeasurementError(f"the run does not cover {window[0]:g} to {window[1]:g} s")
    t, v = time[inside], values[inside]
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def check_live(final, live):
    """The enabled circuit must end at the live operating point."""
    check_current(final, live, LIVE_TOLERANCE, "final stack current")


def block_split(folder, total):
    """Supply current of each block, from the copy on separate supplies.

    The copy must draw what the LNA draws, or it is not the same circuit."""
    names = [f"split_{block}_a" for block in BLOCKS]
    split = read_values(os.path.join(folder, "op_split.txt"), names)
    check_current(sum(split[name] for name in names), total, LIVE_TOLERANCE,
                  "supply current of the block copy")
    figures = {f"{block}_supply_ua": split[f"split_{block}_a"] * 1e6 for block in BLOCKS}
    figures["buffer_ratio"] = buffer_ratio(split["split_buffer_a"], split["split_ref_a"])
    return figures


def buffer_ratio(buffer, reference):
    """Buffer supply current over the reference's, which its feed mirrors."""
    if not reference > 0:
        raise MeasurementError(f"the reference draws {reference * 1e6:.4g} uA in the block copy")
    if not buffer > 0:
        raise MeasurementError(f"the buffer draws {buffer * 1e6:.4g} uA in the block copy")
    return buffer / reference


def mismatch_sample(folder):
    """True where the run loads the kit's mismatch libraries."""
    path = os.path.join(folder, "run.sp")
    if not os.path.exists(path):
        raise MeasurementError(f"{path} is missing")
    with open(path) as handle:
        return any(line.startswith(".lib") and line.split()[-1].endswith("_mismatch")
                   for line in handle)


def measure(folder):
    live = read_values(os.path.join(folder, "op_live.txt"), ["stack_a", "supply_a"])
    time, power, stack, supply = read_vectors(folder, "tran.txt",
                                              ["time", "supply_w", "stack_a", "supply_a"])
    final = window_mean(time, stack, POWER_WINDOW_S)
    check_live(final, live["stack_a"])
    figures = {
        "power_mw": window_mean(time, power, POWER_WINDOW_S) * 1e3,
        "stack_ua": final * 1e6,
        "standby_ua": window_mean(time, supply, STANDBY_WINDOW_S) * 1e6,
    }
    # The block copy draws its own mismatch, so it only matches the LNA
    # at a corner without mismatch.
    if mismatch_sample(folder):
        print("block split not measured: a mismatch sample's copy draws its own mismatch",
              file=sys.stderr)
    else:
        figures.update(block_split(folder, live["supply_a"]))
    return figures


if __name__ == "__main__":
    main(measure)

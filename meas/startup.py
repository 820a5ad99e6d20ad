#!/usr/bin/env python3
# ----------------------------------------------------------------------
# startup.py    settle time, headroom and replica ratio at start-up
# ----------------------------------------------------------------------
import os

import numpy as np

from meas.power import LIVE_TOLERANCE
from meas.spicedata import MeasurementError, main, read_values, read_vectors, within

BAND = 0.02
FINAL_WINDOW_S = 0.2e-6
RAMP_END_S = 10e-6
REPLICA_RATIO = 12


def edges(time, signal, level):
    """Times where signal crosses level upward and downward, interpolated."""
    above = signal > level
    rises, falls = [], []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        t = time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])
        (rises if above[k + 1] else falls).append(float(t))
    return rises, falls


def final_value(time, current, stop):
    inside = (time >= stop - FINAL_WINDOW_S) & (time <= stop)
    if inside.sum() < 2:
        raise MeasurementError(f"no samples in the last {FINAL_WINDOW_S:g} s before {stop:g} s")
    return float(np.mean(current[inside]))


def settle_time(time, current, start, stop, final):
    """Time from start until current stays within BAND of final, up to stop."""
    inside = (time >= start) & (time <= stop)
    t, i = time[inside], current[inside]
    if t.size < 2:
        raise MeasurementError(f"no samples between {start:g} and {stop:g} s")
    outside = np.nonzero(np.abs(i - final) > BAND * abs(final))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size:
        return stop - start
    return float(t[last + 1] - start)


def enable_settle(time, current, start, stop, live):
    """Settle time of one enable; an enable that never reaches the live state
    counts as not settled within its whole window."""
    final = final_value(time, current, stop)
    if not within(final, live, LIVE_TOLERANCE):
        return stop - start, False
    return settle_time(time, current, start, stop, final), True


def measure(folder):
    live = read_values(os.path.join(folder, "op_live.txt"),
                       ["stack_a", "replica_a", "x_v", "set_v"])
    if abs(live["stack_a"]) <= 0 or abs(live["replica_a"]) <= 0:
        raise MeasurementError("live operating point carries no current")
    time, enable, stack, gate, supply, ramp = read_vectors(
        folder, "tran.txt", ["time", "v(en)", "stack_a", "v(xdut.xcore.gn)", "v(vdd)", "ramp_a"])
    vdd = float(np.max(supply))

    rises, falls = edges(time, enable, vdd / 2)
    if len(rises) != 3:
        raise MeasurementError(f"expected three enables, found {len(rises)}")
    stops = falls[:2] + [float(time[-1])]
    settles, started = [], []
    for start, stop in zip(rises, stops):
        settle, ok = enable_settle(time, stack, start, stop, live["stack_a"])
        settles.append(settle)
        started.append(ok)

    first_stop = stops[0]
    headroom = vdd - final_value(time, gate, first_stop)
    ramp_settle, ramp_ok = enable_settle(time, ramp, RAMP_END_S, float(time[-1]), live["stack_a"])
    return {
        "settle_us": max(settles) * 1e6,
        "settle_first_us": settles[0] * 1e6,
        "settle_after_1us_us": settles[1] * 1e6,
        "settle_after_100ns_us": settles[2] * 1e6,
        "enables_started": float(sum(started)),
        "headroom_mv": headroom * 1e3,
        "replica_ratio": live["stack_a"] / (REPLICA_RATIO * live["replica_a"]),
        "loop_error_mv": abs(live["x_v"] - live["set_v"]) * 1e3,
        "ramp_settle_us": ramp_settle * 1e6,
        "ramp_started": float(ramp_ok),
    }


if __name__ == "__main__":
    main(measure)

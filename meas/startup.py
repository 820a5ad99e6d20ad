#!/usr/bin/env python3
# ----------------------------------------------------------------------
# startup.py    settle time, headroom and replica ratio at start-up
# ----------------------------------------------------------------------
import os

import numpy as np

from meas.netlist import cell_devices, total_width
from meas.power import LIVE_TOLERANCE
from meas.spicedata import MeasurementError, main, read_text, read_values, read_vectors, within

BAND = 0.02
FINAL_WINDOW_S = 0.2e-6
EDGE_GUARD_S = 20e-9    # the pd cell switches the supply current at once as EN falls
RAMP_END_S = 10e-6
SCALE_TOLERANCE = 0.01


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


def time_inside(time, values, start, stop, outside):
    """Time from start until outside(values) stays false, up to stop; still
    outside at stop counts as the whole window."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], values[inside]
    if t.size < 2:
        raise MeasurementError(f"no samples between {start:g} and {stop:g} s")
    out = np.nonzero(outside(v))[0]
    if out.size == 0:
        return 0.0
    if out[-1] + 1 >= t.size:
        return stop - start
    return float(t[out[-1] + 1] - start)


def settle_time(time, current, start, stop, final):
    """Time from start until current stays within BAND of final, up to stop."""
    return time_inside(time, current, start, stop, lambda i: np.abs(i - final) > BAND * abs(final))


def enable_settle(time, current, start, stop, live):
    """Settle time of one enable; an enable that never reaches the live state
    counts as not settled within its whole window."""
    stop -= EDGE_GUARD_S
    final = final_value(time, current, stop)
    if not within(final, live, LIVE_TOLERANCE):
        return stop - start, False
    return settle_time(time, current, start, stop, final), True


def replica_scale(netlist_text):
    """How many times the stack is wider than its replica, from the netlist.

    MN is every NMOS of the stack on GN, MP every PMOS of the stack; the
    replica NMOS sits on GREP and the replica PMOS returns to RRET. Both
    pairs must share one scale and one length."""
    stack = cell_devices(netlist_text, "himra_stack")
    bias = cell_devices(netlist_text, "himra_bias")
    pairs = {
        "NMOS": ([d for d in stack if d.model == "sg13_lv_nmos" and d.nodes[1].lower() == "gn"],
                 [d for d in bias if d.model == "sg13_lv_nmos" and d.nodes[1].lower() == "grep"]),
        "PMOS": ([d for d in stack if d.model == "sg13_lv_pmos"],
                 [d for d in bias if d.model == "sg13_lv_pmos"
                  and "rret" in (d.nodes[0].lower(), d.nodes[2].lower())]),
    }
    scales = []
    for kind, (main_devices, replica) in pairs.items():
        if not main_devices or not replica:
            raise MeasurementError(f"no {kind} of the stack or of its replica in the netlist")
        lengths = {round(d.number("l") * 1e9) for d in main_devices + replica}
        if len(lengths) != 1:
            raise MeasurementError(f"the {kind} replica and the stack differ in length")
        scales.append(total_width(main_devices) / total_width(replica))
    if abs(scales[0] - scales[1]) > SCALE_TOLERANCE * scales[0]:
        raise MeasurementError(f"the replica NMOS is 1/{scales[0]:.4g} of MN, the PMOS 1/{scales[1]:.4g} of MP")
    return scales[0]


def measure(folder):
    live = read_values(os.path.join(folder, "op_live.txt"), ["stack_a", "supply_a", "x_v", "set_v"])
    copy = read_values(os.path.join(folder, "op_replica.txt"), ["copy_stack_a", "replica_a"])
    if abs(live["stack_a"]) <= 0 or abs(copy["copy_stack_a"]) <= 0 or abs(copy["replica_a"]) <= 0:
        raise MeasurementError("live operating point carries no current")
    scale = replica_scale(read_text(os.path.join(folder, "cells.spice")))
    time, enable, stack, gate, supply, ramp, drawn, ramp_drawn = read_vectors(
        folder, "tran.txt", ["time", "v(en)", "stack_a", "v(xdut.xcore.gn)", "v(vdd)", "ramp_a",
                             "supply_a", "ramp_supply_a"])
    vdd = float(np.max(supply))

    # The supply less the stack is the buffer's pair and its feed loop, the
    # bias cell and the reference, so it shows the feed loop start.
    rest, ramp_rest = drawn - stack, ramp_drawn - ramp
    live_rest = live["supply_a"] - live["stack_a"]

    rises, falls = edges(time, enable, vdd / 2)
    if len(rises) != 3:
        raise MeasurementError(f"expected three enables, found {len(rises)}")
    stops = falls[:2] + [float(time[-1])]
    settles, started, rest_settles = [], [], []
    for start, stop in zip(rises, stops):
        settle, ok = enable_settle(time, stack, start, stop, live["stack_a"])
        settles.append(settle)
        started.append(ok)
        rest_settles.append(enable_settle(time, rest, start, stop, live_rest)[0])

    first_stop = stops[0]
    headroom = vdd - final_value(time, gate, first_stop)
    ramp_settle, ramp_ok = enable_settle(time, ramp, RAMP_END_S, float(time[-1]), live["stack_a"])
    ramp_rest_settle, _ = enable_settle(time, ramp_rest, RAMP_END_S, float(time[-1]), live_rest)
    return {
        "settle_us": max(settles) * 1e6,
        "settle_first_us": settles[0] * 1e6,
        "settle_after_1us_us": settles[1] * 1e6,
        "settle_after_100ns_us": settles[2] * 1e6,
        "enables_started": float(sum(started)),
        "headroom_mv": headroom * 1e3,
        "replica_scale": scale,
        "replica_ratio": copy["copy_stack_a"] / (scale * copy["replica_a"]),
        "loop_error_mv": abs(live["x_v"] - live["set_v"]) * 1e3,
        "ramp_settle_us": ramp_settle * 1e6,
        "ramp_started": float(ramp_ok),
        "rest_settle_us": max(rest_settles) * 1e6,
        "rest_ramp_settle_us": ramp_rest_settle * 1e6,
    }


if __name__ == "__main__":
    main(measure)

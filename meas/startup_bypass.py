#!/usr/bin/env python3
# ----------------------------------------------------------------------
# startup_bypass.py    start-up in bypass after enable and ramp
# ----------------------------------------------------------------------
import os

import numpy as np

from meas.bypass import check_live, check_stack_off
from meas.spicedata import MeasurementError, main, read_values, read_vectors
from meas.startup import RAMP_END_S, edges, enable_settle, final_value


def measure(folder):
    """The stack is off in bypass by design, so each start is judged on the
    supply current (the reference's and the buffer's) against the live
    operating point, and the stack must stay off."""
    live = read_values(os.path.join(folder, "op_live.txt"), ["stack_a", "supply_a", "rfout_v"])
    check_live(live)
    time, enable, supply_v, supply, stack, rfout, ramp_v, ramp_supply, ramp_stack, ramp_rfout = \
        read_vectors(folder, "tran.txt", ["time", "v(en)", "v(vdd)", "supply_a", "stack_a", "v(rfout)",
                                          "v(vramp)", "ramp_supply_a", "ramp_stack_a", "v(rfoutr)"])
    vdd = float(np.max(supply_v))

    rises, falls = edges(time, enable, vdd / 2)
    if len(rises) != 3:
        raise MeasurementError(f"expected three enables, found {len(rises)}")
    stops = falls[:2] + [float(time[-1])]
    settles, started, levels = [], [], []
    for start, stop in zip(rises, stops):
        settle, ok = enable_settle(time, supply, start, stop, live["supply_a"])
        settles.append(settle)
        started.append(ok)
        levels.append(final_value(time, rfout, stop))

    ramp_settle, ramp_ok = enable_settle(time, ramp_supply, RAMP_END_S, float(time[-1]),
                                         live["supply_a"])

    # the stack stays off at the end of every start
    stack_final = max(abs(final_value(time, stack, stop)) for stop in stops)
    stack_final = max(stack_final, abs(final_value(time, ramp_stack, float(time[-1]))))
    check_stack_off(stack_final, "after a start in bypass")
    return {
        "settle_us": max(settles) * 1e6,
        "enables_started": float(sum(started)),
        "ramp_settle_us": ramp_settle * 1e6,
        "ramp_started": float(ramp_ok),
        "rfout_v": min(levels),
        "ramp_rfout_v": final_value(time, ramp_rfout, float(time[-1])),
        "stack_ua": stack_final * 1e6,
    }


if __name__ == "__main__":
    main(measure)

#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bypass_sweep.py    transistor power sweep in bypass
# ----------------------------------------------------------------------
import concurrent.futures
import os

from meas import p1db
from meas.model import simulate, write_curve
from meas.spicedata import MeasurementError, command_environment, report, run_command

DECK = os.path.join("benches", "p1db_bypass.sp")
SETTLE_PERIODS = 40    # as in benches/p1db_bypass.sp
FIRST_DBM = -14.0
STEP_DB = 3.0
LEVELS = 6             # -14 to +1 dBm
MORE_LEVELS = 1
TOP_DBM = 7.0


def levels(count):
    return [FIRST_DBM + STEP_DB * index for index in range(count)]


def level_name(index):
    return f"level_{index:02d}"


def departed(folders):
    """True once the levels run so far depart 1 dB from the small-signal
    gain, either way."""
    _, gain, _ = zip(*(p1db.level_point(folder, SETTLE_PERIODS) for folder in folders))
    small_signal = sum(gain[:p1db.REFERENCE_LEVELS]) / p1db.REFERENCE_LEVELS
    return max(abs(value - small_signal) for value in gain) >= 1.0


def measure(folders):
    """The 1 dB point of the levels, one run folder each in rising order.

    With the stack off, MN and MP conduct on the peaks of a large tone at
    XS, so the gain in bypass rises before it falls. The point where it
    first departs 1 dB either way lies at or under the compression point,
    so it is the figure held against the compression row."""
    if len(folders) < p1db.REFERENCE_LEVELS + 2:
        raise MeasurementError(f"the sweep holds only {len(folders)} levels")
    power, gain, halves = zip(*(p1db.level_point(folder, SETTLE_PERIODS) for folder in folders))
    point, small_signal, sign = p1db.deviation_point(power, gain)
    reference = p1db.ac_gain_db(folders[0])
    judged = [step for level, step in zip(power, halves) if level <= point + 2.0]
    return {"ip1db_dbm": point, "departure_sign": sign, "gain_db": small_signal,
            "ac_gain_db": reference, "ac_delta_db": abs(small_signal - reference),
            "halves_db": max(judged)}, (power, gain)


def more_levels(count, done):
    """How many levels to add after count levels, none once done or at the
    top of the range."""
    if done:
        return 0
    return max(0, min(MORE_LEVELS, int(round((TOP_DBM - levels(count)[-1]) / STEP_DB))))


def main():
    folder, header, netlist, _ = command_environment()

    def run_level(pool, index, dbm):
        return pool.submit(simulate, DECK, os.path.join(folder, level_name(index)), header, netlist,
                           [f".param level_dbm={dbm:g}"])

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, os.cpu_count() or 1)) as pool:
        count = LEVELS
        for job in [run_level(pool, index, dbm) for index, dbm in enumerate(levels(count))]:
            job.result()
        folders = [os.path.join(folder, level_name(index)) for index in range(count)]
        more = more_levels(count, departed(folders))
        while more:
            wanted = levels(count + more)
            for job in [run_level(pool, index, wanted[index]) for index in range(count, count + more)]:
                job.result()
            count += more
            folders = [os.path.join(folder, level_name(index)) for index in range(count)]
            more = more_levels(count, departed(folders))

    figures, (power, gain) = measure(folders)
    write_curve(os.path.join(folder, "sweep.txt"), ["pin_dbm", "gain_db"], zip(power, gain))
    report(figures)


if __name__ == "__main__":
    run_command(main)

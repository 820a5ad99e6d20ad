#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bypass_sweep.py    transistor power sweep in bypass
# ----------------------------------------------------------------------
import concurrent.futures
import os

from meas import p1db
from meas.model import simulate, write_curve
from meas.spicedata import command_environment, report, run_command

DECK = os.path.join("benches", "p1db_bypass.sp")
SETTLE_PERIODS = 40    # as in benches/p1db_bypass.sp
FIRST_DBM = -14.0
STEP_DB = 3.0
LEVELS = 6             # -14 to +1 dBm
MORE_LEVELS = 2
TOP_DBM = 13.0


def levels(count):
    return [FIRST_DBM + STEP_DB * index for index in range(count)]


def level_name(index):
    return f"level_{index:02d}"


def compressed(folders):
    """True once the levels run so far reach 1 dB of compression."""
    _, gain, _ = zip(*(p1db.level_point(folder, SETTLE_PERIODS) for folder in folders))
    small_signal = sum(gain[:p1db.REFERENCE_LEVELS]) / p1db.REFERENCE_LEVELS
    return small_signal - min(gain) >= 1.0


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
        more = more_levels(count, compressed(folders))
        while more:
            wanted = levels(count + more)
            for job in [run_level(pool, index, wanted[index]) for index in range(count, count + more)]:
                job.result()
            count += more
            folders = [os.path.join(folder, level_name(index)) for index in range(count)]
            more = more_levels(count, compressed(folders))

    figures, (power, gain) = p1db.measure(folders, SETTLE_PERIODS)
    write_curve(os.path.join(folder, "sweep.txt"), ["pin_dbm", "gain_db"], zip(power, gain))
    report(figures)


if __name__ == "__main__":
    run_command(main)

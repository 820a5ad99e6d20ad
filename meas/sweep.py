#!/usr/bin/env python3
# ----------------------------------------------------------------------
# sweep.py    transistor power sweep and the model's P1dB against it
# ----------------------------------------------------------------------
import concurrent.futures
import os

from meas import p1db
from meas.model import Bench, write_curve
from meas.spicedata import command_environment, report, run_command

DECK = os.path.join("benches", "p1db.sp")
FIRST_DBM = -30.0
STEP_DB = 2.0
LEVELS = 11            # -30 to -10 dBm, past the compression point at tt
MORE_LEVELS = 4        # added at a time where the gain has not yet fallen 1 dB
TOP_DBM = 4.0


def levels(count):
    return [FIRST_DBM + STEP_DB * index for index in range(count)]


def compressed(folders):
    """True once the levels run so far reach 1 dB of compression."""
    _, gain, _ = zip(*(p1db.level_point(folder) for folder in folders))
    small_signal = sum(gain[:p1db.REFERENCE_LEVELS]) / p1db.REFERENCE_LEVELS
    return small_signal - min(gain) >= 1.0


def more_levels(count, done):
    """How many levels to add after count levels, none once done or at the
    top of the range."""
    if done:
        return 0
    return max(0, min(MORE_LEVELS, int(round((TOP_DBM - levels(count)[-1]) / STEP_DB))))


def level_name(index):
    return f"level_{index:02d}"


def workers():
    return max(1, os.cpu_count() or 1)


def main():
    folder, header, netlist, corner = command_environment()
    bench = Bench(folder, header, netlist)

    def run_level(index, dbm):
        return pool.submit(bench.run, level_name(index), [f".param level_dbm={dbm:g}"], deck=DECK)

    # every level alone, beside the block runs of the model's fit
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers()) as pool:
        count = LEVELS
        sweep = [run_level(index, dbm) for index, dbm in enumerate(levels(count))]
        blocks = [pool.submit(bench.run, name, lines) for name, lines in bench.block_runs()]
        for job in blocks:
            job.result()
        _, _, card = bench.fit_card(corner)
        model_run = pool.submit(bench.run, "model_p1db", [card])
        for job in sweep:
            job.result()

        # more levels, a few at a time, until the gain falls 1 dB
        more = more_levels(count, compressed([bench.where(level_name(index)) for index in range(count)]))
        while more:
            jobs = [run_level(index, levels(count + more)[index]) for index in range(count, count + more)]
            for job in jobs:
                job.result()
            count += more
            more = more_levels(count, compressed([bench.where(level_name(index)) for index in range(count)]))
        model_run.result()

    figures, (power, gain) = p1db.measure([bench.where(level_name(index)) for index in range(count)])
    write_curve(bench.where("sweep.txt"), ["pin_dbm", "gain_db"], zip(power, gain))
    model_power, model_gain = p1db.curve(bench.where("model_p1db"))
    model_ip1db, _ = p1db.compression_point(model_power, model_gain)
    figures.update({"model_ip1db_dbm": model_ip1db,
                    "model_error_db": abs(model_ip1db - figures["ip1db_dbm"])})
    report(figures)


if __name__ == "__main__":
    run_command(main)

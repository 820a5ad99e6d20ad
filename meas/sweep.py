#!/usr/bin/env python3
# ----------------------------------------------------------------------
# sweep.py    transistor power sweep and the model's P1dB against it
# ----------------------------------------------------------------------
import concurrent.futures
import os
import sys

from meas import p1db
from meas.model import Bench, write_curve
from meas.spicedata import MeasurementError, report

DECK = os.path.join("benches", "p1db.sp")
FIRST_DBM = -40.0
STEP_DB = 2.0
LEVELS = 16


def levels():
    return [FIRST_DBM + STEP_DB * index for index in range(LEVELS)]


def level_name(index):
    return f"level_{index:02d}"


def workers():
    return max(1, os.cpu_count() or 1)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not (folder and header and netlist and corner):
        raise MeasurementError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set")
    bench = Bench(folder, header, netlist)

    # every level alone, beside the block runs of the model's fit
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers()) as pool:
        sweep = [pool.submit(bench.run, level_name(index), [f".param level_dbm={dbm:g}"], deck=DECK)
                 for index, dbm in enumerate(levels())]
        blocks = [pool.submit(bench.run, name, lines) for name, lines in bench.block_runs()]
        for job in blocks:
            job.result()
        _, _, card = bench.fit_card(corner)
        model_run = pool.submit(bench.run, "model_p1db", [card])
        for job in sweep + [model_run]:
            job.result()

    figures, (power, gain) = p1db.measure([bench.where(level_name(index)) for index in range(LEVELS)])
    write_curve(bench.where("sweep.txt"), ["pin_dbm", "gain_db"], zip(power, gain))
    model_power, model_gain = p1db.curve(bench.where("model_p1db"))
    model_ip1db, _ = p1db.compression_point(model_power, model_gain)
    figures.update({"model_ip1db_dbm": model_ip1db,
                    "model_error_db": abs(model_ip1db - figures["ip1db_dbm"])})
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"measurement error: {error}", file=sys.stderr)
        sys.exit(2)

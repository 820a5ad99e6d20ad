#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ablate.py    rerun a bench folder without estimates or RF mode
# ----------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys

from meas.spicedata import MeasurementError

KIT = "ihp-sg13g2"
KEEP = ("XCPAD", "XCTN", "XCTP", "XBRFIN", "XBOUTC", "XDDN", "XDDP")   # pad, inductors and bench loads


def without_estimates(text):
    """Every cparasitic instance goes, except the pad, the inductors and the
    bench loads."""
    kept, dropped = [], 0
    for line in text.splitlines(keepends=True):
        words = line.split()
        if len(words) > 3 and words[3].lower() == "cparasitic" \
                and words[0].upper() not in KEEP:
            dropped += 1
            continue
        kept.append(line)
    return "".join(kept), dropped


def without_rf_mode(text):
    return re.subn(r"\brfmode=1\b", "rfmode=0", text)


EDITS = {"estimates": without_estimates, "rfmode": without_rf_mode}


def ablate(source, target, edit, post):
    if not os.path.exists(os.path.join(source, "run.sp")):
        raise MeasurementError(f"{source} holds no run.sp")
    shutil.rmtree(target, ignore_errors=True)
    os.makedirs(target)
    changed = 0
    for name in ("run.sp", "cells.spice"):
        path = os.path.join(source, name)
        if not os.path.exists(path):
            raise MeasurementError(f"{path} is missing")
        with open(path) as handle:
            text, count = EDITS[edit](handle.read())
        with open(os.path.join(target, name), "w") as handle:
            handle.write(text)
        changed += count
    if changed == 0:
        raise MeasurementError(f"{source}: nothing to take out for {edit}")

    # the same simulator and script as sign-off, in the copy, with the
    # kit's own init for its OSDI models
    init = os.path.join(os.environ.get("PDK_ROOT", ""), KIT, "libs.tech", "ngspice", ".spiceinit")
    if not os.path.exists(init):
        raise MeasurementError(f"{init} is missing; set PDK_ROOT")
    shutil.copy(init, os.path.join(target, ".spiceinit"))
    with open(os.path.join(target, "run.log"), "w") as log:
        spice = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, stdout=log,
                               stderr=subprocess.STDOUT, env=dict(os.environ, PDK=KIT))
    if spice.returncode != 0:
        raise MeasurementError(f"ngspice failed in {target}")
    result = subprocess.run([sys.executable, "-m", post], env=dict(os.environ, SIGNOFF_DIR=target),
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"{post} failed in {target}: {result.stderr.strip()}")
    return changed, result.stdout


def main():
    parser = argparse.ArgumentParser(description="rerun a bench folder without estimates or RF mode")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("edit", choices=sorted(EDITS))
    parser.add_argument("post")
    args = parser.parse_args()
    try:
        changed, figures = ablate(args.source, args.target, args.edit, args.post)
    except MeasurementError as error:
        print(f"ablate: {error}", file=sys.stderr)
        sys.exit(2)
    print(f"{args.edit}: {changed} lines changed in {args.target}")
    print(figures, end="")


if __name__ == "__main__":
    main()

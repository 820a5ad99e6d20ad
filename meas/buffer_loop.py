#!/usr/bin/env python3
# ----------------------------------------------------------------------
# buffer_loop.py    buffer feed loop gain and phase margin
# ----------------------------------------------------------------------
from meas import loop
from meas.spicedata import main

# driver side, load side, probe current
NAMES = {"v(feed)": "v(amp)", "v(bias)": "v(gn)", "i(vinj)": "i(vinj)"}


def measure(folder):
    return loop.measure(folder, NAMES)


if __name__ == "__main__":
    main(measure)

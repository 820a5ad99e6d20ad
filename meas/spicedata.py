# ----------------------------------------------------------------------
# spicedata.py    reading ngspice output and printing figures
# ----------------------------------------------------------------------
import math
import os
import re
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
SOURCE_OHM = 50.0
FREQUENCY_HZ = 2.2e9

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
VALUE_LINE = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")


class MeasurementError(Exception):
    """A bench result that can't be read or doesn't make sense."""


def run_folder(argv=None):
    argv = sys.argv if argv is None else argv
    if len(argv) > 1:
        return argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder: give it as the argument or set SIGNOFF_DIR")
    return folder


def _number(text, where):
    if not NUMBER.match(text):
        raise MeasurementError(f"{where}: not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: not finite: {text!r}")
    return value


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays by vector name; the first column is
    the scale.  A name given twice in a row is a complex vector.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")
    header, rows = lines[0], lines[1:]
    if NUMBER.match(header[0]):
        raise MeasurementError(f"{path}: no header line")
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(row)} columns, header has {len(header)}")
    data = np.array([[_number(cell, f"{path}:{n}") for cell in row]
                     for n, row in enumerate(rows, 2)])
    table, column = {}, 0
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            if name in table:
                raise MeasurementError(f"{path}: vector {name} given twice")
            table[name] = data[:, column]
            column += 1
    table["scale"] = data[:, 0]
    return table


def read_text(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        return handle.read()


def read_values(path, required=()):
    """Read 'name = value' lines, as ngspice's print writes them to a file."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = VALUE_LINE.match(line)
            if not match:
                raise MeasurementError(f"{path}:{number}: unparsed line: {line.strip()!r}")
            values[match.group(1)] = _number(match.group(2), f"{path}:{number}")
    if not values:
        raise MeasurementError(f"{path}: no values")
    for name in required:
        if name not in values:
            raise MeasurementError(f"{path}: no value {name}")
    return values


def read_vectors(folder, filename, names):
    """The named vectors of one wrdata file in the run folder, in order."""
    path = os.path.join(folder, filename)
    table = read_table(path)
    return [column(table, name, path) for name in names]


def column(table, name, path="table"):
    if name not in table:
        raise MeasurementError(f"{path}: no vector {name}")
    return table[name]


def within(value, reference, tolerance):
    """True where value lies within tolerance (a share) of reference."""
    return abs(value - reference) <= tolerance * abs(reference)


def check_current(value, reference, tolerance, what):
    """value must lie within tolerance (a share) of a live reference current."""
    if abs(reference) <= 0:
        raise MeasurementError(f"the live operating point carries no {what}")
    if not within(value, reference, tolerance):
        raise MeasurementError(f"{what} is {value * 1e6:.4g} uA, the live operating point "
                               f"carries {reference * 1e6:.4g} uA")


def interpolate(x, y, at):
    x = np.asarray(x)
    if not x.min() <= at <= x.max():
        raise MeasurementError(f"{at:g} lies outside the swept range {x.min():g} to {x.max():g}")
    if np.iscomplexobj(y):
        return np.interp(at, x, y.real) + 1j * np.interp(at, x, y.imag)
    return float(np.interp(at, x, y))


def printed_figures(items, where="figures"):
    """The 'name=value, ...' part of a line that signoff sim prints for a
    bench at one corner."""
    figures = {}
    for item in items.split(", "):
        name, _, value = item.partition("=")
        if not name or not NUMBER.match(value.strip()):
            raise MeasurementError(f"{where}: unparsed figure {item!r}")
        figures[name] = float(value)
    return figures


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"figure {name} is not finite")
        print(f"{name} = {value:.6g}")


def command_environment():
    """Run folder, header, netlist and corner that signoff gives a command
    bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    values = [os.environ.get(name) for name in names]
    if not all(values):
        raise MeasurementError(f"{', '.join(names[:-1])} and {names[-1]} must be set")
    return values


def run_command(command):
    """Run a command bench; any fault exits with 2."""
    try:
        command()
    except MeasurementError as error:
        print(f"measurement error: {error}", file=sys.stderr)
        sys.exit(2)


def main(measure):
    """Run measure(folder) and print its figures; any fault exits with 2."""
    try:
        figures = measure(run_folder())
        report(figures)
    except MeasurementError as error:
        print(f"measurement error: {error}", file=sys.stderr)
        sys.exit(2)

# ----------------------------------------------------------------------
# conftest.py    shared helpers for the measurement tests
# ----------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)


def write_table(path, columns):
    """Write a wrdata-style file: columns is a list of (name, values)."""
    names, data = [], []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array(data).T:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def write_values(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} = {value:.10e}\n")


def run_ngspice(deck, folder, replace=None):
    """Run a case deck in folder; replace maps lines to new lines."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    with open(os.path.join(CASES, deck)) as handle:
        text = handle.read()
    for old, new in (replace or {}).items():
        if old not in text:
            pytest.fail(f"{deck} has no line {old!r}")
        text = text.replace(old, new)
    path = os.path.join(folder, deck)
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
    return result

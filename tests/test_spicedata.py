# ----------------------------------------------------------------------
# test_spicedata.py    reading ngspice tables and value files
# ----------------------------------------------------------------------
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_table
from meas import spicedata
from meas.spicedata import MeasurementError, read_table, read_values


def test_table_real_and_complex(tmp_path):
    path = tmp_path / "t.txt"
    write_table(path, [("frequency", [1.0, 2.0]), ("v(a)", [1 + 2j, 3 - 4j]), ("x", [5.0, 6.0])])
    table = read_table(str(path))
    assert np.allclose(table["v(a)"], [1 + 2j, 3 - 4j])
    assert np.allclose(table["x"], [5.0, 6.0])
    assert np.allclose(table["scale"], [1.0, 2.0])


@pytest.mark.parametrize("text, message", [
    ("", "no data rows"),
    ("time v(a)\n", "no data rows"),
    ("0.0 1.0\n1.0 2.0\n", "no header"),
    ("time v(a)\n0.0 1.0\n1.0\n", "columns"),
    ("time v(a)\n0.0 1.0\n1.0 abc\n", "not a number"),
    ("time v(a)\n0.0 1.0\n1.0 nan\n", "not a number"),
    ("time v(a)\n0.0 1.0\n1.0 inf\n", "not a number"),
])
def test_table_garbled(tmp_path, text, message):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_table(str(path))


def test_table_missing(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_table(str(tmp_path / "none.txt"))


def test_values(tmp_path):
    path = tmp_path / "v.txt"
    path.write_text("stack_a = 7.0e-04\nonoise_n.x_body thermal noise = 1.5e-09\n")
    values = read_values(str(path))
    assert values["stack_a"] == pytest.approx(7e-4)
    assert values["onoise_n.x_body thermal noise"] == pytest.approx(1.5e-9)


@pytest.mark.parametrize("text", ["stack_a 7e-4\n", "stack_a = 1.0,2.0\n", "stack_a = nan\n", ""])
def test_values_garbled(tmp_path, text):
    path = tmp_path / "v.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_values(str(path))


def test_script_exit_code(tmp_path):
    """A script run on an empty folder says why and exits non-zero."""
    result = subprocess.run([sys.executable, "-m", "meas.ac", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "measurement error" in result.stderr
    assert result.stdout == ""


def test_printed_figures():
    figures = spicedata.printed_figures("gain_db=15.71, nf_db=4.47, stack_ua=562.5")
    assert figures == {"gain_db": 15.71, "nf_db": 4.47, "stack_ua": 562.5}


@pytest.mark.parametrize("items", ["gain_db=abc", "gain_db=", "=4.2", "gain_db 15.7"])
def test_garbled_printed_figures(items):
    with pytest.raises(MeasurementError, match="unparsed figure"):
        spicedata.printed_figures(items)

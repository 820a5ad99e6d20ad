# ----------------------------------------------------------------------
# test_ac.py    input match and gain on a known two-port
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import run_ngspice, write_values
from meas import ac
from meas.spicedata import MeasurementError

LIVE = {"stack_a": 7.0e-4, "cgg_mn": 1.5e-13, "cgg_mp": 7.5e-14}


@pytest.fixture
def series_resistor(tmp_path):
    run_ngspice("series_resistor.sp", str(tmp_path))
    write_values(tmp_path / "op_live.txt", LIVE)
    write_values(tmp_path / "op_zero.txt", {"stack_a": 7.0e-4})
    return tmp_path


def test_known_two_port(series_resistor):
    figures = ac.measure(str(series_resistor))
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 / 3), abs=0.01)
    assert figures["zin_re_min_ohm"] == pytest.approx(100.0, abs=0.1)
    assert figures["gn_over_xs"] == pytest.approx(0.25, abs=1e-3)
    assert figures["stack_ua"] == pytest.approx(700.0)
    assert figures["cgg_mn_ff"] == pytest.approx(150.0)


def test_zero_start_must_agree(series_resistor):
    write_values(series_resistor / "op_zero.txt", {"stack_a": 3.3e-4})
    with pytest.raises(MeasurementError, match="zero state"):
        ac.measure(str(series_resistor))


def test_dead_live_point(series_resistor):
    write_values(series_resistor / "op_live.txt", dict(LIVE, stack_a=1e-9))
    write_values(series_resistor / "op_zero.txt", {"stack_a": 1e-9})
    with pytest.raises(MeasurementError, match="live operating point"):
        ac.measure(str(series_resistor))


def test_missing_output(tmp_path):
    write_values(tmp_path / "op_live.txt", LIVE)
    write_values(tmp_path / "op_zero.txt", {"stack_a": 7.0e-4})
    with pytest.raises(MeasurementError, match="missing"):
        ac.measure(str(tmp_path))


def test_truncated_output(series_resistor):
    path = series_resistor / "ac.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:30]]) + "\n")
    with pytest.raises(MeasurementError):
        ac.measure(str(series_resistor))


@pytest.mark.parametrize("worst_first", [True, False])
def test_band_worst_either_order(worst_first):
    frequency = np.array([1.9e9, 2.1e9, 2.2e9, 2.4e9, 2.6e9])
    values = np.array([-20.0, -9.0, -15.0, -12.0, -20.0]) if worst_first \
        else np.array([-20.0, -12.0, -15.0, -9.0, -20.0])
    at, worst = ac.band_worst(frequency, values)
    assert worst == -9.0
    assert at == (2.1e9 if worst_first else 2.4e9)


def test_band_worst_at_edge():
    frequency = np.array([1.9e9, 2.1e9, 2.4e9, 2.6e9])
    values = np.array([-5.0, -15.0, -15.0, -15.0])
    at, worst = ac.band_worst(frequency, values)
    assert at == 2.0e9
    assert worst == pytest.approx(-10.0)

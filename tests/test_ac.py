# ----------------------------------------------------------------------
# test_ac.py    input match and gain on a known two-port
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import run_ngspice, write_values
from meas import ac
from meas.spicedata import MeasurementError

LIVE = {"stack_a": 7.0e-4}


def case(deck, folder):
    run_ngspice(deck, str(folder))
    write_values(folder / "op_live.txt", LIVE)
    write_values(folder / "op_zero.txt", {"stack_a": 7.0e-4})
    return folder


@pytest.fixture
def series_resistor(tmp_path):
    return case("series_resistor.sp", tmp_path)


@pytest.fixture
def delayed_rc(tmp_path):
    return case("delayed_rc.sp", tmp_path)


def delayed_rc_expected():
    """v(xs) of the delayed RC case from its nodal equations, EMF of 2."""
    omega = 2 * np.pi * 2.2e9
    z_xs = 1 / (1 / 50 + 1j * omega * 400e-15)
    z_series = z_xs + 1 / (1j * omega * 10e-12)
    z_in = 1 / (1 / z_series + 1j * omega * 100e-15)
    return 2 * z_in / (z_in + 50) * z_xs / z_series


def test_known_two_port(series_resistor):
    figures = ac.measure(str(series_resistor))
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 / 3), abs=0.01)
    assert figures["zin_re_min_ohm"] == pytest.approx(100.0, abs=0.1)
    assert figures["gn_over_xs"] == pytest.approx(0.25, abs=1e-3)
    assert figures["stack_ua"] == pytest.approx(700.0)


def test_gain_exactly_at_2g2(delayed_rc):
    """The output phase turns 1.6 rad between sweep points, where a chord
    reads about 3 dB low; the figure must be the exact 2.2 GHz point."""
    figures = ac.measure(str(delayed_rc))
    expected = 20 * math.log10(4 * abs(delayed_rc_expected()))
    assert figures["gain_db"] == pytest.approx(expected, abs=0.01)


def test_xs_from_input_admittance(delayed_rc):
    figures = ac.measure(str(delayed_rc))
    assert figures["xs_cap_ff"] == pytest.approx(400.0, abs=1.0)
    assert figures["xs_res_ohm"] == pytest.approx(50.0, abs=0.1)
    assert figures["gn_over_xs"] == pytest.approx(0.25, abs=1e-3)


def test_spot_at_wrong_frequency(delayed_rc):
    path = delayed_rc / "ac_2g2.txt"
    header, row = path.read_text().splitlines()
    path.write_text(header + "\n" + row.replace("2.20000000e+09", "2.21000000e+09", 1) + "\n")
    with pytest.raises(MeasurementError, match="one point"):
        ac.measure(str(delayed_rc))


def test_missing_spot(delayed_rc):
    (delayed_rc / "ac_2g2.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        ac.measure(str(delayed_rc))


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

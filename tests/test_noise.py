# ----------------------------------------------------------------------
# test_noise.py    noise figure of a matched pad through ngspice
# ----------------------------------------------------------------------
import math

import pytest

from conftest import run_ngspice, write_values
from meas import noise
from meas.spicedata import MeasurementError

# 6.0 dB T pad of tests/cases/resistive_pad.sp, from its resistor values
PAD_LOSS = 3.98007


@pytest.mark.parametrize("celsius", [85.0, -20.0])
def test_pad_noise_figure(tmp_path, celsius):
    run_ngspice("resistive_pad.sp", str(tmp_path), {".temp 27": f".temp {celsius}"})
    figures = noise.measure(str(tmp_path), share_prefix=None)
    kelvin = celsius + 273.15
    expected = 10 * math.log10(1 + (PAD_LOSS - 1) * kelvin / 290)
    assert figures["nf_db"] == pytest.approx(expected, abs=0.05)
    assert figures["gain_db"] == pytest.approx(-10 * math.log10(PAD_LOSS), abs=0.01)


def test_noise_factor_of_a_known_density():
    gain = 0.5
    source = 4 * 1.380649e-23 * 290 * 50 * gain ** 2
    assert noise.noise_factor(math.sqrt(source), gain) == pytest.approx(2.0)


def test_device_totals_leave_out_parts():
    values = {"onoise_spectrum": 3.0, "onoise_n.x1.m": 2.0, "onoise_n.x1.m_idid": 1.9,
              "onoise_r.x2": 1.0, "onoise_r.x2_thermal": 1.0}
    assert noise.device_totals(values) == {"onoise_n.x1.m": 2.0, "onoise_r.x2": 1.0}


def test_missing_share_sources(tmp_path):
    run_ngspice("resistive_pad.sp", str(tmp_path))
    with pytest.raises(MeasurementError, match="no noise source"):
        noise.measure(str(tmp_path))


def test_missing_total(tmp_path):
    write_values(tmp_path / "noise.txt", {"onoise_r.x2": 1e-9})
    write_values(tmp_path / "gain.txt", {"emf_gain": 0.5})
    with pytest.raises(MeasurementError, match="onoise_spectrum"):
        noise.measure(str(tmp_path), share_prefix=None)


def test_garbled_output(tmp_path):
    (tmp_path / "noise.txt").write_text("onoise_spectrum = \n")
    write_values(tmp_path / "gain.txt", {"emf_gain": 0.5})
    with pytest.raises(MeasurementError):
        noise.measure(str(tmp_path), share_prefix=None)

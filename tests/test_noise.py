# ----------------------------------------------------------------------
# test_noise.py    noise figure of a matched pad through ngspice
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import run_ngspice, write_table, write_values
from meas import noise
from meas.spicedata import MeasurementError

# 6.0 dB T pad of tests/cases/resistive_pad.sp, from its resistor values
PAD_LOSS = 3.98007

# the noise bench's sweep, added to the pad deck
SWEEP_LINES = """print all > noise.txt
set wr_singlescale
set wr_vecnames
ac lin 31 1e9 4e9
let sweep_gain = mag(v(rfout))
set gain_plot = $curplot
noise v(rfout) vsrc lin 31 1e9 4e9 1
setplot previous
let emf_gain = {$gain_plot}.sweep_gain
wrdata noise_sweep.txt onoise_spectrum emf_gain"""


def run_pad(folder, replace=None):
    lines = {"print all > noise.txt": SWEEP_LINES}
    lines.update(replace or {})
    return run_ngspice("resistive_pad.sp", folder, lines)


def write_spot(folder, density, gain):
    write_values(folder / "noise.txt", {"onoise_spectrum": density})
    write_values(folder / "gain.txt", {"emf_gain": gain})


@pytest.mark.parametrize("celsius", [85.0, -20.0])
def test_pad_noise_figure(tmp_path, celsius):
    run_pad(str(tmp_path), {".temp 27": f".temp {celsius}"})
    figures = noise.measure(str(tmp_path), share_prefix=None)
    kelvin = celsius + 273.15
    expected = 10 * math.log10(1 + (PAD_LOSS - 1) * kelvin / 290)
    assert figures["nf_db"] == pytest.approx(expected, abs=0.05)
    assert figures["gain_db"] == pytest.approx(-10 * math.log10(PAD_LOSS), abs=0.01)

    # a resistive pad is flat over the sweep
    frequency, nf_db = noise.sweep(str(tmp_path))
    assert frequency[0] == pytest.approx(1e9) and frequency[-1] == pytest.approx(4e9)
    assert nf_db == pytest.approx(np.full(31, expected), abs=0.05)


def test_noise_factor_of_a_known_density():
    gain = 0.5
    source = 4 * 1.380649e-23 * 290 * 50 * gain ** 2
    assert noise.noise_factor(math.sqrt(source), gain) == pytest.approx(2.0)


def test_device_totals_leave_out_parts():
    values = {"onoise_spectrum": 3.0, "onoise_n.x1.m": 2.0, "onoise_n.x1.m_idid": 1.9,
              "onoise_r.x2": 1.0, "onoise_r.x2_thermal": 1.0}
    assert noise.device_totals(values) == {"onoise_n.x1.m": 2.0, "onoise_r.x2": 1.0}


def test_missing_share_sources(tmp_path):
    run_pad(str(tmp_path))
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


def test_missing_sweep(tmp_path):
    run_ngspice("resistive_pad.sp", str(tmp_path))
    with pytest.raises(MeasurementError, match="noise_sweep.txt: missing"):
        noise.measure(str(tmp_path), share_prefix=None)


def test_sweep_off_the_spot(tmp_path):
    gain = 0.5
    density = math.sqrt(4 * 1.380649e-23 * 290 * 50) * gain
    write_spot(tmp_path, density, gain)
    frequency = np.linspace(1e9, 4e9, 31)
    write_table(tmp_path / "noise_sweep.txt", [("frequency", frequency),
                                               ("onoise_spectrum", np.full(31, 1.5 * density)),
                                               ("emf_gain", np.full(31, gain))])
    with pytest.raises(MeasurementError, match="off the spot"):
        noise.measure(str(tmp_path), share_prefix=None)


def test_sweep_short(tmp_path):
    frequency = np.linspace(1e9, 3e9, 21)
    write_table(tmp_path / "noise_sweep.txt", [("frequency", frequency),
                                               ("onoise_spectrum", np.full(21, 1e-9)),
                                               ("emf_gain", np.full(21, 0.5))])
    with pytest.raises(MeasurementError, match="expected 31 points"):
        noise.sweep(str(tmp_path))

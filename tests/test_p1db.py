# ----------------------------------------------------------------------
# test_p1db.py    compression point from a stepped tone
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import write_table
from meas import p1db
from meas.spicedata import MeasurementError

FREQUENCY = 2.2e9
LEVELS_DBM = np.arange(-40.0, -9.0, 2.0)


def stepped_tone(folder, gains_db, points=48, ac_gain_db=None):
    """Source and output of the bench with a given gain at each level, and
    the ac point at 2.2 GHz (the small-signal gain unless given)."""
    slot = p1db.LEVEL_PERIODS / FREQUENCY
    time = np.arange(len(gains_db) * p1db.LEVEL_PERIODS * points + 1) / (FREQUENCY * points)
    level = np.minimum((time / slot).astype(int), len(gains_db) - 1)
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (LEVELS_DBM[level] / 10))
    gain = 10 ** (np.asarray(gains_db)[level] / 20)
    phase = 2 * np.pi * FREQUENCY * time
    write_table(folder / "tran.txt", [("time", time), ("v(src)", emf * np.sin(phase)),
                                      ("v(rfout)", 0.4 + gain * emf / 2 * np.sin(phase - 1.0))])
    ac_gain_db = gains_db[0] if ac_gain_db is None else ac_gain_db
    (folder / "ac.txt").write_text(f"ac_gain = {10 ** (ac_gain_db / 20):.9e}\n")


def test_known_compression(tmp_path):
    gains = np.full(len(LEVELS_DBM), 14.0)
    gains[LEVELS_DBM >= -20] = [13.5, 12.8, 12.0, 11.0, 10.0, 9.0]
    stepped_tone(tmp_path, gains)
    figures = p1db.measure(str(tmp_path))
    # 1 dB down (13.0 dB) lies between -20 dBm (0.5 dB) and -18 dBm (1.2 dB)
    assert figures["ip1db_dbm"] == pytest.approx(-20 + 2 * 0.5 / 0.7, abs=0.02)
    assert figures["gain_db"] == pytest.approx(14.0, abs=0.01)


def test_compression_point_first_crossing():
    power = [-30.0, -28.0, -26.0, -24.0, -22.0, -20.0]
    gain = [10.0, 10.0, 10.0, 8.5, 10.0, 8.0]
    at, small = p1db.compression_point(power, gain)
    assert small == 10.0
    assert at == pytest.approx(-26 + 2 * 1.0 / 1.5)


def test_no_compression(tmp_path):
    stepped_tone(tmp_path, np.full(len(LEVELS_DBM), 14.0))
    with pytest.raises(MeasurementError, match="never falls"):
        p1db.measure(str(tmp_path))


def test_falling_levels():
    with pytest.raises(MeasurementError, match="rise"):
        p1db.compression_point([-20.0, -22.0, -24.0, -26.0], [10.0, 10.0, 10.0, 8.0])


def test_available_power():
    assert p1db.available_dbm(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0)


def test_missing_output(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        p1db.measure(str(tmp_path))


def test_transient_against_ac(tmp_path):
    gains = np.full(len(LEVELS_DBM), 14.0)
    gains[LEVELS_DBM >= -20] = [13.5, 12.8, 12.0, 11.0, 10.0, 9.0]
    stepped_tone(tmp_path, gains, ac_gain_db=14.3)
    figures = p1db.measure(str(tmp_path))
    assert figures["ac_gain_db"] == pytest.approx(14.3, abs=1e-6)
    assert figures["ac_delta_db"] == pytest.approx(0.3, abs=0.01)


def test_transient_above_ac(tmp_path):
    gains = np.full(len(LEVELS_DBM), 14.0)
    gains[LEVELS_DBM >= -20] = [13.5, 12.8, 12.0, 11.0, 10.0, 9.0]
    stepped_tone(tmp_path, gains, ac_gain_db=13.8)
    assert p1db.measure(str(tmp_path))["ac_delta_db"] == pytest.approx(0.2, abs=0.01)


def test_missing_ac_point(tmp_path):
    gains = np.full(len(LEVELS_DBM), 14.0)
    gains[LEVELS_DBM >= -20] = [13.5, 12.8, 12.0, 11.0, 10.0, 9.0]
    stepped_tone(tmp_path, gains)
    (tmp_path / "ac.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        p1db.measure(str(tmp_path))


def test_garbled_ac_point(tmp_path):
    gains = np.full(len(LEVELS_DBM), 14.0)
    gains[LEVELS_DBM >= -20] = [13.5, 12.8, 12.0, 11.0, 10.0, 9.0]
    stepped_tone(tmp_path, gains)
    (tmp_path / "ac.txt").write_text("ac_gain = 5.0e+00 V\n")
    with pytest.raises(MeasurementError):
        p1db.measure(str(tmp_path))

# ----------------------------------------------------------------------
# test_p1db.py    compression point of a power sweep
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import write_table
from meas import p1db
from meas.spicedata import MeasurementError

FREQUENCY = 2.2e9
LEVELS_DBM = np.arange(-40.0, -9.0, 2.0)


def level_runs(folder, gains_db, points=48, ac_gain_db=None, second_half_db=0.0):
    """One run folder a level, each holding a tone settled at a given gain
    (the second half of its window offset by second_half_db), and the ac
    point at 2.2 GHz in the first (the small-signal gain unless given)."""
    periods = p1db.SETTLE_PERIODS + p1db.WINDOW_PERIODS
    time = np.arange(periods * points + 1) / (FREQUENCY * points)
    phase = 2 * np.pi * FREQUENCY * time
    second_half = time >= (p1db.SETTLE_PERIODS + p1db.WINDOW_PERIODS // 2) / FREQUENCY
    folders = []
    for index, (dbm, gain_db) in enumerate(zip(LEVELS_DBM, gains_db)):
        where = folder / f"level_{index:02d}"
        where.mkdir()
        emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))
        gain = 10 ** ((gain_db + second_half * second_half_db) / 20)
        write_table(where / "tran.txt", [("time", time), ("v(src)", emf * np.sin(phase)),
                                         ("v(rfout)", 0.4 + gain * emf / 2 * np.sin(phase - 1.0))])
        folders.append(str(where))
    ac_gain_db = gains_db[0] if ac_gain_db is None else ac_gain_db
    (folder / "level_00" / "ac.txt").write_text(f"ac_gain = {10 ** (ac_gain_db / 20):.9e}\n")
    return folders


def compressed():
    gains = np.full(len(LEVELS_DBM), 14.0)
    gains[LEVELS_DBM >= -20] = [13.5, 12.8, 12.0, 11.0, 10.0, 9.0]
    return gains


def test_known_compression(tmp_path):
    figures, (power, gain) = p1db.measure(level_runs(tmp_path, compressed()))
    # 1 dB down (13.0 dB) lies between -20 dBm (0.5 dB) and -18 dBm (1.2 dB)
    assert figures["ip1db_dbm"] == pytest.approx(-20 + 2 * 0.5 / 0.7, abs=0.02)
    assert figures["gain_db"] == pytest.approx(14.0, abs=0.01)
    assert power[0] == pytest.approx(-40.0, abs=0.02)
    assert gain[-1] == pytest.approx(9.0, abs=0.01)


def test_compression_point_first_crossing():
    power = [-30.0, -28.0, -26.0, -24.0, -22.0, -20.0]
    gain = [10.0, 10.0, 10.0, 8.5, 10.0, 8.0]
    at, small = p1db.compression_point(power, gain)
    assert small == 10.0
    assert at == pytest.approx(-26 + 2 * 1.0 / 1.5)


def test_no_compression(tmp_path):
    with pytest.raises(MeasurementError, match="never falls"):
        p1db.measure(level_runs(tmp_path, np.full(len(LEVELS_DBM), 14.0)))


def test_falling_levels():
    with pytest.raises(MeasurementError, match="rise"):
        p1db.compression_point([-20.0, -22.0, -24.0, -26.0], [10.0, 10.0, 10.0, 8.0])


def test_available_power():
    assert p1db.available_dbm(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0)


def test_missing_output(tmp_path):
    (tmp_path / "level_00").mkdir()
    with pytest.raises(MeasurementError, match="missing"):
        p1db.level_point(str(tmp_path / "level_00"))


def test_too_few_levels(tmp_path):
    folders = level_runs(tmp_path, compressed())
    with pytest.raises(MeasurementError, match="only 4 levels"):
        p1db.measure(folders[:4])


def test_short_run_fails(tmp_path):
    folders = level_runs(tmp_path, compressed())
    with pytest.raises(MeasurementError, match="outside the run"):
        p1db.level_point(folders[0], settle_periods=p1db.SETTLE_PERIODS + 5)


def test_transient_against_ac(tmp_path):
    figures, _ = p1db.measure(level_runs(tmp_path, compressed(), ac_gain_db=14.3))
    assert figures["ac_gain_db"] == pytest.approx(14.3, abs=1e-6)
    assert figures["ac_delta_db"] == pytest.approx(0.3, abs=0.01)


def test_transient_above_ac(tmp_path):
    figures, _ = p1db.measure(level_runs(tmp_path, compressed(), ac_gain_db=13.8))
    assert figures["ac_delta_db"] == pytest.approx(0.2, abs=0.01)


@pytest.mark.parametrize("step_db", [0.2, -0.2])
def test_unsettled_window(tmp_path, step_db):
    figures, _ = p1db.measure(level_runs(tmp_path, compressed(), second_half_db=step_db))
    assert figures["halves_db"] == pytest.approx(0.2, abs=0.01)


def test_missing_ac_point(tmp_path):
    folders = level_runs(tmp_path, compressed())
    (tmp_path / "level_00" / "ac.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        p1db.measure(folders)


def test_garbled_ac_point(tmp_path):
    folders = level_runs(tmp_path, compressed())
    (tmp_path / "level_00" / "ac.txt").write_text("ac_gain = 5.0e+00 V\n")
    with pytest.raises(MeasurementError):
        p1db.measure(folders)

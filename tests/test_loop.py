# ----------------------------------------------------------------------
# test_loop.py    double injection on a loop with a known gain
# ----------------------------------------------------------------------
import numpy as np
import pytest

from conftest import write_table
from meas import loop
from meas.spicedata import MeasurementError

FREQUENCY = np.logspace(3, 10, 281)


def known_loop(folder, dc_gain=300.0, poles=(1e5, 5e6), driver=20e3, load=5e3, sign=1.0):
    """Driver v_a = -H v_b - Zd i_a into a load Zl; loop gain H Zl/(Zd + Zl)."""
    s = 1j * FREQUENCY
    h = sign * dc_gain / ((1 + s / (2 * np.pi * poles[0])) * (1 + s / (2 * np.pi * poles[1])))
    # voltage injection, v_b - v_a = 1, i_a = v_b / Zl
    vb = 1 / (1 + h + driver / load)
    va = vb - 1
    ia = vb / load
    write_table(folder / "voltage.txt", [("frequency", FREQUENCY), ("v(amp)", va),
                                         ("v(gn)", vb), ("i(vinj)", -ia)])
    # current injection of 1 into the load side
    v = load * driver / (driver + load * (1 + h))
    ia = -(1 + h) * v / driver
    write_table(folder / "current.txt", [("frequency", FREQUENCY), ("v(amp)", v),
                                         ("v(gn)", v), ("i(vinj)", -ia)])
    return h * load / (driver + load)


def expected_margin(gain):
    fine = np.logspace(3, 10, 200001)
    values = np.interp(np.log(fine), np.log(FREQUENCY), np.abs(gain))
    k = np.nonzero(values < 1)[0][0]
    phase = np.interp(np.log(fine[k]), np.log(FREQUENCY), np.unwrap(np.angle(gain)))
    return fine[k], 180 + np.degrees(phase)


def test_known_loop_gain(tmp_path):
    gain = known_loop(tmp_path)
    crossover, margin = expected_margin(gain)
    figures = loop.measure(str(tmp_path))
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(300 * 5 / 25), abs=0.01)
    assert figures["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert 20 < figures["pm_deg"] < 90


def test_positive_feedback_fails(tmp_path):
    known_loop(tmp_path, sign=-1.0)
    with pytest.raises(MeasurementError, match="not negative"):
        loop.measure(str(tmp_path))


def test_swapped_runs_give_another_answer(tmp_path):
    known_loop(tmp_path)
    right = loop.measure(str(tmp_path))
    (tmp_path / "voltage.txt").rename(tmp_path / "swap.txt")
    (tmp_path / "current.txt").rename(tmp_path / "voltage.txt")
    (tmp_path / "swap.txt").rename(tmp_path / "current.txt")
    try:
        wrong = loop.measure(str(tmp_path))
    except MeasurementError:
        return
    assert abs(wrong["pm_deg"] - right["pm_deg"]) > 5


def test_missing_run(tmp_path):
    known_loop(tmp_path)
    (tmp_path / "current.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        loop.measure(str(tmp_path))

# ----------------------------------------------------------------------
# test_function.py    transient gain of a tone that rings up
# ----------------------------------------------------------------------
import numpy as np
import pytest

from conftest import write_table, write_values
from meas import function
from meas.spicedata import MeasurementError

FREQUENCY = 2.2e9
EMF = 6.3246e-3


def tone(folder, gain_db, tau=1.45e-9, live=7e-4, stack=7e-4, ac_db=None):
    time = np.concatenate([np.linspace(0, 2.29e-6, 400),
                           2.29e-6 + np.arange(1, 70 * 64) / (FREQUENCY * 64)])
    after = np.clip(time - function.TONE_START_S, 0, None)
    phase = 2 * np.pi * FREQUENCY * after
    source = np.where(time > function.TONE_START_S, EMF * np.sin(phase), 0.0)
    envelope = 1 - np.exp(-after / tau)
    output = 0.35 + 10 ** (gain_db / 20) * EMF / 2 * envelope * np.sin(phase - 0.7)
    write_table(folder / "tran.txt", [("time", time), ("v(src)", source), ("v(rfout)", output),
                                      ("stack_a", np.full_like(time, stack))])
    write_values(folder / "op_live.txt", {"stack_a": live})
    write_values(folder / "ac.txt", {"ac_gain": 10 ** ((gain_db if ac_db is None else ac_db) / 20)})


def test_known_gain(tmp_path):
    tone(tmp_path, 13.0)
    figures = function.measure(str(tmp_path))
    assert figures["gain_db"] == pytest.approx(13.0, abs=0.01)
    assert figures["halves_db"] < 0.01
    assert figures["ac_delta_db"] < 0.01


def test_slow_ring_up_shows_in_halves(tmp_path):
    tone(tmp_path, 13.0, tau=6e-9)
    figures = function.measure(str(tmp_path))
    assert figures["halves_db"] > 0.05
    assert figures["gain_db"] < 13.0


def test_ac_difference(tmp_path):
    tone(tmp_path, 13.0, ac_db=13.5)
    assert function.measure(str(tmp_path))["ac_delta_db"] == pytest.approx(0.5, abs=0.01)


def test_dead_bias_fails(tmp_path):
    tone(tmp_path, 13.0, stack=0.0)
    with pytest.raises(MeasurementError, match="live operating point"):
        function.measure(str(tmp_path))


def test_missing_tone(tmp_path):
    tone(tmp_path, 13.0)
    path = tmp_path / "tran.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:450]) + "\n")
    with pytest.raises(MeasurementError, match="outside"):
        function.measure(str(tmp_path))

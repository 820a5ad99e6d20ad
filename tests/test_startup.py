# ----------------------------------------------------------------------
# test_startup.py    settle time of three enables and of the ramp
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import write_table, write_values
from meas import startup
from meas.spicedata import MeasurementError

VDD = 1.2
FINAL = 7e-4
RISES = (0.2e-6, 4.2e-6, 7.3e-6)
FALLS = (3.2e-6, 7.2e-6)
LIVE = {"stack_a": FINAL, "replica_a": FINAL / 12 / 1.08, "x_v": 0.998, "set_v": 1.001}


def enable_waveform(time):
    enable = np.zeros_like(time)
    for rise, fall in zip(RISES, FALLS + (1.0,)):
        enable[(time > rise) & (time < fall)] = VDD
    return enable


def trace(folder, taus, final=FINAL, ramp_tau=0.1e-6):
    """Stack current rising as 1 - exp(-t/tau) after each enable."""
    time = np.linspace(0, 13.3e-6, 26601)
    enable = enable_waveform(time)
    stack = np.zeros_like(time)
    for (rise, fall), tau in zip(zip(RISES, FALLS + (1.0,)), taus):
        on = (time > rise) & (time < fall)
        stack[on] = final * (1 - np.exp(-(time[on] - rise) / tau))
    after = time > startup.RAMP_END_S
    ramp = np.where(after, FINAL * (1 - np.exp(-(time - startup.RAMP_END_S) / ramp_tau)), 0.0)
    write_table(folder / "tran.txt", [("time", time), ("v(en)", enable), ("stack_a", stack),
                                      ("v(xdut.xcore.gn)", 0.9 * enable / VDD),
                                      ("v(vdd)", np.full_like(time, VDD)), ("ramp_a", ramp),
                                      ("v(vramp)", np.minimum(time / 10e-6, 1) * 1.14)])
    write_values(folder / "op_live.txt", LIVE)


@pytest.mark.parametrize("taus", [(0.3e-6, 0.1e-6, 0.05e-6), (0.05e-6, 0.1e-6, 0.3e-6)])
def test_worst_of_three_either_order(tmp_path, taus):
    trace(tmp_path, taus)
    figures = startup.measure(str(tmp_path))
    expected = max(taus) * math.log(1 / startup.BAND) * 1e6
    assert figures["settle_us"] == pytest.approx(expected, abs=0.002)
    assert figures["settle_first_us"] == pytest.approx(taus[0] * math.log(50) * 1e6, abs=0.002)
    assert figures["enables_started"] == 3
    assert figures["headroom_mv"] == pytest.approx(300.0, abs=0.1)
    assert figures["replica_ratio"] == pytest.approx(1.08)
    assert figures["loop_error_mv"] == pytest.approx(3.0)
    assert figures["ramp_settle_us"] == pytest.approx(0.1 * math.log(50), abs=0.002)


def test_flat_zero_trace_is_not_settled(tmp_path):
    trace(tmp_path, (0.1e-6,) * 3, final=0.0)
    figures = startup.measure(str(tmp_path))
    assert figures["enables_started"] == 0
    assert figures["settle_us"] >= 3.0


def test_half_started_is_not_settled(tmp_path):
    trace(tmp_path, (0.1e-6,) * 3, final=0.55 * FINAL)
    assert startup.measure(str(tmp_path))["settle_us"] >= 3.0


def test_edges_are_not_swapped():
    time = np.linspace(0, 1, 11)
    signal = np.array([0, 0, 1, 1, 1, 0, 0, 1, 1, 0, 0], dtype=float)
    rises, falls = startup.edges(time, signal, 0.5)
    assert rises == pytest.approx([0.15, 0.65])
    assert falls == pytest.approx([0.45, 0.85])


def test_two_enables_fail(tmp_path):
    trace(tmp_path, (0.1e-6,) * 3)
    path = tmp_path / "tran.txt"
    lines = path.read_text().splitlines()
    cut = [line for line in lines[1:] if float(line.split()[0]) < 6e-6]
    path.write_text("\n".join([lines[0]] + cut) + "\n")
    with pytest.raises(MeasurementError, match="three enables"):
        startup.measure(str(tmp_path))


def test_dead_live_point(tmp_path):
    trace(tmp_path, (0.1e-6,) * 3)
    write_values(tmp_path / "op_live.txt", dict(LIVE, stack_a=0.0))
    with pytest.raises(MeasurementError, match="no current"):
        startup.measure(str(tmp_path))

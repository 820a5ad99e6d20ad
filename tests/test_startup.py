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
REST = 3e-4
LIVE = {"stack_a": FINAL, "supply_a": FINAL + REST, "x_v": 0.998, "set_v": 1.001}
COPY = {"copy_stack_a": FINAL, "replica_a": FINAL / 24 / 1.08}

# a stack of 24 NMOS fingers on GN and 48 PMOS fingers, replica of one and two
NETLIST = """.subckt himra_stack RFIN DN DP GN OUTC VSS
XMN DN GN XS VSS sg13_lv_nmos w=156u l=0.3u ng=24 m=1 rfmode=1
XMP DP VSS XS XS sg13_lv_pmos w=480u l=0.13u ng=48 m=1 rfmode=1
XCIN RFIN XS cap_cmim w=58u l=58u m=1
.ends
.subckt himra_bias PBIAS NBIAS GN GREP ENB RRET VDD VSS
XMRN X GREP XR VSS sg13_lv_nmos w=6.5u l=0.3u ng=1 m=1
XMRP RRET VSS XR XR sg13_lv_pmos w=20u l=0.13u
+ ng=2 m=1
XMI1 D1 XL TAIL VSS sg13_lv_nmos w=40u l=1u ng=4 m=1
.ends
"""


def enable_waveform(time):
    enable = np.zeros_like(time)
    for rise, fall in zip(RISES, FALLS + (1.0,)):
        enable[(time > rise) & (time < fall)] = VDD
    return enable


def rising(time, taus, final):
    """A current rising as 1 - exp(-t/tau) after each enable."""
    current = np.zeros_like(time)
    for (rise, fall), tau in zip(zip(RISES, FALLS + (1.0,)), taus):
        on = (time > rise) & (time < fall)
        current[on] = final * (1 - np.exp(-(time[on] - rise) / tau))
    return current


def ramped(time, tau, final):
    after = time > startup.RAMP_END_S
    return np.where(after, final * (1 - np.exp(-(time - startup.RAMP_END_S) / tau)), 0.0)


def trace(folder, taus, final=FINAL, ramp_tau=0.1e-6, rest_taus=(0.1e-6,) * 3, rest=REST,
          rest_ramp_tau=0.1e-6):
    """Stack current and the rest of the supply current rising after each
    enable and after the ramp."""
    time = np.linspace(0, 13.3e-6, 26601)
    enable = enable_waveform(time)
    stack = rising(time, taus, final)
    ramp = ramped(time, ramp_tau, FINAL)
    write_table(folder / "tran.txt", [("time", time), ("v(en)", enable), ("stack_a", stack),
                                      ("v(xdut.xcore.gn)", 0.9 * enable / VDD),
                                      ("v(vdd)", np.full_like(time, VDD)), ("ramp_a", ramp),
                                      ("v(vramp)", np.minimum(time / 10e-6, 1) * 1.14),
                                      ("supply_a", stack + rising(time, rest_taus, rest)),
                                      ("ramp_supply_a", ramp + ramped(time, rest_ramp_tau, REST))])
    write_values(folder / "op_live.txt", LIVE)
    write_values(folder / "op_replica.txt", COPY)
    (folder / "cells.spice").write_text(NETLIST)


@pytest.mark.parametrize("taus", [(0.3e-6, 0.1e-6, 0.05e-6), (0.05e-6, 0.1e-6, 0.3e-6)])
def test_worst_of_three_either_order(tmp_path, taus):
    trace(tmp_path, taus)
    figures = startup.measure(str(tmp_path))
    expected = max(taus) * math.log(1 / startup.BAND) * 1e6
    assert figures["settle_us"] == pytest.approx(expected, abs=0.002)
    assert figures["settle_first_us"] == pytest.approx(taus[0] * math.log(50) * 1e6, abs=0.002)
    assert figures["enables_started"] == 3
    assert figures["headroom_mv"] == pytest.approx(300.0, abs=0.1)
    assert figures["replica_scale"] == pytest.approx(24.0)
    assert figures["replica_ratio"] == pytest.approx(1.08)
    assert figures["loop_error_mv"] == pytest.approx(3.0)
    assert figures["ramp_settle_us"] == pytest.approx(0.1 * math.log(50), abs=0.002)


@pytest.mark.parametrize("rest_taus", [(0.3e-6, 0.1e-6, 0.05e-6), (0.05e-6, 0.1e-6, 0.3e-6)])
def test_rest_of_the_supply_worst_of_three(tmp_path, rest_taus):
    trace(tmp_path, (0.1e-6,) * 3, rest_taus=rest_taus, rest_ramp_tau=0.2e-6)
    figures = startup.measure(str(tmp_path))
    assert figures["rest_settle_us"] == pytest.approx(0.3 * math.log(50), abs=0.002)
    assert figures["rest_ramp_settle_us"] == pytest.approx(0.2 * math.log(50), abs=0.002)
    assert figures["settle_us"] == pytest.approx(0.1 * math.log(50), abs=0.002)


def test_rest_that_never_starts_is_not_settled(tmp_path):
    trace(tmp_path, (0.1e-6,) * 3, rest=0.0)
    assert startup.measure(str(tmp_path))["rest_settle_us"] >= 3.0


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


def test_extracted_fingers_add_up():
    """Extraction writes one line per finger, drain and source either way."""
    fingers = "\n".join(f"X{k} {'DN GN xs' if k % 2 else 'xs GN DN'} VSS sg13_lv_nmos w=6.5u l=0.3u"
                        for k in range(24))
    pmos = "\n".join(f"X{k + 24} xs VSS DP xs sg13_lv_pmos w=10u l=0.13u" for k in range(48))
    text = (".subckt himra_stack RFIN DN DP GN OUTC VSS\n" + fingers + "\n" + pmos + "\n.ends\n"
            + NETLIST.split(".ends\n", 1)[1])
    assert startup.replica_scale(text) == pytest.approx(24.0)


def test_replica_of_another_scale_fails():
    text = NETLIST.replace("w=6.5u l=0.3u ng=1", "w=13u l=0.3u ng=1")
    with pytest.raises(MeasurementError, match="1/12"):
        startup.replica_scale(text)


def test_replica_of_another_length_fails():
    text = NETLIST.replace("w=6.5u l=0.3u ng=1", "w=6.5u l=0.5u ng=1")
    with pytest.raises(MeasurementError, match="length"):
        startup.replica_scale(text)


def test_netlist_without_replica_fails():
    text = NETLIST.replace("RRET VSS XR XR", "VSS VSS XR XR")
    with pytest.raises(MeasurementError, match="no PMOS"):
        startup.replica_scale(text)


def test_missing_netlist(tmp_path):
    trace(tmp_path, (0.1e-6,) * 3)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        startup.measure(str(tmp_path))


def test_dead_replica(tmp_path):
    trace(tmp_path, (0.1e-6,) * 3)
    write_values(tmp_path / "op_replica.txt", dict(COPY, replica_a=0.0))
    with pytest.raises(MeasurementError, match="no current"):
        startup.measure(str(tmp_path))

# ----------------------------------------------------------------------
# test_bypass.py    bypass match, mode changes and starts
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import run_ngspice, write_table, write_values
from meas import bypass, bypass_sweep, function, function_bypass, mode, p1db, startup_bypass
from meas.spicedata import MeasurementError

VDD = 1.2
STACK = 5.6e-4
SUPPLY = 2.9e-4
OPERATING = {"stack_a": 1e-8, "supply_a": SUPPLY, "rfout_v": 0.5}


# ======================================================================
# bypass bench
# ======================================================================
@pytest.fixture
def series_resistor(tmp_path):
    run_ngspice("series_resistor.sp", str(tmp_path))
    write_values(tmp_path / "op_live.txt", OPERATING)
    write_values(tmp_path / "op_zero.txt", OPERATING)
    return tmp_path


def test_bypass_known_two_port(series_resistor):
    figures = bypass.measure(str(series_resistor))
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 / 3), abs=0.01)
    assert figures["gain_2g0_db"] == pytest.approx(20 * math.log10(2 / 3), abs=0.01)
    assert figures["zin_re_2g2_ohm"] == pytest.approx(100.0, abs=0.1)
    assert figures["supply_ua"] == pytest.approx(290.0)


def test_bypass_dead_reference_fails(series_resistor):
    write_values(series_resistor / "op_live.txt", dict(OPERATING, supply_a=2e-5))
    with pytest.raises(MeasurementError, match="buffer is not running"):
        bypass.measure(str(series_resistor))


def test_bypass_zero_state_apart_fails(series_resistor):
    write_values(series_resistor / "op_zero.txt", dict(OPERATING, supply_a=1e-5))
    with pytest.raises(MeasurementError, match="zero state"):
        bypass.measure(str(series_resistor))


def test_bypass_stack_left_on_fails(series_resistor):
    write_values(series_resistor / "op_live.txt", dict(OPERATING, stack_a=STACK))
    write_values(series_resistor / "op_zero.txt", dict(OPERATING, stack_a=STACK))
    with pytest.raises(MeasurementError, match="stack carries"):
        bypass.measure(str(series_resistor))


def test_bypass_missing_sweep_fails(series_resistor):
    (series_resistor / "ac.txt").unlink()
    with pytest.raises(MeasurementError):
        bypass.measure(str(series_resistor))


# ======================================================================
# mode bench
# ======================================================================
BYP_LOW_AT, ENABLE_AT, ENTRY_AT, EXIT_AT, END = 0.15e-6, 0.2e-6, 3.2e-6, 6.2e-6, 8.2e-6


def mode_trace(folder, exit_tau=0.2e-6, entry_tau=5e-9, rfout_bypass=0.49, rfout_amplifier=0.50,
               bypass_supply=SUPPLY, amplifier_stack=STACK):
    time = np.linspace(0, END, 82001)
    enable = np.where(time > ENABLE_AT, VDD, 0.0)
    pin = np.where((time > BYP_LOW_AT) & (time < ENTRY_AT) | (time > EXIT_AT), 0.0, VDD)
    stack = np.zeros_like(time)
    start = (time > ENABLE_AT) & (time < ENTRY_AT)
    stack[start] = STACK * (1 - np.exp(-(time[start] - ENABLE_AT) / 0.1e-6))
    bypass = (time >= ENTRY_AT) & (time <= EXIT_AT)
    stack[bypass] = STACK * np.exp(-(time[bypass] - ENTRY_AT) / entry_tau)
    back = time > EXIT_AT
    stack[back] = amplifier_stack * (1 - np.exp(-(time[back] - EXIT_AT) / exit_tau))
    supply = np.where(time > ENABLE_AT, bypass_supply, 1e-8) + stack
    rfout = np.where(bypass, rfout_bypass, rfout_amplifier)
    write_table(folder / "tran.txt", [("time", time), ("v(en)", enable), ("v(byp)", pin),
                                      ("stack_a", stack), ("supply_a", supply), ("v(rfout)", rfout)])
    write_values(folder / "op_amplifier.txt", {"stack_a": STACK, "supply_a": STACK + SUPPLY,
                                               "rfout_v": rfout_amplifier})
    write_values(folder / "op_bypass.txt", OPERATING)


def test_mode_known_times(tmp_path):
    mode_trace(tmp_path)
    figures = mode.measure(str(tmp_path))
    assert figures["exit_us"] == pytest.approx(0.2 * math.log(1 / 0.02), rel=0.01)
    assert figures["entry_us"] == pytest.approx(0.005 * math.log(1 / mode.ENTRY_SHARE), rel=0.02)
    assert figures["power_mw"] == pytest.approx(VDD * SUPPLY * 1e3, rel=1e-3)
    assert figures["standby_ua"] == pytest.approx(0.01, rel=1e-3)


def test_mode_steps_keep_their_signs(tmp_path):
    mode_trace(tmp_path, rfout_bypass=0.49, rfout_amplifier=0.52)
    figures = mode.measure(str(tmp_path))
    assert figures["rfout_entry_step_mv"] == pytest.approx(-30.0, abs=0.01)
    assert figures["rfout_exit_step_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["rfout_entry_glitch_mv"] == pytest.approx(30.0, abs=0.01)


def test_mode_rfout_recovery():
    time = np.linspace(0, 1e-6, 10001)
    rfout = 0.5 - 0.4 * np.exp(-time / 0.1e-6)
    assert mode.recovery_time(time, rfout, 0.0, 1e-6, 0.5) == pytest.approx(0.1e-6 * math.log(40), rel=1e-3)
    assert mode.recovery_time(time, rfout + 0.05, 0.0, 1e-6, 0.5) == pytest.approx(1e-6)


def test_mode_stack_that_never_stops_fails(tmp_path):
    mode_trace(tmp_path, entry_tau=1e-3)
    with pytest.raises(MeasurementError, match="supply current in bypass|stack carries"):
        mode.measure(str(tmp_path))


def test_mode_entry_time_is_read_to_under_one_percent():
    time = np.linspace(0, 1e-6, 10001)
    stack = STACK * np.exp(-time / 0.1e-6)
    assert mode.entry_time(time, stack, 0.0, 1e-6, STACK) == pytest.approx(0.1 * math.log(100) * 1e-6,
                                                                           rel=1e-3)
    assert mode.entry_time(time, np.full_like(time, STACK), 0.0, 1e-6, STACK) == pytest.approx(1e-6)


def test_mode_dead_buffer_fails(tmp_path):
    mode_trace(tmp_path, bypass_supply=2e-5)
    with pytest.raises(MeasurementError, match="supply current in bypass"):
        mode.measure(str(tmp_path))


def test_mode_stack_that_never_starts_fails(tmp_path):
    mode_trace(tmp_path, amplifier_stack=1e-5)
    with pytest.raises(MeasurementError, match="does not reach"):
        mode.measure(str(tmp_path))


def test_mode_missing_edge_fails(tmp_path):
    mode_trace(tmp_path)
    path = tmp_path / "tran.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:50000]) + "\n")
    with pytest.raises(MeasurementError, match="expected BYP"):
        mode.measure(str(tmp_path))


# ======================================================================
# startup bench in bypass
# ======================================================================
RISES = (0.2e-6, 4.2e-6, 7.3e-6)
FALLS = (3.2e-6, 7.2e-6)


def start_trace(folder, taus, finals=(SUPPLY,) * 3, ramp_final=SUPPLY, stack=0.0):
    time = np.linspace(0, 13.3e-6, 26601)
    enable = np.zeros_like(time)
    supply = np.zeros_like(time)
    for rise, fall, tau, final in zip(RISES, FALLS + (1.0,), taus, finals):
        on = (time > rise) & (time < fall)
        enable[on] = VDD
        supply[on] = final * (1 - np.exp(-(time[on] - rise) / tau))
    after = time > 10e-6
    ramp = np.where(after, ramp_final * (1 - np.exp(-(time - 10e-6) / 0.1e-6)), 0.0)
    write_table(folder / "tran.txt", [
        ("time", time), ("v(en)", enable), ("v(vdd)", np.full_like(time, VDD)),
        ("supply_a", supply), ("stack_a", np.full_like(time, stack)), ("v(rfout)", 0.5 * enable / VDD),
        ("v(vramp)", np.minimum(time / 10e-6, 1) * 1.14), ("ramp_supply_a", ramp),
        ("ramp_stack_a", np.zeros_like(time)), ("v(rfoutr)", np.where(after, 0.5, 0.0))])
    write_values(folder / "op_live.txt", OPERATING)


@pytest.mark.parametrize("taus", [(0.3e-6, 0.1e-6, 0.05e-6), (0.05e-6, 0.1e-6, 0.3e-6)])
def test_start_worst_of_three_either_order(tmp_path, taus):
    start_trace(tmp_path, taus)
    figures = startup_bypass.measure(str(tmp_path))
    assert figures["settle_us"] == pytest.approx(0.3 * math.log(1 / 0.02), rel=0.01)
    assert figures["enables_started"] == 3
    assert figures["ramp_started"] == 1


def test_start_dead_enable_counts(tmp_path):
    start_trace(tmp_path, (0.1e-6,) * 3, finals=(SUPPLY, 1e-6, SUPPLY))
    figures = startup_bypass.measure(str(tmp_path))
    assert figures["enables_started"] == 2


def test_start_dead_ramp_counts(tmp_path):
    start_trace(tmp_path, (0.1e-6,) * 3, ramp_final=1e-6)
    assert startup_bypass.measure(str(tmp_path))["ramp_started"] == 0


def test_start_stack_on_in_bypass_fails(tmp_path):
    start_trace(tmp_path, (0.1e-6,) * 3, stack=STACK)
    with pytest.raises(MeasurementError, match="stack carries"):
        startup_bypass.measure(str(tmp_path))


def test_start_two_enables_fail(tmp_path):
    start_trace(tmp_path, (0.1e-6,) * 3)
    path = tmp_path / "tran.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:14000]) + "\n")
    with pytest.raises(MeasurementError, match="three enables"):
        startup_bypass.measure(str(tmp_path))


# ======================================================================
# function bench in bypass and the sweep's levels
# ======================================================================
def bypass_tone(folder, gain_db, supply=SUPPLY, stack=1e-9):
    frequency, emf = 2.2e9, 0.2
    time = np.concatenate([np.linspace(0, 2.29e-6, 400), 2.29e-6 + np.arange(1, 70 * 64) / (frequency * 64)])
    after = np.clip(time - function.TONE_START_S, 0, None)
    phase = 2 * np.pi * frequency * after
    source = np.where(time > function.TONE_START_S, emf * np.sin(phase), 0.0)
    output = 0.5 + 10 ** (gain_db / 20) * emf / 2 * np.sin(phase + 0.4) * (after > 0)
    write_table(folder / "tran.txt", [("time", time), ("v(src)", source), ("v(rfout)", output),
                                      ("supply_a", np.full_like(time, supply)),
                                      ("stack_a", np.full_like(time, stack))])
    write_values(folder / "op_live.txt", {"supply_a": SUPPLY, "stack_a": 1e-9})
    write_values(folder / "ac.txt", {"ac_gain": 10 ** (gain_db / 20)})


def test_function_bypass_known_gain(tmp_path):
    bypass_tone(tmp_path, -3.5)
    figures = function_bypass.measure(str(tmp_path))
    assert figures["gain_db"] == pytest.approx(-3.5, abs=0.01)
    assert figures["ac_delta_db"] < 0.01


def test_function_bypass_stack_on_fails(tmp_path):
    bypass_tone(tmp_path, -3.5, stack=STACK)
    with pytest.raises(MeasurementError, match="stack carries"):
        function_bypass.measure(str(tmp_path))


def test_function_bypass_dead_buffer_fails(tmp_path):
    bypass_tone(tmp_path, -3.5, supply=1e-5)
    with pytest.raises(MeasurementError, match="supply current"):
        function_bypass.measure(str(tmp_path))


def test_sweep_levels_rise_in_steps():
    assert bypass_sweep.levels(3) == [-14.0, -11.0, -8.0]
    assert bypass_sweep.more_levels(6, True) == 0
    assert bypass_sweep.more_levels(6, False) == bypass_sweep.MORE_LEVELS
    top = int(round((bypass_sweep.TOP_DBM - bypass_sweep.FIRST_DBM) / bypass_sweep.STEP_DB)) + 1
    assert bypass_sweep.more_levels(top, False) == 0


LEVELS_DBM = np.arange(-14.0, 8.0, 3.0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_departure_either_way(sign):
    """A gain that moves 0.5 dB at +1 dBm and 2 dB at +4 dBm departs 1 dB at
    +2 dBm, rising or falling."""
    gain = np.full(LEVELS_DBM.size, -3.6)
    gain[LEVELS_DBM == 1.0] += sign * 0.5
    gain[LEVELS_DBM == 4.0] += sign * 2.0
    gain[LEVELS_DBM == 7.0] += sign * 3.0
    point, small_signal, found = p1db.deviation_point(LEVELS_DBM, gain)
    assert point == pytest.approx(2.0, abs=1e-9)
    assert small_signal == pytest.approx(-3.6)
    assert found == sign


def test_departure_not_reached_fails():
    with pytest.raises(MeasurementError, match="never departs"):
        p1db.deviation_point(LEVELS_DBM, np.full(LEVELS_DBM.size, -3.6))


def test_departure_levels_out_of_order_fail():
    with pytest.raises(MeasurementError, match="do not rise"):
        p1db.deviation_point(LEVELS_DBM[::-1], np.full(LEVELS_DBM.size, -3.6))

# ----------------------------------------------------------------------
# test_model.py    compression, intercept and fit readers of the model
# ----------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_table, write_values
from meas import intercept, model, p1db
from meas.spicedata import MeasurementError

FREQUENCY = 2.2e9
A1 = 8.0
A3 = 40.0


def polynomial(a1, a3):
    return lambda x: a1 * x + a3 * x ** 3


def available_dbm(amplitude):
    """Available power of a source whose EMF is twice the amplitude."""
    return 10 * math.log10((2 * amplitude) ** 2 / (8 * 50) / 1e-3)


def stepped_tone(folder, levels_dbm, transfer, points=32):
    """The p1db record of a memoryless transfer driven from a matched source."""
    slot = p1db.LEVEL_PERIODS / FREQUENCY
    time = np.arange(len(levels_dbm) * p1db.LEVEL_PERIODS * points + 1) / (FREQUENCY * points)
    level = np.minimum((time / slot).astype(int), len(levels_dbm) - 1)
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(levels_dbm)[level] / 10))
    source = emf * np.sin(2 * np.pi * FREQUENCY * time)
    write_table(os.path.join(folder, "tran.txt"),
                [("time", time), ("v(src)", source), ("v(rfout)", transfer(source / 2))])
    write_values(os.path.join(folder, "ac.txt"), {"ac_gain": transfer(1e-6) / 1e-6})


def two_tones(levels_dbm, transfer, low=2.19e9, high=2.21e9, slot=200e-9, points=32):
    time = np.arange(int(len(levels_dbm) * slot * high * points) + 1) / (high * points)
    level = np.minimum((time / slot).astype(int), len(levels_dbm) - 1)
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(levels_dbm)[level] / 10))
    source = emf * (np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time))
    return time, source, transfer(source / 2)


# ======================================================================
# Compression and intercept of a known polynomial
# ======================================================================
def test_cubic_compression_point(tmp_path):
    levels = np.arange(-30.0, 0.0, 0.5)
    stepped_tone(tmp_path, levels, polynomial(A1, -A3))
    ip1db, small_signal = p1db.compression_point(*p1db.curve(str(tmp_path)))
    # a1 + 3/4 a3 A^2 is 1 dB under a1
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) * A1 / (0.75 * A3))
    assert ip1db == pytest.approx(available_dbm(amplitude), abs=0.05)
    assert small_signal == pytest.approx(20 * math.log10(A1), abs=0.01)


def test_expanding_cubic_has_no_compression_point(tmp_path):
    levels = np.arange(-30.0, 0.0, 0.5)
    stepped_tone(tmp_path, levels, polynomial(A1, A3))
    with pytest.raises(MeasurementError, match="never falls 1 dB"):
        p1db.compression_point(*p1db.curve(str(tmp_path)))


@pytest.mark.parametrize("sign", [-1, 1])
def test_cubic_intercept(sign):
    levels = np.arange(-45.0, -14.0, 3.0)
    time, source, output = two_tones(levels, polynomial(A1, sign * A3))
    power, fundamental, third = intercept.tones(time, source, output, 2.19e9, 2.21e9, 200e-9,
                                                100e-9, len(levels))
    iip3, points = intercept.intercept(power, fundamental, third)
    # the slope-1 and slope-3 lines of a cubic meet at A^2 = 4/3 a1/a3
    assert iip3 == pytest.approx(available_dbm(math.sqrt(4 / 3 * A1 / A3)), abs=0.1)
    assert points >= 3


def test_intercept_of_given_lines():
    power = np.arange(-40.0, -24.0, 2.0)
    # gain 15 dB, third-order product 3 P + 10: lines meet at -(15 - (-10))... at P = 2.5 dBm
    iip3, points = intercept.intercept(power, power + 15, 3 * power + 10)
    assert iip3 == pytest.approx(2.5)
    assert points == power.size


def test_intercept_needs_a_small_signal_range():
    power = np.arange(-40.0, -24.0, 2.0)
    fundamental = power + 15 - np.linspace(0, 3, power.size)
    with pytest.raises(MeasurementError, match="small-signal range"):
        intercept.intercept(power, fundamental, 3 * power + 10)


def test_intercept_refuses_a_wrong_slope():
    power = np.arange(-40.0, -24.0, 2.0)
    with pytest.raises(MeasurementError, match="third-order product rises"):
        intercept.intercept(power, power + 15, 2 * power + 10)


def test_tone_window_must_hold_whole_periods():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError, match="periods"):
        intercept.tone(time, np.sin(time), 2.195e9, 0, 100.3e-9)


# ======================================================================
# Simulator output that is missing or garbled
# ======================================================================
def test_missing_block_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        model.follower_response(str(tmp_path))
    with pytest.raises(MeasurementError, match="missing"):
        model.stack_linear(str(tmp_path), model.lna_passives(os.path.join(ROOT, "spice", "himra.spice")))


def test_garbled_block_run_fails(tmp_path):
    (tmp_path / "tran.txt").write_text("time v(outc) v(rfout)\n0 0.1 0.2\n1e-12 nan 0.3\n")
    with pytest.raises(MeasurementError, match="not a number|not finite"):
        model.follower_response(str(tmp_path))
    (tmp_path / "tran.txt").write_text("time v(outc) v(rfout)\n0 0.1\n")
    with pytest.raises(MeasurementError, match="columns"):
        model.follower_response(str(tmp_path))


def test_short_block_run_fails(tmp_path):
    time = np.linspace(0, 50e-9, 2001)
    write_table(tmp_path / "tran.txt", [("time", time), ("v(outc)", np.sin(time)),
                                       ("v(rfout)", np.sin(time))])
    with pytest.raises(MeasurementError, match="outside the run"):
        model.follower_response(str(tmp_path))


def test_failed_simulation_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nR1 a 0 nosuchmodel_value\n.control\nop\n.endc\n.end\n")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* empty\n")
    netlist.write_text("* empty\n")
    with pytest.raises(MeasurementError, match="ngspice failed"):
        model.simulate(str(deck), str(tmp_path / "run"), str(header), str(netlist))


def test_command_needs_its_run_folder():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "meas.model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# ======================================================================
# The model's passives follow himra
# ======================================================================
def test_passives_of_himra():
    passives = model.lna_passives(os.path.join(ROOT, "spice", "himra.spice"))
    assert passives["l_tank"] == pytest.approx(7e-9)
    assert passives["r_tank"] == pytest.approx(2 * math.pi * 2.2e9 * 7e-9 / 10, rel=1e-3)
    assert passives["c_pad"] == pytest.approx(100e-15)
    assert 45e-15 <= passives["c_tank"] <= 85e-15


def test_unequal_tanks_fail(tmp_path):
    with open(os.path.join(ROOT, "spice", "himra.spice")) as handle:
        text = handle.read()
    path = tmp_path / "himra.spice"
    path.write_text(text.replace("XCTP  DP   VSS  cparasitic C=65f", "XCTP  DP   VSS  cparasitic C=55f"))
    with pytest.raises(MeasurementError, match="differ"):
        model.lna_passives(str(path))


def test_spice_numbers():
    assert model.spice_number("7n") == pytest.approx(7e-9)
    assert model.spice_number("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(MeasurementError):
        model.spice_number("7 nH")


def test_stack_run_short_of_the_second_harmonic_fails(tmp_path):
    for name in ("drive", "inject_dn", "inject_dp", "inject_outc"):
        write_table(tmp_path / f"{name}.txt",
                    [("frequency", [2.2e9])] + [(f"v({node})", [1 + 1j]) for node in model.NODES])
    with pytest.raises(MeasurementError, match="row 3 is needed"):
        model.stack_matrix(str(tmp_path), 2)


# ======================================================================
# Push-pull follower
# ======================================================================
PUSH_GM = 5e-3
PULL_GM = 0.7e-3
COUPLING = 0.95


def follower_block(folder, supply_a=330e-6, push_gm=PUSH_GM):
    """Block run of a follower whose two-ports, free and with PGATE held,
    and whose PGATE coupling are known."""
    omega = 2 * math.pi * FREQUENCY

    def two_port(g_f):
        admittance = np.array([[1e-4 + 1j * omega * 100e-15, -1j * omega * 50e-15],
                               [-g_f - 1j * omega * 50e-15, g_f + 1e-3 + 1j * omega * 70e-15]])
        return np.linalg.inv(admittance)

    impedance = two_port(PUSH_GM + COUPLING * PULL_GM)
    held = two_port(push_gm)
    # PGATE follows OUTC through XC4 and RFOUT through XM7's gate
    pgate = COUPLING * impedance[0] + 0.01 * impedance[1]
    for name, column in (("outc", 0), ("out", 1)):
        write_table(folder / f"inject_{name}.txt",
                    [("frequency", [FREQUENCY]), ("v(outc)", [impedance[0, column]]),
                     ("v(rfout)", [impedance[1, column]]), ("v(xbuffer.pgate)", [pgate[column]])])
        write_table(folder / f"held_{name}.txt",
                    [("frequency", [FREQUENCY]), ("v(outc)", [held[0, column]]),
                     ("v(rfout)", [held[1, column]])])
    write_table(folder / "zout.txt", [("frequency", [FREQUENCY]), ("v(rfout)", [1 + 0.5j]),
                                      ("i(vload)", [0j])])
    write_values(folder / "noise_out.txt", {"onoise_spectrum": 1e-9})
    write_values(folder / "op.txt", {"buffer_a": supply_a})


def test_follower_splits_g_f_between_push_and_pull(tmp_path):
    follower_block(tmp_path)
    parameters, bias = model.buffer_linear(str(tmp_path))
    share = COUPLING * PULL_GM / (PUSH_GM + COUPLING * PULL_GM)
    assert parameters["g_f"] == pytest.approx(PUSH_GM + COUPLING * PULL_GM)
    assert bias["coupling"] == pytest.approx(COUPLING)
    assert parameters["pull_share"] == pytest.approx(share)
    assert bias["i_rest"] == pytest.approx(330e-6)


def test_push_above_the_whole_follower_fails(tmp_path):
    follower_block(tmp_path, push_gm=2 * PUSH_GM)
    with pytest.raises(MeasurementError, match="push carries"):
        model.buffer_linear(str(tmp_path))


def test_follower_without_current_fails(tmp_path):
    follower_block(tmp_path, supply_a=0.0)
    with pytest.raises(MeasurementError, match="no current"):
        model.buffer_linear(str(tmp_path))


def stand_in_follower(monkeypatch, offset_db):
    """A follower whose compression grows with the drive over its rest
    current, and whose small-signal gain sits offset_db off the target."""
    amplitude = 0.02 * 10 ** (np.arange(model.SWEEP_LEVELS) * 2 / 20)
    trials = []

    def gain(trial):
        scale = 0.5 * (trial["i_rest"] / 250e-6) * trial["alpha"]
        return 10 ** ((offset_db - (amplitude / scale) ** 2) / 20)

    monkeypatch.setattr(model, "follower_response", lambda folder: gain(trials[-1]))
    return gain, lambda folder, trial: trials.append(trial)


def test_follower_fit_ignores_the_small_signal_offset(monkeypatch):
    gain, run_model = stand_in_follower(monkeypatch, 0.3)
    truth = {"i_rest": 252e-6, "alpha": 3.0}
    target = gain(truth) / 10 ** (0.3 / 20)
    knee, worst_db, runs = model.fit_follower("", target, {}, {"i_rest": 252e-6}, run_model)
    assert worst_db < 0.01
    assert runs <= model.FOLLOWER_FIT_RUNS
    assert knee["alpha"] == pytest.approx(3.0, rel=0.01)


def test_follower_fit_keeps_the_drawn_rest_current(monkeypatch):
    gain, run_model = stand_in_follower(monkeypatch, 0.0)
    target = gain({"i_rest": 252e-6, "alpha": 1.5})
    knee, _, _ = model.fit_follower("", target, {}, {"i_rest": 252e-6}, run_model)
    assert knee["i_rest"] == 252e-6
    assert knee["alpha"] == pytest.approx(1.5, rel=0.01)


def test_follower_fit_stops_at_its_run_count(monkeypatch):
    gain, run_model = stand_in_follower(monkeypatch, 0.0)
    target = gain({"i_rest": 252e-6, "alpha": 4.0})
    monkeypatch.setattr(model, "FOLLOWER_FIT_RUNS", 3)
    with pytest.raises(MeasurementError, match="more than 3 model runs"):
        model.fit_follower("", target, {}, {"i_rest": 252e-6}, run_model)


# ======================================================================
# Drain noise of the stack
# ======================================================================
STACK_NAMES = {"nmos": ["onoise_n.xstack.x{}.nsg13_lv_nmos", "onoise_r.xstack.x{}.rgate"],
               "pmos": ["onoise_n.xstack.x{}.nsg13_lv_pmos"]}


def stack_noise_run(folder, nmos, pmos, bias=0.0, tanks=1e-18):
    """The stack's noise at OUTC from two NMOS and two PMOS fingers, an
    NMOS finger's gate resistor, the bias cell and the tanks, in V^2/Hz."""
    values, finger = {}, 0
    for kind, power in (("nmos", nmos), ("pmos", pmos)):
        for _ in range(2):
            names = [name.format(finger) for name in STACK_NAMES[kind]]
            for name in names:
                values[name] = math.sqrt(power / 2 / len(names))
                values[name + "_id"] = values[name]
            finger += 1
    values["onoise_n.xbias.xm1.nsg13_lv_nmos"] = math.sqrt(bias / 2)
    values["onoise_r.xstack.x9.r1"] = math.sqrt(bias / 2)
    values["onoise_rtn"] = values["onoise_rtp"] = math.sqrt(tanks / 2)
    values["onoise_spectrum"] = math.sqrt(nmos + pmos + bias + tanks)
    write_values(folder / "noise_outc.txt", values)


def outc_impedance():
    impedance = np.zeros((4, 3), dtype=complex)
    impedance[3, 1:3] = [50 + 20j, 40 - 10j]
    return impedance


def test_drain_noise_from_known_devices(tmp_path):
    stack_noise_run(tmp_path, nmos=4e-18, pmos=1e-18)
    densities, bias_share = model.stack_noise(str(tmp_path), outc_impedance())
    assert densities["s_n"] == pytest.approx(4e-18 / abs(50 + 20j) ** 2)
    assert densities["s_p"] == pytest.approx(1e-18 / abs(40 - 10j) ** 2)
    assert bias_share == pytest.approx(0.0, abs=1e-9)


def test_bias_noise_is_booked_to_mn(tmp_path):
    stack_noise_run(tmp_path, nmos=1e-18, pmos=4e-18, bias=1e-18)
    densities, bias_share = model.stack_noise(str(tmp_path), outc_impedance())
    assert densities["s_n"] == pytest.approx(2e-18 / abs(50 + 20j) ** 2)
    assert densities["s_p"] == pytest.approx(4e-18 / abs(40 - 10j) ** 2)
    assert bias_share == pytest.approx(1 / 7)


def test_drain_noise_without_pmos_fails(tmp_path):
    stack_noise_run(tmp_path, nmos=4e-18, pmos=0.0)
    with pytest.raises(MeasurementError, match="no noise"):
        model.stack_noise(str(tmp_path), outc_impedance())


def test_drain_noise_over_the_total_fails(tmp_path):
    stack_noise_run(tmp_path, nmos=4e-18, pmos=1e-18)
    text = (tmp_path / "noise_outc.txt").read_text().splitlines()
    text = [line for line in text if not line.startswith("onoise_spectrum")]
    text.append("onoise_spectrum = 1e-9")
    (tmp_path / "noise_outc.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError, match="exceeds the total"):
        model.stack_noise(str(tmp_path), outc_impedance())


def test_garbled_stack_noise_fails(tmp_path):
    (tmp_path / "noise_outc.txt").write_text("onoise_spectrum = 3e-9 V\n")
    with pytest.raises(MeasurementError):
        model.stack_noise(str(tmp_path), outc_impedance())


def test_drain_noise_missing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        model.stack_noise(str(tmp_path), outc_impedance())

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
    for name in ("drive", "inject_xs", "inject_dn", "inject_dp", "inject_outc"):
        write_table(tmp_path / f"{name}.txt",
                    [("frequency", [2.2e9])] + [(model.probe(node), [1 + 1j]) for node in model.NODES])
    with pytest.raises(MeasurementError, match="row 3 is needed"):
        model.stack_matrix(str(tmp_path), 2)


# ======================================================================
# Push-pull follower
# ======================================================================
PUSH_GM = 5e-3
PULL_GM = 0.7e-3
COUPLING = 0.95
BAND = np.linspace(2.0e9, 2.5e9, 11)
FOLLOWER = {"g_bi": 1e-4, "c_bi": 100e-15, "c_gs": 50e-15, "c_f": -10e-15, "g_s": 1e-3, "c_s": 70e-15}
LOAD_F = 150e-15


def follower_matrix(omega, g_f, values=FOLLOWER):
    """Two-port of a lumped follower, OUTC then RFOUT."""
    v = values
    return np.array([[v["g_bi"] + 1j * omega * (v["c_bi"] + v["c_gs"]), -1j * omega * v["c_gs"]],
                     [-g_f - 1j * omega * (v["c_gs"] + v["c_f"]),
                      g_f + v["g_s"] + 1j * omega * (v["c_gs"] + v["c_f"] + v["c_s"])]])


def follower_block(folder, supply_a=330e-6, push_gm=PUSH_GM):
    """Block run of a follower whose two-ports, free and with PGATE held,
    whose PGATE coupling and whose load are known across the band."""
    whole_gm = PUSH_GM + COUPLING * PULL_GM
    ports = {"outc": [], "out": []}
    for frequency in BAND:
        omega = 2 * math.pi * frequency
        load = 1j * omega * LOAD_F
        loaded = follower_matrix(omega, whole_gm)
        loaded[1, 1] += load
        impedance = np.linalg.inv(loaded)
        # PGATE follows OUTC through XC4 and RFOUT through XM7's gate
        pgate = COUPLING * impedance[0] + 0.01 * impedance[1]
        for name, column in (("outc", 0), ("out", 1)):
            ports[name].append((impedance[0, column], impedance[1, column], pgate[column]))
    for name, rows in ports.items():
        outc, rfout, pgate = np.array(rows).T
        write_table(folder / f"inject_{name}.txt", [("frequency", BAND), ("v(outc)", outc),
                                                   ("v(rfout)", rfout), ("v(xbuffer.pgate)", pgate)])
    omega = 2 * math.pi * FREQUENCY
    held = np.linalg.inv(follower_matrix(omega, push_gm) + np.diag([0, 1j * omega * LOAD_F]))
    for name, column in (("outc", 0), ("out", 1)):
        write_table(folder / f"held_{name}.txt", [("frequency", [FREQUENCY]), ("v(outc)", [held[0, column]]),
                                                  ("v(rfout)", [held[1, column]])])
    write_table(folder / "zout.txt", [("frequency", BAND), ("v(rfout)", np.full(BAND.size, 1 + 0.5j)),
                                      ("i(vload)", -2j * math.pi * BAND * LOAD_F)])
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


def test_follower_lumped_elements_across_the_band(tmp_path):
    follower_block(tmp_path)
    parameters, bias = model.buffer_linear(str(tmp_path))
    for name, value in FOLLOWER.items():
        assert parameters[name] == pytest.approx(value, rel=1e-6, abs=1e-20), name
    assert parameters["s_b"] == pytest.approx(1e-18 / abs(1 + 0.5j) ** 2)
    assert bias["load"] == pytest.approx(2j * math.pi * BAND * LOAD_F)


def test_follower_loaded_input():
    omega = 2 * math.pi * np.array([2.0e9, 2.5e9])
    values = dict(FOLLOWER, g_f=8e-3)
    load = 1j * omega * LOAD_F
    loaded = model.loaded_input(values, omega, load)
    # OUTC driven, RFOUT free: y11 - y12 y21 / (y22 + load)
    for index, w in enumerate(omega):
        two_port = follower_matrix(w, 8e-3)
        expected = two_port[0, 0] - two_port[0, 1] * two_port[1, 0] / (two_port[1, 1] + load[index])
        assert loaded[index] == pytest.approx(expected)
    # without c_gs the follower input is its own g + j w c
    alone = model.loaded_input(dict(values, c_gs=0.0), omega, load)
    assert alone == pytest.approx(values["g_bi"] + 1j * omega * values["c_bi"])


def test_follower_run_off_the_band_fails(tmp_path):
    follower_block(tmp_path)
    text = (tmp_path / "zout.txt").read_text().splitlines()
    (tmp_path / "zout.txt").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(MeasurementError, match="expected 11 points"):
        model.buffer_linear(str(tmp_path))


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
    impedance = np.zeros((5, 5), dtype=complex)
    impedance[4, 2:4] = [50 + 20j, 40 - 10j]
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


# ======================================================================
# Lumped equivalents across the band
# ======================================================================
PASSIVES = {"l_tank": 7e-9, "r_tank": 9.676, "c_tank": 65e-15, "c_pad": 100e-15}
OMEGA_BAND = 2 * math.pi * BAND


def test_lumped_fit_of_a_known_admittance():
    g, c = model.lumped(OMEGA_BAND, 2e-3 + 1j * OMEGA_BAND * 300e-15)
    assert g == pytest.approx(2e-3)
    assert c == pytest.approx(300e-15)
    g, c = model.lumped(OMEGA_BAND, -2e-3 - 1j * OMEGA_BAND * 300e-15)
    assert (g, c) == (pytest.approx(-2e-3), pytest.approx(-300e-15))


def test_lumped_fit_refuses_a_gap():
    admittance = 2e-3 + 1j * OMEGA_BAND * 300e-15
    admittance[3] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        model.lumped(OMEGA_BAND, admittance)


def test_series_branch_of_a_known_rc():
    admittance = 1 / (96 + 1 / (1j * OMEGA_BAND * 1e-12))
    resistance, capacitance = model.series_branch(OMEGA_BAND, admittance, "path")
    assert resistance == pytest.approx(96)
    assert capacitance == pytest.approx(1e-12)


@pytest.mark.parametrize("admittance", [1 / (-5 + 1 / (1j * OMEGA_BAND * 1e-12)),
                                        1 / (96 + 1j * OMEGA_BAND * 1e-9),
                                        np.full(BAND.size, np.nan + 0j)])
def test_series_branch_refuses_what_is_not_a_series_rc(admittance):
    with pytest.raises(MeasurementError, match="not a series RC"):
        model.series_branch(OMEGA_BAND, admittance, "path")


def test_branch_comes_out_of_the_matrix():
    branch = np.full(3, 1 + 2j)
    admittance = np.zeros((3, 5, 5), complex)
    admittance[:, 0, 0] = admittance[:, 4, 4] = branch
    admittance[:, 0, 4] = admittance[:, 4, 0] = -branch
    assert np.allclose(model.take_branch(admittance, branch, 0, 4), 0)


def network_values(seed, prefix, branch):
    """Entries of a 5-node network, each a different g and c. The series
    branch takes what the two entries between its nodes share, so there
    they are opposite."""
    generator = np.random.default_rng(seed)
    values = {}
    for first in model.LETTERS:
        for second in model.LETTERS:
            values[f"g{prefix}_{first}{second}"] = float(generator.uniform(-1e-3, 1e-3))
            values[f"c{prefix}_{first}{second}"] = float(generator.uniform(-50e-15, 200e-15))
    for kind in "gc":
        values[f"{kind}{prefix}_{branch[1]}{branch[0]}"] = -values[f"{kind}{prefix}_{branch}"]
    return values


def write_block(folder, networks, suffix=""):
    """Drive and test-current runs of a block whose nodal admittance, less
    the 50 ohm source and the tanks, is networks(omega)."""
    drive, responses = [], {node: [] for node in model.NODES[1:]}
    for omega in OMEGA_BAND:
        admittance = networks(omega).copy()
        tank = 1 / (PASSIVES["r_tank"] + 1j * omega * PASSIVES["l_tank"]) + 1j * omega * PASSIVES["c_tank"]
        admittance[0, 0] += 1 / 50
        admittance[2, 2] += tank
        admittance[3, 3] += tank
        impedance = np.linalg.inv(admittance)
        drive.append(impedance[:, 0] / 50)
        for index, node in enumerate(model.NODES[1:], 1):
            responses[node].append(impedance[:, index])
    for name, rows in [("drive", drive)] + [(f"inject_{node}", rows) for node, rows in responses.items()]:
        rows = np.array(rows).T
        write_table(folder / f"{name}{suffix}.txt",
                    [("frequency", BAND)] + [(model.probe(node), rows[index])
                                             for index, node in enumerate(model.NODES)])


def branch_matrix(admittance, first, second):
    matrix = np.zeros((5, 5), complex)
    matrix[first, first] = matrix[second, second] = admittance
    matrix[first, second] = matrix[second, first] = -admittance
    return matrix


def stack_network(values):
    def networks(omega):
        matrix = model.entry_admittance(values, "", omega)[0]
        return matrix + branch_matrix(1 / (0.03 + 1 / (1j * omega * 10e-12)), 0, 1)
    return networks


def stack_values(seed=1):
    values = network_values(seed, "", "rx")
    values["g_nx"], values["g_px"] = -13e-3, -9e-3
    return values


def test_stack_linear_finds_cin_and_every_entry(tmp_path):
    values = stack_values()
    write_block(tmp_path, stack_network(values), "_band")
    parameters, impedance = model.stack_linear(str(tmp_path), PASSIVES)
    assert parameters["r_cin"] == pytest.approx(0.03, rel=1e-6)
    assert parameters["c_cin"] == pytest.approx(10e-12, rel=1e-9)
    for name, value in values.items():
        assert parameters[name] == pytest.approx(value, rel=1e-6, abs=1e-12 if name[0] == "g" else 1e-24), name
    assert impedance.shape == (5, 5)


def test_stack_without_transconductance_fails(tmp_path):
    values = stack_values()
    values["g_px"] = 9e-3
    write_block(tmp_path, stack_network(values), "_band")
    with pytest.raises(MeasurementError, match="no forward transconductance"):
        model.stack_linear(str(tmp_path), PASSIVES)


def bypass_block(folder, values, follower, load, stack_a=8e-9):
    def networks(omega):
        matrix = model.entry_admittance(values, "b", omega)[0]
        matrix += branch_matrix(1 / (0.03 + 1 / (1j * omega * 10e-12)), 0, 1)
        matrix += branch_matrix(1 / (96 + 1 / (1j * omega * 1e-12)), 0, 4)
        matrix[4, 4] += model.loaded_input(follower, np.array([omega]), np.array([load(omega)]))[0]
        return matrix
    write_block(folder, networks)
    write_values(folder / "op.txt", {"stack_a": stack_a, "supply_a": 290e-6})


def test_bypass_linear_finds_the_through_path_and_every_entry(tmp_path):
    values = network_values(2, "b", "ro")
    follower = dict(FOLLOWER, g_f=8e-3)
    bypass_block(tmp_path, values, follower, lambda omega: 1j * omega * LOAD_F)
    parameters = model.bypass_linear(str(tmp_path), PASSIVES, {"r_cin": 0.03, "c_cin": 10e-12}, follower,
                                     1j * OMEGA_BAND * LOAD_F)
    assert parameters["r_thru"] == pytest.approx(96, rel=1e-6)
    assert parameters["c_thru"] == pytest.approx(1e-12, rel=1e-9)
    for name, value in values.items():
        assert parameters[name] == pytest.approx(value, rel=1e-6, abs=1e-12 if name[0] == "g" else 1e-24), name


def test_bypass_block_with_the_stack_on_fails(tmp_path):
    follower = dict(FOLLOWER, g_f=8e-3)
    bypass_block(tmp_path, network_values(2, "b", "ro"), follower, lambda omega: 1j * omega * LOAD_F, stack_a=500e-6)
    with pytest.raises(MeasurementError, match="stack carries"):
        model.bypass_linear(str(tmp_path), PASSIVES, {"r_cin": 0.03, "c_cin": 10e-12}, follower,
                            1j * OMEGA_BAND * LOAD_F)


def test_bypass_block_missing_fails(tmp_path):
    write_values(tmp_path / "op.txt", {"stack_a": 0.0})
    with pytest.raises(MeasurementError, match="missing"):
        model.bypass_linear(str(tmp_path), PASSIVES, {"r_cin": 0.03, "c_cin": 10e-12},
                            dict(FOLLOWER, g_f=8e-3), 1j * OMEGA_BAND * LOAD_F)


def test_band_run_needs_its_centre(tmp_path):
    write_table(tmp_path / "band.txt", [("frequency", np.linspace(2.0e9, 2.5e9, 11) + 1e6),
                                        ("v(rfin)", np.ones(11, complex))])
    with pytest.raises(MeasurementError, match="expected 11 points"):
        model.band_table(str(tmp_path / "band.txt"), ["v(rfin)"])
    with pytest.raises(MeasurementError, match="no point"):
        model.centre(np.linspace(2.0e9, 2.5e9, 10))
    assert model.centre(BAND) == 4


# ======================================================================
# Stack polynomial in the XS voltage
# ======================================================================
DRAIN_G = 2e-3
FORWARD = {"n": (12e-3, 30e-3, -0.2), "p": (8e-3, -20e-3, -0.1)}


def polynomial_stack(folder, square_sign=1):
    """Tone runs of a stack whose drains are resistors fed by a memoryless
    polynomial of the XS voltage, and whose XS follows the source."""
    stack, sweep = folder / "stack", folder / "sweep"
    stack.mkdir()
    sweep.mkdir()
    names = [model.probe(node) for node in model.NODES]
    frequencies = np.array([2.2e9, 3.3e9, 4.4e9])
    admittance = np.diag([1 / 50 + 1e-3, 1e-3, DRAIN_G, DRAIN_G, 1e-3]).astype(complex)
    admittance[0, 1] = admittance[1, 0] = -1e-4
    admittance[2, 1], admittance[3, 1] = -FORWARD["n"][0], -FORWARD["p"][0]
    impedance = np.linalg.inv(admittance)
    files = [("drive", impedance[:, 0] / 50)] + [(f"inject_{node}", impedance[:, index])
                                               for index, node in enumerate(model.NODES[1:], 1)]
    for name, values in files:
        write_table(stack / f"{name}.txt", [("frequency", frequencies)]
                    + [(probe, np.full(3, values[index])) for index, probe in enumerate(names)])

    points = 32
    level_time = model.STACK_PERIODS / FREQUENCY
    time = np.arange(int(model.STACK_LEVELS * model.STACK_PERIODS * points) + 1) / (FREQUENCY * points)
    level = np.minimum((time / level_time).astype(int), model.STACK_LEVELS - 1)
    amplitude = 0.01 * 10 ** (3 * level / 20)
    xs = amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    columns = [("time", time), ("v(src)", 2 * xs), ("v(rfin)", xs), ("v(xstack.xs)", xs)]
    for drain in "np":
        a1, a2, a3 = FORWARD[drain]
        columns.append((f"v(d{drain})", (a1 * xs + square_sign * a2 * xs ** 2 + a3 * xs ** 3) / DRAIN_G))
    columns.append(("v(outc)", np.zeros(time.size)))
    write_table(sweep / "tran.txt", columns)
    return str(sweep), str(stack)


@pytest.mark.parametrize("square_sign", [1, -1])
def test_stack_polynomial_of_known_terms(tmp_path, square_sign):
    terms = model.stack_polynomial(*polynomial_stack(tmp_path, square_sign))
    for drain in "np":
        _, a2, a3 = FORWARD[drain]
        assert terms[f"a2{drain}"] == pytest.approx(square_sign * a2, rel=0.02)
        assert terms[f"a3{drain}"] == pytest.approx(a3, rel=0.05)


def test_stack_polynomial_without_xs_fails(tmp_path):
    sweep, stack = polynomial_stack(tmp_path)
    text = (tmp_path / "sweep" / "tran.txt").read_text().replace("v(xstack.xs)", "v(xs)")
    (tmp_path / "sweep" / "tran.txt").write_text(text)
    with pytest.raises(MeasurementError, match="no vector v\\(xstack.xs\\)"):
        model.stack_polynomial(sweep, stack)


# ======================================================================
# Model against transistors across the band and in bypass
# ======================================================================
def band_run(folder, gain_db, zin):
    """A band run of a 1 V EMF behind 50 ohm into a known input impedance
    and gain from the available voltage."""
    folder.mkdir(exist_ok=True)
    zin = np.broadcast_to(np.asarray(zin, complex), BAND.shape)
    vin = zin / (zin + 50)
    vout = 0.5 * 10 ** (np.asarray(gain_db) / 20) * np.ones(BAND.size)
    write_table(folder / "band.txt", [("frequency", BAND), ("v(rfin)", vin), ("i(vsrc)", -vin / zin),
                                      ("v(rfout)", vout.astype(complex))])
    return str(folder)


def s11_db(zin):
    return 20 * math.log10(abs((zin - 50) / (zin + 50)))


def test_band_response_of_a_known_port(tmp_path):
    _, gain, s11 = model.band_response(band_run(tmp_path / "run", np.linspace(9, 7, 11), 60 + 10j))
    assert gain[0] == pytest.approx(9)
    assert gain[-1] == pytest.approx(7)
    assert s11 == pytest.approx(s11_db(60 + 10j))


@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_band_errors_in_both_orders(tmp_path, offset):
    gain = np.linspace(9, 7, 11)
    transistor = band_run(tmp_path / "transistor", gain, 60 + 10j)
    fitted = band_run(tmp_path / "model", gain + offset * np.linspace(1, 2, 11), 55 + 10j)
    figures = model.band_errors(transistor, fitted)
    assert figures["gain_error_2g0_db"] == pytest.approx(0.3)
    assert figures["gain_error_2g5_db"] == pytest.approx(0.6)
    error = abs(s11_db(55 + 10j) - s11_db(60 + 10j))
    assert figures["s11_error_2g0_db"] == pytest.approx(error)
    assert figures["s11_error_2g5_db"] == pytest.approx(error)
    swapped = model.band_errors(fitted, transistor)
    assert swapped == pytest.approx(figures)


def test_band_run_without_signal_fails(tmp_path):
    folder = band_run(tmp_path / "run", 9.0, 60 + 10j)
    write_table(tmp_path / "run" / "band.txt", [("frequency", BAND), ("v(rfin)", np.ones(11, complex)),
                                                ("i(vsrc)", np.zeros(11, complex)),
                                                ("v(rfout)", np.ones(11, complex))])
    with pytest.raises(MeasurementError, match="no signal"):
        model.band_response(folder)


@pytest.mark.parametrize("model_db", [-6.2, -6.8])
def test_bypass_gain_error(tmp_path, model_db):
    transistor = band_run(tmp_path / "transistor", np.linspace(-7.5, -5.0, 11), 45 - 20j)
    write_values(tmp_path / "transistor" / "op.txt", {"stack_a": 8e-9})
    gain = np.linspace(-7.5, -5.0, 11)
    gain[4] = model_db
    fitted = band_run(tmp_path / "model", gain, 45 - 20j)
    figures = model.bypass_errors(transistor, fitted)
    assert figures["bypass_gain_db"] == pytest.approx(-6.5)
    assert figures["model_bypass_gain_db"] == pytest.approx(model_db)
    assert figures["bypass_gain_error_db"] == pytest.approx(0.3)
    assert figures["bypass_gain_error_2g0_db"] == pytest.approx(0.0, abs=1e-12)


def test_bypass_with_the_stack_on_fails(tmp_path):
    transistor = band_run(tmp_path / "transistor", -3.6, 45 - 20j)
    write_values(tmp_path / "transistor" / "op.txt", {"stack_a": 560e-6})
    with pytest.raises(MeasurementError, match="stack carries"):
        model.bypass_errors(transistor, band_run(tmp_path / "model", -3.6, 45 - 20j))


def test_bypass_without_its_model_run_fails(tmp_path):
    transistor = band_run(tmp_path / "transistor", -3.6, 45 - 20j)
    write_values(tmp_path / "transistor" / "op.txt", {"stack_a": 8e-9})
    with pytest.raises(MeasurementError, match="missing"):
        model.bypass_errors(transistor, str(tmp_path / "model"))

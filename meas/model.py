#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model.py    model bench: block runs, fit, model against transistors
# ----------------------------------------------------------------------
import concurrent.futures
import math
import os
import re
import subprocess

import numpy as np
from scipy import optimize

from meas import intercept, noise, p1db
from meas.fourier import fundamental
from meas.spicedata import (FREQUENCY_HZ, SOURCE_OHM, MeasurementError, column, command_environment,
                            read_table, read_values, read_vectors, report, run_command)

DECKS = os.path.join("benches", "model")
LNA = os.path.join("spice", "himra.spice")
NODES = ["rfin", "xs", "dn", "dp", "outc"]
LETTERS = "rxnpo"             # node letters of the model's parameter names
BAND_HZ = (2.0e9, 2.5e9)
BAND_POINTS = 11
MOST_STACK_A = 1e-6           # stack current in bypass
STACK_FINGER = re.compile(r"\.(xstack\.x[^.]+)\.")    # one finger of the stack in a noise name

# follower sweep, as in buffer_sweep.sp and follower.sp
SWEEP_PERIODS          = 32
SWEEP_WINDOW           = 12
SWEEP_LEVELS           = 16
FOLLOWER_FIT_DB        = 2.0   # levels compressed by at most this fit the knee
FOLLOWER_ALPHA_START   = 2.0   # square law
FOLLOWER_ALPHA_RANGE   = (1.0, 50.0)
FOLLOWER_FIT_STEPS     = 20    # least-squares steps
FOLLOWER_FIT_RUNS      = 100   # model runs, the Jacobian's included
FOLLOWER_FIT_TOLERANCE = 1e-3

# stack sweep, as in stack_sweep.sp
STACK_PERIODS = 48
STACK_WINDOW = 16
STACK_LEVELS = 11
STACK_FIT_DB = 0.5         # levels compressed by at most this fit the cubic term
STACK_SQUARE_LEVELS = 5    # the lowest levels fit the square term

# two-tone test, as in model_two_tone.sp
TONES_HZ = (2.19e9, 2.21e9)
TONE_SLOT = 200e-9
TONE_WINDOW = 100e-9
TONE_LEVELS = 11

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# ======================================================================
# Decks and runs
# ======================================================================
def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def lna_passives(path=LNA):
    """Tank inductance, loss and own capacitance, and the pad capacitance,
    as drawn in himra."""
    values = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 4 and words[0] in ("LTN", "LTP", "RTN", "RTP"):
                values[words[0]] = spice_number(words[3])
            if words and words[0] in ("XCPAD", "XCTN", "XCTP"):
                values[words[0]] = spice_number(line.split("C=")[1].split()[0])
    missing = {"LTN", "LTP", "RTN", "RTP", "XCTN", "XCTP", "XCPAD"} - set(values)
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(sorted(missing))}")
    if values["LTN"] != values["LTP"] or values["RTN"] != values["RTP"] or values["XCTN"] != values["XCTP"]:
        raise MeasurementError(f"{path}: the two tanks differ")
    return {"l_tank": values["LTN"], "r_tank": values["RTN"], "c_tank": values["XCTN"],
            "c_pad": values["XCPAD"]}


def compose(deck, folder, header, netlist, lines=()):
    """A runnable deck: the title, models, cells and extra lines, then the
    deck with its relative includes made absolute."""
    with open(deck) as handle:
        title, *body = handle.read().splitlines()
    base = os.path.dirname(os.path.abspath(deck))
    out = [title, f".include {header}", f".include {netlist}", *lines]
    for line in body:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {os.path.normpath(os.path.join(base, words[1]))}"
        out.append(line)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")
    return path


def simulate(deck, folder, header, netlist, lines=()):
    """Run one deck in its own folder; any ngspice error fails the bench."""
    compose(deck, folder, header, netlist, lines)
    with open(os.path.join(folder, "run.log"), "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        except OSError as error:
            raise MeasurementError(f"ngspice did not start: {error}")
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    errors = [line for line in text.splitlines()
              if re.match(r"\s*error", line, re.IGNORECASE) or "simulation interrupted" in line.lower()
              or "timestep too small" in line.lower()]
    if result.returncode != 0 or errors:
        raise MeasurementError(f"ngspice failed on {deck} in {folder}: "
                               f"{errors[0] if errors else 'exit ' + str(result.returncode)}")
    return folder


def model_card(parameters):
    words = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f".model himra_fit himra_va {words}"


# ======================================================================
# Lumped equivalents across the band
# ======================================================================
def probe(node):
    return "v(xstack.xs)" if node == "xs" else f"v({node})"


def band_table(path, names):
    """Frequencies and complex vectors of an ac run across the band."""
    table = read_table(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasurementError(f"{path}: no vector {', '.join(missing)}")
    frequency = table["scale"].real
    if frequency.size != BAND_POINTS or abs(frequency[0] - BAND_HZ[0]) > 1.0 \
            or abs(frequency[-1] - BAND_HZ[1]) > 1.0:
        raise MeasurementError(f"{path}: expected {BAND_POINTS} points from {BAND_HZ[0]:g} "
                               f"to {BAND_HZ[1]:g} Hz")
    return frequency, np.array([table[name] for name in names]).T


def centre(frequency):
    """Row of the band run at exactly 2.2 GHz."""
    row = int(np.argmin(np.abs(frequency - FREQUENCY_HZ)))
    if abs(frequency[row] - FREQUENCY_HZ) > 1.0:
        raise MeasurementError(f"the band run has no point at {FREQUENCY_HZ:g} Hz")
    return row


def nodal_impedance(folder, suffix=""):
    """Impedance matrix over NODES, one per frequency, from the drive
    behind 50 ohm and a test current into every other node."""
    names = [probe(node) for node in NODES]
    frequency, drive = band_table(os.path.join(folder, f"drive{suffix}.txt"), names)
    impedance = np.zeros((frequency.size, len(NODES), len(NODES)), complex)
    impedance[:, :, 0] = drive * SOURCE_OHM       # 1 V behind 50 ohm is 20 mA into RFIN
    for index, node in enumerate(NODES[1:], 1):
        other, response = band_table(os.path.join(folder, f"inject_{node}{suffix}.txt"), names)
        if not np.allclose(other, frequency):
            raise MeasurementError(f"{folder}: the runs differ in frequency")
        impedance[:, :, index] = response
    return frequency, impedance


def network(folder, passives, suffix=""):
    """Nodal admittance of the block less the source and the tanks."""
    frequency, impedance = nodal_impedance(folder, suffix)
    admittance = np.linalg.inv(impedance)
    omega = 2 * math.pi * frequency
    rfin, dn, dp = (NODES.index(node) for node in ("rfin", "dn", "dp"))
    tank = tank_admittance(passives, omega)
    admittance[:, rfin, rfin] -= 1 / SOURCE_OHM
    admittance[:, dn, dn] -= tank
    admittance[:, dp, dp] -= tank
    return omega, admittance, impedance


def lumped(omega, admittance):
    """Conductance and capacitance whose g + j w c is nearest to the
    admittance across the band, by least squares."""
    admittance = np.asarray(admittance)
    if not np.all(np.isfinite(admittance)):
        raise MeasurementError("an admittance is not finite")
    return float(np.mean(admittance.real)), float(np.dot(omega, admittance.imag) / np.dot(omega, omega))


def series_branch(omega, admittance, what):
    """Series resistance and capacitance nearest to a branch admittance
    across the band."""
    with np.errstate(divide="ignore", invalid="ignore"):
        impedance = 1 / np.asarray(admittance)
    resistance = float(np.mean(impedance.real))
    elastance = float(np.dot(-impedance.imag, 1 / omega) / np.dot(1 / omega, 1 / omega))
    if not np.isfinite(resistance) or resistance < 0 or elastance <= 0:
        raise MeasurementError(f"{what} is not a series RC: {resistance:.3g} ohm, "
                               f"{1 / elastance if elastance else float('inf'):.3g} F")
    return resistance, 1 / elastance


def series_admittance(resistance, capacitance, omega):
    return 1 / (resistance + 1 / (1j * omega * capacitance))


def take_branch(admittance, branch, first, second):
    """Admittance matrices less a two-terminal branch between two nodes."""
    rest = admittance.copy()
    rest[:, first, first] -= branch
    rest[:, second, second] -= branch
    rest[:, first, second] += branch
    rest[:, second, first] += branch
    return rest


def entries(omega, admittance, prefix):
    """Every entry of the nodal admittance as g + j w c, named by its row
    and column letters."""
    parameters = {}
    for row, first in enumerate(LETTERS):
        for column, second in enumerate(LETTERS):
            g, c = lumped(omega, admittance[:, row, column])
            parameters[f"g{prefix}_{first}{second}"] = g
            parameters[f"c{prefix}_{first}{second}"] = c
    return parameters


def entry_admittance(parameters, prefix, omega):
    """The model's own nodal admittance from its entries."""
    size = len(LETTERS)
    admittance = np.zeros((np.size(omega), size, size), complex)
    for row, first in enumerate(LETTERS):
        for column, second in enumerate(LETTERS):
            admittance[:, row, column] = (parameters[f"g{prefix}_{first}{second}"]
                                          + 1j * omega * parameters[f"c{prefix}_{first}{second}"])
    return admittance


def tank_admittance(passives, omega):
    return 1 / (passives["r_tank"] + 1j * omega * passives["l_tank"]) + 1j * omega * passives["c_tank"]


# ======================================================================
# Stack
# ======================================================================
def complex_row(path, names, row=0):
    table = read_table(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasurementError(f"{path}: no vector {', '.join(missing)}")
    if table["scale"].size <= row:
        raise MeasurementError(f"{path}: {table['scale'].size} rows, row {row + 1} is needed")
    return np.array([complex(table[name][row]) for name in names]), table["scale"][row]


def stack_matrix(folder, row):
    """Nodal admittance of the stack with its tanks and the 50 ohm source
    over NODES at one point of the tone run (2.2, 3.3 and 4.4 GHz)."""
    names = [probe(node) for node in NODES]
    impedance = np.zeros((len(NODES), len(NODES)), complex)
    drive, frequency = complex_row(os.path.join(folder, "drive.txt"), names, row)
    impedance[:, 0] = drive * SOURCE_OHM
    for index, node in enumerate(NODES[1:], 1):
        impedance[:, index], _ = complex_row(os.path.join(folder, f"inject_{node}.txt"), names, row)
    return np.linalg.inv(impedance), frequency, impedance


def stack_linear(folder, passives):
    """Cin as a series RC and the rest of the stack's nodal admittance as
    g + j w c, across the band. Also the impedance at 2.2 GHz."""
    omega, admittance, impedance = network(folder, passives, "_band")
    rfin, xs = NODES.index("rfin"), NODES.index("xs")
    branch = -(admittance[:, rfin, xs] + admittance[:, xs, rfin]) / 2
    r_cin, c_cin = series_branch(omega, branch, "Cin")
    rest = take_branch(admittance, series_admittance(r_cin, c_cin, omega), rfin, xs)
    parameters = {"r_cin": r_cin, "c_cin": c_cin, **entries(omega, rest, "")}
    for drain in "np":
        if parameters[f"g_{drain}x"] >= 0:
            raise MeasurementError("the stack has no forward transconductance")
    return parameters, impedance[centre(omega / (2 * math.pi))]


def stack_noise(folder, impedance):
    """Drain noise densities of MN and MP from the stack's own .noise at
    OUTC, device by device, since only OUTC reaches the output."""
    path = os.path.join(folder, "noise_outc.txt")
    values = read_values(path, [noise.TOTAL, "onoise_rtn", "onoise_rtp"])
    power = {"nmos": 0.0, "pmos": 0.0}
    fingers = {}
    for name, density in noise.device_totals(values).items():
        finger = STACK_FINGER.search(name)
        if finger:
            fingers.setdefault(finger.group(1), []).append((name, density ** 2))
    for finger, parts in fingers.items():
        kinds = {kind for kind in power for name, _ in parts if f"lv_{kind}" in name}
        if len(kinds) > 1:
            raise MeasurementError(f"{path}: {finger} holds both an NMOS and a PMOS device")
        if kinds:
            power[kinds.pop()] += sum(part for _, part in parts)
    if power["nmos"] <= 0 or power["pmos"] <= 0:
        raise MeasurementError(f"{path}: no noise from the stack's NMOS and PMOS devices")
    # The rest (the bias loop and the reference through GN, and the
    # capacitors' series resistance) is booked to MN, since GN drives MN
    # as its own channel noise does.
    rest = (values[noise.TOTAL] ** 2 - values["onoise_rtn"] ** 2 - values["onoise_rtp"] ** 2
            - power["nmos"] - power["pmos"])
    if rest < -1e-6 * values[noise.TOTAL] ** 2:
        raise MeasurementError(f"{path}: the device noise exceeds the total")
    outc, dn, dp = (NODES.index(node) for node in ("outc", "dn", "dp"))
    return {"s_n": (power["nmos"] + max(rest, 0.0)) / abs(impedance[outc, dn]) ** 2,
            "s_p": power["pmos"] / abs(impedance[outc, dp]) ** 2}, max(rest, 0.0) / values[noise.TOTAL] ** 2


def stack_polynomial(sweep, stack):
    """Square and cubic terms of each drain current in the XS voltage from
    the stepped tone, through the measured nodal admittance at the tone
    and at twice it."""
    first, _, _ = stack_matrix(stack, 0)
    second, frequency, _ = stack_matrix(stack, 2)
    if abs(frequency - 2 * FREQUENCY_HZ) > 1.0:
        raise MeasurementError(f"stack ac ends at {frequency:g} Hz, not at twice the tone")
    control = NODES.index("xs")
    drains = [NODES.index("dn"), NODES.index("dp")]
    others = [index for index in range(len(NODES)) if index != control]
    path = os.path.join(sweep, "tran.txt")
    table = read_table(path)
    time = column(table, "time", path)
    slot = STACK_PERIODS / FREQUENCY_HZ
    amplitude, current_1, current_2, control_2 = [], [], [], []
    for level in range(STACK_LEVELS):
        start = (level + 1) * slot - STACK_WINDOW / FREQUENCY_HZ
        volts_1, volts_2 = [], []
        for node in NODES:
            signal = column(table, probe(node), path)
            volts_1.append(fundamental(time, signal, FREQUENCY_HZ, start, STACK_WINDOW))
            volts_2.append(fundamental(time, signal, 2 * FREQUENCY_HZ, start, 2 * STACK_WINDOW))
        volts_1, volts_2 = np.array(volts_1), np.array(volts_2)
        rotation = np.exp(-1j * np.angle(volts_1[control]))
        amplitude.append(abs(volts_1[control]))
        # current that the network, XS aside, takes from each drain device
        current_1.append((first[np.ix_(drains, others)] @ volts_1[others]) * rotation)
        current_2.append((second[np.ix_(drains, others)] @ volts_2[others]) * rotation ** 2)
        control_2.append(volts_2[control] * rotation ** 2)
    amplitude = np.array(amplitude)
    current_1, current_2, control_2 = np.array(current_1), np.array(current_2), np.array(control_2)
    if np.any(np.diff(amplitude) <= 0):
        raise MeasurementError("stack input does not rise step by step")

    terms = {}
    for index, drain in enumerate("np"):
        gain = current_1[:, index] / amplitude
        drop = 20 * np.log10(abs(gain[0]) / np.abs(gain))
        fit = drop <= STACK_FIT_DB
        if fit.sum() < 3:
            raise MeasurementError(f"stack sweep holds only {fit.sum()} levels for the cubic fit")
        # describing function of a1 u + a3 u^3 is a1 + 3/4 a3 A^2
        x = 0.75 * amplitude[fit] ** 2
        excess = gain[fit] - gain[0]
        terms[f"a3{drain}"] = float(np.real(np.vdot(x, excess)) / np.dot(x, x))
        # a2 u^2 gives a2 A^2 / 2 at twice the tone
        forward_second = -second[drains[index], control]
        low = slice(0, STACK_SQUARE_LEVELS)
        own = current_2[low, index] - forward_second * control_2[low]
        x = 0.5 * amplitude[low] ** 2
        terms[f"a2{drain}"] = float(np.dot(x, own.real) / np.dot(x, x))
    return terms


# ======================================================================
# Follower
# ======================================================================
def follower_two_port(folder):
    """Two-port admittance of the follower without its load, across the
    band, and the load's own admittance."""
    names = ["v(outc)", "v(rfout)"]
    frequency, at_outc = band_table(os.path.join(folder, "inject_outc.txt"), names)
    other, at_out = band_table(os.path.join(folder, "inject_out.txt"), names)
    loaded, load = band_table(os.path.join(folder, "zout.txt"), ["i(vload)"])
    if not (np.allclose(other, frequency) and np.allclose(loaded, frequency)):
        raise MeasurementError(f"{folder}: the runs differ in frequency")
    ports = np.stack([at_outc, at_out], axis=1)           # [frequency, port driven, node]
    admittance = np.linalg.inv(np.transpose(ports, (0, 2, 1)))
    load = -load[:, 0]
    admittance[:, 1, 1] -= load
    return 2 * math.pi * frequency, admittance, load


def follower_admittance(parameters, omega):
    """The model follower's two-port, OUTC then RFOUT, at small signal."""
    p = parameters
    admittance = np.zeros((np.size(omega), 2, 2), complex)
    admittance[:, 0, 0] = p["g_bi"] + 1j * omega * (p["c_bi"] + p["c_gs"])
    admittance[:, 0, 1] = -1j * omega * p["c_gs"]
    admittance[:, 1, 0] = -p["g_f"] - 1j * omega * (p["c_gs"] + p["c_f"])
    admittance[:, 1, 1] = p["g_f"] + p["g_s"] + 1j * omega * (p["c_gs"] + p["c_f"] + p["c_s"])
    return admittance


def loaded_input(parameters, omega, load):
    """Admittance at OUTC of the model follower into its load."""
    two_port = follower_admittance(parameters, omega)
    return two_port[:, 0, 0] - two_port[:, 0, 1] * two_port[:, 1, 0] / (two_port[:, 1, 1] + load)


def buffer_linear(folder):
    """Two-port of the follower without its load as lumped elements across
    the band, its output noise, the load's admittance, and the rest
    current and the pull's share of the transconductance."""
    omega, admittance, load = follower_two_port(folder)
    _, c_gs = lumped(omega, -admittance[:, 0, 1])
    g_f, forward_c = lumped(omega, -admittance[:, 1, 0])
    if g_f <= 0:
        raise MeasurementError("the follower has no transconductance")
    g_bi, input_c = lumped(omega, admittance[:, 0, 0])
    output_g, output_c = lumped(omega, admittance[:, 1, 1])
    parameters = {
        "g_f": g_f, "c_f": forward_c - c_gs, "c_gs": c_gs,
        "g_bi": g_bi, "c_bi": input_c - c_gs,
        "g_s": output_g - g_f, "c_s": output_c - forward_c,
    }
    row = centre(omega / (2 * math.pi))
    names = ["v(outc)", "v(rfout)", "v(xbuffer.pgate)"]
    at_outc, _ = complex_row(os.path.join(folder, "inject_outc.txt"), names, row)
    at_out, _ = complex_row(os.path.join(folder, "inject_out.txt"), names, row)
    ports = np.array([at_outc[:2], at_out[:2]])
    output_row, _ = complex_row(os.path.join(folder, "zout.txt"), ["v(rfout)"], row)
    output = read_values(os.path.join(folder, "noise_out.txt"), ["onoise_spectrum"])
    parameters["s_b"] = (output["onoise_spectrum"] / abs(output_row[0])) ** 2

    # split of g_f
    # XC4 hands XM7 only part of OUTC, so the pull's share is read from the
    # two-port again with PGATE held at AC ground, where only the push
    # transconducts. No device inside the block is read.
    held_outc, _ = complex_row(os.path.join(folder, "held_outc.txt"), names[:2])
    held_out, _ = complex_row(os.path.join(folder, "held_out.txt"), names[:2])
    push_g = -np.linalg.inv(np.array([held_outc, held_out]).T)[1, 0].real
    whole_g = -admittance[row, 1, 0].real
    share = 1 - push_g / whole_g
    if not 0 < share < 1:
        raise MeasurementError(f"the push carries {push_g:.3g} S of the follower's {whole_g:.3g} S")
    parameters["pull_share"] = share
    coupling = np.linalg.solve(ports, [at_outc[2], at_out[2]])[0].real

    # rest current, the start of the fit
    # The rest current is the block's supply, which also carries the
    # replica's own branch, since no device inside the block is read.
    supply = read_values(os.path.join(folder, "op.txt"), ["buffer_a"])["buffer_a"]
    if supply <= 0:
        raise MeasurementError("the follower draws no current")
    return parameters, {"i_rest": supply, "supply": supply, "coupling": coupling, "load": load}


def follower_response(folder):
    """Complex gain from OUTC to RFOUT at each level of the OUTC sweep."""
    time, outc_volts, out_volts = read_vectors(folder, "tran.txt", ["time", "v(outc)", "v(rfout)"])
    slot = SWEEP_PERIODS / FREQUENCY_HZ
    gain = []
    for level in range(SWEEP_LEVELS):
        start = (level + 1) * slot - SWEEP_WINDOW / FREQUENCY_HZ
        outc = fundamental(time, outc_volts, FREQUENCY_HZ, start, SWEEP_WINDOW)
        out = fundamental(time, out_volts, FREQUENCY_HZ, start, SWEEP_WINDOW)
        if outc == 0:
            raise MeasurementError(f"{folder}: no drive at level {level}")
        gain.append(out / outc)
    return np.array(gain)


def fit_follower(folder, transistor_gain, parameters, bias, run_model):
    """Knee of the follower's devices from the OUTC sweep on transistors, by
    running the model follower through the same sweep at the drawn rest
    current."""
    # The linear terms set the small-signal gain, so the fit compares the
    # compression from the lowest level only; an offset would bend the knee.
    target_db = 20 * np.log10(np.abs(transistor_gain))
    target_db -= target_db[0]
    fitted = -target_db <= FOLLOWER_FIT_DB
    fitted[0] = False
    evaluations = []

    def residual(x):
        if len(evaluations) >= FOLLOWER_FIT_RUNS:
            raise MeasurementError(f"follower fit took more than {FOLLOWER_FIT_RUNS} model runs")
        trial = dict(parameters, i_rest=bias["i_rest"], alpha=float(x[0]))
        run_model(folder, trial)
        gain = follower_response(folder)
        evaluations.append(x)
        gain_db = 20 * np.log10(np.abs(gain))
        return (gain_db - gain_db[0] - target_db)[fitted]

    # trf leaves the runs of its difference Jacobian out of max_nfev, so
    # residual counts every model run and stops at FOLLOWER_FIT_RUNS.
    result = optimize.least_squares(residual, x0=[FOLLOWER_ALPHA_START], bounds=FOLLOWER_ALPHA_RANGE,
                                    diff_step=[0.02], ftol=FOLLOWER_FIT_TOLERANCE,
                                    xtol=FOLLOWER_FIT_TOLERANCE, max_nfev=FOLLOWER_FIT_STEPS)
    if not result.success:
        raise MeasurementError(f"follower fit failed: {result.message}")
    return {"i_rest": bias["i_rest"], "alpha": float(result.x[0])}, \
        float(np.max(np.abs(result.fun))), len(evaluations)


# ======================================================================
# Bypass
# ======================================================================
def bypass_linear(folder, passives, stack, follower, load):
    """Bypass mode from the bypass block: its nodal admittance less Cin,
    less the model follower into its load at OUTC, and less the through
    path as a series RC, with the rest as g + j w c."""
    stack_a = read_values(os.path.join(folder, "op.txt"), ["stack_a"])["stack_a"]
    if abs(stack_a) > MOST_STACK_A:
        raise MeasurementError(f"the stack carries {abs(stack_a) * 1e6:.3g} uA in the bypass block")
    omega, admittance, _ = network(folder, passives)
    if omega.shape != load.shape or not np.allclose(omega, 2 * math.pi * np.linspace(*BAND_HZ, BAND_POINTS)):
        raise MeasurementError(f"{folder}: the bypass and follower runs differ in frequency")
    rfin, xs, outc = (NODES.index(node) for node in ("rfin", "xs", "outc"))
    admittance[:, outc, outc] -= loaded_input(follower, omega, load)
    admittance = take_branch(admittance, series_admittance(stack["r_cin"], stack["c_cin"], omega), rfin, xs)
    branch = -(admittance[:, rfin, outc] + admittance[:, outc, rfin]) / 2
    r_thru, c_thru = series_branch(omega, branch, "the through path")
    rest = take_branch(admittance, series_admittance(r_thru, c_thru, omega), rfin, outc)
    return {"r_thru": r_thru, "c_thru": c_thru, **entries(omega, rest, "b")}


# ======================================================================
# Bench
# ======================================================================
def write_curve(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6f}" for value in row) + "\n")


class Bench:
    """One corner's runs, each in its own folder under the run folder."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.passives = lna_passives()
        self.tank = [f".param l_tank={self.passives['l_tank']:.9g} "
                     f"r_tank={self.passives['r_tank']:.9g} c_tank={self.passives['c_tank']:.9g}"]

    def where(self, name):
        return os.path.join(self.folder, name)

    def run(self, name, lines=(), deck=None):
        deck = deck or os.path.join(DECKS, f"{name}.sp")
        return simulate(deck, self.where(name), self.header, self.netlist, lines)

    def fit(self):
        """Model parameters from the stack and follower block runs."""
        stack, impedance = stack_linear(self.where("stack"), self.passives)
        densities, bias_share = stack_noise(self.where("stack"), impedance)
        polynomial = stack_polynomial(self.where("stack_sweep"), self.where("stack"))
        follower, bias = buffer_linear(self.where("buffer"))
        bypass = bypass_linear(self.where("bypass"), self.passives, stack, follower, bias["load"])
        parameters = {**self.passives, **stack, **polynomial, **densities, **follower, **bypass}

        def run_model(where, trial):
            simulate(os.path.join(DECKS, "follower.sp"), where, self.header, self.netlist,
                     [model_card(trial)])

        transistor_gain = follower_response(self.where("buffer_sweep"))
        knee, knee_error, evaluations = fit_follower(self.where("follower_fit"), transistor_gain,
                                                     parameters, bias, run_model)
        parameters.update(knee)
        with open(self.where("fit.log"), "w") as handle:
            handle.write(f"follower fit: {evaluations} model runs, worst level {knee_error:.3g} dB\n")
            handle.write(f"follower op: supply {bias['supply'] * 1e6:.4g} uA, "
                         f"PGATE follows OUTC by {bias['coupling']:.4g}\n")
            handle.write(f"bias noise through GN is {bias_share:.4g} of the stack's output noise\n")
            for name, value in parameters.items():
                handle.write(f"{name:10s} {value:.6g}\n")
        return parameters, knee_error

    def block_runs(self):
        """Names and extra lines of the block runs that the fit reads."""
        return [("stack", self.tank), ("stack_sweep", self.tank), ("buffer", ()), ("buffer_sweep", ()),
                ("bypass", self.tank)]

    def fit_card(self, corner):
        """Fit, and keep the model card in the run folder."""
        parameters, knee_error = self.fit()
        card = model_card(parameters)
        with open(self.where("himra_fit.spice"), "w") as handle:
            handle.write(f"* fitted at {corner} by meas/model.py\n{card}\n")
        return parameters, knee_error, card

    def model_figures(self):
        """Gain, noise, compression and intercept of the model runs."""
        small = noise.spot(self.where("model_lna"), share_prefix=None)
        power, gain = p1db.curve(self.where("model_p1db"))
        write_curve(self.where("model_p1db.txt"), ["pin_dbm", "gain_db"], zip(power, gain))
        ip1db, _ = p1db.compression_point(power, gain)
        time, source, output = read_vectors(self.where("model_two_tone"), "tran.txt",
                                            ["time", "v(src)", "v(rfout)"])
        tone_power, tone_out, tone_third = intercept.tones(time, source, output, *TONES_HZ,
                                                           TONE_SLOT, TONE_WINDOW, TONE_LEVELS)
        iip3, points = intercept.intercept(tone_power, tone_out, tone_third)
        # output tones referred to the input through the small-signal gain
        referred = tone_power[0] - tone_out[0]
        write_curve(self.where("model_two_tone.txt"), ["pin_dbm", "fund_dbm", "im3_dbm"],
                    zip(tone_power, tone_out + referred, tone_third + referred))
        return {"ip1db_dbm": ip1db, "iip3_dbm": iip3, "iip3_points": points,
                "model_gain_db": small["gain_db"], "model_nf_db": small["nf_db"]}


def band_response(folder):
    """Gain from the available voltage and S11, both in dB, of a run with
    a 1 V EMF behind 50 ohm across the band."""
    frequency, values = band_table(os.path.join(folder, "band.txt"), ["v(rfin)", "i(vsrc)", "v(rfout)"])
    vin, isrc, vout = values.T
    if np.any(isrc == 0) or np.any(vout == 0):
        raise MeasurementError(f"{folder}: no signal across the band")
    zin = vin / -isrc
    return frequency, 20 * np.log10(2 * np.abs(vout)), 20 * np.log10(np.abs((zin - SOURCE_OHM) / (zin + SOURCE_OHM)))


def band_errors(transistor, model):
    """Gain and S11 of the model against the transistors at both band
    edges, in dB."""
    _, gain, s11 = band_response(transistor)
    _, model_gain, model_s11 = band_response(model)
    figures = {}
    for row, edge in ((0, "2g0"), (-1, "2g5")):
        figures[f"gain_error_{edge}_db"] = abs(model_gain[row] - gain[row])
        figures[f"s11_error_{edge}_db"] = abs(model_s11[row] - s11[row])
    return figures


def bypass_errors(transistor, model):
    """Bypass gain of the model against the transistors at 2.2 GHz and at
    both band edges, in dB."""
    stack_a = read_values(os.path.join(transistor, "op.txt"), ["stack_a"])["stack_a"]
    if abs(stack_a) > MOST_STACK_A:
        raise MeasurementError(f"the stack carries {abs(stack_a) * 1e6:.3g} uA in bypass")
    frequency, gain, _ = band_response(transistor)
    _, model_gain, _ = band_response(model)
    row = centre(frequency)
    return {"bypass_gain_db": gain[row], "model_bypass_gain_db": model_gain[row],
            "bypass_gain_error_db": abs(model_gain[row] - gain[row]),
            "bypass_gain_error_2g0_db": abs(model_gain[0] - gain[0]),
            "bypass_gain_error_2g5_db": abs(model_gain[-1] - gain[-1])}


def main():
    folder, header, netlist, corner = command_environment()
    bench = Bench(folder, header, netlist)

    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        runs = [pool.submit(bench.run, name, lines)
                for name, lines in bench.block_runs() + [("lna", ()), ("lna_bypass", ())]]
        for job in runs:
            job.result()
        parameters, knee_error, card = bench.fit_card(corner)
        runs = [pool.submit(bench.run, name, [card])
                for name in ("model_lna", "model_bypass", "model_p1db", "model_two_tone")]
        for job in runs:
            job.result()

    figures = bench.model_figures()
    transistor = noise.spot(bench.where("lna"), share_prefix=None)
    figures.update({
        "gain_error_db": abs(figures["model_gain_db"] - transistor["gain_db"]),
        "transistor_gain_db": transistor["gain_db"],
        "transistor_nf_db": transistor["nf_db"],
        "nf_error_db": abs(figures["model_nf_db"] - transistor["nf_db"]),
        **band_errors(bench.where("lna"), bench.where("model_lna")),
        **bypass_errors(bench.where("lna_bypass"), bench.where("model_bypass")),
        "follower_fit_db": knee_error,
        "follower_rest_ua": parameters["i_rest"] * 1e6,
    })
    report(figures)


if __name__ == "__main__":
    run_command(main)

#!/usr/bin/env python3
# ----------------------------------------------------------------------
# datasheet_plots.py    datasheet curves and table from a sign-off run
# ----------------------------------------------------------------------
import argparse
import csv
import math
import os
import sys
import tempfile
import tomllib

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import ac, loop, noise, p1db, startup  # noqa: E402
from meas.spicedata import (FREQUENCY_HZ, MeasurementError, read_table, read_values,  # noqa: E402
                            read_vectors)

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------
CORNERS      = ["tt", "ss_cold", "ss_hot", "ff_cold"]
STYLES       = {"tt":      ("black",   "-"),
                "ss_cold": ("#1f5fbf", "--"),
                "ss_hot":  ("#c0392b", "-."),
                "ff_cold": ("#2e8b57", ":")}
FIGURE_IN    = (5.5, 3.5)
BODE_IN      = (5.5, 4.6)
DPI          = 90
BAND_GHZ     = (1.0, 4.0)
STARTUP_US   = (-0.1, 1.0)
LOOP_HZ      = (1e3, 1e9)
VALUES_HEAD  = ["row", "where", "value", "unit", "netlist"]
MODEL_P1DB   = ["pin_dbm", "gain_db"]
MODEL_TONES  = ["pin_dbm", "fund_dbm", "im3_dbm"]
MODEL_COLUMNS = [("model_gain_db",            "Model gain at 2.2 GHz",               "dB",  "{:.2f}"),
                 ("transistor_gain_db",       "Transistor gain at 2.2 GHz",          "dB",  "{:.2f}"),
                 ("gain_error_2g0_db",        "Gain error at 2.0 GHz",               "dB",  "{:.3f}"),
                 ("gain_error_2g5_db",        "Gain error at 2.5 GHz",               "dB",  "{:.3f}"),
                 ("s11_error_2g0_db",         "S11 error at 2.0 GHz",                "dB",  "{:.3f}"),
                 ("s11_error_2g5_db",         "S11 error at 2.5 GHz",                "dB",  "{:.3f}"),
                 ("model_nf_db",              "Model NF",                            "dB",  "{:.2f}"),
                 ("transistor_nf_db",         "Transistor NF",                       "dB",  "{:.2f}"),
                 ("ip1db_dbm",                "Model P1dB",                          "dBm", "{:.2f}"),
                 ("iip3_dbm",                 "Model IIP3",                          "dBm", "{:.2f}"),
                 ("model_bypass_gain_db",     "Model gain in bypass at 2.2 GHz",     "dB",  "{:.2f}"),
                 ("bypass_gain_db",           "Transistor gain in bypass at 2.2 GHz", "dB", "{:.2f}")]
DEFAULT_RUN  = os.path.join("build", "signoff", "himra")
CONFIG       = os.path.join(ROOT, "signoff", "himra.toml")


# ----------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------
def bench_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise MeasurementError(f"{folder}: missing, so the run holds no {bench} bench at {corner}")
    return folder


def band(where, frequency, *vectors):
    """The vectors cut to BAND_GHZ; the sweep must cover the whole band."""
    ghz = frequency / 1e9
    if ghz.min() > BAND_GHZ[0] * (1 + 1e-9) or ghz.max() < BAND_GHZ[1] * (1 - 1e-9):
        raise MeasurementError(f"{where}: sweep from {ghz.min():g} to {ghz.max():g} GHz does not cover "
                               f"{BAND_GHZ[0]:g} to {BAND_GHZ[1]:g} GHz")
    inside = (ghz >= BAND_GHZ[0] * (1 - 1e-9)) & (ghz <= BAND_GHZ[1] * (1 + 1e-9))
    return [ghz[inside]] + [vector[inside] for vector in vectors]


def model_table(folder, filename, names):
    path = os.path.join(folder, filename)
    table = read_table(path)
    header = [name for name in table if name != "scale"]
    if header != names:
        raise MeasurementError(f"{path}: header is {' '.join(header)}, expected {' '.join(names)}")
    if any(np.iscomplexobj(table[name]) for name in names):
        raise MeasurementError(f"{path}: complex columns")
    if np.any(np.diff(table[names[0]]) <= 0):
        raise MeasurementError(f"{path}: input power does not rise row by row")
    return [table[name] for name in names]


# ----------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------
def ac_curves(run, corner, bench="ac"):
    path = os.path.join(bench_folder(run, bench, corner), "ac.txt")
    frequency, vin, isrc, vout = read_vectors(os.path.dirname(path), "ac.txt",
                                              ["frequency", "v(rfin)", "i(vsrc)", "v(rfout)"])
    zin = ac.input_impedance(vin, isrc, path)
    s11_db = 20 * np.log10(np.abs(ac.s11_of(zin)))
    gain_db = 20 * np.log10(np.abs(vout) / ac.AVAILABLE_V)
    return band(path, frequency.real, s11_db, gain_db)


def nf_curve(run, corner):
    folder = bench_folder(run, "noise", corner)
    frequency, nf_db = noise.sweep(folder)
    return band(os.path.join(folder, noise.SWEEP), frequency, nf_db)


def startup_curve(run, corner):
    folder = bench_folder(run, "startup", corner)
    time, enable, stack, supply = read_vectors(folder, "tran.txt",
                                               ["time", "v(en)", "stack_a", "v(vdd)"])
    rises, _ = startup.edges(time, enable, float(np.max(supply)) / 2)
    if not rises:
        raise MeasurementError(f"{folder}/tran.txt: EN never rises")
    after = (time - rises[0]) * 1e6
    inside = (after >= STARTUP_US[0]) & (after <= STARTUP_US[1])
    current = stack[inside] * 1e6
    return after[inside], -current if current[-1] < 0 else current


def loop_curve(run, corner):
    folder = bench_folder(run, "loop", corner)
    runs = [dict(zip(loop.VECTORS, read_vectors(folder, name, loop.VECTORS)))
            for name in ("voltage.txt", "current.txt")]
    frequency = runs[0]["frequency"].real
    if not np.array_equal(frequency, runs[1]["frequency"].real):
        raise MeasurementError(f"{folder}: the two injections were swept at different frequencies")
    gain = loop.loop_gain(*runs)
    _, phase_margin = loop.margin(frequency, gain)

    # The loop gain has a zero near 1.5 GHz, some 100 dB down, where the
    # unwrapped phase turns either way from corner to corner, so the curve
    # stops below it.
    inside = (frequency >= LOOP_HZ[0]) & (frequency <= LOOP_HZ[1])
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    return (frequency[inside], 20 * np.log10(np.abs(gain[inside])), np.degrees(phase[inside]),
            phase_margin)


def p1db_curve(run, corner):
    """Gain against available input power, one run a level, as the p1db
    bench measures it."""
    folder = bench_folder(run, "p1db", corner)
    levels = sorted(name for name in os.listdir(folder) if name.startswith("level_"))
    figures, (power, gain) = p1db.measure([os.path.join(folder, name) for name in levels])
    ip1db, small_signal = figures["ip1db_dbm"], figures["gain_db"]
    return np.array(power), np.array(gain), ip1db, small_signal


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def new_figure(size=FIGURE_IN, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=size, sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def finish(figure, axes, title, run_name, path):
    axes[0].set_title(title, fontsize=10)
    for axis in axes:
        axis.grid(True, color="#dddddd", linewidth=0.6)
        axis.tick_params(labelsize=8)
    figure.text(0.01, 0.01, f"Run: {run_name}", fontsize=7, color="#444444")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def corner_line(axis, corner, x, y):
    color, style = STYLES[corner]
    axis.plot(x, y, color=color, linestyle=style, linewidth=1.2, label=corner)


def mark_frequency(axis):
    axis.axvline(FREQUENCY_HZ / 1e9, color="#999999", linewidth=0.6)
    axis.set_xlim(*BAND_GHZ)


def corner_plot(curves, xlabel, ylabel):
    """One curve a corner on one axis; curves(corner) gives x and y."""
    figure, axes = new_figure()
    for corner in CORNERS:
        corner_line(axes[0], corner, *curves(corner))
    axes[0].set_xlabel(xlabel, fontsize=9)
    axes[0].set_ylabel(ylabel, fontsize=9)
    return figure, axes


def plot_s11(run, run_name, path, limit, bench="ac", title="Input reflection at the 50 ohm port"):
    figure, axes = corner_plot(lambda corner: ac_curves(run, corner, bench)[:2],
                               "Frequency (GHz)", "S11 (dB)")
    if limit is not None:
        axes[0].hlines(limit, ac.BAND_HZ[0] / 1e9, ac.BAND_HZ[1] / 1e9, color="#888888",
                       linestyle="--", linewidth=1.0, label=f"limit {limit:g} dB")
    mark_frequency(axes[0])
    axes[0].legend(fontsize=7, loc="lower right")
    return finish(figure, axes, title, run_name, path)


def plot_gain(run, run_name, path):
    figure, axes = corner_plot(lambda corner: ac_curves(run, corner)[::2],
                               "Frequency (GHz)", "Gain (dB)")
    mark_frequency(axes[0])
    axes[0].legend(fontsize=7, loc="upper right")
    return finish(figure, axes, "Voltage gain from the available voltage into 150 fF",
                  run_name, path)


def plot_bypass_gain(run, run_name, path, window):
    figure, axes = corner_plot(lambda corner: ac_curves(run, corner, "bypass")[::2],
                               "Frequency (GHz)", "Gain (dB)")
    if None not in window:
        axes[0].vlines(FREQUENCY_HZ / 1e9, *window, color="#888888", linewidth=3.0, alpha=0.5,
                       label=f"limits {window[0]:g} to {window[1]:g} dB")
    mark_frequency(axes[0])
    axes[0].legend(fontsize=7, loc="lower right")
    return finish(figure, axes, "Gain in bypass from the available voltage into 150 fF",
                  run_name, path)


def plot_nf(run, run_name, path):
    figure, axes = corner_plot(lambda corner: nf_curve(run, corner),
                               "Frequency (GHz)", "Noise figure (dB)")
    mark_frequency(axes[0])
    axes[0].legend(fontsize=7, loc="upper center")
    return finish(figure, axes, "Noise figure from a 50 ohm source at 290 K", run_name, path)


def plot_startup(run, run_name, path):
    figure, axes = corner_plot(lambda corner: startup_curve(run, corner),
                               "Time after EN rises (us)", "Stack current (uA)")
    axes[0].set_xlim(*STARTUP_US)
    axes[0].legend(fontsize=7, loc="lower right")
    return finish(figure, axes, "Start-up of the stack current after EN rises", run_name, path)


def plot_loop(run, run_name, path):
    figure, axes = new_figure(BODE_IN, rows=2)
    for corner in CORNERS:
        frequency, magnitude_db, phase_deg, phase_margin = loop_curve(run, corner)
        corner_line(axes[0], corner, frequency, magnitude_db)
        corner_line(axes[1], corner, frequency, phase_deg)
        axes[0].lines[-1].set_label(f"{corner}, margin {phase_margin:.1f} deg")
    axes[0].axhline(0, color="#999999", linewidth=0.6)
    axes[1].axhline(-180, color="#999999", linewidth=0.6)
    axes[1].set_xscale("log")
    axes[1].set_xlim(*LOOP_HZ)
    axes[0].set_ylabel("|T| (dB)", fontsize=9)
    axes[1].set_ylabel("Phase of T (deg)", fontsize=9)
    axes[1].set_xlabel("Frequency (Hz)", fontsize=9)
    axes[0].legend(fontsize=7, loc="lower left")
    return finish(figure, axes, "Loop gain of the replica bias loop", run_name, path)


def plot_p1db(run, run_name, path):
    figure, axes = new_figure()
    power, gain, ip1db, small_signal = p1db_curve(run, "tt")
    axes[0].plot(power, gain, "o-", color="black", linewidth=1.2, markersize=3)
    axes[0].axhline(small_signal - 1, color="#888888", linestyle="--", linewidth=1.0,
                    label="small-signal gain less 1 dB")
    axes[0].axvline(ip1db, color="#888888", linewidth=0.6)
    axes[0].annotate(f"{ip1db:.1f} dBm", (ip1db, small_signal - 1), xytext=(-52, -14),
                     textcoords="offset points", fontsize=8)
    axes[0].set_xlabel("Available input power (dBm)", fontsize=9)
    axes[0].set_ylabel("Gain (dB)", fontsize=9)
    axes[0].legend(fontsize=7, loc="lower left")
    return finish(figure, axes, "Single-tone compression at 2.2 GHz on transistors, tt",
                  run_name, path)


def plot_model_p1db(run, run_name, path):
    figure, axes = corner_plot(
        lambda corner: model_table(bench_folder(run, "model", corner), "model_p1db.txt",
                                   MODEL_P1DB),
        "Available input power (dBm)", "Gain (dB)")
    axes[0].legend(fontsize=7, loc="lower left")
    return finish(figure, axes, "Single-tone compression at 2.2 GHz on the model", run_name, path)


def plot_model_two_tone(run, run_name, path):
    figure, axes = new_figure()
    power, fundamental_dbm, im3_dbm = model_table(bench_folder(run, "model", "tt"),
                                                  "model_two_tone.txt", MODEL_TONES)
    axes[0].plot(power, fundamental_dbm, color="black", linewidth=1.2, label="fundamental")
    axes[0].plot(power, im3_dbm, color="#c0392b", linewidth=1.2, label="third-order product")

    # slopes of 1 and 3 from the lowest level, up to where they meet
    meet = power[0] + (fundamental_dbm[0] - im3_dbm[0]) / 2
    reach = np.array([power[0], max(power[-1], meet) + 3])
    axes[0].plot(reach, fundamental_dbm[0] + (reach - power[0]), color="black",
                 linestyle=":", linewidth=0.8)
    axes[0].plot(reach, im3_dbm[0] + 3 * (reach - power[0]), color="#c0392b",
                 linestyle=":", linewidth=0.8)
    axes[0].set_ylim(min(im3_dbm.min(), fundamental_dbm.min()) - 5,
                     max(fundamental_dbm.max(), im3_dbm.max()) + 15)
    axes[0].set_xlabel("Available input power per tone (dBm)", fontsize=9)
    axes[0].set_ylabel("Output per tone, input-referred (dBm)", fontsize=9)
    axes[0].legend(fontsize=7, loc="upper left")
    return finish(figure, axes, "Two-tone test at 2.2 GHz on the model, tt", run_name, path)


# ----------------------------------------------------------------------
# Characteristics table
# ----------------------------------------------------------------------
def read_config(path):
    """The [[spec]] rows and drawn cells of a configuration and its includes."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        includes = config.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            with open(os.path.join(ROOT, name), "rb") as handle:
                included = tomllib.load(handle)
            for key in ("spec", "cell"):
                config[key] = included.get(key, []) + config.get(key, [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"configuration: {error}")
    rows = {row["name"]: row for row in config.get("spec", [])}
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    return rows, drawn


def read_values_csv(run):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEAD:
        raise MeasurementError(f"{path}: header is not {','.join(VALUES_HEAD)}")
    rows = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEAD):
            raise MeasurementError(f"{path}:{number}: {len(line)} fields")
        name, where, value, unit, netlist = line
        try:
            value = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {value!r}")
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: not finite")
        rows.setdefault(name, []).append((where, value, unit, netlist))
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    return rows


def source_label(figure, netlist, drawn):
    if figure.startswith("model."):
        return "model"
    if netlist == "layout":
        return "extracted layout"
    if netlist != "schematic":
        raise MeasurementError(f"unknown netlist {netlist!r} for figure {figure}")
    if not drawn:
        return "schematic"
    names = [name.removeprefix("himra_") for name in drawn]
    listed = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
    return f"extracted {listed}, other blocks schematic"


def conditions(places):
    samples = [where for where in places if where.startswith("tt sample ")]
    if samples and len(samples) == len(places):
        return f"{len(samples)} mismatch samples at tt"
    if sorted(places) == sorted(CORNERS):
        return ", ".join(CORNERS)
    return ", ".join(places)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = ""
    if row.get("stretch"):
        text += " (stretch)"
    if row.get("statistic"):
        text = f"{row['statistic']} {text}"
    return text


def number(value):
    return "" if value is None else f"{value:.4g}"


def characteristics(run, run_name, path, config_path):
    spec, drawn = read_config(config_path)
    values = read_values_csv(run)
    lines = [".. Generated by doc/datasheet_plots.py, never edited by hand, from the run",
             f".. {run_name}",
             "",
             f".. |run| replace:: {run_name}",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 14 30 20 8 8 8 6 14 22",
             "",
             "   * - Row",
             "     - Description",
             "     - Conditions",
             "     - Min",
             "     - Typ",
             "     - Max",
             "     - Unit",
             "     - Limit",
             "     - Netlist"]
    for name, entries in values.items():
        if name not in spec:
            raise MeasurementError(f"row {name} of values.csv is not in {config_path}")
        row = spec[name]
        places = [where for where, *_ in entries]
        numbers = [value for _, value, *_ in entries]
        typical = next((value for where, value, *_ in entries if where == "tt"), None)
        units = {unit for _, _, unit, _ in entries}
        netlists = {netlist for *_, netlist in entries}
        if len(units) != 1 or len(netlists) != 1:
            raise MeasurementError(f"row {name} mixes units or netlists in values.csv")
        lines += [f"   * - {name}",
                  f"     - {row.get('about', '')[:1].upper()}{row.get('about', '')[1:]}",
                  f"     - {conditions(places)}",
                  f"     - {number(min(numbers))}",
                  f"     - {number(typical)}",
                  f"     - {number(max(numbers))}",
                  f"     - {units.pop()}",
                  f"     - {limit_text(row)}",
                  f"     - {source_label(row['figure'], netlists.pop(), drawn)}"]
    with open(path, "w") as handle:
        handle.write("\n".join(line.rstrip() for line in lines) + "\n")
    return path


def model_figures(run, corner):
    """The figures that the model bench printed at one corner."""
    path = os.path.join(bench_folder(run, "model", corner), "command.log")
    return read_values(path, [name for name, *_ in MODEL_COLUMNS])


def model_comparison(run, run_name, path):
    figures = {corner: model_figures(run, corner) for corner in CORNERS}
    lines = [".. Generated by doc/datasheet_plots.py, never edited by hand, from the run",
             f".. {run_name}",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 40 15 15 15 15",
             "",
             "   * - Figure"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for name, title, unit, style in MODEL_COLUMNS:
        lines.append(f"   * - {title} ({unit})")
        lines += [f"     - {style.format(figures[corner][name])}" for corner in CORNERS]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


BYPASS_COLUMNS = [("bypass", "s11_max_db",         "Worst S11, 2.0 to 2.5 GHz (dB)",   "{:.2f}"),
                  ("bypass", "gain_db",            "Gain at 2.2 GHz (dB)",             "{:.2f}"),
                  ("bypass", "gain_2g0_db",        "Gain at 2.0 GHz (dB)",             "{:.2f}"),
                  ("bypass", "gain_2g5_db",        "Gain at 2.5 GHz (dB)",             "{:.2f}"),
                  ("mode",   "power_mw",           "Power (mW)",                       "{:.3f}"),
                  ("mode",   "standby_ua",         "Supply current, EN low (uA)",      "{:.3g}"),
                  ("mode",   "entry_us",           "Entry, stack under 1% (us)",       "{:.3f}"),
                  ("mode",   "exit_us",            "Exit, stack within 2% (us)",       "{:.2f}"),
                  ("mode",   "rfout_bypass_v",     "RFOUT level (V)",                  "{:.3f}"),
                  ("mode",   "rfout_entry_step_mv", "RFOUT step at entry (mV)",        "{:.3f}"),
                  ("mode",   "rfout_entry_glitch_mv", "RFOUT excursion at entry (mV)", "{:.0f}"),
                  ("mode",   "rfout_entry_recovery_us", "RFOUT back within 10 mV after entry (us)", "{:.2f}"),
                  ("mode",   "rfout_exit_glitch_mv", "RFOUT excursion at exit (mV)",   "{:.1f}"),
                  ("startup_bypass", "settle_us",  "Start-up after EN, supply within 2% (us)", "{:.2f}")]


def bypass_table(run, run_name, path):
    """The bypass figures at every corner, from the bypass, mode and
    startup_bypass benches."""
    logs = {"bypass": "post.log", "mode": "post.log", "startup_bypass": "post.log"}
    figures = {}
    for corner in CORNERS:
        for bench, log in logs.items():
            names = [name for owner, name, *_ in BYPASS_COLUMNS if owner == bench]
            found = read_values(os.path.join(bench_folder(run, bench, corner), log), names)
            figures.update({(corner, bench, name): value for name, value in found.items()})
    lines = [".. Generated by doc/datasheet_plots.py, never edited by hand, from the run",
             f".. {run_name}",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 36 16 16 16 16",
             "",
             "   * - In bypass"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for bench, name, title, style in BYPASS_COLUMNS:
        lines.append(f"   * - {title}")
        lines += [f"     - {style.format(figures[(corner, bench, name)])}" for corner in CORNERS]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


SPLIT_BLOCKS = [("stack", "Stack, MN and MP"), ("buffer", "Buffer"), ("bias", "Bias loop"),
                ("ref", "Reference"), ("pd", "Power-down cell"), ("bypass", "Bypass driver")]


def supply_split(run, run_name, path):
    """Supply current of each block at every corner, from the power bench's
    copy on separate supplies."""
    names = ["power_mw"] + [f"{block}_supply_ua" for block, _ in SPLIT_BLOCKS]
    figures = {corner: read_values(os.path.join(bench_folder(run, "power", corner), "post.log"), names)
               for corner in CORNERS}
    lines = [".. Generated by doc/datasheet_plots.py, never edited by hand, from the run",
             f".. {run_name}",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 32 17 17 17 17",
             "",
             "   * - Supply current (uA)"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for block, title in SPLIT_BLOCKS:
        lines.append(f"   * - {title}")
        lines += [f"     - {figures[corner][f'{block}_supply_ua']:.1f}" for corner in CORNERS]
    totals = {corner: sum(figures[corner][f"{block}_supply_ua"] for block, _ in SPLIT_BLOCKS)
              for corner in CORNERS}
    lines.append("   * - Total")
    lines += [f"     - {totals[corner]:.1f}" for corner in CORNERS]
    lines.append("   * - Buffer over reference")
    lines += [f"     - {figures[corner]['buffer_supply_ua'] / figures[corner]['ref_supply_ua']:.2f}"
              for corner in CORNERS]
    lines.append("   * - Power (uW)")
    lines += [f"     - {figures[corner]['power_mw'] * 1e3:.0f}" for corner in CORNERS]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
PRODUCTS = {
    "s11":             ("datasheet_s11.png",            "ac"),
    "gain":            ("datasheet_gain.png",           "ac"),
    "nf":              ("datasheet_nf.png",             "noise"),
    "startup":         ("datasheet_startup.png",        "startup"),
    "loop":            ("datasheet_loop.png",           "loop"),
    "p1db":            ("datasheet_p1db.png",           "p1db"),
    "model_p1db":      ("datasheet_model_p1db.png",     "model"),
    "model_two_tone":  ("datasheet_model_two_tone.png", "model"),
    "characteristics": ("datasheet_characteristics.rst", None),
    "model":           ("datasheet_model.rst",          "model"),
    "split":           ("datasheet_split.rst",          "power"),
    "bypass_s11":      ("datasheet_bypass_s11.png",     "bypass"),
    "bypass_gain":     ("datasheet_bypass_gain.png",    "bypass"),
    "bypass":          ("datasheet_bypass.rst",         "mode"),
}


def make(name, run, run_name, out, config_path):
    path = os.path.join(out, PRODUCTS[name][0])
    if name == "characteristics":
        return characteristics(run, run_name, path, config_path)
    if name == "model":
        return model_comparison(run, run_name, path)
    if name == "split":
        return supply_split(run, run_name, path)
    if name == "bypass":
        return bypass_table(run, run_name, path)
    if name == "bypass_s11":
        limit = read_config(config_path)[0].get("bypass_s11", {}).get("max")
        return plot_s11(run, run_name, path, limit, "bypass", "Input reflection in bypass")
    if name == "bypass_gain":
        row = read_config(config_path)[0].get("bypass_gain", {})
        return plot_bypass_gain(run, run_name, path, (row.get("min"), row.get("max")))
    if name == "s11":
        limit = read_config(config_path)[0].get("s11", {}).get("max")
        return plot_s11(run, run_name, path, limit)
    plots = {"gain": plot_gain, "nf": plot_nf, "startup": plot_startup, "loop": plot_loop,
             "p1db": plot_p1db, "model_p1db": plot_model_p1db,
             "model_two_tone": plot_model_two_tone}
    return plots[name](run, run_name, path)


def arguments(argv):
    parser = argparse.ArgumentParser(
        description="Datasheet curves and characteristics table from a sign-off run.")
    parser.add_argument("folder", nargs="?", default=os.path.join(ROOT, DEFAULT_RUN),
                        help="output folder of signoff run (default: %(default)s)")
    parser.add_argument("--run", required=True,
                        help="name of the run, printed on every figure and in the table")
    parser.add_argument("--only", nargs="+", choices=list(PRODUCTS), metavar="NAME",
                        help=f"make only these: {', '.join(PRODUCTS)}")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"),
                        help="folder for the pictures and the table (default: %(default)s)")
    parser.add_argument("--config", default=CONFIG,
                        help="sign-off configuration of the run (default: %(default)s)")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    if not options.run.strip():
        sys.exit("datasheet_plots.py: error: --run is empty")
    try:
        for folder in (options.folder, os.path.join(options.folder, "spec"), options.out):
            if not os.path.isdir(folder):
                raise MeasurementError(f"{folder}: missing")

        # Everything is made in a scratch folder first, so that a failure
        # leaves no mix of two runs in the output folder.
        with tempfile.TemporaryDirectory(dir=options.out) as scratch:
            made = [make(name, options.folder, options.run.strip(), scratch, options.config)
                    for name in options.only or list(PRODUCTS)]
            for path in made:
                target = os.path.join(options.out, os.path.basename(path))
                os.replace(path, target)
                print(target)
    except MeasurementError as error:
        print(f"datasheet_plots.py: error: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()

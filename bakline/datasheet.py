"""bakline datasheet figures and results table"""
import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bakline import band, measure, model, raw, step, tune

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
FIGURE_SIZE = (7, 4)
TUNE_FIGURE_SIZE = (11, 4.5)
DPI = 72
LIMITS = Path("signoff") / "bakline.limits.toml"
CONFIG = Path("signoff") / "bakline.toml"

SPECTRUM_POINTS = 8192
SPECTRUM_PADDING = 8
SPECTRUM_GHZ = 25
SPECTRUM_FLOOR_DBM = -120
OFFSETS = np.logspace(4, 8, 161)
PN_TOLERANCE_DB = 0.1
LEVEL_TOLERANCE_V = 1e-6
KVCO_TOLERANCE = 1e-6

# Give each corner its own marker, because the two slow corners nearly coincide
MARKERS = {"tt": "o", "ss_cold": "v", "ss_hot": "^", "ff_cold": "s"}
LINES = {"tt": "-", "ss_cold": "--", "ss_hot": ":", "ff_cold": "-"}

DRAWN = ("bakline_core", "bakline_tail", "bakline_bank")
MODEL_KEYS = ("corner", "freq_ghz", "amplitude_v", "tail_ma", "steal_ua", "f_small_ghz", "q",
              "noise_factor", "signal_power_w", "temperature_k", "pn_dbc", "osc_freq_ghz",
              "freq_error_pct", "branch_ma", "pn_leeson_dbc", "pn_fm_dbc")
TUNE_KEYS = ("corner", "vdd", "f_centre_ghz", "f_up_ghz", "f_down_ghz", "tune_up_pct",
             "tune_down_pct", "picked_code", "kvco_ratio", "kvco_ratio_code",
             "kvco_max_mhz_per_v", "kvco_min_mhz_per_v", "lock_vtune_v", "levels_v",
             "curves_ghz")
CODE_KEYS = ("picked_code", "kvco_ratio_code")
ARRAY_KEYS = ("levels_v", "curves_ghz")

OWN_SOURCES = ("model", "line")
BLOCK_SOURCES = ("buffer", "level_rest", "tune_swing")
SOURCE_NOTE = (
    "Rows from the model are estimates of the Python model of the oscillator. "
    "Rows from the line are simulations of the line's RLGC ladder alone. "
    "Rows from buffer and level_rest are transistor simulations of one buffer or the level "
    "loop, schematic, on the extracted tail mirror. "
    "The row tune_swing is a small-signal simulation of the fine tune alone, schematic. "
    "Every row from the macro comes from transistor simulations in which the drawn core, "
    "tail mirror and bank are extracted (capacitance only) and the level loop, the fine tune "
    "and the buffers are schematic. The fine tune is not drawn yet. "
    "Its rows tune_up and tune_down compare plateaus of one transistor transient at code 4, "
    "while kvco_ratio and tune_lock come from the model's small-signal resonance curves of "
    "the macro with the line, scaled onto the transient's frequency at 0.55 V.")


class DatasheetError(Exception):
    pass


def progress(text):
    print(f"datasheet: {text}", file=sys.stderr, flush=True)


# Read the run's tables

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the limits ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def read_limits(path, own=None):
    """Rows of the limits file and of the project's own rows by name, and each corner's supply."""
    limits = read_toml(path)
    rows = {row["name"]: row for row in limits.get("spec", [])}
    if own is not None:
        for row in read_toml(own).get("spec", []):
            if row["name"] in rows:
                raise DatasheetError(f"{own}: row {row['name']} is in the limits too")
            rows[row["name"]] = row
    supplies = {corner["name"]: corner["vdd"] for corner in limits.get("corner", [])}
    missing = [corner for corner in CORNERS if corner not in supplies]
    if missing:
        raise DatasheetError(f"{path}: no corner {', '.join(missing)}")
    return rows, supplies


def split_where(where):
    """Corner and sample number (None for the nominal run) of a values.csv place."""
    corner, _, sample = where.partition(" sample ")
    if corner not in CORNERS or (sample and not sample.isdigit()):
        raise DatasheetError(f"values.csv place {where!r} is not one of "
                             f"{', '.join(CORNERS)}, with or without a sample number")
    return corner, int(sample) if sample else None


def read_values(path):
    """Rows of values.csv as dictionaries with row, corner, sample, value and unit."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.DictReader(stream))
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the values ({error.strerror})") from error
    if not lines:
        raise DatasheetError(f"{path}: no values")
    missing = {"row", "where", "value", "unit"} - set(lines[0])
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(sorted(missing))}")

    values = []
    for number, line in enumerate(lines, start=2):
        try:
            value = float(line["value"])
        except (TypeError, ValueError) as error:
            raise DatasheetError(f"{path}, line {number}: value {line['value']!r} "
                                 f"is not a number") from error
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: value {line['value']!r}")
        corner, sample = split_where(line["where"])
        values.append({"row": line["row"], "corner": corner, "sample": sample,
                       "value": value, "unit": line["unit"]})
    return values


def slowest_corner(values):
    """Corner of the largest nominal startup value."""
    startups = [entry for entry in values if entry["row"] == "startup" and entry["sample"] is None]
    if not startups:
        raise DatasheetError("values.csv has no startup row")
    slowest = max(startups, key=lambda entry: entry["value"])
    return slowest["corner"], slowest["value"]


def read_json(path, keys, corner):
    """Contents of a bench's JSON record, with its keys and corner checked."""
    try:
        with open(path) as stream:
            data = json.load(stream)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from error
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from error
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: holds no JSON object")
    missing = [key for key in keys if key not in data]
    if missing:
        raise DatasheetError(f"{path}: no key {', '.join(missing)}")
    if data["corner"] != corner:
        raise DatasheetError(f"{path}: holds corner {data['corner']!r}, not {corner}")
    return data


def number(value, path, key):
    """A finite number of a JSON record as a float."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{path}: {key} is {value!r}, not a finite number")
    return float(value)


def read_model(path, corner):
    """Contents of a model bench's model.json, with every key checked."""
    data = read_json(path, MODEL_KEYS, corner)
    for key in MODEL_KEYS:
        if key not in ("corner", "branch_ma"):
            data[key] = number(data[key], path, key)
    if not isinstance(data["branch_ma"], dict) or not data["branch_ma"]:
        raise DatasheetError(f"{path}: branch_ma holds no branch currents")
    for name, value in data["branch_ma"].items():
        data["branch_ma"][name] = number(value, path, f"branch_ma {name}")
    return data


def array(value, path, key, shape):
    try:
        values = np.array(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: {key} is not an array of numbers") from error
    if values.shape != shape:
        raise DatasheetError(f"{path}: {key} has shape {values.shape}, not {shape}")
    if not np.all(np.isfinite(values)):
        raise DatasheetError(f"{path}: {key} holds NaN or infinity")
    return values


def curve_gains(levels, row):
    """K_VCO in MHz/V between neighbouring levels of one curve in GHz, and the levels' midpoints."""
    gains = -np.diff(row) / np.diff(levels) * 1e3
    return (levels[:-1] + levels[1:]) / 2, gains


def read_tune(path, corner, vdd):
    """Contents of a tune bench's tune.json, with every key and the curves' shape checked."""
    data = read_json(path, TUNE_KEYS, corner)
    for key in TUNE_KEYS:
        if key in CODE_KEYS:
            code = data[key]
            if isinstance(code, bool) or not isinstance(code, int) \
                    or not 0 <= code < measure.BAND_CODES:
                raise DatasheetError(f"{path}: {key} is {code!r}, not a band code")
        elif key not in ("corner", *ARRAY_KEYS):
            data[key] = number(data[key], path, key)
    if abs(data["vdd"] - vdd) > LEVEL_TOLERANCE_V:
        raise DatasheetError(f"{path}: ran at vdd {data['vdd']:g} V, not the corner's {vdd:g} V")

    # Check the vtune levels against the window of this supply
    levels = array(data["levels_v"], path, "levels_v", (tune.LEVELS,))
    window = (tune.EDGE, vdd - tune.EDGE)
    if np.any(np.diff(levels) <= 0) or abs(levels[0] - window[0]) > LEVEL_TOLERANCE_V \
            or abs(levels[-1] - window[1]) > LEVEL_TOLERANCE_V:
        raise DatasheetError(f"{path}: levels_v do not rise from {window[0]:g} V "
                             f"to {window[1]:g} V")
    curves = array(data["curves_ghz"], path, "curves_ghz", (measure.BAND_CODES, tune.LEVELS))
    if np.any(curves <= 0):
        raise DatasheetError(f"{path}: curves_ghz holds a frequency that is not positive")
    data["levels_v"], data["curves_ghz"] = levels, curves

    # Draw K_VCO from the curve only if it agrees with the figures that the bench recorded
    _, gains = curve_gains(levels, curves[data["picked_code"]])
    for key, value in (("kvco_min_mhz_per_v", np.min(gains)),
                       ("kvco_max_mhz_per_v", np.max(gains))):
        if not math.isclose(value, data[key], rel_tol=KVCO_TOLERANCE):
            raise DatasheetError(f"{path}: curves_ghz gives {value:.6g} MHz/V for code "
                                 f"{data['picked_code']}, but {key} is {data[key]:.6g}")
    return data


def extreme_corners(tunes):
    """Corners of the lowest and of the highest transistor frequency at code 4 and 0.55 V."""
    missing = [corner for corner in CORNERS if corner not in tunes]
    if missing:
        raise DatasheetError(f"no tune record at {', '.join(missing)}")
    slowest = min(CORNERS, key=lambda corner: tunes[corner]["f_centre_ghz"])
    fastest = max(CORNERS, key=lambda corner: tunes[corner]["f_centre_ghz"])
    return slowest, fastest


def project_root(run):
    """Folder that holds the run's build/ folder."""
    for folder in Path(run).resolve().parents:
        if folder.name == "build":
            return folder.parent
    raise DatasheetError(f"{run} lies in no build/ folder, so its project is unknown")


def run_label(run, root):
    """The run folder as the project names it, so no machine's own folder reaches the documents."""
    return Path(run).resolve().relative_to(Path(root).resolve()).as_posix()


def commit(root):
    try:
        result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, timeout=30)
    except OSError as error:
        raise DatasheetError(f"cannot run git ({error.strerror}); give --run-name") from error
    if result.returncode != 0:
        raise DatasheetError(f"no git commit for {root} ({result.stderr.strip()}); "
                             f"give --run-name")
    return result.stdout.strip()


# List the inputs

def bench_of(row):
    return row["figure"].split(".", 1)[0]


def inputs(run, slowest):
    """Every file that the figures read."""
    spec = Path(run) / "spec"
    paths = [spec / "band" / corner / f"band_code{code}.raw"
             for corner in CORNERS for code in range(measure.BAND_CODES)]
    paths.append(spec / "osc" / slowest / "osc.raw")
    paths.append(spec / "osc" / "tt" / "osc.raw")
    paths.append(spec / "iref_step" / "tt" / "iref_step.raw")
    paths += [spec / "model" / corner / "model.json" for corner in CORNERS]
    paths += [spec / "tune" / corner / "tune.json" for corner in CORNERS]
    return list(dict.fromkeys(paths))


def check_inputs(paths):
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        more = f" and {len(missing) - 4} more" if len(missing) > 4 else ""
        raise DatasheetError(f"missing input {', '.join(missing[:4])}{more}")


def check_extraction(run, benches):
    """Fail unless every macro bench ran exactly the drawn cells from their extraction."""
    for name in sorted(benches):
        bench = Path(run) / "spec" / name
        if not bench.is_dir():
            raise DatasheetError(f"{bench}: no such bench folder")
        folders = sorted(folder for folder in bench.iterdir() if folder.is_dir())
        if not folders:
            raise DatasheetError(f"{bench}: no run in it")
        for folder in folders:
            path = folder / "cells.spice"
            try:
                text = path.read_text()
            except OSError as error:
                raise DatasheetError(f"{path}: cannot read ({error.strerror})") from error
            extracted = sorted(set(re.findall(r"^\* (\S+), extracted\b", text, re.MULTILINE)))
            if extracted != sorted(DRAWN):
                found = ", ".join(extracted) or "none"
                raise DatasheetError(f"{path}: extracted cells are {found}, not "
                                     f"{', '.join(DRAWN)}, so the table's note would be wrong")


# Write the results table

def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    else:
        raise DatasheetError(f"row {row['name']} has no min or max")
    return text + " (stretch)" if row.get("stretch") else text


def margin(value, row):
    """Distance inside the nearer limit; negative outside it."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def corner_cell(entries, row):
    """Text of one row at one corner; the worst mismatch sample is named."""
    if not entries:
        return ""
    nominal = [entry for entry in entries if entry["sample"] is None]
    samples = [entry for entry in entries if entry["sample"] is not None]
    if nominal and samples:
        raise DatasheetError(f"row {row['name']} has both a nominal value and samples "
                             f"at {entries[0]['corner']}")
    if len(nominal) > 1:
        raise DatasheetError(f"row {row['name']} has {len(nominal)} values "
                             f"at {entries[0]['corner']}")
    if nominal:
        return f"{nominal[0]['value']:.4g}"
    worst = min(samples, key=lambda entry: margin(entry["value"], row))
    return f"{worst['value']:.4g} (sample {worst['sample']})"


def source(row):
    """Where a row's figure comes from: the model, the line fixture, one block or the macro."""
    bench = bench_of(row)
    if bench in OWN_SOURCES:
        return bench
    return "block" if bench in BLOCK_SOURCES else "macro"


def results_table(values, rows, run, run_name):
    """reStructuredText of every values.csv row at each corner, with unit and limit."""
    names = list(dict.fromkeys(entry["row"] for entry in values))
    unknown = [name for name in names if name not in rows]
    if unknown:
        raise DatasheetError(f"values.csv rows not in the limits: {', '.join(unknown)}")

    lines = [f".. Generated by bakline/datasheet.py from the run folder {run}, {run_name}.",
             ".. Run `make datasheet` to write it again.",
             "",
             f"These figures come from the sign-off run of {run_name}. {SOURCE_NOTE}",
             "",
             ".. list-table:: Sign-off results",
             "   :header-rows: 1",
             "",
             "   * - Row",
             *[f"     - {corner}" for corner in CORNERS],
             "     - Unit",
             "     - Limit",
             "     - From"]
    for name in names:
        row = rows[name]
        limit = limit_text(row)
        entries = [entry for entry in values if entry["row"] == name]
        units = {entry["unit"] for entry in entries}
        if len(units) > 1:
            raise DatasheetError(f"row {name} has units {', '.join(sorted(units))}")
        cells = [corner_cell([entry for entry in entries if entry["corner"] == corner], row)
                 for corner in CORNERS]
        lines.append(f"   * - ``{name}``")
        lines += [f"     - {cell}".rstrip() for cell in cells]
        lines += [f"     - {units.pop()}".rstrip(), f"     - {limit}",
                  f"     - {source(row)}"]

    # List the rows of the limits that this run left without a value
    absent = [name for name in rows if name not in names]
    if absent:
        listed = ", ".join(f"``{name}``" for name in absent)
        lines += ["", f"These rows of the specification have no value in this run: {listed}."]
    return "\n".join(lines) + "\n"


# Draw the figures

def new_figure():
    return plt.subplots(figsize=FIGURE_SIZE)


def finish(figure, axes, xlabel, ylabel, title, legend=None):
    """Label the axes, add the legend where asked, and fit the figure."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    if legend:
        axes.legend(loc=legend)
    figure.tight_layout()
    return figure


def band_figure(run):
    """Frequency against band code at every corner."""
    figure, axes = new_figure()
    codes = np.arange(measure.BAND_CODES)
    for corner in CORNERS:
        freqs = [measure.differential(Path(run) / "spec" / "band" / corner /
                                      f"band_code{code}.raw", band.STOP)["freq_ghz"]
                 for code in codes]
        progress(f"band {corner}: {freqs[0]:.4f} GHz at code 0, {freqs[-1]:.4f} GHz at code 7")
        axes.plot(codes, freqs, marker=MARKERS[corner], markersize=5, linestyle=LINES[corner],
                  label=corner)

    axes.axhline(measure.TARGET_GHZ, color="grey", linestyle="--", linewidth=0.8)
    axes.annotate(f"{measure.TARGET_GHZ:.2f} GHz", (codes[-1], measure.TARGET_GHZ),
                  textcoords="offset points", xytext=(0, 4), ha="right", color="grey")
    axes.set_xticks(codes)
    axes.grid(alpha=0.3)
    return finish(figure, axes, "band code", "frequency (GHz)",
                  "Frequency against band code", legend="best")


def startup_figure(path, corner, vdd, startup_ns):
    """Differential and its envelope after the enable edge, with the recorded start-up."""
    time, vectors = measure.load(path, (*measure.TANK, measure.ENABLE))
    diff = measure.tank_voltage(vectors)
    edges = measure.crossings(time, vectors[measure.ENABLE], vdd / 2)
    if edges.size == 0:
        raise DatasheetError(f"{path}: en never rises through {vdd / 2:.3g} V")
    edge = edges[0]

    # Take the envelope about the settled offset, as the start-up measurement does
    part_time, settled = measure.window(time, diff, measure.MEASURE_WINDOW)
    final = measure.amplitude(part_time, settled)
    peak_times, peaks = measure.envelope(time, diff, np.mean(settled))
    arrival = edge + startup_ns * 1e-9
    progress(f"startup {corner}: en at {edge * 1e9:.3f} ns, 90% at {arrival * 1e9:.3f} ns, "
             f"final amplitude {final:.3f} V")

    figure, axes = new_figure()
    axes.plot(time * 1e9, diff, linewidth=0.4, color="tab:blue", alpha=0.6,
              label="line_p - line_n")
    axes.plot(peak_times * 1e9, peaks, linewidth=1.2, color="tab:red", label="envelope")
    axes.axhline(measure.START_FRACTION * final, color="grey", linestyle=":", linewidth=0.8,
                 label="90% of final")
    axes.axvline(edge * 1e9, color="black", linestyle="--", linewidth=0.8, label="en edge")
    axes.axvline(arrival * 1e9, color="tab:green", linestyle="--", linewidth=0.8,
                 label=f"90% after {startup_ns:.2f} ns")
    axes.set_xlim(0, min(time[-1], edge + 3 * startup_ns * 1e-9) * 1e9)
    return finish(figure, axes, "time (ns)", "voltage (V)",
                  f"Start-up at {corner}", legend="upper left")


def output_spectrum(path):
    """Frequencies (Hz) and peak amplitudes (V) of outp over the measurement window."""
    time, vectors = measure.load(path, ("v(outp)",))
    part_time, part = measure.window(time, vectors["v(outp)"], measure.MEASURE_WINDOW)
    uniform = np.linspace(part_time[0], part_time[-1], SPECTRUM_POINTS)
    samples = np.interp(uniform, part_time, part)

    # Remove the bias level, which the Hann window would otherwise spread over the first bins
    samples = samples - np.mean(samples)

    # Zero-pad so that the peak reads within a small fraction of a dB between bins
    window = np.hanning(uniform.size)
    length = SPECTRUM_PADDING * uniform.size
    peaks = 2 * np.abs(np.fft.rfft(samples * window, length)) / np.sum(window)
    freqs = np.fft.rfftfreq(length, uniform[1] - uniform[0])
    return freqs, peaks


def spectrum_figure(path):
    """Single-ended outp spectrum at tt in dBm into 50 ohm."""
    freqs, peaks = output_spectrum(path)
    floor = math.sqrt(2 * measure.LOAD_OHM * 1e-3) * 10 ** (SPECTRUM_FLOOR_DBM / 20)
    level = np.vectorize(measure.dbm)(np.maximum(peaks, floor))
    shown = freqs <= SPECTRUM_GHZ * 1e9
    strongest = int(np.argmax(np.where(shown, level, -np.inf)))
    progress(f"spectrum tt: {level[strongest]:.2f} dBm at {freqs[strongest] * 1e-9:.4f} GHz")

    figure, axes = new_figure()
    axes.plot(freqs[shown] * 1e-9, level[shown], linewidth=0.8)
    axes.set_xlim(0, SPECTRUM_GHZ)
    axes.set_ylim(SPECTRUM_FLOOR_DBM, level[strongest] + 10)
    axes.grid(alpha=0.3)
    return finish(figure, axes, "frequency (GHz)", "outp (dBm into 50 ohm)",
                  "Output spectrum at tt, last 10 ns, Hann window")


def step_figure(path):
    """Differential envelope around the +10% bench-current step at tt."""
    time, vectors = measure.load(path, measure.TANK)
    diff = measure.tank_voltage(vectors)
    figures = step.response(time, diff, step.STEP_AT, step.STOP)
    progress(f"step tt: {figures['amplitude_before_v']:.4f} V to "
             f"{figures['amplitude_after_v']:.4f} V, overshoot {figures['overshoot_pct']:.2f}%")

    # Show from 10 ns before the step to the end of the run
    shown = time >= step.STEP_AT - 10e-9
    _, settled = measure.window(time, diff, measure.SETTLE_WINDOW)
    peak_times, peaks = measure.envelope(time[shown], diff[shown], np.mean(settled))
    cycle_times, cycles = step.cycle_envelope(time[shown], diff[shown], np.mean(settled))

    figure, axes = new_figure()
    axes.plot(peak_times * 1e9, peaks, ".", markersize=2, color="tab:blue",
              label="half-cycle peaks")
    axes.plot(cycle_times * 1e9, cycles, linewidth=1.2, color="tab:red",
              label="envelope, 3-cycle mean")
    axes.axhline(figures["amplitude_before_v"], color="grey", linestyle=":", linewidth=0.8)
    axes.axhline(figures["amplitude_after_v"], color="grey", linestyle="--", linewidth=0.8)
    axes.axvline(step.STEP_AT * 1e9, color="black", linestyle="--", linewidth=0.8,
                 label="iref +10%")
    return finish(figure, axes, "time (ns)", "differential amplitude (V)",
                  f"Amplitude-loop step at tt, overshoot {figures['overshoot_pct']:.1f}%",
                  legend="lower right")


def phase_noise_figure(run, run_name):
    """Leeson estimate against offset at every corner, with the FM term and the total at 1 MHz."""
    figure, axes = new_figure()
    for corner in CORNERS:
        path = Path(run) / "spec" / "model" / corner / "model.json"
        data = read_model(path, corner)
        leeson = (data["freq_ghz"] * 1e9, data["q"], data["noise_factor"],
                  data["signal_power_w"], data["temperature_k"])
        noise = model.leeson(*leeson, OFFSETS)

        # Check the curve and the total against the figures that the model bench recorded
        at_offset = float(model.leeson(*leeson))
        if abs(at_offset - data["pn_leeson_dbc"]) > PN_TOLERANCE_DB:
            raise DatasheetError(f"{path}: Leeson gives {at_offset:.2f} dBc/Hz at "
                                 f"{model.OFFSET:g} Hz, but pn_leeson_dbc is "
                                 f"{data['pn_leeson_dbc']:.2f}")
        total = model.power_sum(data["pn_leeson_dbc"], data["pn_fm_dbc"])
        if abs(total - data["pn_dbc"]) > PN_TOLERANCE_DB:
            raise DatasheetError(f"{path}: pn_dbc is {data['pn_dbc']:.2f} dBc/Hz, but "
                                 f"pn_leeson_dbc and pn_fm_dbc add up to {total:.2f}")
        progress(f"phase noise {corner}: Leeson {at_offset:.2f}, FM term "
                 f"{data['pn_fm_dbc']:.2f}, total {data['pn_dbc']:.2f} dBc/Hz "
                 f"at {model.OFFSET:g} Hz")

        curve, = axes.semilogx(OFFSETS, noise, linestyle=LINES[corner],
                               label=f"{corner}, Leeson")
        axes.plot(model.OFFSET, data["pn_fm_dbc"], marker="x", color=curve.get_color())
        axes.plot(model.OFFSET, data["pn_dbc"], marker="D", markersize=5, fillstyle="none",
                  color=curve.get_color())

    # Name the two marks once, in black, for all corners
    axes.plot([], [], marker="x", color="black", linestyle="none",
              label=f"FM term at {model.OFFSET / 1e6:g} MHz")
    axes.plot([], [], marker="D", markersize=5, fillstyle="none", color="black",
              linestyle="none", label=f"total at {model.OFFSET / 1e6:g} MHz")
    axes.set_xlim(OFFSETS[0], OFFSETS[-1])
    axes.grid(alpha=0.3, which="both")
    return finish(figure, axes, "offset (Hz)", "phase noise, model estimate (dBc/Hz)",
                  f"Phase noise, model estimates, {run_name}", legend="best")


def mark_window(axes, levels, colour="grey", label=None):
    for edge in (levels[0], levels[-1]):
        axes.axvline(edge, color=colour, linestyle=":", linewidth=0.8, label=label)
        label = None


def tune_figure(tunes, run_name):
    """Frequency against vtune for every code at tt and at the slowest and fastest corners."""
    slowest, fastest = extreme_corners(tunes)
    shown = list(dict.fromkeys(("tt", slowest, fastest)))
    roles = {corner: [] for corner in shown}
    roles[slowest].append("slowest")
    roles[fastest].append("fastest")
    progress(f"tune: slowest {slowest} ({tunes[slowest]['f_centre_ghz']:.4f} GHz), "
             f"fastest {fastest} ({tunes[fastest]['f_centre_ghz']:.4f} GHz) at code 4 and "
             f"{tune.CENTRE:g} V")

    figure, panels = plt.subplots(1, len(shown), figsize=TUNE_FIGURE_SIZE, sharey=True,
                                  squeeze=False)
    colours = plt.cm.viridis(np.linspace(0, 0.9, measure.BAND_CODES))
    for axes, corner in zip(panels[0], shown):
        record = tunes[corner]
        levels = record["levels_v"]
        for code, row in enumerate(record["curves_ghz"]):
            axes.plot(levels, row, color=colours[code], linewidth=1, label=f"code {code}")

        # Mark the three plateaus of the code 4 transient
        axes.plot([levels[0], tune.CENTRE, levels[-1]],
                  [record["f_up_ghz"], record["f_centre_ghz"], record["f_down_ghz"]],
                  marker="o", fillstyle="none", color="black", linestyle="none",
                  label="code 4, transistor plateaus")
        axes.axhline(measure.TARGET_GHZ, color="grey", linestyle="--", linewidth=0.8,
                     label=f"{measure.TARGET_GHZ:.2f} GHz")
        mark_window(axes, levels, label="window edges")

        name = ", ".join([corner, *roles[corner]])
        axes.set_title(f"{name}, vdd {record['vdd']:g} V")
        axes.set_xlabel("vtune (V)")
        axes.grid(alpha=0.3)

    panels[0][0].set_ylabel("frequency (GHz)")
    handles, labels = panels[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="center right", fontsize="small")
    figure.suptitle(f"Frequency against vtune, model's small-signal curves scaled onto the "
                    f"code 4 transient, {run_name}")
    figure.tight_layout(rect=(0, 0, 0.84, 1))
    return figure


def kvco_figure(tunes, run_name):
    """K_VCO of the picked code against vtune at every corner."""
    figure, axes = new_figure()
    for corner in CORNERS:
        record = tunes[corner]
        code = record["picked_code"]
        middles, gains = curve_gains(record["levels_v"], record["curves_ghz"][code])
        progress(f"kvco {corner}: code {code}, {np.min(gains):.1f} to {np.max(gains):.1f} MHz/V")
        curve, = axes.plot(middles, gains, marker=MARKERS[corner], markersize=5,
                           linestyle=LINES[corner], label=f"{corner}, code {code}")
        mark_window(axes, record["levels_v"], curve.get_color())

    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    return finish(figure, axes, "vtune (V)", "K_VCO (MHz/V)",
                  f"K_VCO of the picked code, model's small-signal curves, {run_name}",
                  legend="best")


def supply_table(run, run_name, label):
    """Branch currents from vdd at the model's oscillation bias, at every corner."""
    branches = {}
    for corner in CORNERS:
        data = read_model(Path(run) / "spec" / "model" / corner / "model.json", corner)
        for name, value in data["branch_ma"].items():
            branches.setdefault(name, {})[corner] = value
    incomplete = [name for name, cells in branches.items() if len(cells) != len(CORNERS)]
    if incomplete:
        raise DatasheetError(f"branch currents missing at some corner: {', '.join(incomplete)}")

    lines = [f".. Generated by bakline/datasheet.py from {label} ({run_name}); do not edit.", "",
             f"These currents come from the model bench of the sign-off run of {run_name}, at the "
             "DC operating point with the steal that the model solved for.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Branch", *[f"     - {corner} (mA)" for corner in CORNERS]]
    for name, cells in branches.items():
        lines += [f"   * - {name}", *[f"     - {cells[corner]:.3f}" for corner in CORNERS]]
    lines += ["   * - total", *[f"     - {sum(cells[corner] for cells in branches.values()):.3f}"
                                 for corner in CORNERS]]
    return "\n".join(lines) + "\n"


def tune_table(tunes, run, label, run_name):
    """Picked code, lock vtune, K_VCO and tune range at every corner, with the model's FM term."""
    lines = [f".. Generated by bakline/datasheet.py from the run folder {label}, {run_name}.",
             ".. Run `make datasheet` to write it again.",
             "",
             f"These figures come from the tune and model benches of the sign-off run of "
             f"{run_name}. The fine tune is schematic. Tune up and tune down compare the "
             "plateaus of one transistor transient at code 4. The code, the lock vtune and "
             "K_VCO come from the small-signal curves, and the K_VCO ratio is the worst of all "
             "band codes. The FM term is a model estimate of the fine tune's bias noise, not a "
             "transistor noise simulation.",
             "",
             ".. list-table:: Fine tune",
             "   :header-rows: 1",
             "",
             "   * - Corner",
             "     - Code",
             "     - Lock vtune (V)",
             "     - K_VCO min (MHz/V)",
             "     - K_VCO max (MHz/V)",
             "     - K_VCO ratio (worst code)",
             "     - Tune up (%)",
             "     - Tune down (%)",
             f"     - FM term at {model.OFFSET / 1e6:g} MHz, model estimate (dBc/Hz)"]
    for corner in CORNERS:
        record = tunes[corner]
        data = read_model(Path(run) / "spec" / "model" / corner / "model.json", corner)
        lines += [f"   * - {corner}",
                  f"     - {record['picked_code']}",
                  f"     - {record['lock_vtune_v']:.3f}",
                  f"     - {record['kvco_min_mhz_per_v']:.1f}",
                  f"     - {record['kvco_max_mhz_per_v']:.1f}",
                  f"     - {record['kvco_ratio']:.2f} (code {record['kvco_ratio_code']})",
                  f"     - {record['tune_up_pct']:.2f}",
                  f"     - {record['tune_down_pct']:.2f}",
                  f"     - {data['pn_fm_dbc']:.1f}"]
    return "\n".join(lines) + "\n"


# Run the whole datasheet

def parser():
    main = argparse.ArgumentParser(prog="python3 -m bakline.datasheet",
                                   description="Draw the datasheet figures and its results "
                                               "table from a whole sign-off run.")
    main.add_argument("run", nargs="?", default="build/signoff/bakline",
                      help="sign-off run folder (default: build/signoff/bakline)")
    main.add_argument("--run-name", help="name of the run for the table, in place of "
                                         "the commit of its project")
    main.add_argument("--out", default="doc", help="folder for the figures and the table "
                                                   "(default: doc)")
    return main


def build(args):
    run = Path(args.run)
    out = Path(args.out)
    if not run.is_dir():
        raise DatasheetError(f"{run}: no such run folder")
    root = project_root(run)
    run_name = f"run {args.run_name}" if args.run_name else f"commit {commit(root)}"
    progress(f"reading {run} ({run_name})")

    # Read the tables and check every input before drawing
    rows, supplies = read_limits(root / LIMITS, root / CONFIG)
    values = read_values(run / "spec" / "values.csv")
    slowest, startup_ns = slowest_corner(values)
    check_inputs(inputs(run, slowest))
    label = run_label(run, root)
    table = results_table(values, rows, label, run_name)
    supply = supply_table(run, run_name, label)
    tunes = {corner: read_tune(run / "spec" / "tune" / corner / "tune.json", corner,
                               supplies[corner]) for corner in CORNERS}
    tune_text = tune_table(tunes, run, label, run_name)
    check_extraction(run, {bench_of(rows[entry["row"]]) for entry in values
                           if source(rows[entry["row"]]) == "macro"})
    progress(f"table: {len(dict.fromkeys(entry['row'] for entry in values))} rows")

    # Draw every figure in memory, so that a failure leaves the old ones in place
    spec = run / "spec"
    figures = {
        "datasheet_band.png": band_figure(run),
        "datasheet_startup.png": startup_figure(spec / "osc" / slowest / "osc.raw", slowest,
                                                supplies[slowest], startup_ns),
        "datasheet_spectrum.png": spectrum_figure(spec / "osc" / "tt" / "osc.raw"),
        "datasheet_step.png": step_figure(spec / "iref_step" / "tt" / "iref_step.raw"),
        "datasheet_phase_noise.png": phase_noise_figure(run, run_name),
        "datasheet_tune.png": tune_figure(tunes, run_name),
        "datasheet_kvco.png": kvco_figure(tunes, run_name),
    }

    out.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        figure.savefig(out / name, dpi=DPI)
        plt.close(figure)
        progress(f"wrote {out / name}")
    (out / "datasheet_results.rst").write_text(table)
    progress(f"wrote {out / 'datasheet_results.rst'}")
    (out / "datasheet_supply.rst").write_text(supply)
    progress(f"wrote {out / 'datasheet_supply.rst'}")
    (out / "datasheet_tune.rst").write_text(tune_text)
    progress(f"wrote {out / 'datasheet_tune.rst'}")


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        build(args)
    except (DatasheetError, measure.MeasureError, raw.RawError, model.ModelError) as error:
        print(f"datasheet: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

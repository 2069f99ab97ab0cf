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

from bakline import band, measure, model, raw, step

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
FIGURE_SIZE = (7, 4)
DPI = 72
LIMITS = Path("signoff") / "bakline.limits.toml"
CONFIG = Path("signoff") / "bakline.toml"

SPECTRUM_POINTS = 8192
SPECTRUM_PADDING = 8
SPECTRUM_GHZ = 25
SPECTRUM_FLOOR_DBM = -120
OFFSETS = np.logspace(4, 8, 161)
PN_TOLERANCE_DB = 0.1

# Give each corner its own marker, because the two slow corners nearly coincide
MARKERS = {"tt": "o", "ss_cold": "v", "ss_hot": "^", "ff_cold": "s"}
LINES = {"tt": "-", "ss_cold": "--", "ss_hot": ":", "ff_cold": "-"}

DRAWN = ("bakline_core", "bakline_tail", "bakline_bank")
MODEL_KEYS = ("corner", "freq_ghz", "amplitude_v", "tail_ma", "steal_ua", "f_small_ghz", "q",
              "noise_factor", "signal_power_w", "temperature_k", "pn_dbc", "osc_freq_ghz",
              "freq_error_pct", "branch_ma")

OWN_SOURCES = ("model", "line")
BLOCK_SOURCES = ("buffer", "level_rest")
SOURCE_NOTE = (
    "Rows from the model are estimates of the Python model of the oscillator. "
    "Rows from the line are simulations of the line's RLGC ladder alone. "
    "Rows from buffer and level_rest are transistor simulations of one buffer or the level "
    "loop, schematic, on the extracted tail mirror. "
    "Every row from the macro comes from transistor simulations in which the drawn core, "
    "tail mirror and bank are extracted (capacitance only) and the level loop and buffers "
    "are schematic.")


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


def read_model(path, corner):
    """Contents of a model bench's model.json, with every key checked."""
    try:
        with open(path) as stream:
            data = json.load(stream)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from error
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from error
    missing = [key for key in MODEL_KEYS if key not in data]
    if missing:
        raise DatasheetError(f"{path}: no key {', '.join(missing)}")
    if data["corner"] != corner:
        raise DatasheetError(f"{path}: holds corner {data['corner']!r}, not {corner}")
    return data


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


def phase_noise_figure(run):
    """Leeson estimate of the phase noise against offset at every corner."""
    figure, axes = new_figure()
    for corner in CORNERS:
        path = Path(run) / "spec" / "model" / corner / "model.json"
        data = read_model(path, corner)
        noise = model.leeson(data["freq_ghz"] * 1e9, data["q"], data["noise_factor"],
                             data["signal_power_w"], data["temperature_k"], OFFSETS)

        # Check the curve against the figure that the model bench recorded at 1 MHz
        at_offset = float(model.leeson(data["freq_ghz"] * 1e9, data["q"], data["noise_factor"],
                                       data["signal_power_w"], data["temperature_k"]))
        if abs(at_offset - data["pn_dbc"]) > PN_TOLERANCE_DB:
            raise DatasheetError(f"{path}: Leeson gives {at_offset:.2f} dBc/Hz at "
                                 f"{model.OFFSET:g} Hz, but pn_dbc is {data['pn_dbc']:.2f}")
        progress(f"phase noise {corner}: {at_offset:.2f} dBc/Hz at {model.OFFSET:g} Hz")
        axes.semilogx(OFFSETS, noise, linestyle=LINES[corner], label=corner)

    axes.set_xlim(OFFSETS[0], OFFSETS[-1])
    axes.grid(alpha=0.3, which="both")
    return finish(figure, axes, "offset (Hz)", "phase noise, Leeson estimate (dBc/Hz)",
                  "Phase noise, Leeson estimate of the model", legend="best")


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
        "datasheet_phase_noise.png": phase_noise_figure(run),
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

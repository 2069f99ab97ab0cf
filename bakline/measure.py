"""Oscillator figures from ngspice raw files"""
import math

import numpy as np

from bakline import raw

TARGET_GHZ = 5.20
LOAD_OHM = 50.0
MEASURE_WINDOW = 10e-9
SETTLE_WINDOW = 5e-9
MIN_AMPLITUDE = 0.1
FLATNESS = 0.02
STOP_TOLERANCE = 1e-4
MIN_PERIODS = 4
START_FRACTION = 0.9
BAND_CODES = 8

TANK = ("v(line_p)", "v(line_n)")
OUTPUTS = ("v(outp)", "v(outn)")
ENABLE = "v(en)"
SUPPLY = "i(vdd)"


class MeasureError(Exception):
    pass


class SettleError(MeasureError):
    pass


# Read raw files

def load(path, names):
    """Return time and the named vectors of the last transient plot in path."""
    plot = raw.last_plot(path)
    missing = [name for name in ("time", *names) if name not in plot]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)} "
                           f"(has {', '.join(plot.variables)})")

    time = np.real(plot["time"])
    if time.size < 2:
        raise MeasureError(f"{path}: only {time.size} time points")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    vectors = {name: np.real(plot[name]) for name in names}
    return time, vectors


def tank_voltage(vectors):
    """Differential tank voltage, line_p minus line_n."""
    return vectors[TANK[0]] - vectors[TANK[1]]


def window(time, values, length, end=None):
    """Return the samples within length seconds before end (default: the last point)."""
    end = time[-1] if end is None else end
    start = end - length
    if start < time[0] - 1e-15:
        raise MeasureError(f"the run covers {time[-1] - time[0]:.3g} s, "
                           f"shorter than its {length:.3g} s window")
    first = np.searchsorted(time, start, side="left")
    last = np.searchsorted(time, end, side="right")
    if last - first < 2:
        raise MeasureError(f"empty window from {start:.4g} s to {end:.4g} s")
    part_time = time[first:last]
    part_values = values[first:last]
    if not np.all(np.isfinite(part_values)):
        raise MeasureError("NaN or infinity in the measurement window")
    return part_time, part_values


# Find crossings and cycles

def crossings(time, values, level=0.0, hysteresis=0.0):
    """Return interpolated times at which values rise through level.

    A crossing counts only after the signal has been below level - hysteresis,
    so that ripple near the level is not taken for a cycle.
    """
    below = values < level
    candidates = np.flatnonzero(below[:-1] & ~below[1:])
    if hysteresis > 0:
        low = np.flatnonzero(values < level - hysteresis)
        kept = []
        armed_from = -1
        for index in candidates:
            previous_low = np.searchsorted(low, index, side="right") - 1
            if previous_low >= 0 and low[previous_low] > armed_from:
                kept.append(index)
                armed_from = index
        candidates = np.array(kept, dtype=int)

    step = values[candidates + 1] - values[candidates]
    fraction = (level - values[candidates]) / step
    return time[candidates] + fraction * (time[candidates + 1] - time[candidates])


def rising_edges(time, signal):
    """Rising zero crossings of a mean-removed signal, with 10% hysteresis."""
    centred = signal - np.mean(signal)
    swing = 0.5 * (np.max(centred) - np.min(centred))
    if swing <= 0:
        raise MeasureError("the signal is flat")
    return crossings(time, centred, 0.0, 0.1 * swing)


def frequency(time, signal):
    """Frequency in Hz from a straight-line fit to the rising zero crossings."""
    edges = rising_edges(time, signal)
    if edges.size < MIN_PERIODS + 1:
        raise MeasureError(f"{max(edges.size - 1, 0)} whole periods in the window, "
                           f"fewer than {MIN_PERIODS}")

    # Fit period against cycle count
    count = np.arange(edges.size)
    period = np.polyfit(count, edges, 1)[0]
    if not period > 0:
        raise MeasureError("no period found")

    # Reject irregular cycles, such as a second harmonic that adds crossings
    intervals = np.diff(edges)
    spread = np.max(np.abs(intervals - period)) / period
    if spread > 0.2:
        raise MeasureError(f"irregular cycles: periods vary by {spread * 100:.0f}%")
    return 1.0 / period


def cycle_peaks(time, signal):
    """Half peak-to-peak of every whole cycle between rising crossings."""
    edges = rising_edges(time, signal)
    if edges.size < 2:
        raise MeasureError("no whole cycle in the window")
    bounds = np.searchsorted(time, edges)
    peaks = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        cycle = signal[first:last]
        if cycle.size == 0:
            continue
        peaks.append(0.5 * (np.max(cycle) - np.min(cycle)))
    if not peaks:
        raise MeasureError("cycles too short for the time step")
    return np.array(peaks)


def amplitude(time, signal):
    """Peak amplitude, the mean over whole cycles of half the peak-to-peak swing."""
    return float(np.mean(cycle_peaks(time, signal)))


def envelope(time, signal, offset=0.0):
    """Return times and values of the peak |signal - offset| of every half cycle."""
    centred = signal - offset
    positive = centred >= 0
    changes = np.flatnonzero(positive[:-1] != positive[1:]) + 1
    times = []
    values = []
    for first, last in zip(changes[:-1], changes[1:]):
        part = np.abs(centred[first:last])
        peak = first + int(np.argmax(part))
        times.append(time[peak])
        values.append(centred[peak])
    return np.array(times), np.abs(np.array(values))


def fundamental(time, signal, freq, length=MEASURE_WINDOW, points_per_period=128):
    """Amplitude at freq over the whole periods that fit in the last length seconds."""
    periods = math.floor(length * freq + 1e-9)
    if periods < MIN_PERIODS:
        raise MeasureError(f"{periods} whole periods in the window, fewer than {MIN_PERIODS}")
    end = time[-1]
    start = end - periods / freq
    if start < time[0]:
        raise MeasureError("the run is shorter than its measurement window")

    # Resample on a uniform grid, where the mean over whole periods is exact
    count = periods * points_per_period
    grid = start + np.arange(count) * (end - start) / count
    values = np.interp(grid, time, signal)
    if not np.all(np.isfinite(values)):
        raise MeasureError("NaN or infinity in the measurement window")
    phase = 2 * np.pi * freq * (grid - start)
    cosine = 2 * np.mean(values * np.cos(phase))
    sine = 2 * np.mean(values * np.sin(phase))
    return float(math.hypot(cosine, sine))


def dbm(peak, load=LOAD_OHM):
    """Power of a sine of the given peak voltage into load, in dBm."""
    if not peak > 0:
        raise MeasureError(f"output amplitude {peak:.3g} V gives no power")
    return 10 * math.log10(peak ** 2 / (2 * load) / 1e-3)


# Gate on settling

def check_settled(time, diff, tstop):
    """Raise SettleError unless the run reached tstop and its amplitude is flat."""
    if not tstop > 0:
        raise MeasureError(f"stop time {tstop} is not positive")
    if time[-1] < tstop * (1 - STOP_TOLERANCE):
        raise SettleError(f"run ends at {time[-1] * 1e9:.3f} ns, before its stop time "
                          f"{tstop * 1e9:.3f} ns (ngspice cut short)")

    part_time, part = window(time, diff, SETTLE_WINDOW)
    swing = 0.5 * (np.max(part) - np.min(part))
    if swing < MIN_AMPLITUDE:
        raise SettleError(f"no oscillation: differential amplitude {swing:.3g} V "
                          f"over the last {SETTLE_WINDOW * 1e9:g} ns, below {MIN_AMPLITUDE} V")

    peaks = cycle_peaks(part_time, part)
    if peaks.size < MIN_PERIODS:
        raise SettleError(f"{peaks.size} whole cycles in the last "
                          f"{SETTLE_WINDOW * 1e9:g} ns, fewer than {MIN_PERIODS}")
    if np.min(peaks) < MIN_AMPLITUDE:
        raise SettleError(f"a cycle peak of {np.min(peaks):.3g} V in the last "
                          f"{SETTLE_WINDOW * 1e9:g} ns is below {MIN_AMPLITUDE} V")
    ratio = np.max(peaks) / np.min(peaks)
    if ratio > 1 + FLATNESS:
        raise SettleError(f"amplitude not settled: cycle peaks over the last "
                          f"{SETTLE_WINDOW * 1e9:g} ns span {(ratio - 1) * 100:.1f}%, "
                          f"more than {FLATNESS * 100:g}%")


# Measure single figures

def startup(time, diff, en, vdd, final):
    """Time in seconds from en rising through vdd/2 to 90% of the final amplitude."""
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} V is not positive")
    if en[0] >= vdd / 2:
        raise MeasureError(f"en starts at {en[0]:.3g} V, already above vdd/2")
    edges = crossings(time, en, vdd / 2)
    if edges.size == 0:
        raise MeasureError(f"en never rises through vdd/2 = {vdd / 2:.3g} V")
    if en[-1] < vdd / 2:
        raise MeasureError(f"en ends at {en[-1]:.3g} V, below vdd/2")
    enabled = edges[0]

    # Offset of the settled differential, taken over the measurement window
    _, settled = window(time, diff, MEASURE_WINDOW)
    peak_times, peaks = envelope(time, diff, np.mean(settled))
    target = START_FRACTION * final
    reached = np.flatnonzero(peaks >= target)
    if reached.size == 0:
        raise MeasureError(f"the envelope never reaches {target:.3g} V")

    # Interpolate between the half-cycle peaks around the target
    index = reached[0]
    arrival = peak_times[index]
    if index > 0 and peaks[index] > peaks[index - 1]:
        share = (target - peaks[index - 1]) / (peaks[index] - peaks[index - 1])
        arrival = peak_times[index - 1] + share * (peak_times[index] - peak_times[index - 1])

    if arrival <= enabled:
        raise MeasureError(f"the envelope reaches 90% at {arrival * 1e9:.3f} ns, "
                           f"before the en edge at {enabled * 1e9:.3f} ns")
    return float(arrival - enabled)


def window_mean(time, values):
    """Time average over the measurement window, by the trapezoid rule."""
    part_time, part = window(time, values, MEASURE_WINDOW)
    area = np.sum(0.5 * (part[1:] + part[:-1]) * np.diff(part_time))
    return float(area / (part_time[-1] - part_time[0]))


def supply_power(time, current, vdd):
    """Supply power in W over the measurement window; current is negative while sourcing."""
    mean = window_mean(time, current)
    power = -mean * vdd
    if not power > 0:
        raise MeasureError(f"supply current averages {mean * 1e3:.3g} mA, "
                           f"so the supply does not source (sign of i(vdd))")
    return float(power)


def tank(time, diff, tstop):
    """Settle-gated frequency (Hz) and amplitude (V) of the differential."""
    check_settled(time, diff, tstop)
    part_time, part = window(time, diff, MEASURE_WINDOW)
    return frequency(part_time, part), amplitude(part_time, part)


# Measure whole runs

def differential(path, tstop):
    """Frequency and amplitude of a run that saves only the tank nodes."""
    time, vectors = load(path, TANK)
    freq, peak = tank(time, tank_voltage(vectors), tstop)
    return {"freq_ghz": freq * 1e-9, "amplitude_v": peak}


def oscillation(path, tstop, vdd):
    """Every figure of an osc run, after its settle gate."""
    time, vectors = load(path, (*TANK, *OUTPUTS, ENABLE, SUPPLY))
    diff = tank_voltage(vectors)
    freq, peak = tank(time, diff, tstop)

    outputs = [fundamental(time, vectors[name], freq) for name in OUTPUTS]
    return {
        "freq_ghz": freq * 1e-9,
        "amplitude_v": peak,
        "pout_dbm": dbm(worst(outputs, "min")),
        "startup_ns": startup(time, diff, vectors[ENABLE], vdd, peak) * 1e9,
        "power_mw": supply_power(time, vectors[SUPPLY], vdd) * 1e3,
    }


def lowq(path, tstop, vdd):
    """Output power, start-up and frequency of the low-Q run."""
    time, vectors = load(path, (*TANK, *OUTPUTS, ENABLE))
    diff = tank_voltage(vectors)
    freq, peak = tank(time, diff, tstop)
    outputs = [fundamental(time, vectors[name], freq) for name in OUTPUTS]
    return {
        "pout_dbm": dbm(worst(outputs, "min")),
        "startup_ns": startup(time, diff, vectors[ENABLE], vdd, peak) * 1e9,
        "freq_ghz": freq * 1e-9,
    }


def pushing(low_path, high_path, tstop, vdd_low, vdd_high):
    """Frequency change per volt between the vdd_low and vdd_high runs."""
    if not vdd_high > vdd_low:
        raise MeasureError(f"vdd_high {vdd_high} V is not above vdd_low {vdd_low} V")
    low = differential(low_path, tstop)["freq_ghz"]
    high = differential(high_path, tstop)["freq_ghz"]
    return {
        "pushing_mhz_per_v": abs(high - low) * 1e3 / (vdd_high - vdd_low),
        "freq_low_ghz": low,
        "freq_high_ghz": high,
    }


# Compute band figures

def band_figures(freqs_ghz):
    """Band figures from the frequencies (GHz) of codes 0 to 7."""
    freqs = np.asarray(freqs_ghz, dtype=float)
    if freqs.shape != (BAND_CODES,):
        raise MeasureError(f"{freqs.size} band frequencies, expected {BAND_CODES}")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise MeasureError(f"band frequencies must be positive numbers: {freqs.tolist()}")

    centre = freqs[4]
    steps = np.abs(np.diff(freqs)) / np.minimum(freqs[:-1], freqs[1:])
    figures = {
        "error_pct": float(np.min(np.abs(freqs - TARGET_GHZ)) / TARGET_GHZ * 100),
        "above_pct": float((np.max(freqs) - centre) / centre * 100),
        "below_pct": float((centre - np.min(freqs)) / centre * 100),
        "step_pct": float(np.max(steps) * 100),
    }
    for code, freq in enumerate(freqs):
        figures[f"f_code{code}"] = float(freq)
    return figures


def worst(values, sense):
    """Return the smallest (sense "min") or largest (sense "max") of values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick the worst from")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"NaN or infinity among {values.tolist()}")
    if sense == "min":
        return float(np.min(values))
    if sense == "max":
        return float(np.max(values))
    raise MeasureError(f"sense must be min or max, not {sense!r}")

"""Fine tune: stepped vtune on transistors and small-signal tuning curves"""
import json
import os
import re
import sys

import numpy as np

from bakline import measure, model, ngspice, raw

STEP_DECK = os.path.join("tb", "tune.sp")
MODEL_DECK = os.path.join("tb", "tune_model.sp")
STOP = 66e-9
CENTRE = 0.55
EDGE = 0.3
LEVELS = 9
CHOKE = 1e-6
LEVEL_TOLERANCE = 0.005
TUNE = "v(vtune)"

# Plateaus of tb/tune.sp: name, end time and the vtune level it holds (None: vdd - EDGE)
PLATEAUS = (("centre", 30e-9, CENTRE), ("up", 44e-9, EDGE), ("down", STOP, None))
LEVEL_LOOP = re.compile(r"(?ms)^  foreach level .*?^  end\n")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set: run this through the sign-off bench")
    return value


def levels(vdd):
    """The nine vtune levels of the window, EDGE to vdd - EDGE."""
    if not vdd > 2 * EDGE:
        raise measure.MeasureError(f"a supply of {vdd} V leaves no vtune window")
    return np.linspace(EDGE, vdd - EDGE, LEVELS)


# Decks

def read_deck(path):
    with open(path) as stream:
        return stream.read().split("\n", 1)


def write_step_deck(folder, header, netlist):
    title, body = read_deck(STEP_DECK)
    path = os.path.join(folder, "tune_step.sp")
    with open(path, "w") as stream:
        stream.write(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return path


def write_model_deck(folder, header, netlist, vdd):
    """The curve deck with its level loop written out for this supply, one raw file a point."""
    title, body = read_deck(MODEL_DECK)
    loop = LEVEL_LOOP.search(body)
    if not loop:
        raise measure.MeasureError(f"{MODEL_DECK} has no loop 'foreach level' over vtune")
    lines = []
    for index, level in enumerate(levels(vdd)):
        # reset drops the options of the option command, so gear is set again after it
        lines += [f"  alterparam tune_level = {level:.6f}", "  reset",
                  "  option method=gear reltol=1e-4", "  op", "  ac lin 81 4.4e9 6e9",
                  f"  write tune_model_code{{$band_code}}_level{index}.raw i(vline_a) i(vline_b) "
                  f"v(node_p) v(node_n)"]
    body = body.replace(loop.group(0), "\n".join(lines) + "\n")
    path = os.path.join(folder, "tune_model.sp")
    with open(path, "w") as stream:
        stream.write(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return path


def simulate(folder, decks):
    """Run the decks side by side; any error voids the bench."""
    try:
        ngspice.run_all(folder, decks)
    except ngspice.RunError as error:
        raise measure.MeasureError(str(error)) from error


# Transistor steps

def plateau(time, diff, end):
    """Frequency and amplitude over the last settle window of a plateau, after its flat gate."""
    held = time <= end * (1 + measure.STOP_TOLERANCE)
    try:
        measure.check_settled(time[held], diff[held], end)
    except measure.SettleError as error:
        raise measure.SettleError(f"plateau ending at {end * 1e9:g} ns: {error}") from error
    part_time, part = measure.window(time, diff, measure.SETTLE_WINDOW, end)
    return measure.frequency(part_time, part), measure.amplitude(part_time, part)


def steps(time, diff, tune, vdd):
    """Tune range each way from the centre plateau, in percent, and each plateau's figures."""
    if time[-1] < STOP * (1 - measure.STOP_TOLERANCE):
        raise measure.MeasureError(f"the run ends at {time[-1] * 1e9:.3f} ns, before "
                                   f"{STOP * 1e9:g} ns")
    figures = {}
    for name, end, level in PLATEAUS:
        level = vdd - EDGE if level is None else level
        # The pin carries a few mV of ripple at 2 f0, so its mean is checked
        _, held = measure.window(time, tune, measure.SETTLE_WINDOW, end)
        if abs(np.mean(held) - level) > LEVEL_TOLERANCE:
            raise measure.MeasureError(f"vtune is not held at {level:.3f} V on the plateau "
                                       f"ending at {end * 1e9:g} ns")
        freq, peak = plateau(time, diff, end)
        figures[f"f_{name}_ghz"] = freq * 1e-9
        figures[f"amplitude_{name}_v"] = peak
    figures["tune_up_pct"] = (figures["f_up_ghz"] / figures["f_centre_ghz"] - 1) * 100
    figures["tune_down_pct"] = (1 - figures["f_down_ghz"] / figures["f_centre_ghz"]) * 100
    return figures


# Small-signal curves

def resonance(path):
    """Odd-mode resonance of the held node with the line, from one .ac run."""
    plot = raw.last_plot(path, "ac")
    freq = np.real(plot["frequency"])
    y11 = -plot["i(vline_a)"]
    y21 = -plot["i(vline_b)"]
    line = model.odd_mode_admittance(*model.abcd_from_y(y11, y21, y21, y11))
    node = 2 / (plot["v(node_p)"] - plot["v(node_n)"]) - 2 / (1j * 2 * np.pi * freq * CHOKE)
    return model.resonance(freq, line, node)


def curves(folder):
    """Resonance in Hz for every code (rows) and vtune level (columns)."""
    return np.array([[resonance(os.path.join(folder, f"tune_model_code{code}_level{index}.raw"))
                      for index in range(LEVELS)] for code in range(measure.BAND_CODES)])


def tuning(freqs, tune_levels, target, vdd):
    """Picked code, K_VCO ratio and lock vtune of a set of curves, frequency falling with vtune.

    freqs holds Hz for each code and level; the code picked is the one nearest target at CENTRE.
    """
    freqs = np.asarray(freqs, dtype=float)
    tune_levels = np.asarray(tune_levels, dtype=float)
    if freqs.ndim != 2 or freqs.shape[1] != tune_levels.size or tune_levels.size < 3:
        raise measure.MeasureError("the curves do not match the vtune levels")
    if np.any(np.diff(tune_levels) <= 0):
        raise measure.MeasureError("the vtune levels do not rise")

    # K_VCO between neighbouring levels, positive when frequency falls as vtune rises
    kvco = -np.diff(freqs, axis=1) / np.diff(tune_levels)
    if np.any(kvco <= 0):
        code, step = np.argwhere(kvco <= 0)[0]
        raise measure.MeasureError(f"code {code} does not fall from {tune_levels[step]:.3f} V to "
                                   f"{tune_levels[step + 1]:.3f} V")
    ratios = np.max(kvco, axis=1) / np.min(kvco, axis=1)

    # Pick the code nearest the target at the centre, then find where it crosses the target
    centre = np.array([np.interp(CENTRE, tune_levels, row) for row in freqs])
    picked = int(np.argmin(np.abs(centre - target)))
    row = freqs[picked]
    if not row[-1] <= target <= row[0]:
        raise measure.MeasureError(f"code {picked} spans {row[-1] / 1e9:.4f} GHz to "
                                   f"{row[0] / 1e9:.4f} GHz and cannot reach "
                                   f"{target / 1e9:.2f} GHz inside the window")
    lock = float(np.interp(target, row[::-1], tune_levels[::-1]))
    return {
        "picked_code": picked,
        "kvco_ratio": float(np.max(ratios)),
        "kvco_ratio_code": int(np.argmax(ratios)),
        "kvco_max_mhz_per_v": float(np.max(kvco[picked])) * 1e-6,
        "kvco_min_mhz_per_v": float(np.min(kvco[picked])) * 1e-6,
        "lock_vtune_v": lock,
        "lock_margin_v": min(lock - tune_levels[0], vdd - EDGE - lock),
    }


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        decks = [write_step_deck(folder, header, netlist),
                 write_model_deck(folder, header, netlist, vdd)]
        print(f"tune: stepping vtune at code 4 and sweeping {measure.BAND_CODES} codes over "
              f"{LEVELS} levels in {folder}", file=sys.stderr, flush=True)
        simulate(folder, decks)

        time, vectors = measure.load(os.path.join(folder, "tune.raw"), (*measure.TANK, TUNE))
        figures = steps(time, measure.tank_voltage(vectors), vectors[TUNE], vdd)
        freqs = curves(folder)

        # Scale the small-signal curves onto the transistors' frequency at code 4 and 0.55 V
        small = np.interp(CENTRE, levels(vdd), freqs[4])
        scale = figures["f_centre_ghz"] * 1e9 / small
        figures["curve_scale"] = scale
        figures.update(tuning(freqs * scale, levels(vdd), measure.TARGET_GHZ * 1e9, vdd))
    except (measure.MeasureError, model.ModelError, raw.RawError, OSError, ValueError) as error:
        message = f"tune: FAILED: {error}"
        print(message, flush=True)
        print(message, file=sys.stderr, flush=True)
        return 1

    for code, row in enumerate(freqs * scale):
        print(f"tune: code {code}: " + " ".join(f"{value / 1e9:.4f}" for value in row),
              file=sys.stderr, flush=True)

    # Keep the curves for the datasheet
    record = dict(figures, corner=environment("SIGNOFF_CORNER"), vdd=vdd,
                  levels_v=levels(vdd).tolist(), curves_ghz=(freqs * scale / 1e9).tolist())
    with open(os.path.join(folder, "tune.json"), "w") as stream:
        json.dump(record, stream, indent=1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

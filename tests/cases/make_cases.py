"""Generates the synthetic ngspice raw files that the bakline tests read.

Run it as `python3 tests/cases/make_cases.py FOLDER` to write every case into FOLDER.
The tests call write_cases() into a temporary folder of their own.
"""
import math
import sys
from pathlib import Path

import numpy as np

VDD = 1.2
TSTOP_OSC = 40e-9
TSTOP_PUSH = 30e-9
TSTOP_STEP = 45e-9
FREQ = 5.2e9
AMPLITUDE = 0.6
OUTP = 0.2
OUTN = 0.15
SUPPLY_MA = 10.0
EN_EDGE = 1e-9
FULL_AT = 8e-9
TAU = 0.5e-9
NAMES = ("time", "v(line_p)", "v(line_n)", "v(outp)", "v(outn)", "v(en)", "i(vdd)")


def write_raw(path, vectors, title="bakline test case", plotname="Transient Analysis"):
    """Write vectors (name -> array, time first) as an ngspice binary raw file."""
    names = list(vectors)
    columns = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    kinds = {"t": "time", "v": "voltage", "i": "current"}
    lines = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970", f"Plotname: {plotname}",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(columns)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{kinds.get(name[0], 'voltage')}"
              for index, name in enumerate(names)]
    lines.append("Binary:")
    with open(path, "wb") as stream:
        stream.write(("\n".join(lines) + "\n").encode("ascii"))
        stream.write(columns.astype("<f8").tobytes())


def time_axis(stop, seed=1):
    """Uneven steps of 0.5 ps to 2 ps, as ngspice takes them, ending exactly at stop."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-12, 2e-12, int(stop / 1e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def growth(time, full_at=FULL_AT, tau=TAU):
    """Envelope that grows exponentially and holds at 1 from full_at on."""
    return np.exp(np.minimum(time - full_at, 0.0) / tau)


def enable(time, edge=EN_EDGE, rising=True):
    """A 50 ps ramp of en from 0 to VDD, through VDD/2 at edge."""
    ramp = np.clip((time - edge) / 50e-12 + 0.5, 0.0, 1.0)
    return VDD * (ramp if rising else 1.0 - ramp)


def osc_run(stop=TSTOP_OSC, freq=FREQ, amplitude=AMPLITUDE, envelope=None, outp=OUTP,
            outn=OUTN, en_edge=EN_EDGE, en_rising=True, supply_ma=SUPPLY_MA, seed=1):
    """Vectors of a synthetic osc run: tank, outputs, en and supply current."""
    time = time_axis(stop, seed)
    shape = growth(time) if envelope is None else envelope(time)
    phase = 2 * math.pi * freq * time
    diff = amplitude * shape * np.sin(phase)

    # Add a little second harmonic to the outputs and supply ripple at twice the frequency
    second = 0.05 * np.sin(2 * phase + 0.3)
    return {
        "time": time,
        "v(line_p)": 0.9 + 0.5 * diff,
        "v(line_n)": 0.9 - 0.5 * diff,
        "v(outp)": shape * (outp * np.sin(phase + 0.4) + outp * second),
        "v(outn)": shape * (-outn * np.sin(phase + 0.4) + outn * second),
        "v(en)": enable(time, en_edge, en_rising),
        "i(vdd)": -1e-3 * (supply_ma + 0.5 * shape * np.sin(2 * phase)),
    }


def expected_startup():
    """Start-up in seconds that osc_run() is built to show."""
    return FULL_AT + TAU * math.log(0.9) - EN_EDGE


def step_envelope(before, after, overshoot, step_at=30e-9, peak_time=2e-9):
    """Envelope that holds at before and answers a step at step_at like a second-order
    system, peaking at overshoot times the step beyond after (0 gives no overshoot)."""
    def shape(time):
        since = np.maximum(time - step_at, 0.0)
        if overshoot > 0:
            log = math.log(overshoot)
            zeta = -log / math.sqrt(math.pi ** 2 + log ** 2)
            damped = math.pi / peak_time
            decay = zeta * damped / math.sqrt(1 - zeta ** 2)
            rest = np.exp(-decay * since) * (np.cos(damped * since)
                                             + decay / damped * np.sin(damped * since))
        else:
            rest = np.exp(-since / (peak_time / 3))
        return (after - (after - before) * rest) / AMPLITUDE
    return shape


def cases():
    """Every named case: file name and its vectors."""
    return {
        "osc.raw": osc_run(),
        "osc_outp_weaker.raw": osc_run(outp=0.15, outn=0.2),
        "ring_1mv.raw": osc_run(amplitude=1e-3, envelope=lambda time: np.ones_like(time)),
        "cut_off.raw": osc_run(stop=14e-9, envelope=lambda time: growth(time, 20e-9, 4e-9)),
        "still_growing.raw": osc_run(envelope=lambda time: growth(time, 45e-9, 10e-9)),
        "slow_growing.raw": osc_run(envelope=lambda time: growth(time, 80e-9, 150e-9)),
        "nearly_flat.raw": osc_run(envelope=lambda time: growth(time, 60e-9, 500e-9)),
        "en_falling.raw": osc_run(en_rising=False),
        "en_late.raw": osc_run(en_edge=20e-9),
        "supply_sign.raw": osc_run(supply_ma=-10.0),
        "push_low.raw": osc_run(stop=TSTOP_PUSH, freq=5.19e9),
        "push_high.raw": osc_run(stop=TSTOP_PUSH, freq=5.2e9, seed=2),
        "push_growing.raw": osc_run(stop=TSTOP_PUSH,
                                    envelope=lambda time: growth(time, 35e-9, 10e-9)),
        "step_up_20pct.raw": osc_run(stop=TSTOP_STEP, envelope=step_envelope(0.40, 0.44, 0.20)),
        "step_down_30pct.raw": osc_run(stop=TSTOP_STEP,
                                       envelope=step_envelope(0.40, 0.36, 0.30)),
        "step_clean.raw": osc_run(stop=TSTOP_STEP, envelope=step_envelope(0.40, 0.44, 0.0)),
        "step_too_small.raw": osc_run(stop=TSTOP_STEP,
                                      envelope=step_envelope(0.40, 0.404, 0.20)),
        "step_late.raw": osc_run(stop=TSTOP_STEP,
                                 envelope=step_envelope(0.40, 0.44, 0.50, step_at=40e-9)),
        "step_unsettled_before.raw": osc_run(stop=TSTOP_STEP,
                                             envelope=lambda time: growth(time, 32e-9, 3e-9)),
    }


def write_cases(folder):
    """Write every case into folder and return their paths by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, vectors in cases().items():
        paths[name] = folder / name
        write_raw(paths[name], vectors)
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    for name, path in write_cases(sys.argv[1]).items():
        print(f"wrote {path}")

"""Tail headroom, branch currents and voltage limit of the headroom bench"""
import os

import numpy as np

from bakline import measure, raw

STOP = 40e-9
CODES = (0, 4, 7)
TAIL = "v(xdut.tail)"
NGATE = "v(xdut.ngate)"
TAIL_CURRENT = "i(v.xdut.vtail)"
CORE_CURRENT = "i(v.xdut.vcore)"
FOLLOWERS = {"p": ("i(v.xdut.vbufp)", "v(outp)"), "n": ("i(v.xdut.vbufn)", "v(outn)")}
VDSAT = ("tail_vdsat", "tail_copy_current")
COPY_TOLERANCE = 0.1
NAMES = (*measure.TANK, *measure.OUTPUTS, TAIL, NGATE, TAIL_CURRENT, CORE_CURRENT,
         FOLLOWERS["p"][0], FOLLOWERS["n"][0])


def extreme(time, values, sense):
    """Least or greatest value over the measurement window."""
    _, part = measure.window(time, values, measure.MEASURE_WINDOW)
    return measure.worst(part, sense)


def voltage_limit(path, tstop=STOP):
    """Amplitude, voltage limit 2 (V_CM - V_tail) and their ratio of one settled run."""
    time, vectors = measure.load(path, (*measure.TANK, TAIL))
    diff = measure.tank_voltage(vectors)
    _, peak = measure.tank(time, diff, tstop)
    common = 0.5 * (vectors[measure.TANK[0]] + vectors[measure.TANK[1]])
    limit = 2 * (measure.window_mean(time, common) - measure.window_mean(time, vectors[TAIL]))
    if not limit > 0:
        raise measure.MeasureError(f"voltage limit {limit:.3g} V: the tail node sits above "
                                   f"the drain common mode")
    return {"amplitude_v": peak, "limit_v": limit, "limit_ratio": peak / limit}


def saturation(path, current):
    """V_DS,sat of the tail copy, checked against the run's own tail current."""
    plot = raw.last_plot(path)
    missing = [name for name in VDSAT if name not in plot]
    if missing:
        raise measure.MeasureError(f"{path}: no vector {', '.join(missing)}")
    vdsat, copy = (float(np.real(plot[name])[-1]) for name in VDSAT)
    if abs(copy - current) > COPY_TOLERANCE * abs(current):
        raise measure.MeasureError(f"the tail copy carries {copy * 1e3:.3g} mA against "
                                   f"{current * 1e3:.3g} mA in the run")
    if not vdsat > 0:
        raise measure.MeasureError(f"V_DS,sat of the tail copy is {vdsat:.3g} V")
    return vdsat


def branches(path, vdsat_path, vdd, tstop=STOP):
    """Currents, tail margin and follower figures of the code-4 run."""
    time, vectors = measure.load(path, NAMES)
    measure.check_settled(time, measure.tank_voltage(vectors), tstop)

    tail_v = measure.window_mean(time, vectors[TAIL])
    tail_current = measure.window_mean(time, vectors[TAIL_CURRENT])
    vdsat = saturation(vdsat_path, tail_current)
    ngate = measure.window_mean(time, vectors[NGATE])
    figures = {
        "tail_ma": tail_current * 1e3,
        "core_ma": measure.window_mean(time, vectors[CORE_CURRENT]) * 1e3,
        "tail_vds_v": tail_v,
        "tail_vdsat_v": vdsat,
        "tail_margin_v": tail_v - vdsat,
        "ngate_v": ngate,
        "ngate_below_vdd_v": vdd - ngate,
    }

    # Follower figures, each against its own 50 ohm load
    for side, (current, output) in FOLLOWERS.items():
        sink = measure.window_mean(time, vectors[current])
        least = extreme(time, vectors[current], "min")
        load = max(extreme(time, vectors[output], "max"),
                   -extreme(time, vectors[output], "min")) / measure.LOAD_OHM
        if not load > 0:
            raise measure.MeasureError(f"no load current at out{side}")
        figures[f"sink_{side}_ma"] = sink * 1e3
        figures[f"follower_least_{side}_ma"] = least * 1e3
        figures[f"load_peak_{side}_ma"] = load * 1e3
        figures[f"sink_ratio_{side}"] = sink / load

    if figures["tail_ma"] <= 0 or figures["core_ma"] <= 0:
        raise measure.MeasureError("tail or core current is not positive (probe sign)")
    return figures


def headroom(folder, vdd, tstop=STOP):
    """Every figure of the bench, from its three runs."""
    figures = branches(os.path.join(folder, "headroom_code4.raw"),
                       os.path.join(folder, "headroom_vdsat4.raw"), vdd, tstop)
    for code in CODES:
        found = voltage_limit(os.path.join(folder, f"headroom_code{code}.raw"), tstop)
        for name, value in found.items():
            figures[f"{name}_code{code}"] = value
    return figures

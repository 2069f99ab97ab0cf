"""Envelope step response of the iref_step bench"""
import numpy as np

from bakline import measure

STOP = 45e-9
STEP_AT = 30e-9
MIN_STEP = 0.02
SMOOTHING = 3


def cycle_envelope(time, diff, offset):
    """Times and amplitudes of every whole cycle, from pairs of half-cycle peaks."""
    times, peaks = measure.envelope(time, diff, offset)
    if peaks.size < 2 * SMOOTHING + 2:
        raise measure.MeasureError(f"only {peaks.size} half cycles after the step")

    # Average a positive and a negative half cycle, so that an offset does not ripple
    pairs = peaks.size // 2
    cycle_times = 0.5 * (times[0:2 * pairs:2] + times[1:2 * pairs:2])
    cycle_peaks = 0.5 * (peaks[0:2 * pairs:2] + peaks[1:2 * pairs:2])

    # Smooth over a few cycles to keep the peak-to-peak ripple out of the overshoot
    kernel = np.ones(SMOOTHING) / SMOOTHING
    smooth = np.convolve(cycle_peaks, kernel, mode="valid")
    shift = (SMOOTHING - 1) // 2
    return cycle_times[shift:shift + smooth.size], smooth


def response(time, diff, step_at=STEP_AT, tstop=STOP):
    """Amplitude before and after the step, its size and the overshoot, in V and percent."""
    if not 0 < step_at < tstop:
        raise measure.MeasureError(f"step at {step_at * 1e9:g} ns lies outside the "
                                   f"{tstop * 1e9:g} ns run")

    # Gate both ends: settled before the step and at the stop time
    before = time <= step_at
    try:
        measure.check_settled(time[before], diff[before], step_at)
    except measure.SettleError as error:
        raise measure.SettleError(f"before the step: {error}") from error
    measure.check_settled(time, diff, tstop)

    first = measure.amplitude(*measure.window(time[before], diff[before],
                                              measure.SETTLE_WINDOW))
    final_time, final_part = measure.window(time, diff, measure.SETTLE_WINDOW)
    final = measure.amplitude(final_time, final_part)
    step = final - first
    if abs(step) < MIN_STEP * first:
        raise measure.MeasureError(f"the envelope steps by {step / first * 100:.2f}%, "
                                   f"less than {MIN_STEP * 100:g}%, so it shows no overshoot")

    # Overshoot beyond the final value, in the direction of the step
    after = time > step_at
    times, envelope = cycle_envelope(time[after], diff[after], np.mean(final_part))
    beyond = np.max(np.sign(step) * (envelope - final))
    return {
        "overshoot_pct": max(float(beyond), 0.0) / abs(step) * 100,
        "step_pct": step / first * 100,
        "amplitude_before_v": first,
        "amplitude_after_v": final,
    }


def iref_step(path, step_at=STEP_AT, tstop=STOP):
    """Figures of an iref_step run that saves the tank nodes."""
    time, vectors = measure.load(path, measure.TANK)
    return response(time, measure.tank_voltage(vectors), step_at, tstop)

"""Tests of the fine-tune figures"""
import numpy as np
import pytest

from bakline import measure, tune

VDD = 1.08
TARGET = 5.2e9
STEP = 2.85e-2


def linear_curves(centre_code4, kvco, vdd=VDD):
    """Eight codes a band step apart, each falling by kvco Hz/V through CENTRE."""
    tune_levels = tune.levels(vdd)
    freqs = np.array([[centre_code4 * (1 + STEP) ** (code - 4) - kvco * (level - tune.CENTRE)
                       for level in tune_levels] for code in range(8)])
    return freqs, tune_levels


# Check the tuning figures against hand values

def test_linear_curve_locks_where_expected():
    freqs, tune_levels = linear_curves(5.18e9, 500e6)
    found = tune.tuning(freqs, tune_levels, TARGET, VDD)
    print(found)
    assert found["picked_code"] == 4
    assert found["lock_vtune_v"] == pytest.approx(0.55 - 0.02e9 / 500e6, abs=1e-6)
    assert found["kvco_ratio"] == pytest.approx(1.0, abs=1e-9)
    assert found["kvco_max_mhz_per_v"] == pytest.approx(500.0, rel=1e-9)
    assert found["lock_margin_v"] == pytest.approx(0.51 - 0.3, abs=1e-6)


def test_lock_margin_takes_the_nearer_edge():
    freqs, tune_levels = linear_curves(5.26e9, 500e6)
    found = tune.tuning(freqs, tune_levels, TARGET, VDD)
    print(found)
    assert found["lock_vtune_v"] == pytest.approx(0.67, abs=1e-6)
    assert found["lock_margin_v"] == pytest.approx(VDD - 0.3 - 0.67, abs=1e-6)


def test_picks_the_code_nearest_the_target():
    freqs, tune_levels = linear_curves(5.2e9 / (1 + STEP) * 1.004, 500e6)
    found = tune.tuning(freqs, tune_levels, TARGET, VDD)
    print(found)
    assert found["picked_code"] == 5


def test_ratio_of_a_curve_that_halves_its_slope():
    tune_levels = tune.levels(VDD)
    slopes = np.where(np.arange(8) < 4, 600e6, 300e6)
    steps = np.concatenate([[0.0], np.cumsum(slopes * np.diff(tune_levels))])
    freqs = np.array([5.2e9 * (1 + STEP) ** (code - 4) + 0.03e9 - steps for code in range(8)])
    found = tune.tuning(freqs, tune_levels, TARGET, VDD)
    print(found)
    assert found["kvco_ratio"] == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("worst", [1, 6])
def test_ratio_is_the_worst_code_in_either_order(worst):
    freqs, tune_levels = linear_curves(5.18e9, 500e6)
    bent = freqs[worst].copy()
    bent[1:] -= 1.5e9 * (tune_levels[1:] - tune_levels[0]) * (tune_levels[1:] > 0.5)
    freqs[worst] = bent
    found = tune.tuning(freqs, tune_levels, TARGET, VDD)
    print(found)
    assert found["kvco_ratio_code"] == worst
    assert found["kvco_ratio"] > 3


# Refuse curves that a PLL cannot use

def test_rising_frequency_fails():
    freqs, tune_levels = linear_curves(5.18e9, -500e6)
    with pytest.raises(measure.MeasureError, match="does not fall"):
        tune.tuning(freqs, tune_levels, TARGET, VDD)


def test_unreachable_target_fails():
    freqs, tune_levels = linear_curves(5.18e9, 10e6)
    with pytest.raises(measure.MeasureError, match="cannot reach"):
        tune.tuning(freqs, tune_levels, TARGET, VDD)


def test_mismatched_levels_fail():
    freqs, tune_levels = linear_curves(5.18e9, 500e6)
    with pytest.raises(measure.MeasureError, match="do not match"):
        tune.tuning(freqs[:, :-1], tune_levels, TARGET, VDD)


def test_no_window_fails():
    with pytest.raises(measure.MeasureError, match="no vtune window"):
        tune.levels(0.5)


# Check the stepped transient on synthetic plateaus

def stepped(freqs=(5.2e9, 5.32e9, 5.08e9), peaks=(0.4, 0.4, 0.4), stop=tune.STOP, vdd=VDD):
    time = np.arange(0, stop, 2e-12)
    ends = [end for _, end, _ in tune.PLATEAUS]
    tune_levels = [tune.CENTRE, tune.EDGE, vdd - tune.EDGE]
    phase = np.zeros_like(time)
    diff = np.zeros_like(time)
    vtune = np.zeros_like(time)
    start = 0.0
    for freq, peak, end, level in zip(freqs, peaks, ends, tune_levels):
        part = (time >= start) & (time < end + 1e-15) if end == ends[-1] else \
            (time >= start) & (time < end + 1e-9)
        phase[part] = 2 * np.pi * freq * time[part]
        diff[part] = peak * np.sin(phase[part])
        vtune[part] = level
        start = end + 1e-9
    return time, diff, vtune


def test_known_steps():
    time, diff, vtune = stepped()
    found = tune.steps(time, diff, vtune, VDD)
    print(found)
    assert found["f_centre_ghz"] == pytest.approx(5.2, rel=1e-3)
    assert found["tune_up_pct"] == pytest.approx(2.3077, abs=0.1)
    assert found["tune_down_pct"] == pytest.approx(2.3077, abs=0.1)


def test_steps_keep_their_sign():
    time, diff, vtune = stepped(freqs=(5.2e9, 5.08e9, 5.32e9))
    found = tune.steps(time, diff, vtune, VDD)
    print(found)
    assert found["tune_up_pct"] < -2 and found["tune_down_pct"] < -2


def test_short_run_fails():
    time, diff, vtune = stepped(stop=50e-9)
    with pytest.raises(measure.MeasureError, match="before"):
        tune.steps(time, diff, vtune, VDD)


def test_unflat_plateau_fails():
    time, diff, vtune = stepped()
    growing = (time > 40e-9) & (time < 44e-9)
    diff[growing] *= np.linspace(0.5, 1.0, growing.sum())
    with pytest.raises(measure.SettleError, match="44 ns"):
        tune.steps(time, diff, vtune, VDD)


def test_dead_plateau_fails():
    time, diff, vtune = stepped(peaks=(0.4, 0.4, 0.02))
    with pytest.raises(measure.SettleError, match="no oscillation"):
        tune.steps(time, diff, vtune, VDD)


def test_vtune_off_its_level_fails():
    time, diff, vtune = stepped()
    vtune[(time > 35e-9) & (time < 44e-9)] = 0.4
    with pytest.raises(measure.MeasureError, match="not held"):
        tune.steps(time, diff, vtune, VDD)

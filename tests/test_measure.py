"""Tests of the bakline measurements and command line"""
import math
import re
import shutil
import subprocess

import numpy as np
import pytest

import make_cases
from bakline import measure
from conftest import CASES

OSC_FIGURES = ("freq_ghz", "amplitude_v", "pout_dbm", "startup_ns", "power_mw")
FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = ([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)$")


def sine(freq, amplitude, stop=10e-9, offset=0.0, seed=3):
    time = make_cases.time_axis(stop, seed)
    return time, offset + amplitude * np.sin(2 * np.pi * freq * time + 0.7)


def figures(stdout):
    """Parse name = number lines; any other line on stdout fails the test."""
    found = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


# Check frequency and amplitude

@pytest.mark.parametrize("freq", [4.7e9, 5.2e9, 5.7e9])
@pytest.mark.parametrize("amplitude", [0.12, 0.6])
def test_sine_frequency_and_amplitude(freq, amplitude):
    time, signal = sine(freq, amplitude, offset=0.05)
    measured = measure.frequency(time, signal)
    peak = measure.amplitude(time, signal)
    print(f"{freq / 1e9} GHz, {amplitude} V: measured {measured / 1e9:.6f} GHz, {peak:.6f} V")
    assert measured == pytest.approx(freq, rel=1e-3)
    assert peak == pytest.approx(amplitude, rel=1e-3)


def test_halved_period_is_caught():
    time, signal = sine(10.4e9, 0.6)
    measured = measure.frequency(time, signal)
    print(f"10.4 GHz sine measures {measured / 1e9:.4f} GHz")
    assert measured != pytest.approx(5.2e9, rel=0.02)
    assert measured == pytest.approx(10.4e9, rel=1e-3)


def test_second_harmonic_adds_no_cycles():
    time, signal = sine(5.2e9, 0.6)
    phase = 2 * np.pi * 5.2e9 * time
    signal = signal + 0.25 * np.sin(2 * phase + 1.0)
    assert measure.frequency(time, signal) == pytest.approx(5.2e9, rel=1e-3)


def test_fundamental_of_a_distorted_sine():
    time, signal = sine(5.2e9, 0.2)
    phase = 2 * np.pi * 5.2e9 * time + 0.7
    signal = signal + 0.05 * np.sin(2 * phase) + 0.1
    assert measure.fundamental(time, signal, 5.2e9) == pytest.approx(0.2, rel=1e-3)


def test_too_few_periods_fail():
    time, signal = sine(0.3e9, 0.6)
    with pytest.raises(measure.MeasureError, match="fewer than"):
        measure.frequency(time, signal)
    with pytest.raises(measure.MeasureError, match="fewer than"):
        measure.fundamental(time, signal, 0.3e9)


def test_flat_signal_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasureError, match="flat"):
        measure.frequency(time, np.zeros_like(time))


def test_nan_in_window_fails():
    time, signal = sine(5.2e9, 0.6)
    signal[-10] = np.nan
    with pytest.raises(measure.MeasureError, match="NaN"):
        measure.window(time, signal, 5e-9)


def test_empty_window_fails():
    time = np.array([0.0, 10e-9])
    with pytest.raises(measure.MeasureError, match="empty window"):
        measure.window(time, np.zeros(2), 5e-9, end=7e-9)
    with pytest.raises(measure.MeasureError, match="shorter than"):
        measure.window(time, np.zeros(2), 20e-9)


# Check worst-case picking

@pytest.mark.parametrize("values", [[-3.0, 0.5, 2.0, 7.5], [7.5, 2.0, 0.5, -3.0]])
def test_worst_in_both_orders(values):
    print(f"values {values}")
    assert measure.worst(values, "min") == -3.0
    assert measure.worst(values, "max") == 7.5


@pytest.mark.parametrize("values, sense", [([], "min"), ([1.0, math.nan], "max"),
                                           ([1.0, 2.0], "worst")])
def test_worst_refuses_bad_input(values, sense):
    with pytest.raises(measure.MeasureError):
        measure.worst(values, sense)


# Check the settle gate

@pytest.mark.parametrize("case, reason", [
    ("ring_1mv.raw", "no oscillation"),
    ("cut_off.raw", "before its stop time"),
    ("still_growing.raw", "not settled"),
    ("slow_growing.raw", "not settled"),
])
def test_settle_gate_fails(cases, case, reason):
    with pytest.raises(measure.SettleError, match=reason) as failure:
        measure.oscillation(cases[case], 40e-9, 1.2)
    print(f"{case}: {failure.value}")
    with pytest.raises(measure.SettleError, match=reason):
        measure.differential(cases[case], 40e-9)


def test_settle_gate_passes_one_percent_growth(cases):
    result = measure.differential(cases["nearly_flat.raw"], 40e-9)
    print(result)
    assert result["freq_ghz"] == pytest.approx(5.2, rel=1e-3)


def test_stop_time_is_checked(cases):
    with pytest.raises(measure.SettleError, match="before its stop time"):
        measure.differential(cases["osc.raw"], 40.1e-9)
    assert measure.differential(cases["osc.raw"], 40e-9)["amplitude_v"] > 0.59


def test_dead_run_fails():
    time = np.linspace(0, 40e-9, 20001)
    with pytest.raises(measure.SettleError, match="no oscillation"):
        measure.check_settled(time, np.zeros_like(time), 40e-9)


# Check start-up, output power and supply power

def test_startup_of_known_growth(cases):
    result = measure.oscillation(cases["osc.raw"], 40e-9, 1.2)
    expected = make_cases.expected_startup() * 1e9
    print(f"start-up {result['startup_ns']:.4f} ns, built as {expected:.4f} ns")

    # The half-cycle peaks are 96 ps apart, and the growth stops 53 ps after its 90% point
    assert result["startup_ns"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("case, reason", [
    ("en_falling.raw", "already above vdd/2"),
    ("en_late.raw", "before the en edge"),
    ("supply_sign.raw", "does not source"),
])
def test_swapped_edge_or_sign_fails(cases, case, reason):
    with pytest.raises(measure.MeasureError, match=reason) as failure:
        measure.oscillation(cases[case], 40e-9, 1.2)
    print(f"{case}: {failure.value}")


def test_startup_is_timed_at_half_supply():
    time = np.linspace(0, 40e-9, 40001)
    en = make_cases.enable(time)
    diff = 0.6 * make_cases.growth(time) * np.sin(2 * np.pi * 5.2e9 * time)
    low = measure.startup(time, diff, en, 1.2, 0.6)
    high = measure.startup(time, diff, en * 1.32 / 1.2, 1.32, 0.6)
    assert low == pytest.approx(high, abs=1e-12)
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.startup(time, diff, en * 0.4, 1.2, 0.6)


@pytest.mark.parametrize("peak, expected", [(0.2, -3.979), (0.2 / math.sqrt(2), -6.990),
                                            (0.0316228, -20.0)])
def test_dbm_into_50_ohm(peak, expected):
    time, signal = sine(5.2e9, peak)
    power = measure.dbm(measure.fundamental(time, signal, 5.2e9))
    print(f"{peak:.4f} V peak gives {power:.3f} dBm")
    assert power == pytest.approx(expected, abs=0.01)


def test_dbm_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.dbm(0.0)


@pytest.mark.parametrize("case", ["osc.raw", "osc_outp_weaker.raw"])
def test_weaker_output_is_chosen(cases, case):
    result = measure.oscillation(cases[case], 40e-9, 1.2)
    print(f"{case}: {result}")
    assert result["pout_dbm"] == pytest.approx(measure.dbm(0.15), abs=0.01)


def test_osc_figures(cases):
    result = measure.oscillation(cases["osc.raw"], 40e-9, 1.2)
    print(result)
    assert list(result) == list(OSC_FIGURES)
    assert result["freq_ghz"] == pytest.approx(5.2, rel=1e-3)
    assert result["amplitude_v"] == pytest.approx(0.6, rel=1e-3)
    assert result["power_mw"] == pytest.approx(12.0, rel=1e-3)


def test_missing_vector_fails(tmp_path):
    time = make_cases.time_axis(40e-9)
    path = tmp_path / "osc.raw"
    make_cases.write_raw(path, {"time": time, "v(line_p)": np.sin(2 * np.pi * 5.2e9 * time)})
    with pytest.raises(measure.MeasureError, match=r"v\(line_n\)"):
        measure.oscillation(path, 40e-9, 1.2)


# Check pushing and band figures

def test_pushing(cases):
    result = measure.pushing(cases["push_low.raw"], cases["push_high.raw"], 30e-9, 1.08, 1.32)
    print(result)
    assert result["pushing_mhz_per_v"] == pytest.approx(10 / 0.24, rel=0.02)
    with pytest.raises(measure.MeasureError, match="not above"):
        measure.pushing(cases["push_low.raw"], cases["push_high.raw"], 30e-9, 1.32, 1.08)
    with pytest.raises(measure.SettleError):
        measure.pushing(cases["push_low.raw"], cases["push_growing.raw"], 30e-9, 1.08, 1.32)


def test_band_figures():
    freqs = [4.70, 4.83, 4.96, 5.08, 5.15, 5.30, 5.42, 5.60]
    result = measure.band_figures(freqs)
    print(result)
    assert result["error_pct"] == pytest.approx(0.05 / 5.2 * 100)
    assert result["above_pct"] == pytest.approx((5.60 - 5.15) / 5.15 * 100)
    assert result["below_pct"] == pytest.approx((5.15 - 4.70) / 5.15 * 100)
    assert result["step_pct"] == pytest.approx((5.60 - 5.42) / 5.42 * 100)
    assert [result[f"f_code{code}"] for code in range(8)] == freqs

    # Reverse the band so that the largest step falls on the lower code
    result = measure.band_figures(freqs[::-1])
    assert result["step_pct"] == pytest.approx((5.60 - 5.42) / 5.42 * 100)


@pytest.mark.parametrize("freqs", [[5.2] * 7, [5.2] * 7 + [math.nan], [5.2] * 7 + [0.0]])
def test_band_figures_refuse_bad_input(freqs):
    with pytest.raises(measure.MeasureError):
        measure.band_figures(freqs)


# Check the command line end to end

def test_cli_osc(cli, run_folder):
    folder = run_folder(osc="osc.raw")
    result = cli("osc", "--dir", folder, "--tstop", "40n", "--vdd", "1.2")
    assert result.returncode == 0
    found = figures(result.stdout)
    assert list(found) == list(OSC_FIGURES)
    assert found["freq_ghz"] == pytest.approx(5.2, rel=1e-3)
    assert found["pout_dbm"] == pytest.approx(measure.dbm(0.15), abs=0.01)
    assert "osc:" in result.stderr


def test_cli_osc_from_environment(cli, run_folder):
    folder = run_folder(osc="osc.raw")
    result = cli("osc", env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2"})
    assert result.returncode == 0
    assert list(figures(result.stdout)) == list(OSC_FIGURES)


def test_cli_osc_from_ngspice(cli, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run = subprocess.run([ngspice, "-b", str(CASES / "osc_sine.cir")], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr

    result = cli("osc", "--dir", tmp_path, "--vdd", "1.2")
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["freq_ghz"] == pytest.approx(5.2, rel=1e-3)
    assert found["power_mw"] == pytest.approx(12.0, rel=1e-3)
    assert found["startup_ns"] == pytest.approx(make_cases.expected_startup() * 1e9, abs=0.01)


@pytest.mark.parametrize("case", ["ring_1mv.raw", "cut_off.raw", "still_growing.raw"])
def test_cli_osc_fails_without_figures(cli, run_folder, case):
    folder = run_folder(osc=case)
    result = cli("osc", "--dir", folder, "--vdd", "1.2")
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert len(result.stdout.splitlines()) == 1
    assert "FAILED" in result.stdout and "FAILED" in result.stderr


@pytest.mark.parametrize("damage", ["missing", "truncated"])
def test_cli_osc_fails_on_bad_raw(cli, run_folder, damage):
    folder = run_folder(osc="osc.raw")
    path = folder / "osc.raw"
    if damage == "missing":
        path.unlink()
    else:
        path.write_bytes(path.read_bytes()[:-1000])
    result = cli("osc", "--dir", folder, "--vdd", "1.2")
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "osc.raw" in result.stdout


def test_cli_needs_run_folder_and_supply(cli, run_folder):
    assert cli("osc", "--vdd", "1.2").returncode != 0
    result = cli("osc", "--dir", run_folder(osc="osc.raw"))
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stdout


def test_cli_push(cli, run_folder):
    folder = run_folder(push_low="push_low.raw", push_high="push_high.raw")
    result = cli("push", "--dir", folder, "--tstop", "30n",
                 env={"SIGNOFF_VDD_LOW": "1.08", "SIGNOFF_VDD_HIGH": "1.32"})
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["pushing_mhz_per_v"] == pytest.approx(10 / 0.24, rel=0.02)

    # Fail when either run is still growing
    folder = run_folder(push_high="push_growing.raw")
    result = cli("push", "--dir", folder, "--vdd-low", "1.08", "--vdd-high", "1.32")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_cli_lowq(cli, run_folder):
    folder = run_folder(lowq="osc.raw")
    result = cli("lowq", "--dir", folder, "--vdd", "1.2")
    assert result.returncode == 0
    assert list(figures(result.stdout)) == ["pout_dbm", "startup_ns", "freq_ghz"]

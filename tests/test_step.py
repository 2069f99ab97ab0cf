"""Tests of the iref_step envelope measurement"""
import pytest

from bakline import measure, step
from test_measure import figures


def run(path):
    return step.iref_step(path, step_at=30e-9, tstop=45e-9)


# Check known overshoots in both directions

@pytest.mark.parametrize("case, overshoot, size", [
    ("step_up_20pct.raw", 20.0, 10.0),
    ("step_down_30pct.raw", 30.0, -10.0),
    ("step_clean.raw", 0.0, 10.0),
])
def test_known_overshoot(cases, case, overshoot, size):
    found = run(cases[case])
    print(f"{case}: {found}")
    assert found["overshoot_pct"] == pytest.approx(overshoot, abs=2.0)
    assert found["step_pct"] == pytest.approx(size, abs=0.2)
    assert found["amplitude_before_v"] == pytest.approx(0.40, rel=5e-3)
    assert found["amplitude_after_v"] == pytest.approx(0.40 * (1 + size / 100), rel=5e-3)


def test_overshoot_is_relative_to_the_step(cases):
    up = run(cases["step_up_20pct.raw"])["overshoot_pct"]
    clean = run(cases["step_clean.raw"])["overshoot_pct"]
    print(f"20% case reads {up:.2f}%, clean case {clean:.2f}%")
    assert up > 15 and clean < 2


# Refuse runs that show nothing

@pytest.mark.parametrize("case, reason", [
    ("step_too_small.raw", "less than 2%"),
    ("step_late.raw", "not settled"),
    ("step_unsettled_before.raw", "before the step"),
])
def test_step_fails(cases, case, reason):
    with pytest.raises(measure.MeasureError, match=reason):
        run(cases[case])


def test_step_outside_run_fails(cases):
    with pytest.raises(measure.MeasureError, match="outside"):
        step.iref_step(cases["step_up_20pct.raw"], step_at=50e-9, tstop=45e-9)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(Exception, match="no such raw file"):
        run(tmp_path / "iref_step.raw")


# Run the command line

def test_cli_iref_step(cli, run_folder):
    folder = run_folder(iref_step="step_up_20pct.raw")
    result = cli("iref_step", "--dir", folder, "--tstop", "45n", "--step-at", "30n")
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["overshoot_pct"] == pytest.approx(20.0, abs=2.0)
    assert set(found) == {"overshoot_pct", "step_pct", "amplitude_before_v",
                          "amplitude_after_v"}


@pytest.mark.parametrize("case", ["step_too_small.raw", "step_late.raw"])
def test_cli_iref_step_prints_no_figure(cli, run_folder, case):
    result = cli("iref_step", "--dir", run_folder(iref_step=case))
    assert result.returncode != 0
    assert "FAILED" in result.stdout
    assert "overshoot_pct" not in result.stdout


def test_cli_iref_step_without_raw(cli, tmp_path):
    result = cli("iref_step", "--dir", tmp_path)
    assert result.returncode != 0
    assert "FAILED" in result.stdout

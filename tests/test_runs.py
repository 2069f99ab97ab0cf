"""Tests of the enable toggle and band sweep measurements"""
import math

import numpy as np
import pytest

import make_cases
from bakline import band, enable, measure, raw

VDD = 1.2
FIRST_EDGE = 1e-9
FALL = 16e-9
SECOND_EDGE = 24e-9


def toggle_run(path, first_full=6e-9, second_full=29e-9, fall=FALL):
    """Write an enable.raw whose envelope grows after each rising en edge."""
    time = make_cases.time_axis(enable.STOP)
    en = make_cases.enable(time, FIRST_EDGE) - make_cases.enable(time, fall) \
        + make_cases.enable(time, SECOND_EDGE)
    first = make_cases.growth(time, first_full) * (time < fall)
    second = make_cases.growth(time, second_full) * (time > SECOND_EDGE)
    diff = 0.6 * (first + second) * np.sin(2 * math.pi * 5.2e9 * time)
    make_cases.write_raw(path, {"time": time, "v(line_p)": 0.6 + 0.5 * diff,
                                "v(line_n)": 0.6 - 0.5 * diff, "v(en)": en})
    return path


def test_toggle_startups(tmp_path):
    print("measuring both start-ups of a synthetic toggle run")
    first, second = enable.startups(toggle_run(tmp_path / "enable.raw"), VDD)

    # Growth with tau 0.5 ns reaches 90% at full_at - 0.5 ns * ln(1/0.9)
    early = 0.5e-9 * math.log(1 / 0.9)
    assert first == pytest.approx(6e-9 - early - FIRST_EDGE, abs=20e-12)
    assert second == pytest.approx(29e-9 - early - SECOND_EDGE, abs=20e-12)


def test_toggle_without_fall_fails(tmp_path):
    print("a run whose en never falls must not give two start-ups")
    path = toggle_run(tmp_path / "enable.raw", fall=60e-9)
    with pytest.raises(measure.MeasureError):
        enable.startups(path, VDD)


def test_band_sweep_of_known_codes(tmp_path):
    print("measuring eight synthetic band runs")
    freqs = [4.75, 4.85, 4.96, 5.08, 5.20, 5.34, 5.48, 5.63]
    for code, freq in enumerate(freqs):
        vectors = make_cases.osc_run(stop=band.STOP, freq=freq * 1e9)
        make_cases.write_raw(tmp_path / f"band_code{code}.raw",
                             {name: vectors[name] for name in ("time", "v(line_p)", "v(line_n)")})
    measured = band.sweep(str(tmp_path))
    assert measured == pytest.approx(freqs, rel=1e-3)


def test_band_sweep_with_a_missing_code_fails(tmp_path):
    print("a sweep with no raw file for a code must fail")
    with pytest.raises(raw.RawError):
        band.sweep(str(tmp_path))


def test_band_command_outside_signoff_fails(cli):
    print("running the band command with no run settings")
    result = cli(module="bakline.band")
    assert result.returncode != 0
    assert "FAILED" in result.stdout
    assert " = " not in result.stdout


def test_band_command_with_broken_header_fails(tmp_path, cli):
    print("a header that ngspice cannot read must void the sweep")
    header = tmp_path / "header.spice"
    header.write_text(".lib /nonexistent/nokit.lib mos_tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    result = cli(module="bakline.band", timeout=120,
                 env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                      "SIGNOFF_NETLIST": str(netlist)})
    assert result.returncode != 0
    assert "FAILED" in result.stdout
    assert "error_pct" not in result.stdout


def test_band_decks_split_the_codes(tmp_path):
    print("writing the band decks and reading back their code groups")
    decks = band.write_decks(str(tmp_path), "header.spice", "cells.spice")
    groups = []
    for deck in decks:
        text = open(deck).read()
        assert ".include header.spice" in text and ".include cells.spice" in text
        lines = [line for line in text.splitlines() if line.strip().startswith("foreach band_code")]
        assert len(lines) == 1
        groups.append([int(code) for code in lines[0].split()[2:]])
    assert sorted(code for group in groups for code in group) == list(range(8))
    assert all(groups)

"""Tests of the headroom bench measurement"""
import math
import os
import re

import numpy as np
import pytest

import make_cases
from bakline import headroom, measure
from test_measure import figures

VDD = 1.2
TAIL_V = 0.25
CM = 0.65
TAIL_MA = 1.5
CORE_MA = 1.55
SINK_MA = 2.0
OUT_PEAK = 0.05
VDSAT = 0.14


def run_vectors(amplitude, seed=1, sink_ma=SINK_MA, tail_ma=TAIL_MA):
    """A settled synthetic headroom run with known levels and currents."""
    time = make_cases.time_axis(headroom.STOP, seed)
    phase = 2 * math.pi * 5.2e9 * time
    diff = amplitude * np.sin(phase)
    output = OUT_PEAK * np.sin(phase + 0.4)
    follower = 1e-3 * sink_ma + output / measure.LOAD_OHM
    return {
        "time": time,
        "v(line_p)": CM + 0.5 * diff,
        "v(line_n)": CM - 0.5 * diff,
        "v(outp)": output,
        "v(outn)": -output,
        "v(xdut.tail)": TAIL_V + 0.01 * np.sin(2 * phase),
        "v(xdut.ngate)": np.full_like(time, 0.9),
        "i(v.xdut.vtail)": np.full_like(time, tail_ma * 1e-3),
        "i(v.xdut.vcore)": np.full_like(time, CORE_MA * 1e-3),
        "i(v.xdut.vbufp)": follower,
        "i(v.xdut.vbufn)": 1e-3 * sink_ma - output / measure.LOAD_OHM,
    }


def write_folder(folder, amplitudes=(0.38, 0.40, 0.42), copy_ma=TAIL_MA, **options):
    for code, amplitude in zip(headroom.CODES, amplitudes):
        make_cases.write_raw(folder / f"headroom_code{code}.raw",
                             run_vectors(amplitude, seed=code + 1, **options))
    make_cases.write_raw(folder / "headroom_vdsat4.raw",
                         {"tail_vdsat": np.array([VDSAT]),
                          "tail_copy_current": np.array([copy_ma * 1e-3])},
                         plotname="Operating Point")
    return folder


# Check known figures

def test_known_figures(tmp_path):
    found = headroom.headroom(write_folder(tmp_path), VDD)
    print(found)
    assert found["tail_ma"] == pytest.approx(TAIL_MA, rel=1e-3)
    assert found["core_ma"] == pytest.approx(CORE_MA, rel=1e-3)
    assert found["tail_margin_v"] == pytest.approx(TAIL_V - VDSAT, abs=2e-3)
    assert found["ngate_below_vdd_v"] == pytest.approx(0.3, abs=1e-3)
    assert found["sink_p_ma"] == pytest.approx(SINK_MA, rel=1e-2)
    assert found["load_peak_p_ma"] == pytest.approx(1.0, rel=1e-2)
    assert found["follower_least_p_ma"] == pytest.approx(1.0, rel=1e-2)
    assert found["sink_ratio_n"] == pytest.approx(2.0, rel=1e-2)
    for code, amplitude in zip(headroom.CODES, (0.38, 0.40, 0.42)):
        assert found[f"amplitude_v_code{code}"] == pytest.approx(amplitude, rel=1e-3)
        assert found[f"limit_v_code{code}"] == pytest.approx(2 * (CM - TAIL_V), abs=2e-3)


def test_weak_sink_reads_low(tmp_path):
    found = headroom.headroom(write_folder(tmp_path, sink_ma=1.0), VDD)
    print(f"sink ratio {found['sink_ratio_p']:.3f}")
    assert found["sink_ratio_p"] == pytest.approx(1.0, rel=1e-2)


# Refuse runs that cannot give the figures

def test_copy_that_carries_another_current_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="tail copy carries"):
        headroom.headroom(write_folder(tmp_path, copy_ma=2 * TAIL_MA), VDD)


def test_dead_code_fails(tmp_path):
    with pytest.raises(measure.SettleError, match="no oscillation"):
        headroom.headroom(write_folder(tmp_path, amplitudes=(0.38, 0.40, 0.01)), VDD)


def test_missing_code_fails(tmp_path):
    folder = write_folder(tmp_path)
    (folder / "headroom_code7.raw").unlink()
    with pytest.raises(Exception, match="no such raw file"):
        headroom.headroom(folder, VDD)


def test_cli_headroom(cli, tmp_path):
    result = cli("headroom", "--dir", write_folder(tmp_path), "--vdd", "1.2")
    assert result.returncode == 0
    assert figures(result.stdout)["tail_margin_v"] == pytest.approx(TAIL_V - VDSAT, abs=2e-3)


def test_cli_headroom_without_vdsat(cli, tmp_path):
    folder = write_folder(tmp_path)
    (folder / "headroom_vdsat4.raw").unlink()
    result = cli("headroom", "--dir", folder, "--vdd", "1.2")
    assert result.returncode != 0
    assert "FAILED" in result.stdout


def test_tail_copy_matches_the_tail_device():
    print("comparing the headroom bench's tail copy with XMTAIL of the tail netlist")
    root = os.path.join(os.path.dirname(__file__), "..")

    def sizes(path, name):
        with open(os.path.join(root, path)) as stream:
            for line in stream:
                if line.split() and line.split()[0] == name:
                    return dict(re.findall(r"\b(w|l|ng)=(\S+)", line.split(";")[0]))
        raise AssertionError(f"no {name} in {path}")

    assert sizes("tb/headroom.sp", "Xvdsat") == sizes("design/bakline_tail.sp", "XMTAIL")

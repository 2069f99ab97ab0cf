"""Tests of the ngspice raw file reader"""
import shutil
import subprocess

import numpy as np
import pytest

import make_cases
from bakline import raw
from conftest import CASES


def small_run():
    time = np.linspace(0, 1e-9, 11)
    return {"time": time, "v(line_p)": np.sin(time * 1e10), "i(vdd)": -np.ones_like(time)}


def test_round_trip(tmp_path):
    vectors = small_run()
    path = tmp_path / "small.raw"
    make_cases.write_raw(path, vectors)

    plot = raw.last_plot(path)
    assert plot.name == "Transient Analysis"
    for name, values in vectors.items():
        assert np.array_equal(plot[name], values)
    assert "V(LINE_P)" in plot
    assert "vdd#branch" not in plot.variables


def test_branch_name_is_read_as_current(tmp_path):
    vectors = small_run()
    vectors["vdd#branch"] = vectors.pop("i(vdd)")
    path = tmp_path / "branch.raw"
    make_cases.write_raw(path, vectors)

    assert np.array_equal(raw.last_plot(path)["i(vdd)"], vectors["vdd#branch"])


def test_missing_vector_is_named(tmp_path):
    path = tmp_path / "small.raw"
    make_cases.write_raw(path, small_run())
    with pytest.raises(raw.RawError, match=r"v\(outp\)"):
        raw.last_plot(path)["v(outp)"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError, match="no such raw file"):
        raw.read(tmp_path / "osc.raw")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "osc.raw"
    path.write_bytes(b"")
    with pytest.raises(raw.RawError, match="empty"):
        raw.read(path)


@pytest.mark.parametrize("keep", [0.999, 0.5, 0.01])
def test_truncated_file_fails(tmp_path, cases, keep):
    data = cases["osc.raw"].read_bytes()
    path = tmp_path / "osc.raw"
    path.write_bytes(data[:int(len(data) * keep)])
    print(f"kept {path.stat().st_size} of {len(data)} bytes")
    with pytest.raises(raw.RawError):
        raw.read(path)


@pytest.mark.parametrize("old, new", [
    (b"No. Points:", b"No. Pts"),
    (b"No. Variables: 7", b"No. Variables: seven"),
    (b"No. Variables: 7", b"No. Variables: 9"),
    (b"\t3\tv(outp)\tvoltage", b"\t3"),
    (b"Title:", b"\x00\x13garbage"),
    (b"Binary:", b"Binary"),
])
def test_garbled_header_fails(tmp_path, cases, old, new):
    data = cases["osc.raw"].read_bytes()
    assert old in data[:400]
    path = tmp_path / "osc.raw"
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_ascii_file_is_refused(tmp_path):
    path = tmp_path / "osc.raw"
    path.write_text("Title: t\nPlotname: Transient Analysis\nFlags: real\n"
                    "No. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n"
                    "Values:\n 0\t0.0\n")
    with pytest.raises(raw.RawError, match="binary"):
        raw.read(path)


def test_nan_fails(tmp_path):
    vectors = small_run()
    vectors["v(line_p)"][5] = np.nan
    path = tmp_path / "nan.raw"
    make_cases.write_raw(path, vectors)
    with pytest.raises(raw.RawError, match="NaN"):
        raw.read(path)


def test_ngspice_writes_what_is_read(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    result = subprocess.run([ngspice, "-b", str(CASES / "osc_sine.cir")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout[-400:])
    assert result.returncode == 0, result.stderr

    plot = raw.last_plot(tmp_path / "osc.raw", "transient")
    assert plot.variables == [name.lower() for name in make_cases.NAMES]
    time = plot["time"]
    assert time[0] == 0
    assert time[-1] == pytest.approx(40e-9, rel=1e-9)
    assert np.all(np.diff(time) > 0)
    assert np.mean(plot["i(vdd)"]) == pytest.approx(-10e-3, rel=1e-6)

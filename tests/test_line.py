"""Line ladder tests"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bakline import line  # noqa: E402
from bakline.raw import last_plot  # noqa: E402

LADDERS = {"line_q5": line.Q_NOMINAL, "line_q1p84": line.Q_LOW}


def run_ngspice(folder, deck_text, name):
    """Run one deck in batch mode and return the path of its raw file."""
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on the PATH"
    deck = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    deck.write_text(deck_text)
    result = subprocess.run([executable, "-b", "-r", str(raw), str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice failed on {name}:\n{log}"
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log
    return raw, log


def test_lossless_line_resonance():
    f = line.lossless_resonance(4.59e-3, 1.0e-12)
    print(f"lossless 4.59 mm, 1.0 pF per node: {f / 1e9:.4f} GHz")
    assert abs(f / 5.2e9 - 1) < 1e-3


def test_uniform_line_figures():
    # Check the open/short extraction against gamma of a known uniform line
    length = 4e-3
    r_per_m = 3000.0
    omega = 2 * np.pi * line.F0
    gamma = np.sqrt((r_per_m + 1j * omega * line.L_PER_M)
                    * (line.G_PER_M + 1j * omega * line.C_PER_M))
    abcd = line.uniform_abcd(line.F0, length, r_per_m, line.L_PER_M, line.C_PER_M, line.G_PER_M)
    figures = line.figures_from_open_short(line.F0, *line.open_short(abcd), length)
    print(f"uniform line: {figures}")
    assert figures["q"] == pytest.approx(gamma.imag / (2 * gamma.real), rel=1e-9)
    assert figures["swf"] == pytest.approx(gamma.imag * line.C_LIGHT / omega, rel=1e-9)
    impedance = np.sqrt((r_per_m + 1j * omega * line.L_PER_M)
                        / (line.G_PER_M + 1j * omega * line.C_PER_M))
    assert figures["z0_ohm"] == pytest.approx(abs(impedance), rel=1e-9)


def test_figures_reject_bad_impedances():
    with pytest.raises(line.LineError):
        line.figures_from_open_short(line.F0, 0.0, 10.0, 1e-3)
    with pytest.raises(line.LineError):
        line.figures_from_open_short(line.F0, 10.0, 10.0, 1e-3)
    with pytest.raises(line.LineError):
        line.figures_from_open_short(line.F0, np.nan, 10.0, 1e-3)


def test_ladder_figures_within_limits():
    ladder = line.design(line.Q_NOMINAL)
    figures = line.ladder_figures(ladder)
    print(f"ladder q 5 at 5.2 GHz: {figures}")
    assert 4.9 <= figures["q"] <= 5.1
    assert 49 <= figures["z0_ohm"] <= 51
    assert 2.16 <= figures["swf"] <= 2.24

    low = line.design(line.Q_LOW)
    assert low.length == ladder.length
    assert low.r_per_m > ladder.r_per_m
    assert line.ladder_figures(low)["q"] == pytest.approx(1.84, abs=1e-6)


def test_lossy_sizing():
    ladder = line.design()
    f, resistance = line.parallel_resistance()
    print(f"length {ladder.length * 1e3:.4f} mm, {f / 1e9:.4f} GHz, {resistance:.1f} ohm")
    assert f == pytest.approx(5.2e9, rel=1e-6)
    assert 4.3e-3 < ladder.length < 4.5e-3
    assert 250 < resistance < 300
    admittance = line.node_admittance(f)
    assert abs(admittance.imag) < 1e-6 * abs(admittance.real)


@pytest.mark.parametrize("name", LADDERS)
def test_ngspice_resonance(tmp_path, name):
    q = LADDERS[name]
    expected = line.resonance(line.design(q))
    deck = "\n".join([
        f"{name} odd-mode resonance with 1.0 pF per node",
        f".include {ROOT / 'design' / (name + '.sp')}",
        "ia 0 a dc 0 ac 1",
        "ib b 0 dc 0 ac 1",
        "ca a 0 1p",
        "cb b 0 1p",
        f"xline a b {name}",
        ".options num_threads=1",
        ".save v(a) v(b)",
        ".ac lin 801 3e9 6e9",
        ".end",
        "",
    ])
    raw, _ = run_ngspice(tmp_path, deck, name)
    plot = last_plot(str(raw), "ac")
    f = plot["frequency"].real
    voltage = plot["v(a)"]
    assert np.allclose(plot["v(b)"], -voltage, rtol=1e-6, atol=1e-9), "drive is not odd"

    # Interpolate the zero crossing of Im(Y) at one node
    reactive = (1 / voltage).imag
    crossings = np.nonzero(np.diff(np.sign(reactive)) > 0)[0]
    assert crossings.size == 1, f"{crossings.size} crossings of Im(Y)"
    k = crossings[0]
    found = f[k] - reactive[k] * (f[k + 1] - f[k]) / (reactive[k + 1] - reactive[k])
    print(f"{name}: ngspice {found / 1e9:.4f} GHz, ABCD {expected / 1e9:.4f} GHz")
    assert abs(found / expected - 1) < 2e-3


def test_bench_figures(tmp_path):
    bench = (ROOT / "tb" / "line.sp").read_text()
    title = bench.splitlines()[0]
    assert title.strip() and not title.startswith(("*", ".")), "bench needs a title line"

    # Check that the bench length is the design length
    match = re.search(r"^let length = (\S+)$", bench, re.MULTILINE)
    assert match, "no length in the bench"
    ladder = line.design()
    assert float(match.group(1)) == pytest.approx(ladder.length, rel=1e-5)

    deck = bench.replace(".control", f".include {ROOT / 'design' / 'line_q5.sp'}\n.control", 1)
    _, log = run_ngspice(tmp_path, deck, "line")
    printed = dict(re.findall(r"^(q|z0_ohm|swf) = (\S+)$", log, re.MULTILINE))
    print(f"bench printed {printed}")
    assert set(printed) == {"q", "z0_ohm", "swf"}, log
    figures = line.ladder_figures(ladder)
    for name, value in printed.items():
        assert float(value) == pytest.approx(figures[name], rel=1e-5), name


def test_committed_ladders_are_current(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "design" / "line.py"), "--out", str(tmp_path)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    for name in LADDERS:
        committed = (ROOT / "design" / f"{name}.sp").read_bytes()
        fresh = (tmp_path / f"{name}.sp").read_bytes()
        print(f"{name}: {len(fresh)} bytes regenerated")
        assert fresh == committed, f"design/{name}.sp is stale: run python3 design/line.py"

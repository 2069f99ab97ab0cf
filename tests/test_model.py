"""Oscillator model tests"""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bakline import model, model_bench, ngspice, raw, topology  # noqa: E402

THERMAL_VOLTAGE = 0.02585
SWEEP = np.linspace(4.0e9, 6.5e9, 2501)


def ideal_line_odd(length):
    """Odd-mode admittance of a lossless 50 ohm line with slow-wave factor 2.2."""
    return model.odd_mode_admittance(*model.abcd_ideal_line(SWEEP, length, 50.0, 2.2))


def test_ideal_line_with_one_picofarad_per_node():
    node = 1j * 2 * np.pi * SWEEP * 1.0e-12
    f0 = model.resonance(SWEEP, ideal_line_odd(4.59e-3), node)
    print(f"lossless 4.59 mm line, 1.0 pF per node: {f0 / 1e9:.4f} GHz")
    assert abs(f0 / 5.2e9 - 1) < 1e-3


def test_line_through_its_admittance_parameters():
    # Go from ABCD to Y and back, as the bench does with the ladder's .ac run
    a, b, c, d = model.abcd_ideal_line(SWEEP, 4.59e-3, 50.0, 2.2)
    y11, y12 = d / b, -(a * d - b * c) / b
    again = model.abcd_from_y(y11, y12, y12, y11)
    print("ABCD from the line's Y parameters")
    for original, rebuilt in zip((a, b, c, d), again):
        assert np.allclose(original, rebuilt, rtol=1e-9, atol=1e-12)


def test_differential_admittance_misses_the_resonance():
    # Half the odd-mode admittance is the node-to-node one; solved against a per-node capacitance
    # it puts the resonance far below 5.2 GHz
    node = 1j * 2 * np.pi * SWEEP * 1.0e-12
    with pytest.raises(model.ModelError):
        model.resonance(SWEEP, ideal_line_odd(4.59e-3) / 2, node)
    wide = np.linspace(2e9, 6.5e9, 4501)
    line = model.odd_mode_admittance(*model.abcd_ideal_line(wide, 4.59e-3, 50.0, 2.2))
    wrong = model.resonance(wide, line / 2, 1j * 2 * np.pi * wide * 1.0e-12)
    print(f"with Y11 - Y12 taken as node to node: {wrong / 1e9:.3f} GHz")
    assert wrong < 4.5e9


def test_no_zero_crossing_fails():
    node = 1j * 2 * np.pi * SWEEP * 1.0e-12
    with pytest.raises(model.ModelError, match="does not cross zero"):
        model.resonance(SWEEP, ideal_line_odd(1.0e-3), node)


def tanh_pair_admittance(amplitude, tail):
    """Describing function of a cross-coupled tanh pair, from a sampled drive."""
    freq = 5.2e9
    time = np.arange(4 * 256 + 1) / (256 * freq)
    voltage = amplitude * np.sin(2 * np.pi * freq * time)
    current = -(tail / 2) * np.tanh(voltage / THERMAL_VOLTAGE)
    return model.node_admittance(model.phasor(time, voltage, freq, 4),
                                 model.phasor(time, current, freq, 4))


@pytest.mark.parametrize("tail", [1.0e-3, 2.0e-3])
def test_tanh_pair_gives_its_textbook_amplitude(tail):
    load = 500.0
    amplitudes = np.linspace(0.05, 1.5, 59)
    conductance = [tanh_pair_admittance(amplitude, tail).real for amplitude in amplitudes]
    amplitude = model.balance(amplitudes, conductance, 1 / load)
    textbook = 2 * tail * load / math.pi
    print(f"tail {tail * 1e3:.1f} mA: {amplitude:.4f} V per node against 2 I R / pi "
          f"= {textbook:.4f} V")
    assert abs(amplitude / textbook - 1) < 0.01


def test_a_core_that_does_not_start_fails():
    amplitudes = np.linspace(0.05, 1.5, 30)
    conductance = [tanh_pair_admittance(amplitude, 1e-3).real for amplitude in amplitudes]
    with pytest.raises(model.ModelError, match="does not start"):
        model.balance(amplitudes, conductance, 1 / 20.0)


def test_leeson_of_a_known_tank():
    # Typed in: 10 log10(2 * 2 * k * 300 / 1 mW * (1 + (5 GHz / (2 * 10 * 1 MHz))^2))
    value = float(model.leeson(5e9, 10.0, 2.0, 1e-3, 300.0))
    print(f"Leeson, 5 GHz, Q 10, F 2, 1 mW, 300 K, 1 MHz: {value:.2f} dBc/Hz")
    assert value == pytest.approx(-119.85, abs=0.01)


def test_tank_q_of_a_parallel_rlc():
    resistance, inductance, capacitance = 300.0, 1.0e-9, 1.0e-12
    f0 = 1 / (2 * np.pi * math.sqrt(inductance * capacitance))
    omega = 2 * np.pi * SWEEP
    admittance = 1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    expected = resistance * math.sqrt(capacitance / inductance)
    found = model.tank_q(SWEEP, admittance, f0)
    print(f"parallel RLC: Q {found:.3f} against R sqrt(C/L) = {expected:.3f}")
    assert found == pytest.approx(expected, rel=0.01)


def test_detector_mean_of_a_full_wave_rectifier():
    voltage = np.linspace(0, 2, 201)
    mean = model.detector_mean(1.0, voltage, voltage)
    print(f"mean of |sin|: {mean:.4f} against 2 / pi")
    assert mean == pytest.approx(2 / math.pi, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.detector_mean(3.0, voltage, voltage)


def test_bench_copy_moves_the_level_output():
    text = topology.open_top("bakline_open", rewire={("Xlevel", "ctrl"): "level_ctrl"},
                             probes=[("Xcore", "tail")], expose=["ctrl"])
    print(text)
    assert ".subckt bakline_open vdd vss iref en band2 band1 band0 line_p line_n outp outn " \
           "level_ctrl ctrl" in text
    assert "Xlevel vdd vss nbias en gp gn level_ctrl bakline_level" in text
    assert "vxcore_tail xcore_tail tail 0" in text
    with pytest.raises(topology.TopologyError):
        topology.open_top("bad", rewire={("Xlevel", "nokit"): "x"})
    with pytest.raises(topology.TopologyError):
        topology.open_top("bad", expose=["vdd"])


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 1
    out = capsys.readouterr().out
    print(out)
    assert "FAILED" in out and "=" not in out.replace("FAILED", "")


def test_garbled_raw_file_fails(tmp_path):
    (tmp_path / "model_start.raw").write_bytes(b"Title: model\nNo. Variables: x\n\x00\x01")
    with pytest.raises((raw.RawError, model.ModelError)):
        model_bench.read_start(str(tmp_path))


def test_ngspice_error_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nR1 a 0 1k\nXmissing a nokit_cell\n.control\nop\n.endc\n.end\n")
    run = ngspice.start(str(tmp_path), str(deck))
    with pytest.raises(ngspice.RunError, match="ngspice failed"):
        ngspice.finish(run)
    print((tmp_path / "broken.log").read_text())


def test_deck_pins_are_checked(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nXdut a b ctrl level_ctrl bakline_open\n")
    with pytest.raises(model.ModelError, match="must end with"):
        model_bench.check_pins(str(deck), model_bench.OPEN_PINS)
    deck.write_text("title\nXdut a b level_ctrl ctrl bakline_open\n")
    model_bench.check_pins(str(deck), model_bench.OPEN_PINS)


def test_every_model_deck_names_its_copy_pins():
    os.chdir(ROOT)
    for name in ("model_drive", "model_bias", "model_noise"):
        model_bench.check_pins(str(ROOT / "tb" / f"{name}.sp"), model_bench.OPEN_PINS)
    model_bench.check_pins(str(ROOT / "tb" / "model_loop.sp"), model_bench.LOOP_PINS)


def test_drive_reading_gives_a_known_admittance(tmp_path):
    import make_cases

    # Node of 2 mS in parallel with 1 pF, driven at 0.3 V per node
    freq, amplitude, conductance, capacitance = 5.2e9, 0.3, 2e-3, 1e-12
    time = np.linspace(0, model_bench.DRIVE_STOP, 6001)
    phase = 2 * np.pi * freq * time
    voltage = amplitude * np.sin(phase)
    current = conductance * voltage + capacitance * amplitude * 2 * np.pi * freq * np.cos(phase)
    make_cases.write_raw(tmp_path / "model_drive_s0_a0.raw", {
        "time": time, "v(node_p)": 0.5 + voltage, "v(node_n)": 0.5 - voltage,
        "i(vsense_p)": current, "i(vsense_n)": -current, "v(xdut.gp)": 0.4 + 0.6 * voltage,
        "v(xdut.gn)": 0.4 - 0.6 * voltage, "i(v.xdut.vxcore_tail)": np.full(time.size, 2e-3)})
    admittance, tail, ratio = model_bench.read_drive(str(tmp_path), 0, 0, freq)
    found_capacitance = admittance.imag / (2 * np.pi * freq)
    print(f"read {admittance.real * 1e3:.4f} mS, {found_capacitance * 1e15:.2f} fF")
    assert admittance.real == pytest.approx(conductance, rel=1e-3)
    assert found_capacitance == pytest.approx(capacitance, rel=1e-3)
    assert tail == pytest.approx(2e-3)
    assert ratio == pytest.approx(0.6, rel=1e-3)


def test_poly_resistor_makes_thermal_noise(tmp_path):
    # The kit's rppd is a compiled model, so check that .noise sees it
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    osdi = sorted((models / "osdi").glob("*.osdi"))
    assert osdi, f"no compiled models under {models / 'osdi'}"
    (tmp_path / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in osdi))
    deck = tmp_path / "rppd.sp"
    deck.write_text(f"""rppd noise
.lib {models / 'models' / 'cornerRES.lib'} res_typ
XR a 0 0 rppd w=0.5u l=9.5u
Ia 0 a dc 0 ac 1
.control
op
ac lin 1 1e6 1e6
let resistance = real(v(a))
print resistance
noise v(a) Ia lin 1 5.2e9 5.2e9
setplot noise1
print onoise_spectrum
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    log = result.stdout + result.stderr
    print(log[-600:])
    assert result.returncode == 0, log
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(resistance|onoise_spectrum) = (\S+)\s*", line)
        if match:
            values[match.group(1)] = match.group(2)
    resistance = float(values["resistance"])
    density = float(values["onoise_spectrum"])
    expected = math.sqrt(4 * model.BOLTZMANN * 300.15 * resistance)
    print(f"rppd {resistance:.0f} ohm: {density * 1e9:.3f} nV/rtHz against 4kTR "
          f"{expected * 1e9:.3f}")
    assert density == pytest.approx(expected, rel=0.05)


def synthetic_bench(tail, steal_map):
    """Bench data of a tanh pair on 1 pF per node, with a loop that steals steal_map(x)."""
    freq = 5.2e9
    line = ideal_line_odd(4.59e-3) + 2e-3
    start = {"freq": SWEEP, "line": line, "node": 1j * 2 * np.pi * SWEEP * 1e-12,
             "passive": np.full(SWEEP.size, 1e-4 + 0j)}
    gate = np.linspace(0, 2, 201)
    loop = (gate, gate, steal_map(gate))
    drives = {}
    for index, steal in enumerate(model_bench.STEALS):
        current = tail - 10 * steal
        for number, amplitude in enumerate(model_bench.AMPLITUDES):
            admittance = tanh_pair_admittance(amplitude, current) + 2j * np.pi * freq * 1e-12
            drives[index, number] = (admittance, current, 0.5)
    return start, loop, drives, freq


def test_solve_of_a_known_pair():
    # 0.8 mA on 500 ohm per node holds 2 I R / pi = 0.255 V, inside the bench's grid
    start, loop, drives, freq = synthetic_bench(0.8e-3, lambda gate: 0 * gate)
    result = model_bench.solve(start, loop, drives, freq, 300.0, noise=1e-22)
    textbook = 2 * 0.8e-3 * 500 / math.pi
    print(result)
    assert result["amplitude_v"] == pytest.approx(textbook, rel=0.02)
    assert result["freq_ghz"] == pytest.approx(5.1950, abs=0.001)
    assert result["tail_ma"] == pytest.approx(0.8)
    assert result["pn_dbc"] < -100


def test_solve_with_the_loop_closed():
    # A steal of 20 uA per volt of detector output lowers the tail and so the amplitude
    start, loop, drives, freq = synthetic_bench(1.0e-3, lambda gate: 20e-6 * gate)
    result = model_bench.solve(start, loop, drives, freq, 300.0)
    print(result)
    open_loop = 2 * 1.0e-3 * 500 / math.pi
    assert result["steal_ua"] > 0
    assert result["amplitude_v"] < open_loop
    assert result["tail_ma"] == pytest.approx(1.0 - 10 * result["steal_ua"] * 1e-3, rel=1e-3)


def test_solve_beyond_the_grid_fails():
    start, loop, drives, freq = synthetic_bench(3e-3, lambda gate: 0 * gate)
    with pytest.raises(model.ModelError, match="exceeds"):
        model_bench.solve(start, loop, drives, freq, 300.0)


def test_pool_waits_for_a_run_that_ended_early(tmp_path):
    # The osc run is launched first and may end while the pool is reaping for a free slot
    decks = []
    for name in ("first", "second", "third", "fourth"):
        deck = tmp_path / f"{name}.sp"
        deck.write_text(f"{name}\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n")
        decks.append(str(deck))
    pool = model_bench.Pool(str(tmp_path))
    first = pool.launch(decks[0])
    first[0].wait()
    pool.run(decks[1:])
    pool.wait(first)
    print("pool ran four decks, the first ending before the others started")
    assert not pool.running

"""Oscillator model tests"""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bakline import model, model_bench, raw, topology  # noqa: E402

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
    run = model_bench.start(str(tmp_path), str(deck))
    with pytest.raises(model.ModelError, match="ngspice failed"):
        model_bench.finish(run)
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

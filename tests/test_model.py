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


def test_fm_term_of_a_known_tune():
    kvco, density = 475e6, 4.7e-18
    hand = 10 * math.log10(kvco ** 2 * density / (2 * 1e6 ** 2))
    value = model.fm_noise(kvco, density)
    print(f"FM term, 475 MHz/V, 4.7e-18 V^2/Hz, 1 MHz: {value:.2f} dBc/Hz against {hand:.2f}")
    assert value == pytest.approx(hand, abs=1e-9)

    # Typed in, so that a factor of 2 in K (+6 dB) or a missing /2 (+3 dB) shows
    assert value == pytest.approx(-122.76, abs=0.01)
    assert model.fm_noise(kvco, density, offset=1e5) == pytest.approx(-102.76, abs=0.01)


@pytest.mark.parametrize("kvco, density", [(0.0, 4.7e-18), (-475e6, 4.7e-18), (475e6, 0.0),
                                           (475e6, -4.7e-18), (math.nan, 4.7e-18),
                                           (475e6, math.nan), (math.inf, 4.7e-18)])
def test_fm_term_fails_on_a_bad_input(kvco, density):
    print(f"FM term of K {kvco} Hz/V, S_v {density} V^2/Hz")
    with pytest.raises(model.ModelError):
        model.fm_noise(kvco, density)


def test_power_sum_of_known_terms():
    # Typed in: 10 log10(10^-10 + 10^-11) and two equal terms 3.01 dB up
    value = model.power_sum(-100.0, -110.0)
    print(f"-100 and -110 dBc/Hz as power: {value:.3f} dBc/Hz")
    assert value == pytest.approx(10 * math.log10(1e-10 + 1e-11), abs=1e-9)
    assert value == pytest.approx(-99.586, abs=0.001)
    assert model.power_sum(-110.0, -100.0) == pytest.approx(value, abs=1e-12)
    assert model.power_sum(-120.0, -120.0) == pytest.approx(-116.99, abs=0.01)
    for first, second in ((-100.0, math.nan), (math.nan, -100.0), (-math.inf, -100.0)):
        with pytest.raises(model.ModelError):
            model.power_sum(first, second)


def test_tune_density_of_known_shares():
    # One segment carries the whole K_VCO: its density, halved for the two independent nodes
    densities = [1e-17, 4.7e-18, 2e-18, 3e-17, 5e-18]
    value = model.tune_density([0, 0, 0, 1, 0], densities)
    print(f"whole share on segment 3: {value:.3g} V^2/Hz")
    assert value == pytest.approx(1.5e-17, rel=1e-12)

    # Two segments share it equally
    value = model.tune_density([0.5, 0.5, 0, 0, 0], densities)
    hand = 0.25 / 2 * 1e-17 + 0.25 / 2 * 4.7e-18
    print(f"equal shares on segments 0 and 1: {value:.3g} V^2/Hz against {hand:.3g}")
    assert value == pytest.approx(hand, rel=1e-12)
    assert value == pytest.approx(1.8375e-18, rel=1e-9)


def test_tune_noise_in_either_order():
    shares = [0.05, 0.6, 0.3, 0.05, 0.0]
    densities = [1e-17, 4.7e-18, 2e-18, 3e-17, 5e-18]
    results = []
    for order in (1, -1):
        result = {"pn_leeson_dbc": -110.0}
        model_bench.add_tune_noise(result, 475e6, shares[::order], densities[::order])
        results.append(result)
    density = sum(share ** 2 / 2 * value for share, value in zip(shares, densities))
    hand = 10 * math.log10(475e6 ** 2 * density / 2e12)
    print(f"FM term {results[0]['pn_fm_dbc']:.2f} dBc/Hz against {hand:.2f}, "
          f"total {results[0]['pn_dbc']:.2f} dBc/Hz")
    for result in results:
        assert result["tune_sv"] == pytest.approx(density, rel=1e-12)
        assert result["kvco_mhz_per_v"] == pytest.approx(475)
        assert result["pn_fm_dbc"] == pytest.approx(hand, abs=1e-9)
        assert result["pn_dbc"] == pytest.approx(
            10 * math.log10(1e-11 + 10 ** (hand / 10)), abs=1e-9)


@pytest.mark.parametrize("shares, densities", [
    ([0.5, 0.4], [1e-17, 1e-17]),
    ([1.2, -0.2], [1e-17, 1e-17]),
    ([0.5, 0.5], [1e-17, 0.0]),
    ([0.5, 0.5], [1e-17]),
    ([0.5, math.nan], [1e-17, 1e-17]),
    ([], []),
])
def test_tune_density_fails_on_bad_shares(shares, densities):
    print(f"shares {shares}, densities {densities}")
    with pytest.raises(model.ModelError):
        model.tune_density(shares, densities)


def test_start_copies_write_their_own_raw_files(tmp_path):
    os.chdir(ROOT)
    for level in model_bench.TUNE_LEVELS:
        deck = Path(model_bench.start_deck(str(tmp_path), ["header.spice"], level)).read_text()
        name = model_bench.start_name(level)
        print(f"{name}: tune_level {level}")
        assert re.search(rf"(?m)^\.param tune_level = {level:g}$", deck)
        assert re.search(rf"(?m)^write {name}\.raw i\(vline_a\)", deck)
        assert "model_start.raw" not in deck


def test_falling_tune_gain_fails(tmp_path, monkeypatch):
    # The resonance rises with vtune here, so K_VCO would be negative
    freqs = iter([5.1e9, 5.2e9])
    monkeypatch.setattr(model_bench, "read_start", lambda folder, name: {
        "freq": None, "line": None, "node": None})
    monkeypatch.setattr(model, "resonance", lambda freq, line, node: next(freqs))
    with pytest.raises(model.ModelError, match="does not fall"):
        model_bench.read_kvco(str(tmp_path))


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
    assert ".subckt bakline_open vdd vss iref en band2 band1 band0 vtune line_p line_n outp outn " \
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
    assert result["pn_leeson_dbc"] < -100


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

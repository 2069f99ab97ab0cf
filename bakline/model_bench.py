"""Model bench: frequency, amplitude and phase noise from block simulations"""
import json
import os
import re
import sys
import time

import numpy as np

from bakline import measure, model, ngspice, raw, topology

DECKS = "tb"
OSC_DECK = os.path.join(DECKS, "osc.sp")
START_DECK = os.path.join(DECKS, "model_start.sp")
OSC_STOP = 40e-9
CHOKE = 1e-6
JOBS = 3

# Describing-function grid: per-node amplitude in V and fixed steal in A
AMPLITUDES = (0.12, 0.16, 0.2, 0.24, 0.28, 0.32, 0.4, 0.5)
STEALS = (0.0, 130e-6, 260e-6, 390e-6)
DRIVE_STOP = 3e-9
PERIODS = 4

BLOCKS = ("Xcore", "Xtail", "Xlevel", "Xbank", "Xtune", "Xbufp", "Xbufn")
OPEN_PINS = ("level_ctrl", "ctrl")
LOOP_PINS = ("level_gp", "level_gn", "level_ctrl", "ctrl", "ngate")

# Fine tune: vtune levels for K_VCO in V, and segments per node
TUNE_LEVELS = (0.50, 0.60)
SEGMENTS = 5


def report(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise model.ModelError(f"{name} is not set: run this through the sign-off bench")
    return value


# Decks

def copies():
    """Bench copies of the top level: loop opened at the level's output, and at its gates too."""
    return "\n".join([
        topology.open_top("bakline_open", rewire={("Xlevel", "ctrl"): "level_ctrl"},
                          probes=[("Xcore", "tail")] + [(block, "vdd") for block in BLOCKS],
                          expose=["ctrl"]),
        topology.open_top("bakline_loop", rewire={("Xlevel", "gp"): "level_gp",
                                                  ("Xlevel", "gn"): "level_gn",
                                                  ("Xlevel", "ctrl"): "level_ctrl"},
                          expose=["ctrl", "ngate"]),
        topology.open_top("bakline_passive", omit=["Xcore", "Xlevel"], expose=["gp", "gn"]),
        topology.open_top("bakline_drive", rewire={("Xlevel", "ctrl"): "level_ctrl"},
                          omit=["Xtune"], probes=[("Xcore", "tail")], expose=["ctrl"]),
    ])


def replace_line(text, start, new, source):
    """Replace the one line of a deck that begins with start."""
    pattern = re.compile(rf"(?m)^{re.escape(start)}.*$")
    if len(pattern.findall(text)) != 1:
        raise model.ModelError(f"{source} does not hold exactly one line '{start}...'")
    return pattern.sub(lambda match: new, text)


def write_deck(folder, name, includes, changes=(), source=None):
    """Write a run deck: the template's title, the includes, then its body with the changes."""
    source = source or os.path.join(DECKS, f"{name}.sp")
    with open(source) as stream:
        title, body = stream.read().split("\n", 1)
    for start, new in changes:
        body = replace_line(body, start, new, source)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as stream:
        stream.write(title + "\n" + "".join(f".include {item}\n" for item in includes) + body)
    return path


def check_pins(deck, pins):
    """The deck's instance of a bench copy must name the copy's extra pins in order."""
    with open(deck) as stream:
        text = stream.read()
    match = re.search(r"(?im)^xdut\s+(.*)$", text)
    if not match:
        raise model.ModelError(f"{deck} has no Xdut")
    fields = match.group(1).split()
    if tuple(fields[-1 - len(pins):-1]) != pins:
        raise model.ModelError(f"{deck}: Xdut must end with the nets {' '.join(pins)}")


def drive_deck(folder, includes, index, steal, freq):
    """One deck a steal, which drives the node at every amplitude in turn."""
    lines = []
    for number, amplitude in enumerate(AMPLITUDES):
        # reset drops the options of the option command, so gear is set again after it
        lines += [f"alterparam amplitude = {amplitude}", "reset", "option method=gear reltol=1e-4",
                  f"tran 2p {DRIVE_STOP:g} 0 2p",
                  f"write model_drive_s{index}_a{number}.raw v(node_p) v(node_n) i(vsense_p) "
                  f"i(vsense_n) v(xdut.gp) v(xdut.gn) i(v.xdut.vxcore_tail)"]
    with open(os.path.join(DECKS, "model_drive.sp")) as stream:
        text = stream.read()
    loop = re.search(r"(?ms)^foreach level .*?^end\n", text)
    if not loop:
        raise model.ModelError("tb/model_drive.sp has no foreach loop over the amplitude")
    text = text.replace(loop.group(0), "\n".join(lines) + "\n")
    template = os.path.join(folder, f"model_drive_s{index}.template")
    with open(template, "w") as stream:
        stream.write(text)
    return write_deck(folder, f"model_drive_s{index}", includes,
                      [(".param steal", f".param steal = {steal:.6g}"),
                       (".param fdrive", f".param fdrive = {freq:.9g}")], template)


def tune_drive_deck(folder, includes, freq):
    """The tune alone, driven at every amplitude of the grid."""
    lines = []
    for number, amplitude in enumerate(AMPLITUDES):
        lines += [f"alterparam amplitude = {amplitude}", "reset", "option method=gear reltol=1e-4",
                  f"tran 2p {DRIVE_STOP:g} 0 2p",
                  f"write model_tune_drive_a{number}.raw v(node_p) v(node_n) i(bdrive_p) "
                  f"i(bdrive_n)"]
    source = os.path.join(DECKS, "model_tune_drive.sp")
    with open(source) as stream:
        text = stream.read()
    loop = re.search(r"(?ms)^foreach level .*?^end\n", text)
    if not loop:
        raise model.ModelError(f"{source} has no foreach loop over the amplitude")
    template = os.path.join(folder, "model_tune_drive.template")
    with open(template, "w") as stream:
        stream.write(text.replace(loop.group(0), "\n".join(lines) + "\n"))
    return write_deck(folder, "model_tune_drive", includes,
                      [(".param fdrive", f".param fdrive = {freq:.9g}")], template)


def start_name(level):
    return f"model_start_v{round(level * 100):03d}"


def start_deck(folder, includes, level):
    """model_start at another vtune level, writing its own raw file."""
    name = start_name(level)
    with open(START_DECK) as stream:
        write = re.search(r"(?m)^write model_start\.raw .*$", stream.read())
    if not write:
        raise model.ModelError(f"{START_DECK} has no line 'write model_start.raw ...'")
    return write_deck(folder, name, includes,
                      [(".param tune_level", f".param tune_level = {level:g}"),
                       ("write model_start.raw", write.group(0).replace("model_start.raw",
                                                                        f"{name}.raw"))],
                      START_DECK)


# Runs

class Pool:
    """At most JOBS ngspice runs at once; a failure stops every run still going."""

    def __init__(self, folder):
        self.folder = folder
        self.running = []
        self.done = []

    def launch(self, deck):
        while len(self.running) >= JOBS:
            self.reap()
        run = ngspice.start(self.folder, deck)
        self.running.append(run)
        return run

    def run(self, decks):
        """Run decks, each once a slot is free, and wait for them."""
        for run in [self.launch(deck) for deck in decks]:
            self.wait(run)

    def wait(self, run):
        if run in self.running:
            self.running.remove(run)
            ngspice.finish(run)
        elif run not in self.done:
            raise model.ModelError("waiting for a run that was never started")

    def reap(self):
        """Wait until one run ends, and check it."""
        while True:
            for run in list(self.running):
                if run[0].poll() is not None:
                    self.running.remove(run)
                    self.done.append(run)
                    ngspice.finish(run)
                    return
            time.sleep(0.5)

    def stop(self):
        ngspice.stop(self.running)
        self.running = []


# Readings

def held_node(plot, positive, negative):
    """Per-node admittance under a 1 A differential drive, without the choke that holds it."""
    freq = np.real(plot["frequency"])
    return 2 / (plot[positive] - plot[negative]) - 2 / (1j * 2 * np.pi * freq * CHOKE)


def read_start(folder, name="model_start"):
    """Line odd-mode admittance, node admittance at the start-up bias and the passive node's."""
    plot = raw.last_plot(os.path.join(folder, f"{name}.raw"), "ac")
    y11 = -plot["i(vline_a)"]
    y21 = -plot["i(vline_b)"]
    abcd = model.abcd_from_y(y11, y21, y21, y11)
    return {
        "freq": np.real(plot["frequency"]),
        "line": model.odd_mode_admittance(*abcd),
        "node": held_node(plot, "v(node_p)", "v(node_n)"),
        "passive": held_node(plot, "v(passive_p)", "v(passive_n)"),
    }


def read_loop(folder):
    """Static steal against the detector's output over the gates' differential voltage."""
    plot = raw.last_plot(os.path.join(folder, "model_loop.raw"), "dc")
    gate = np.real(plot["v(gate_diff)"])
    detector = np.real(plot["v(xdut.xlevel.det_s)"] - plot["v(xdut.xlevel.sink)"])
    steal = np.real(plot["i(vsteal)"])
    if np.any(np.diff(detector) < -1e-6):
        raise model.ModelError("the detector's static output falls with the gate voltage")
    return gate, detector, steal


def read_drive(folder, index, number, freq):
    """Large-signal node admittance, tail current and gate ratio of one driven run."""
    path = os.path.join(folder, f"model_drive_s{index}_a{number}.raw")
    plot = raw.last_plot(path, "tran")
    time_axis = np.real(plot["time"])
    if time_axis[-1] < DRIVE_STOP * 0.999:
        raise model.ModelError(f"{path} stops at {time_axis[-1]:.3g} s")

    def fundamental(name_p, name_n):
        return model.phasor(time_axis, np.real(plot[name_p] - plot[name_n]), freq, PERIODS)

    voltage = fundamental("v(node_p)", "v(node_n)") / 2
    current = fundamental("i(vsense_p)", "i(vsense_n)") / 2
    gates = fundamental("v(xdut.gp)", "v(xdut.gn)")
    window = time_axis >= time_axis[-1] - PERIODS / freq
    tail = float(np.mean(np.real(plot["i(v.xdut.vxcore_tail)"])[window]))
    return model.node_admittance(voltage, current), tail, abs(gates) / abs(2 * voltage)


def read_tune_drive(folder, number, freq):
    """Large-signal admittance of the tune alone, per node, at one amplitude of the grid."""
    path = os.path.join(folder, f"model_tune_drive_a{number}.raw")
    plot = raw.last_plot(path, "tran")
    time_axis = np.real(plot["time"])
    if time_axis[-1] < DRIVE_STOP * 0.999:
        raise model.ModelError(f"{path} stops at {time_axis[-1]:.3g} s")
    voltage = model.phasor(time_axis, np.real(plot["v(node_p)"] - plot["v(node_n)"]), freq,
                           PERIODS) / 2
    # The source's current flows out of the node into its positive pin
    current = -model.phasor(time_axis, np.real(plot["i(bdrive_p)"] - plot["i(bdrive_n)"]), freq,
                            PERIODS) / 2
    return model.node_admittance(voltage, current)


def read_noise(folder):
    plot = raw.last_plot(os.path.join(folder, "model_noise.raw"))
    spectrum = np.abs(plot["onoise_spectrum"])
    if spectrum.size != 1 or not np.isfinite(spectrum[0]) or spectrum[0] <= 0:
        raise model.ModelError("the noise run gave no positive spectral density")
    return float(spectrum[0] ** 2)


def read_kvco(folder):
    """Tuning gain in Hz/V from the small-signal resonance at the two vtune levels."""
    freqs = []
    for level in TUNE_LEVELS:
        data = read_start(folder, start_name(level))
        freqs.append(model.resonance(data["freq"], data["line"], data["node"]))
    gain = (freqs[0] - freqs[1]) / (TUNE_LEVELS[1] - TUNE_LEVELS[0])
    if not gain > 0:
        raise model.ModelError(f"the frequency does not fall as vtune rises: "
                               f"{freqs[0] / 1e9:.4f} GHz at {TUNE_LEVELS[0]} V, "
                               f"{freqs[1] / 1e9:.4f} GHz at {TUNE_LEVELS[1]} V")
    return gain


def read_tune_share(folder):
    """Each segment's part of the tune's capacitance step around tune_level on one node."""
    plot = raw.last_plot(os.path.join(folder, "model_tune_share.raw"), "ac")
    steps = np.array([float(np.real(plot[f"v(xbelow.chan_p{segment})"][0]
                                    - plot[f"v(xabove.chan_p{segment})"][0]))
                      for segment in range(SEGMENTS)])
    if not np.sum(steps) > 0:
        raise model.ModelError("the tune's capacitance does not rise with vtune")
    return steps / np.sum(steps)


def read_tune_noise(folder):
    """Noise voltage density in V^2/Hz at each segment's channel node."""
    densities = []
    for segment in range(SEGMENTS):
        path = os.path.join(folder, f"model_tune_noise_p{segment}.raw")
        spectrum = np.abs(raw.last_plot(path)["onoise_spectrum"])
        if spectrum.size != 1 or not np.isfinite(spectrum[0]) or spectrum[0] <= 0:
            raise model.ModelError(f"{path} gives no positive spectral density")
        densities.append(float(spectrum[0] ** 2))
    return densities


def read_bias(folder):
    """Branch currents at the oscillation bias, in mA from vdd."""
    plot = raw.last_plot(os.path.join(folder, "model_bias_op.raw"))
    names = {"core": "xcore", "tail mirror": "xtail", "level loop": "xlevel", "bank": "xbank",
             "fine tune": "xtune", "buffer p": "xbufp", "buffer n": "xbufn"}
    branches = {name: -float(np.real(plot[f"i(v.xdut.v{key}_vdd)"][0])) * 1e3
                for name, key in names.items()}
    total = -float(np.real(plot["i(vdd)"][0])) * 1e3
    branches["bench current"] = total - sum(branches.values())
    return branches


# Solve

def close_loop(drives, loop):
    """Node admittance and tail current along the amplitude loop's own steal."""
    gate, detector, steal_static = loop
    admittances, tails, steals = [], [], []
    for number, amplitude in enumerate(AMPLITUDES):
        row = [drives[index, number] for index in range(len(STEALS))]
        ratio = float(np.mean([ratio for _, _, ratio in row]))
        detected = model.detector_mean(2 * ratio * amplitude, gate, detector)
        steal = model.static_map(detector, steal_static, detected)
        if not STEALS[0] <= steal <= STEALS[-1]:
            raise model.ModelError(f"the loop's steal of {steal * 1e6:.1f} uA at {amplitude} V "
                                   f"lies outside the grid")
        values = np.array([admittance for admittance, _, _ in row])
        admittances.append(np.interp(steal, STEALS, values.real)
                           + 1j * np.interp(steal, STEALS, values.imag))
        tails.append(np.interp(steal, STEALS, [tail for _, tail, _ in row]))
        steals.append(steal)
    return np.array(admittances), np.array(tails), np.array(steals)


def solve(start_data, loop, drives, drive_freq, temperature, noise=None):
    """Amplitude, frequency and, given the node's noise, the Leeson estimate."""
    freq = start_data["freq"]
    line = start_data["line"]
    admittance, tails, steals = close_loop(drives, loop)

    # Balance the node's large-signal conductance against the line's
    line_conductance = model.interpolate(freq, line, drive_freq).real
    amplitude = model.balance(AMPLITUDES, admittance.real, line_conductance)

    # Solve the frequency again with the node's susceptance at that amplitude
    susceptance = np.interp(amplitude, AMPLITUDES, admittance.imag)
    capacitance = susceptance / (2 * np.pi * drive_freq)
    node = 1j * 2 * np.pi * freq * capacitance
    f0 = model.resonance(freq, line, node)

    result = {
        "freq_ghz": f0 / 1e9,
        "amplitude_v": amplitude,
        "tail_ma": float(np.interp(amplitude, AMPLITUDES, tails)) * 1e3,
        "steal_ua": float(np.interp(amplitude, AMPLITUDES, steals)) * 1e6,
        "node_cap_ff": capacitance * 1e15,
    }

    # Leeson estimate on the line, the passive node's loss and the node's capacitance
    passive = model.interpolate(freq, start_data["passive"], f0).real
    tank = line + passive + node
    tank_conductance = model.interpolate(freq, line, f0).real + passive
    result["q"] = model.tank_q(freq, tank, f0)
    result["signal_power_w"] = model.signal_power(amplitude, tank_conductance)
    result["temperature_k"] = temperature
    result["line_conductance_s"] = model.interpolate(freq, line, f0).real
    result["tank_conductance_s"] = tank_conductance
    if noise is not None:
        add_noise(result, noise)
    return result


def add_noise(result, noise):
    """Noise factor and Leeson estimate from the node's odd-mode noise at the solved point."""
    temperature = result["temperature_k"]
    result["noise_factor"] = model.noise_factor(noise, result["line_conductance_s"],
                                                result["tank_conductance_s"], temperature)
    result["pn_leeson_dbc"] = float(model.leeson(result["freq_ghz"] * 1e9, result["q"],
                                                 result["noise_factor"],
                                                 result["signal_power_w"], temperature))


def add_tune_noise(result, kvco, shares, densities):
    """FM term of the fine tune's channel nodes, added to the Leeson estimate as power."""
    result["kvco_mhz_per_v"] = kvco * 1e-6
    result["tune_shares"] = [float(share) for share in shares]
    result["tune_sv_segments"] = list(densities)
    result["tune_sv"] = model.tune_density(shares, densities)
    result["pn_fm_dbc"] = model.fm_noise(kvco, result["tune_sv"])
    result["pn_dbc"] = model.power_sum(result["pn_leeson_dbc"], result["pn_fm_dbc"])


def main():
    pool = None
    try:
        folder = environment("SIGNOFF_DIR")
        includes = [environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                    os.path.abspath(topology.TOP), os.path.join(folder, "model_copies.sp")]
        temperature = model.kelvin(float(environment("SIGNOFF_TEMP")))
        with open(includes[-1], "w") as stream:
            stream.write(copies())

        # Start the transistor transient, which takes longest
        pool = Pool(folder)
        osc = pool.launch(write_deck(folder, "osc", includes[:2], source=OSC_DECK))
        report(f"running osc, the line and the loop at {environment('SIGNOFF_CORNER')}")

        decks = [write_deck(folder, name, includes) for name in ("model_start", "model_loop")]
        check_pins(decks[1], LOOP_PINS)
        pool.run(decks)
        start_data = read_start(folder)
        loop = read_loop(folder)
        drive_freq = model.resonance(start_data["freq"], start_data["line"], start_data["node"])
        report(f"small-signal resonance {drive_freq / 1e9:.4f} GHz")

        # Drive the node at that frequency over amplitude and steal
        decks = [drive_deck(folder, includes, index, steal, drive_freq)
                 for index, steal in enumerate(STEALS)]
        for deck in decks:
            check_pins(deck, OPEN_PINS)
        decks.append(tune_drive_deck(folder, includes[:2], drive_freq))
        report(f"driving the node at {len(AMPLITUDES)} amplitudes and {len(STEALS)} steals, "
               f"the fine tune on its own")
        pool.run(decks)
        tune = [read_tune_drive(folder, number, drive_freq) for number in range(len(AMPLITUDES))]
        drives = {}
        for index in range(len(STEALS)):
            for number in range(len(AMPLITUDES)):
                admittance, tail, ratio = read_drive(folder, index, number, drive_freq)
                drives[index, number] = (admittance + tune[number], tail, ratio)
        result = solve(start_data, loop, drives, drive_freq, temperature)
        report(f"amplitude {result['amplitude_v']:.4f} V, steal {result['steal_ua']:.1f} uA, "
               f"{result['freq_ghz']:.4f} GHz")

        # Take the noise and the branch currents at the solved steal
        steal = f".param steal = {result['steal_ua'] * 1e-6:.6g}"
        noise_line = f"noise v(sense) Iinput lin 1 {result['freq_ghz'] * 1e9:.6g} " \
                     f"{result['freq_ghz'] * 1e9:.6g}"
        decks = [write_deck(folder, "model_noise", includes,
                            [(".param steal", steal), ("noise v(sense)", noise_line)]),
                 write_deck(folder, "model_bias", includes, [(".param steal", steal)])]
        for deck in decks:
            check_pins(deck, OPEN_PINS)

        # Add K_VCO and the fine tune's channel noise
        decks += [start_deck(folder, includes, level) for level in TUNE_LEVELS]
        decks.append(write_deck(folder, "model_tune_noise", includes[:2]))
        report(f"running the node noise, the bias, the resonance at vtune "
               f"{' and '.join(f'{level:g} V' for level in TUNE_LEVELS)} and the tune's noise")
        pool.run(decks)
        add_noise(result, read_noise(folder))
        densities = read_tune_noise(folder)
        shares = read_tune_share(folder)
        add_tune_noise(result, read_kvco(folder), shares, densities)
        report(f"K_VCO {result['kvco_mhz_per_v']:.1f} MHz/V, S_v per segment "
               f"{', '.join(f'{density:.3g}' for density in densities)} V^2/Hz, shares of K_VCO "
               f"{', '.join(f'{share:.3f}' for share in shares)}")
        result["branch_ma"] = read_bias(folder)
        bias = raw.last_plot(os.path.join(folder, "model_bias.raw"), "ac")
        bias_node = held_node(bias, "v(node_p)", "v(node_n)")
        result["f_small_ghz"] = model.resonance(start_data["freq"], start_data["line"],
                                                bias_node) / 1e9

        # Compare with the transistor transient
        report("waiting for osc")
        pool.wait(osc)
        osc_freq = measure.differential(os.path.join(folder, "osc.raw"), OSC_STOP)["freq_ghz"]
        result["osc_freq_ghz"] = osc_freq
        result["freq_error_pct"] = abs(result["freq_ghz"] / osc_freq - 1) * 100
        result["corner"] = environment("SIGNOFF_CORNER")
    except (model.ModelError, measure.MeasureError, raw.RawError, topology.TopologyError,
            ngspice.RunError, OSError, ValueError) as error:
        if pool:
            pool.stop()
        message = f"model: FAILED: {error}"
        print(message, flush=True)
        print(message, file=sys.stderr, flush=True)
        return 1

    with open(os.path.join(folder, "model.json"), "w") as stream:
        json.dump(result, stream, indent=1)
    report("pn_dbc is an estimate, the Leeson estimate and the fine tune's FM term added as power")
    report("the FM term weights each segment's channel noise by its share of K_VCO")
    for name in ("freq_ghz", "amplitude_v", "tail_ma", "steal_ua", "f_small_ghz", "osc_freq_ghz",
                 "freq_error_pct", "q", "noise_factor", "kvco_mhz_per_v", "tune_sv",
                 "pn_leeson_dbc", "pn_fm_dbc", "pn_dbc"):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

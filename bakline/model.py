"""Oscillator model of bakline"""
import numpy as np

BOLTZMANN = 1.380649e-23
C_LIGHT = 299792458.0
CELSIUS = 273.15
OFFSET = 1e6


class ModelError(Exception):
    pass


# Line as a two-port

def abcd_from_y(y11, y12, y21, y22):
    """ABCD parameters of a two-port from its admittance parameters."""
    y11, y12, y21, y22 = (np.asarray(value, dtype=complex) for value in (y11, y12, y21, y22))
    if np.any(y21 == 0):
        raise ModelError("Y21 is zero, so the two-port has no ABCD form")
    a = -y22 / y21
    b = -1 / y21
    c = -(y11 * y22 - y12 * y21) / y21
    d = -y11 / y21
    return a, b, c, d


def abcd_ideal_line(freq, length, z0, slow_wave):
    """ABCD parameters of a lossless line of the given length, impedance and slow-wave factor."""
    beta = 2 * np.pi * np.asarray(freq, dtype=float) * slow_wave / C_LIGHT
    turn = beta * length
    return (np.cos(turn) + 0j, 1j * z0 * np.sin(turn), 1j * np.sin(turn) / z0, np.cos(turn) + 0j)


def odd_mode_admittance(a, b, c, d):
    """Y11 - Y12 of the line, which each node sees to the odd mode's virtual ground."""
    y11 = d / b
    y12 = -(a * d - b * c) / b
    return y11 - y12


# Resonance

def rising_zero(freq, values):
    """Frequency at which values rise through zero, interpolated; fails where none does."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ModelError("NaN or infinity in the susceptance")
    rising = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    if rising.size == 0:
        raise ModelError(f"the susceptance does not cross zero from {freq[0] / 1e9:.3f} GHz "
                         f"to {freq[-1] / 1e9:.3f} GHz")
    if rising.size > 1:
        raise ModelError(f"the susceptance crosses zero {rising.size} times")
    index = rising[0]
    share = -values[index] / (values[index + 1] - values[index])
    return float(freq[index] + share * (freq[index + 1] - freq[index]))


def resonance(freq, y_line_odd, y_node):
    """Odd-mode resonance, where the line's and the node's susceptances cancel."""
    return rising_zero(freq, np.imag(np.asarray(y_line_odd) + np.asarray(y_node)))


def interpolate(freq, values, at):
    """Complex values at the frequency at, interpolated linearly."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at <= freq[-1]:
        raise ModelError(f"{at / 1e9:.4f} GHz lies outside the swept "
                         f"{freq[0] / 1e9:.3f} GHz to {freq[-1] / 1e9:.3f} GHz")
    values = np.asarray(values)
    return complex(np.interp(at, freq, values.real) + 1j * np.interp(at, freq, values.imag))


# Describing function

def phasor(time, signal, freq, periods):
    """Complex amplitude at freq over the last whole periods, phase referred to time zero."""
    time = np.asarray(time, dtype=float)
    end = time[-1]
    start = end - periods / freq
    if start < time[0]:
        raise ModelError(f"the run is shorter than {periods} periods")
    count = periods * 128
    grid = start + np.arange(count) * (end - start) / count
    values = np.interp(grid, time, np.asarray(signal, dtype=float))
    if not np.all(np.isfinite(values)):
        raise ModelError("NaN or infinity in the describing-function window")
    return complex(2 * np.mean(values * np.exp(-2j * np.pi * freq * grid)))


def node_admittance(voltage, current):
    """Large-signal admittance, the current's fundamental over the voltage's."""
    if voltage == 0:
        raise ModelError("the node's fundamental is zero")
    return current / voltage


def detector_mean(amplitude, sweep_voltage, sweep_output):
    """Mean of a static rectifier's output over a cycle of a sine of this amplitude."""
    order = np.argsort(sweep_voltage)
    voltage = np.asarray(sweep_voltage, dtype=float)[order]
    output = np.asarray(sweep_output, dtype=float)[order]
    if amplitude > voltage[-1]:
        raise ModelError(f"a gate swing of {amplitude:.3f} V exceeds the detector's "
                         f"sweep of {voltage[-1]:.3f} V")
    phase = 2 * np.pi * np.arange(256) / 256
    return float(np.mean(np.interp(np.abs(amplitude * np.sin(phase)), voltage, output)))


def static_map(inputs, outputs, at):
    """Output of a monotonic static stage at an input, from its swept pairs."""
    order = np.argsort(inputs)
    inputs = np.asarray(inputs, dtype=float)[order]
    outputs = np.asarray(outputs, dtype=float)[order]
    if not inputs[0] <= at <= inputs[-1]:
        raise ModelError(f"{at:.4g} lies outside the swept {inputs[0]:.4g} to {inputs[-1]:.4g}")
    return float(np.interp(at, inputs, outputs))


def balance(amplitudes, node_conductance, tank_conductance):
    """Amplitude at which the node's large-signal conductance cancels the tank's."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    net = np.asarray(node_conductance, dtype=float) + tank_conductance
    if net[0] >= 0:
        raise ModelError(f"the core does not start: net conductance {net[0] * 1e3:.3f} mS "
                         f"at {amplitudes[0]:.3f} V")
    if net[-1] < 0:
        raise ModelError(f"the amplitude exceeds {amplitudes[-1]:.3f} V: net conductance still "
                         f"{net[-1] * 1e3:.3f} mS")
    return rising_zero(amplitudes, net)


# Phase noise

def tank_q(freq, y_tank, at):
    """Q from the slope of the tank impedance's phase, f0 / 2 * |d phase / d f|."""
    phase = np.unwrap(np.angle(1 / np.asarray(y_tank)))
    slope = np.gradient(phase, np.asarray(freq, dtype=float))
    return float(at / 2 * abs(np.interp(at, freq, slope)))


def noise_factor(node_noise, line_conductance, tank_conductance, temperature):
    """Noise factor: all odd-mode noise current over the tank's own thermal share.

    node_noise is the short-circuit odd-mode noise of the node circuit, which holds the passive
    node's own loss; the line adds its thermal share. Each conductance is per node, and its
    odd-mode noise current is 2 k T G.
    """
    line_noise = 2 * BOLTZMANN * temperature * line_conductance
    tank_noise = 2 * BOLTZMANN * temperature * tank_conductance
    if not tank_noise > 0:
        raise ModelError("the tank has no loss, so its noise factor is undefined")
    return float((node_noise + line_noise) / tank_noise)


def leeson(f0, q, factor, power, temperature, offset=OFFSET):
    """Leeson estimate of the phase noise in dBc/Hz at an offset."""
    offset = np.asarray(offset, dtype=float)
    if not (power > 0 and q > 0 and factor >= 1):
        raise ModelError(f"Leeson needs P > 0, Q > 0 and F >= 1 (P {power:.3g}, Q {q:.3g}, "
                         f"F {factor:.3g})")
    spread = 1 + (f0 / (2 * q * offset)) ** 2
    return 10 * np.log10(2 * factor * BOLTZMANN * temperature / power * spread)


def fm_noise(kvco, density, offset=OFFSET):
    """Phase noise in dBc/Hz of a noise voltage density on the tuning node, K^2 S / (2 df^2)."""
    if not (np.isfinite(kvco) and np.isfinite(density) and kvco > 0 and density > 0):
        raise ModelError(f"the FM term needs a finite K_VCO > 0 and S_v > 0 "
                         f"(K_VCO {kvco:.3g} Hz/V, S_v {density:.3g} V^2/Hz)")
    return float(10 * np.log10(kvco ** 2 * density / (2 * offset ** 2)))


def power_sum(first, second):
    """Two noise terms in dBc/Hz added as powers."""
    if not (np.isfinite(first) and np.isfinite(second)):
        raise ModelError(f"cannot add {first} and {second} dBc/Hz")
    larger, smaller = max(first, second), min(first, second)
    return float(larger + 10 * np.log10(1 + 10 ** ((smaller - larger) / 10)))


def signal_power(amplitude, tank_conductance):
    """Power that a per-node amplitude spends in the tank, over both nodes."""
    return 2 * 0.5 * amplitude ** 2 * tank_conductance


def kelvin(celsius):
    return celsius + CELSIUS


def tune_density(shares, densities):
    """Noise density on vtune that moves the frequency as the segments' own noise does.

    shares are the segments' parts of K_VCO on one node. The two nodes' segments are alike but
    their noise is independent, and each moves the frequency half as much as vtune does, so each
    node contributes share^2 / 4 of its density and the pair share^2 / 2.
    """
    shares = np.asarray(shares, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if shares.shape != densities.shape or shares.size == 0:
        raise ModelError("one share of K_VCO is needed for each segment's noise density")
    if not (np.all(np.isfinite(shares)) and np.all(np.isfinite(densities))):
        raise ModelError("NaN or infinity in the segments' shares or densities")
    if np.any(shares < -1e-3) or abs(np.sum(shares) - 1) > 1e-6:
        raise ModelError(f"the segments' shares of K_VCO ({', '.join(f'{s:.3g}' for s in shares)}) "
                         f"must be positive and add up to 1")
    if np.any(densities <= 0):
        raise ModelError("a segment's noise density is not positive")
    return float(np.sum(np.clip(shares, 0, None) ** 2 / 2 * densities))

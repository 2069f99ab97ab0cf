"""Slow-wave line and its RLGC ladder"""
import sys
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy.optimize import brentq

C_LIGHT = 299792458.0
Z0 = 50.0
SLOW_WAVE = 2.2
F0 = 5.2e9
TAN_DELTA = 0.005
SECTIONS = 24
NODE_CAP = 1.0e-12
Q_NOMINAL = 5.0
Q_LOW = 1.84

# Per-unit-length reactances, from Z0 and the slow-wave factor
L_PER_M = Z0 * SLOW_WAVE / C_LIGHT
C_PER_M = SLOW_WAVE / (Z0 * C_LIGHT)

# Dielectric loss is a fixed conductance, set from tan(delta) at F0 alone.
G_PER_M = 2 * np.pi * F0 * C_PER_M * TAN_DELTA


class LineError(Exception):
    pass


@dataclass(frozen=True)
class Ladder:
    length: float
    r_per_m: float
    sections: int = SECTIONS
    l_per_m: float = L_PER_M
    c_per_m: float = C_PER_M
    g_per_m: float = G_PER_M

    def section_values(self):
        """Return R, L, C, G of one whole section."""
        step = self.length / self.sections
        return (self.r_per_m * step, self.l_per_m * step,
                self.c_per_m * step, self.g_per_m * step)

    def abcd(self, f):
        return ladder_abcd(f, self)


def _stack(a, b, c, d):
    return np.stack([np.stack([a, b], axis=-1), np.stack([c, d], axis=-1)], axis=-2)


def uniform_abcd(f, length, r_per_m, l_per_m, c_per_m, g_per_m):
    """ABCD of a uniform lossy line, shape (..., 2, 2) over f."""
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    series = r_per_m + 1j * omega * l_per_m
    shunt = g_per_m + 1j * omega * c_per_m
    gamma = np.sqrt(series * shunt)
    impedance = np.sqrt(series / shunt)
    turn = gamma * length
    return _stack(np.cosh(turn), impedance * np.sinh(turn),
                  np.sinh(turn) / impedance, np.cosh(turn))


def section_abcd(f, resistance, inductance, capacitance, conductance):
    """ABCD of one symmetric T section: R/2 L/2, shunt G C, L/2 R/2."""
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    series = resistance + 1j * omega * inductance
    shunt = conductance + 1j * omega * capacitance
    edge = 1 + series * shunt / 2
    return _stack(edge, series * (1 + series * shunt / 4), shunt, edge)


def ladder_abcd(f, ladder):
    """ABCD of the whole ladder, the cascade of its sections."""
    one = section_abcd(f, *ladder.section_values())
    total = np.broadcast_to(np.eye(2, dtype=complex), one.shape).copy()
    for _ in range(ladder.sections):
        total = total @ one
    return total


def odd_admittance(abcd):
    """Y11 - Y12 of a reciprocal two-port: each end against the mid-plane."""
    return (abcd[..., 1, 1] + 1) / abcd[..., 0, 1]


def open_short(abcd):
    """Input impedance at port 1 with port 2 open, then shorted."""
    return abcd[..., 0, 0] / abcd[..., 1, 0], abcd[..., 0, 1] / abcd[..., 1, 1]


def figures_from_open_short(f, z_open, z_short, length):
    """Return q, z0_ohm and swf of a line from its open and short impedances."""
    z_open = np.asarray(z_open, dtype=complex)
    z_short = np.asarray(z_short, dtype=complex)
    if np.any(z_open == 0) or not np.all(np.isfinite(z_open * z_short)):
        raise LineError("open or short impedance is zero or not finite")
    ratio = np.sqrt(z_short / z_open)
    if np.any(ratio == 1):
        raise LineError("open and short impedances are equal")

    # The principal branch holds while beta * length stays below pi / 2.
    turn = 0.5 * np.log((1 + ratio) / (1 - ratio))
    alpha = turn.real / length
    beta = turn.imag / length
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    return {
        "q": beta / (2 * alpha),
        "z0_ohm": np.abs(np.sqrt(z_open * z_short)),
        "swf": beta * C_LIGHT / omega,
    }


def ladder_figures(ladder, f=F0):
    z_open, z_short = open_short(ladder_abcd(f, ladder))
    return figures_from_open_short(f, z_open, z_short, ladder.length)


def resonance(ladder, node_cap=NODE_CAP, low=1e9, high=12e9):
    """Frequency where the node admittance has no imaginary part."""
    def reactive(f):
        return (odd_admittance(ladder_abcd(f, ladder)) + 2j * np.pi * f * node_cap).imag
    return brentq(reactive, low, high, xtol=1.0, rtol=1e-12)


def lossless_resonance(length, node_cap=NODE_CAP, low=1e9, high=12e9):
    """Resonance of an ideal uniform line of Z0 and the slow-wave factor."""
    def reactive(f):
        abcd = uniform_abcd(f, length, 0.0, L_PER_M, C_PER_M, 0.0)
        return (odd_admittance(abcd) + 2j * np.pi * f * node_cap).imag
    return brentq(reactive, low, high, xtol=1.0, rtol=1e-12)


def resistance_for_q(length, q):
    """Series resistance per metre that gives the ladder its q at F0."""
    def error(r_per_m):
        return ladder_figures(Ladder(length, r_per_m))["q"] - q
    return brentq(error, 1.0, 3e4, xtol=1e-9, rtol=1e-13)


@lru_cache(maxsize=None)
def design(q=Q_NOMINAL, node_cap=NODE_CAP):
    """Size the ladder: Q = 5 sets the length from its lossy resonance at F0."""
    def reactive(length):
        ladder = Ladder(length, resistance_for_q(length, Q_NOMINAL))
        return (odd_admittance(ladder_abcd(F0, ladder)) + 2j * np.pi * F0 * node_cap).imag

    length = brentq(reactive, 2e-3, 6e-3, xtol=1e-12, rtol=1e-13)
    return Ladder(length, resistance_for_q(length, q))


def node_admittance(f, node_cap=NODE_CAP, q=Q_NOMINAL):
    """Admittance at one oscillating node in the odd mode: Y11 - Y12 + j omega C."""
    f = np.asarray(f, dtype=float)
    return odd_admittance(ladder_abcd(f, design(q))) + 2j * np.pi * f * node_cap


def parallel_resistance(node_cap=NODE_CAP, q=Q_NOMINAL):
    """Resonance and the differential parallel resistance there."""
    f = resonance(design(q), node_cap)
    return f, 2 / node_admittance(f, node_cap, q).real


def main():
    for q in (Q_NOMINAL, Q_LOW):
        ladder = design(q)
        f, resistance = parallel_resistance(q=q)
        values = ladder_figures(ladder)
        print(f"q {q:g}: length {ladder.length * 1e3:.4f} mm, R' {ladder.r_per_m / 1e3:.4f} ohm/mm, "
              f"resonance {f / 1e9:.4f} GHz, {resistance:.1f} ohm differential, "
              f"ladder q {values['q']:.4f} z0 {values['z0_ohm']:.3f} swf {values['swf']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

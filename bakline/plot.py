"""Waveform and spectrum plot of an osc run"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bakline import measure


def plot(raw_path, png_path):
    time, vectors = measure.load(raw_path, (*measure.TANK, *measure.OUTPUTS))
    diff = measure.tank_voltage(vectors)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 6))

    # Draw the start-up and the settled outputs
    upper.plot(time * 1e9, diff, linewidth=0.6, label="line_p - line_n")
    upper.plot(time * 1e9, vectors["v(outp)"], linewidth=0.6, label="outp")
    upper.set_xlabel("time (ns)")
    upper.set_ylabel("voltage (V)")
    upper.legend(loc="lower right")

    # Take the spectrum of the differential over the last 10 ns
    part_time, part = measure.window(time, diff, measure.MEASURE_WINDOW)
    uniform = np.linspace(part_time[0], part_time[-1], 8192)
    samples = np.interp(uniform, part_time, part) * np.hanning(uniform.size)
    spectrum = np.abs(np.fft.rfft(samples))
    freqs = np.fft.rfftfreq(uniform.size, uniform[1] - uniform[0])
    level = 20 * np.log10(spectrum / spectrum.max() + 1e-12)
    lower.plot(freqs * 1e-9, level, linewidth=0.8)
    lower.set_xlim(0, 25)
    lower.set_ylim(-80, 5)
    lower.set_xlabel("frequency (GHz)")
    lower.set_ylabel("differential (dB)")

    figure.tight_layout()
    figure.savefig(png_path, dpi=72)
    print(f"plot: wrote {png_path}", file=sys.stderr)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])

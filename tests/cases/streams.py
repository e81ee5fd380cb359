"""Synthetic code streams of known SNDR for the measurement tests."""
import numpy as np

COUNT = 65536
OSR = 64
BAND_EDGE = COUNT // (2 * OSR)


def tones(amplitudes):
    """Sum of sines {bin: amplitude} over COUNT samples, each an exact number of periods."""
    n = np.arange(COUNT)
    total = np.zeros(COUNT)
    for bin_index, amplitude in amplitudes.items():
        total += amplitude * np.sin(2 * np.pi * bin_index * n / COUNT)
    return total


def second_order_five_level(amplitude, bin_index=51):
    """Ideal difference-equation run of the low-distortion loop with a1 = a2 = 1."""
    u = amplitude * np.sin(2 * np.pi * bin_index * np.arange(COUNT) / COUNT)
    x1 = x2 = 0.0
    v = np.empty(COUNT)
    for i in range(COUNT):
        y = u[i] + 2 * x1 + x2
        v[i] = np.clip(np.round(y * 2) / 2, -1, 1)
        x2 = x2 + x1
        x1 = x1 + u[i] - v[i]
    return v

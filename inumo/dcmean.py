"""Triangular-window mean of a DC run's codes."""
import numpy as np


def triangular_weights(count):
    """Weights 1, 2, .. peak .. 2, 1 over count samples."""
    index = np.arange(1, count + 1)
    return np.minimum(index, count + 1 - index).astype(float)


def triangular_mean(samples, first=17, last=96):
    """Mean of samples first..last (1-based, inclusive) under a triangular window."""
    samples = np.asarray(samples, dtype=float)
    if first < 1 or last < first:
        raise ValueError(f"bad window {first}..{last}")
    if len(samples) < last:
        raise ValueError(f"{len(samples)} samples, the window needs {last}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("non-finite sample")
    window = samples[first - 1:last]
    weights = triangular_weights(len(window))
    return float(np.dot(window, weights) / weights.sum())


def dc_error_pct(samples, dcin, first=17, last=96):
    """|triangular mean - input| in percent of full scale; samples and dcin in units of full scale."""
    return abs(triangular_mean(samples, first, last) - dcin) * 100.0

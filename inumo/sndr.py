"""SNDR of a code stream in the signal band."""
import numpy as np

SIGNAL_HALF_WIDTH = 3
DC_BINS = 3


def spectrum(samples):
    """One-sided power spectrum under a periodic Hann window; only ratios of its bins are used."""
    samples = np.asarray(samples, dtype=float)
    window = np.hanning(len(samples) + 1)[:-1]
    return np.abs(np.fft.rfft(samples * window)) ** 2


def sndr_db(samples, osr, signal_bin=None, passband=None):
    """Signal over noise and distortion in bins 0 .. N/(2 OSR), the signal taking its Hann main lobe.
    A passband, the power response of a filter ahead of the samples at bins 0 .. N/(2 OSR), divides
    the band before it is summed."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 64 or count & (count - 1):
        raise ValueError(f"{count} samples: need a power of two, at least 64")
    if not np.all(np.isfinite(samples)):
        raise ValueError("non-finite sample")
    band_edge = count // (2 * osr)
    if band_edge <= DC_BINS + 2 * SIGNAL_HALF_WIDTH:
        raise ValueError(f"band of {band_edge} bins is too narrow")
    power = spectrum(samples)
    if passband is not None:
        passband = np.asarray(passband, dtype=float)
        if passband.shape != (band_edge + 1,) or not np.all(passband > 0):
            raise ValueError(f"passband needs {band_edge + 1} positive values")
        power[:band_edge + 1] /= passband
    if signal_bin is None:
        signal_bin = DC_BINS + int(np.argmax(power[DC_BINS:band_edge + 1]))
    if not DC_BINS <= signal_bin <= band_edge:
        raise ValueError(f"signal bin {signal_bin} outside the band 0..{band_edge}")
    low = max(signal_bin - SIGNAL_HALF_WIDTH, DC_BINS)
    high = min(signal_bin + SIGNAL_HALF_WIDTH, band_edge)
    signal = power[low:high + 1].sum()
    in_band = power[DC_BINS:band_edge + 1].sum()
    noise = in_band - signal
    if noise <= 0:
        raise ValueError("no noise in the band")
    return float(10 * np.log10(signal / noise))

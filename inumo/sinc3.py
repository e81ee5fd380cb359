"""Bit-true reference of the sinc-cubed decimator in rtl/sinc3.sv, and its transfer function."""
import numpy as np

from inumo import sndr, stream

RATE = 1.28e6
BAND_HZ = 10e3
OSR = 64
LEVELS = 5
RATIOS = (16, 32)
ORDER = 3
WIDTH = 18


class DecimatorError(ValueError):
    pass


def wrap(values, width=WIDTH):
    """Two's complement in `width` bits, as the registers hold it."""
    half = 1 << (width - 1)
    return ((np.asarray(values, dtype=np.int64) + half) & ((1 << width) - 1)) - half


def levels(codes):
    """Codes 0 .. 4 as signed levels -2 .. +2."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.integer):
        raise DecimatorError("codes must be one sequence of integers")
    if np.any(codes < 0) or np.any(codes >= LEVELS):
        raise DecimatorError(f"a code outside 0..{LEVELS - 1}")
    return codes.astype(np.int64) - (LEVELS - 1) // 2


def decimate(codes, ratio, width=WIDTH):
    """The words of rtl/sinc3.sv from reset; word m follows the rising edge that takes code
    m R + R - 1, and the codes after the last whole period make no word."""
    if ratio not in RATIOS:
        raise DecimatorError(f"ratio {ratio}: the decimator has {RATIOS}")
    level = levels(codes)
    count = len(level) // ratio
    if count == 0:
        raise DecimatorError(f"{len(level)} codes make no word at ratio {ratio}")

    # the second and third integrators add the register ahead of them, one edge late
    first = wrap(np.cumsum(level), width)
    second = wrap(np.cumsum(np.concatenate(([0], first[:-1]))), width)
    third = wrap(np.cumsum(np.concatenate(([0], second[:-1]))), width)

    # the combs take the third integrator as it stands before the last edge of each period
    words = third[ratio - 2::ratio][:count]
    for _ in range(ORDER):
        words = wrap(np.diff(words, prepend=0), width)
    return words


def decimate_file(path, ratio):
    count, codes = stream.read(path)
    if count != LEVELS:
        raise stream.StreamError(f"{path}: {count} levels, the decimator takes {LEVELS}")
    return decimate(codes, ratio)


def kernel(ratio):
    """Impulse response at the modulator rate: three boxcars of R ones."""
    box = np.ones(ratio, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def response(frequency_hz, ratio):
    """Magnitude of the kernel's transfer against its DC gain of R cubed."""
    angle = np.pi * np.asarray(frequency_hz, dtype=float) / RATE
    below = ratio * np.sin(angle)
    safe = np.where(below == 0, 1.0, below)
    return np.abs(np.where(below == 0, 1.0, np.sin(ratio * angle) / safe)) ** ORDER


def droop_db(ratio, frequency_hz=BAND_HZ):
    return float(20 * np.log10(response(frequency_hz, ratio)))


def alias_attenuation_db(ratio):
    """Least attenuation against DC over the bands that fold into 0 .. 10 kHz at the output
    rate, k RATE/R -/+ 10 kHz up to half the modulator rate."""
    output_rate = RATE / ratio
    offsets = np.linspace(-BAND_HZ, BAND_HZ, 2001)
    worst = 0.0
    for k in range(1, ratio // 2 + 1):
        frequencies = k * output_rate + offsets
        frequencies = frequencies[frequencies <= RATE / 2]
        worst = max(worst, float(np.max(response(frequencies, ratio))))
    return float(-20 * np.log10(worst))


def sndr_db(words, ratio, signal_bin=None, undo_droop=True):
    """In-band SNDR of the words; with the droop undone the word spectrum is divided by the
    passband response before the noise is summed, which keeps the droop from hiding noise
    near the band edge."""
    words = np.asarray(words, dtype=float)
    osr = OSR // ratio
    passband = None
    if undo_droop:
        bins = np.arange(len(words) // (2 * osr) + 1)
        passband = response(bins * RATE / (ratio * len(words)), ratio) ** 2
    return sndr.sndr_db(words, osr, signal_bin, passband)


def main():
    for ratio in RATIOS:
        print(f"output_rate_{ratio}_hz = {RATE / ratio:.0f}")
        print(f"droop_10khz_{ratio}_db = {droop_db(ratio):.3f}")
        print(f"alias_attenuation_{ratio}_db = {alias_attenuation_db(ratio):.2f}")


if __name__ == "__main__":
    main()

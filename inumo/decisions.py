"""Comparator decisions checked against the summing-node voltage at each strobe."""
import numpy as np

MARGIN = 0.025


class DecisionError(ValueError):
    pass


def rising_edges(time, wave, level):
    """Times at which `wave` crosses `level` going up, interpolated between points."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or len(time) < 2:
        raise DecisionError("a waveform needs as many times as values, and two of each")
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def wrong_decisions(differential, held, margin=MARGIN):
    """Decisions whose latched bit disagrees with the sign of the summing-node differential
    voltage at the strobe.

    differential: volts at each strobe, shape (strobes, comparators), positive where the bit
    must be one. held: one or more boolean arrays of that shape, the latched bits read at
    instants between the strobe and the next one; a bit wrong at any of them counts once.
    Strobes within `margin` of zero are not judged, so that offsets do not count."""
    differential = np.asarray(differential, dtype=float)
    if differential.ndim != 2 or differential.size == 0:
        raise DecisionError("no strobes to judge")
    if not np.all(np.isfinite(differential)):
        raise DecisionError("summing-node voltages that are not numbers")
    expected = differential > 0
    judged = np.abs(differential) > margin
    wrong = np.zeros(differential.shape, dtype=bool)
    for bits in held:
        bits = np.asarray(bits, dtype=bool)
        if bits.shape != differential.shape:
            raise DecisionError(f"latched bits of shape {bits.shape} for strobes of shape {differential.shape}")
        wrong |= bits != expected
    return int(np.count_nonzero(wrong & judged))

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


def judge(time, strobe, differentials, bits, level, read_delays, after=0.0, margin=MARGIN):
    """Strobe instants after `after` and the count of wrong decisions among them.

    strobe: the strobe waveform, whose rising crossings of `level` are the strobes.
    differentials: one summing-node differential waveform per comparator. bits: one latched
    output waveform per comparator, read at each strobe plus every delay of `read_delays`."""
    time = np.asarray(time, dtype=float)
    if len(differentials) != len(bits) or not differentials:
        raise DecisionError("one summing-node waveform and one output waveform per comparator")
    strobes = rising_edges(time, strobe, level)
    strobes = strobes[strobes > after]
    if len(strobes) == 0:
        raise DecisionError("no strobe in the run")
    if strobes[-1] + max(read_delays) > time[-1]:
        raise DecisionError("the run ends before the last decision is read")
    differential = np.stack([np.interp(strobes, time, wave) for wave in differentials], axis=1)
    held = [np.stack([np.interp(strobes + delay, time, wave) > level for wave in bits], axis=1)
            for delay in read_delays]
    return strobes, wrong_decisions(differential, held, margin)

"""Made-up quantizer waveforms: a strobe, four summing-node differentials and four latched bits."""
import numpy as np

PERIOD = 1e-6
STROBES = 5
STEP = 1e-9
LEVEL = 0.6

# volts at each strobe, one row a strobe, one column a comparator
DIFFERENTIALS = np.array([
    [0.20, 0.10, -0.05, -0.15],
    [0.30, 0.15, 0.05, -0.10],
    [0.10, 0.04, -0.04, -0.20],
    [0.25, 0.12, 0.06, 0.02],
    [-0.05, -0.10, -0.20, -0.30],
])


def waveforms(wrong=(), late=None):
    """Time, strobe, differentials and bits. `wrong` lists (strobe, comparator) whose bit is
    latched inverted; `late` (strobe, comparator) is latched right and flips 200 ns later."""
    time = np.arange(0.0, STROBES * PERIOD + 0.5 * PERIOD, STEP)
    cycle = np.floor(time / PERIOD).astype(int).clip(0, STROBES - 1)
    phase = time - np.floor(time / PERIOD) * PERIOD
    strobe = np.where((phase > 0.4 * PERIOD) & (phase < 0.42 * PERIOD) & (time < STROBES * PERIOD), 1.2, 0.0)
    differentials = [DIFFERENTIALS[cycle, k] for k in range(4)]
    bits = []
    for k in range(4):
        value = DIFFERENTIALS[:, k] > 0
        for strobe_index, comparator in wrong:
            if comparator == k:
                value[strobe_index] = not value[strobe_index]
        wave = np.where(value[cycle], 1.2, 0.0)
        if late is not None and late[1] == k:
            flip = (cycle == late[0]) & (phase > 0.62 * PERIOD)
            wave = np.where(flip, 1.2 - wave, wave)
        bits.append(wave)
    return time, strobe, differentials, bits

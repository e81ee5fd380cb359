import math

import numpy as np
import pytest

from inumo import model, sndr, stream

FULL_SCALE = 0.6
THRESHOLDS = np.array([-0.45, -0.15, 0.15, 0.45])
RESET_CYCLES = 3


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("model")
    model.build(path)
    return path


def reference(samples, amplitude_dbfs=-2.0, signal_bin=51, start_code=2, dwa=True, dcin=None):
    """The ideal loop's difference equations, with the testbench's reset and the DWA pointer."""
    def u(index):
        if dcin is not None:
            return dcin * FULL_SCALE
        return FULL_SCALE * 10 ** (amplitude_dbfs / 20) * math.sin(2 * math.pi * signal_bin * index / samples)

    def elements(bits, pointer):
        return [bits[(k - pointer) % 4] for k in range(4)] if dwa else list(bits)

    def integrate(x1, held, bits):
        return x1 + sum(0.25 * (held - (FULL_SCALE if bit else -FULL_SCALE)) for bit in bits)

    bits = [1 if k < start_code else 0 for k in range(4)]
    pointer = 0
    x1 = integrate(0.0, u(RESET_CYCLES - 1), elements(bits, pointer))
    x2 = 0.0
    pointer = (pointer + start_code) % 4
    codes, x1s, x2s = [], [], []
    for n in range(samples):
        index = n + RESET_CYCLES
        y = u(index) + 2 * x1 + x2
        bits = [int(y > level) for level in THRESHOLDS]
        code = sum(bits)
        codes.append(code)
        x1s.append(x1)
        x2s.append(x2)
        x1, x2 = integrate(x1, u(index), elements(bits, pointer)), x2 + x1
        pointer = (pointer + code) % 4
    return np.array(codes), np.array(x1s), np.array(x2s)


def test_ideal_loop_follows_the_difference_equations(folder):
    codes, x1, x2, _ = model.run(folder, samples=4096, amplitude_dbfs=-2.0)
    want_codes, want_x1, want_x2 = reference(4096)
    assert np.array_equal(codes, want_codes)
    assert np.max(np.abs(x1 - want_x1)) < 1e-9
    assert np.max(np.abs(x2 - want_x2)) < 1e-9


def test_bypass_puts_the_thermometer_code_on_the_elements(folder):
    codes, x1, _, _ = model.run(folder, samples=4096, amplitude_dbfs=-6.0, dwa=False, name="bypass")
    want_codes, want_x1, _ = reference(4096, amplitude_dbfs=-6.0, dwa=False)
    assert np.array_equal(codes, want_codes)
    assert np.max(np.abs(x1 - want_x1)) < 1e-9


def test_ideal_sqnr_near_the_plan(folder):
    # the plan's difference-equation run gives 88 dB at -2 dBFS
    codes, _, _, _ = model.run(folder, samples=65536, amplitude_dbfs=-2.0, name="sqnr")
    levels = [stream.to_full_scale(code, 5) for code in codes]
    assert sndr.sndr_db(levels, 64, 51) == pytest.approx(88.0, abs=1.0)


def test_dc_start_state(folder):
    codes, x1, x2 = model.dc_run(folder, None, 0.5)
    want_codes, want_x1, want_x2 = reference(96, dcin=0.5, start_code=4)
    assert codes == list(want_codes)
    assert x1[0] == pytest.approx(-0.3, abs=1e-9)
    assert x2[0] == 0.0
    assert np.max(np.abs(np.array(x1) - want_x1)) < 1e-9


def test_dc_mean_between_levels(folder):
    codes, _, _, _ = model.run(folder, samples=4096, dcin=0.3, name="mean")
    mean = np.mean([stream.to_full_scale(code, 5) for code in codes[64:]])
    assert mean == pytest.approx(0.3, abs=2e-3)


def test_slewing_step(folder):
    bandwidth, slew, window = 10e6, 1e6, 350e-9
    values = {"ota1_bandwidth_hz": bandwidth, "ota1_slew_v_per_s": slew, "integration_time": window}
    _, x1, _, _ = model.run(folder, values, samples=4, dcin=0.0, start_code=3, name="slew")
    tau = 1 / (2 * math.pi * bandwidth)
    slewing = 0.3 / slew - tau
    assert x1[0] == pytest.approx(-0.3 + slew * tau * math.exp(-(window - slewing) / tau), abs=1e-9)


def test_finite_gain_leaks(folder):
    gain = 100.0
    values = {"ota1_gain": gain}
    _, x1, _, _ = model.run(folder, values, samples=4, dcin=0.0, start_code=3, name="leak")
    assert x1[0] == pytest.approx(-0.3 / (1 + 2 / gain), rel=1e-9)


def test_unknown_parameter_is_refused(folder):
    with pytest.raises(model.ModelError):
        model.run(folder, {"ota3_gain": 1.0}, samples=4, dcin=0.0, name="unknown")

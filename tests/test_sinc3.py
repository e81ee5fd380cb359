import math
from pathlib import Path

import numpy as np
import pytest

from inumo import sinc3, sndr, stream
from tests.cases import streams

CASES = Path(__file__).resolve().parent / "cases"
RATIOS = pytest.mark.parametrize("ratio", sinc3.RATIOS)


def loop_codes(amplitude_dbfs):
    levels = streams.second_order_five_level(10 ** (amplitude_dbfs / 20))
    codes = np.rint(2 * (levels + 1)).astype(int)
    assert np.array_equal(codes / 2 - 1, levels)
    return codes, levels


@RATIOS
def test_impulse_response_is_the_kernel(ratio):
    # an impulse at each phase of the output period picks out one polyphase branch of the
    # kernel; word m holds kernel tap m R + R - 4 - position
    kernel = sinc3.kernel(ratio)
    assert len(kernel) == 3 * ratio - 2
    taps = np.zeros(len(kernel), dtype=np.int64)
    for position in range(4 * ratio, 5 * ratio):
        codes = np.full(10 * ratio, 2)
        codes[position] = 3
        words = sinc3.decimate(codes, ratio)
        for index, word in enumerate(words):
            tap = index * ratio + ratio - 4 - position
            if 0 <= tap < len(kernel):
                taps[tap] += word
            else:
                assert word == 0
    assert np.array_equal(taps, kernel)


@RATIOS
def test_dc_gain_is_ratio_cubed(ratio):
    for code, level in ((3, 1), (1, -1)):
        words = sinc3.decimate(np.full(40 * ratio, code), ratio)
        assert np.all(words[3:] == level * ratio ** 3)
    assert sinc3.kernel(ratio).sum() == ratio ** 3
    assert sinc3.response(0.0, ratio) == 1.0


@RATIOS
def test_full_scale_does_not_overflow(ratio):
    # the second and third integrators wrap many times over this run; the words must not
    for code, level in ((4, 2), (0, -2)):
        words = sinc3.decimate(np.full(4096 * ratio // 16, code), ratio)
        assert np.all(words[3:] == level * ratio ** 3)


def test_width_is_what_ratio_32_needs():
    assert sinc3.WIDTH == 3 + 3 * int(math.log2(max(sinc3.RATIOS)))
    words = sinc3.decimate(np.full(2048, 4), 32, width=sinc3.WIDTH - 1)
    assert words[-1] == -2 * 32 ** 3


@RATIOS
def test_transfer_function_matches_the_kernel(ratio):
    kernel = sinc3.kernel(ratio)
    for frequency in (1e3, 10e3, 70e3, 150e3):
        phasor = np.exp(-2j * np.pi * frequency / sinc3.RATE * np.arange(len(kernel)))
        assert sinc3.response(frequency, ratio) == pytest.approx(abs(kernel @ phasor) / ratio ** 3, rel=1e-9)


def test_droop_and_alias_attenuation():
    assert sinc3.droop_db(16) == pytest.approx(-0.671, abs=0.001)
    assert sinc3.droop_db(32) == pytest.approx(-2.734, abs=0.001)
    assert sinc3.alias_attenuation_db(16) == pytest.approx(-20 * math.log10(sinc3.response(70e3, 16)))
    assert sinc3.alias_attenuation_db(32) == pytest.approx(-20 * math.log10(sinc3.response(30e3, 32)))


@RATIOS
def test_ideal_loop_keeps_its_sndr(ratio):
    codes, levels = loop_codes(-2)
    known = sndr.sndr_db(levels, streams.OSR, 51)
    words = sinc3.decimate(codes, ratio)
    assert len(words) == streams.COUNT // ratio
    undone = sinc3.sndr_db(words, ratio, 51)
    plain = sinc3.sndr_db(words, ratio, 51, undo_droop=False)

    # folded noise costs a little, and the droop alone makes the plain figure read better
    assert 0.0 < known - undone < (0.3 if ratio == 16 else 1.0)
    assert plain > undone


def test_droop_is_undone_before_the_noise_is_summed():
    # a 60 dB pair of tones, the second near the band edge, shaped as the passband shapes words
    count, ratio = 4096, 16
    n = np.arange(count)

    def tone(index, amplitude):
        gain = sinc3.response(index * sinc3.RATE / (ratio * count), ratio)
        return amplitude * gain * np.sin(2 * np.pi * index * n / count)

    words = tone(51, 0.5) + tone(500, 0.5e-3)
    assert sinc3.sndr_db(words, ratio, 51) == pytest.approx(60.0, abs=0.05)
    assert sinc3.sndr_db(words, ratio, 51, undo_droop=False) > 60.5
    with pytest.raises(ValueError):
        sndr.sndr_db(words, 4, 51, passband=np.ones(100))


@pytest.mark.parametrize("name", ["truncated_stream.txt", "garbled_stream.txt"])
def test_bad_stream_is_refused(name):
    with pytest.raises(stream.StreamError):
        sinc3.decimate_file(CASES / name, 16)


def test_bad_codes_are_refused():
    with pytest.raises(sinc3.DecimatorError):
        sinc3.decimate([2] * 15 + [5], 16)
    with pytest.raises(sinc3.DecimatorError):
        sinc3.decimate([2] * 15, 16)
    with pytest.raises(sinc3.DecimatorError):
        sinc3.decimate([2.5] * 32, 16)
    with pytest.raises(sinc3.DecimatorError):
        sinc3.decimate([2] * 64, 8)


def test_stream_file_round_trip(tmp_path):
    codes, _ = loop_codes(-6)
    path = tmp_path / "stream.txt"
    stream.write(path, codes[:4096])
    assert np.array_equal(sinc3.decimate_file(path, 32), sinc3.decimate(codes[:4096], 32))

import math
from pathlib import Path

import numpy as np
import pytest

from inumo import corners, dc_bench, dcmean, decisions, rawfile, sndr, start, stream
from tests.cases import decisions as decision_cases
from tests.cases import rawfiles, streams

CASES = Path(__file__).resolve().parent / "cases"


# sndr

def test_sndr_of_two_tones_is_their_ratio():
    samples = streams.tones({51: 0.5, 300: 0.5e-3})
    assert sndr.sndr_db(samples, streams.OSR) == pytest.approx(60.0, abs=0.05)


def test_sndr_counts_power_not_amplitude():
    # a factor of 2 in amplitude is 6.02 dB, in power 3.01 dB
    samples = streams.tones({51: 0.5, 300: 1e-3})
    assert sndr.sndr_db(samples, streams.OSR) == pytest.approx(60.0 - 6.02, abs=0.05)


def test_sndr_band_edge():
    inside = streams.tones({51: 0.5, streams.BAND_EDGE - 5: 0.5e-3})
    outside = streams.tones({51: 0.5, streams.BAND_EDGE + 8: 0.5e-3, 300: 0.5e-4})
    assert sndr.sndr_db(inside, streams.OSR) == pytest.approx(60.0, abs=0.05)
    assert sndr.sndr_db(outside, streams.OSR) == pytest.approx(80.0, abs=0.1)


def test_sndr_osr_sets_the_band():
    samples = streams.tones({51: 0.5, 600: 0.5e-3, 300: 0.5e-4})
    assert sndr.sndr_db(samples, 64) == pytest.approx(80.0, abs=0.1)
    assert sndr.sndr_db(samples, 32) == pytest.approx(60.0 - 0.04, abs=0.1)


def test_sndr_of_ideal_loop():
    # ideal second-order five-level loop at -2 dBFS: about 88 dB by the plan's run
    samples = streams.second_order_five_level(10 ** (-2 / 20))
    assert 84.0 < sndr.sndr_db(samples, streams.OSR) < 92.0


def test_sndr_refuses_bad_input():
    with pytest.raises(ValueError):
        sndr.sndr_db(np.ones(1000), 64)
    samples = streams.tones({51: 0.5, 300: 1e-3})
    samples[7] = math.nan
    with pytest.raises(ValueError):
        sndr.sndr_db(samples, 64)


# dc mean

def test_triangular_mean_of_alternating_codes():
    codes = [0.5, 0.0] * 48
    assert dcmean.triangular_mean(codes) == pytest.approx(0.25, abs=0.01)


def test_triangular_mean_ignores_the_first_sixteen():
    codes = [1.0] * 16 + [-0.5] * 80
    assert dcmean.triangular_mean(codes) == pytest.approx(-0.5)
    assert dcmean.dc_error_pct(codes, -0.5) == pytest.approx(0.0)


def test_triangular_window_weights_the_middle():
    codes = [0.0] * 96
    codes[16] = 1.0          # first sample of the window: weight 1
    edge = dcmean.triangular_mean(codes)
    codes[16] = 0.0
    codes[55] = 1.0          # middle of the window: weight 40
    middle = dcmean.triangular_mean(codes)
    assert middle == pytest.approx(40 * edge)


def test_dc_error_is_in_percent_of_full_scale():
    codes = [0.0] * 95 + [0.0]
    assert dcmean.dc_error_pct(codes, 0.01) == pytest.approx(1.0)


def test_dc_mean_refuses_a_short_run():
    with pytest.raises(ValueError):
        dcmean.triangular_mean([0.0] * 95)


# worst corner

def test_worst_of_a_lower_limit_in_both_orders():
    assert corners.worst({"tt": 82.0, "ss_hot": 77.5}, "min") == ("ss_hot", 77.5)
    assert corners.worst({"ss_hot": 77.5, "tt": 82.0}, "min") == ("ss_hot", 77.5)


def test_worst_of_an_upper_limit_in_both_orders():
    assert corners.worst({"tt": 0.4, "ff_cold": 1.3}, "max") == ("ff_cold", 1.3)
    assert corners.worst({"ff_cold": 1.3, "tt": 0.4}, "max") == ("ff_cold", 1.3)


def test_worst_refuses_missing_figures():
    with pytest.raises(ValueError):
        corners.worst({}, "min")
    with pytest.raises(ValueError):
        corners.worst({"tt": math.nan, "ss_hot": 1.0}, "min")
    with pytest.raises(ValueError):
        corners.worst({"tt": 1.0}, "lowest")


# streams

def test_stream_round_trip(tmp_path):
    path = tmp_path / "codes.txt"
    stream.write(path, [0, 2, 4, 3])
    assert stream.values(path) == [-1.0, 0.0, 1.0, 0.5]


def test_truncated_stream_fails():
    with pytest.raises(stream.StreamError, match="header says"):
        stream.read(CASES / "truncated_stream.txt")


def test_garbled_stream_fails():
    with pytest.raises(stream.StreamError, match="not a code"):
        stream.read(CASES / "garbled_stream.txt")


def test_stream_without_header_fails():
    with pytest.raises(stream.StreamError):
        stream.parse("3\n2\n")


def test_out_of_range_code_fails():
    with pytest.raises(stream.StreamError, match="outside"):
        stream.parse("# inumo code stream: levels 5, samples 2\n3\n5\n")


def test_thermometer_bubble_fails():
    assert stream.thermometer_code([1, 1, 0, 0]) == 2
    with pytest.raises(stream.StreamError):
        stream.thermometer_code([1, 0, 1, 0])


# binary raw files

def test_raw_node_voltages_are_interpolated_and_internal_nodes_left_out(tmp_path):
    path = tmp_path / "state.raw"
    names = ["time", "v(a)", "v(x1.b)", "v(n.x1.m1#gp)", "i(vsupply)", "tend"]
    rawfiles.write(path, names, [[0.0, 0.0, 1.0, 0.5, 1e-6, 3.0], [2e-9, 1.0, 0.0, 0.5, 1e-6, 3.0]])
    voltages = rawfile.node_voltages_at(path, 0.5e-9)
    assert voltages == pytest.approx({"a": 0.25, "x1.b": 0.75})


def test_raw_without_binary_section_is_refused(tmp_path):
    path = tmp_path / "state.raw"
    rawfiles.write(path, ["time", "v(a)"], [[0.0, 0.0], [1e-9, 1.0]], binary=False)
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_raw_time_outside_the_run_is_refused(tmp_path):
    path = tmp_path / "state.raw"
    rawfiles.write(path, ["time", "v(a)"], [[0.0, 0.0], [1e-9, 1.0]])
    with pytest.raises(rawfile.RawError):
        rawfile.node_voltages_at(path, 2e-9)


# comparator decisions against the summing-node sign

def judge(time, strobe, differentials, bits, **options):
    return decisions.judge(time, strobe, differentials, bits, decision_cases.LEVEL, (100e-9, 300e-9), **options)


def test_right_decisions_count_none():
    strobes, wrong = judge(*decision_cases.waveforms())
    assert len(strobes) == decision_cases.STROBES
    assert wrong == 0


def test_one_wrong_comparator_counts_once():
    strobes, wrong = judge(*decision_cases.waveforms(wrong=[(1, 2)]))
    assert wrong == 1


def test_a_decision_that_flips_after_the_strobe_counts():
    strobes, wrong = judge(*decision_cases.waveforms(late=(3, 1)))
    assert wrong == 1


def test_a_swap_that_keeps_the_thermometer_sum_counts_twice():
    strobes, wrong = judge(*decision_cases.waveforms(wrong=[(1, 2), (1, 3)]))
    assert wrong == 2


def test_decisions_within_the_margin_are_not_judged():
    # strobe 2 holds 40 mV and -40 mV, strobe 3 holds 20 mV: wrong bits there are offsets
    strobes, wrong = judge(*decision_cases.waveforms(wrong=[(2, 1), (2, 2), (3, 3)]), margin=0.045)
    assert wrong == 0
    strobes, wrong = judge(*decision_cases.waveforms(wrong=[(2, 1), (2, 2), (3, 3)]))
    assert wrong == 2


def test_strobes_before_release_are_left_out():
    time, strobe, differentials, bits = decision_cases.waveforms(wrong=[(0, 0)])
    strobes, wrong = judge(time, strobe, differentials, bits, after=decision_cases.PERIOD)
    assert len(strobes) == decision_cases.STROBES - 1
    assert wrong == 0


def test_decisions_refuse_bad_input():
    time, strobe, differentials, bits = decision_cases.waveforms()
    with pytest.raises(decisions.DecisionError):
        judge(time, strobe, differentials, bits[:3])
    with pytest.raises(decisions.DecisionError):
        judge(time, np.zeros_like(strobe), differentials, bits)
    with pytest.raises(decisions.DecisionError):
        judge(time[:-1000], strobe[:-1000], [d[:-1000] for d in differentials], [b[:-1000] for b in bits])
    with pytest.raises(decisions.DecisionError):
        judge(time, strobe[:-1], differentials, bits)
    with pytest.raises(decisions.DecisionError):
        decisions.wrong_decisions(np.full((2, 4), np.nan), [np.zeros((2, 4), dtype=bool)])
    with pytest.raises(decisions.DecisionError):
        decisions.wrong_decisions(np.ones((2, 4)), [np.zeros((2, 3), dtype=bool)])


# dc bench probes on the schematic and the extracted quantizer

def test_probes_follow_the_extracted_quantizer(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt slice UP UN T\n.ends slice\n.subckt quantizer UP UN T0\nxs0 UP UN T0 slice\n.ends\n")
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt quantizer UP UN T0\nX1 VDD xs0_xsr_q xs0_sp VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    top = tmp_path / "top.spice"
    top.write_text(f".include {flat}\n")
    neither = tmp_path / "neither.spice"
    neither.write_text(".subckt quantizer UP UN T0\n.ends\n")
    assert not dc_bench.flat_quantizer(schematic)
    assert dc_bench.flat_quantizer(flat)
    assert dc_bench.flat_quantizer(top)
    with pytest.raises(dc_bench.BenchError):
        dc_bench.flat_quantizer(neither)
    deck = "v(xdut.xquantizer.xs3.sn) Bpreset0 0 xdut.xquantizer.xs0.xsr.qb i=v(xdut.xquantizer.xs0.xsr.q)"
    assert dc_bench.flatten_probes(deck) == ("v(xdut.xquantizer.xs3_sn) Bpreset0 0 xdut.xquantizer.xs0_xsr_qb "
                                             "i=v(xdut.xquantizer.xs0_xsr_q)")



def test_step_bound_follows_each_falling_clock_edge():
    def corners(t0, length):
        text = dc_bench.step_bound(t0, length)
        words = " ".join(line.lstrip("+") for line in text.splitlines()[1:-1]).split()
        return np.array([float(w) for w in words[::2]])

    length = dc_bench.stop_time(2)
    fresh = corners(0.0, length)
    falls = dc_bench.START + (np.arange(dc_bench.RESET_CYCLES + 2) + 0.5) * dc_bench.PERIOD
    assert len(fresh) == 31 * len(falls)
    assert np.allclose(fresh[:31], falls[0] + np.arange(31) * 1e-9, rtol=0, atol=1e-15)
    assert fresh[-1] == pytest.approx(falls[-1] + 30e-9, abs=1e-15)
    t0 = falls[3] - 300e-9
    later = corners(t0, length - t0)
    assert np.all((later > 0) & (later < length - t0))
    assert later[0] == pytest.approx(falls[3] - t0, abs=1e-15)

def test_final_value_is_taken_for_each_phase_end():
    settled = np.tile([-1.15e-3, -5.31e-3], 40)
    settled[:6] += [20e-3, 15e-3, 8e-3, 6e-3, 2e-3, 1e-3]
    final = dc_bench.phase_final(settled)
    assert np.allclose(final[-2:], settled[-2:], atol=1e-9)
    assert np.allclose(final[:2], [-1.15e-3, -5.31e-3], atol=1e-9)
    assert np.nonzero(np.abs(settled - final) > 3e-3)[0][-1] == 3
    with pytest.raises(dc_bench.BenchError):
        dc_bench.phase_final(settled[:30])


def test_movement_is_the_wider_phase_end_over_the_final_cycles():
    settled = np.tile([0.0, -2.3e-3], 40)
    settled[-32::2] += np.tile([0.0, -3.8e-3, -0.4e-3, 0.0], 4)
    settled[1] += 9e-3
    assert dc_bench.phase_movement(settled) == pytest.approx(3.8e-3)
    assert dc_bench.phase_movement(np.tile([0.0, -2.3e-3], 40)) == 0
    with pytest.raises(dc_bench.BenchError):
        dc_bench.phase_movement(settled[:30])


def test_start_code_one_level_above_input():
    assert start.start_code(-0.5) == [1, 1, 0, 0]
    assert start.start_code(0.0) == [1, 1, 1, 0]
    assert start.start_code(0.5) == [1, 1, 1, 1]
    with pytest.raises(start.StartError):
        start.start_code(1.0)

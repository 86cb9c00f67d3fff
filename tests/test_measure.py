import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from quesar import measure, whole  # noqa: E402


def ramp_pulse(t, start, stop, high=1.2, edge=1e-10):
    return np.clip((t - start) / edge, 0, 1) * np.clip((stop - t) / edge, 0, 1) * high


# CROSSINGS
def test_rising_and_falling_edges_are_told_apart():
    t = np.linspace(0, 10e-9, 10001)
    v = ramp_pulse(t, 2e-9, 6e-9)
    up = measure.crossings(t, v, 0.6)
    down = measure.crossings(t, v, 0.6, rising=False)
    assert up == pytest.approx([2.05e-9], abs=2e-12)
    assert down == pytest.approx([5.95e-9], abs=2e-12)


def test_crossing_interpolates_between_samples():
    assert measure.crossings([0, 1], [0, 2], 0.5) == pytest.approx([0.25])


def test_garbled_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, float("nan")], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([1, 0], [0, 1], 0.5)


# AVERAGE
def test_average_of_a_known_pulse():
    t = np.linspace(0, 1e-6, 100001)
    i = np.where(t < 0.25e-6, 40e-6, 0.0)
    assert measure.average(t, i, 0, 1e-6) == pytest.approx(10e-6, rel=1e-3)
    assert measure.average(t, i, 0.5e-6, 1e-6) == pytest.approx(0, abs=1e-12)


def test_average_window_outside_fails():
    with pytest.raises(measure.MeasureError):
        measure.average([0, 1], [1, 1], 0.5, 2)


# CODES
def test_word_is_msb_first():
    assert measure.word([1.2, 0, 0, 0, 0, 0, 0, 0, 0, 0], 0.6) == 512
    assert measure.word([0, 0, 0, 0, 0, 0, 0, 0, 0, 1.2], 0.6) == 1


def test_worst_difference_in_both_orders():
    assert measure.worst_difference([(10, 12), (5, 4)]) == 2
    assert measure.worst_difference([(5, 4), (10, 12)]) == 2
    assert measure.worst_difference([(512, 510), (3, 4)]) == 2
    with pytest.raises(measure.MeasureError):
        measure.worst_difference([])


def test_decode_reads_the_word_marked_by_drdy():
    t = np.linspace(0, 200e-9, 20001)
    vdd = 1.2
    code = 0b1000000101
    bits = [np.full_like(t, vdd if code >> (9 - k) & 1 else 0.0) for k in range(10)]
    drdy = ramp_pulse(t, 100e-9, 100e-9 + whole.CYCLE)
    pcd = ramp_pulse(t, 40e-9, 80e-9)
    vdec = 0.8 + 1e-3 * t / 200e-9
    trk = ramp_pulse(t, 10e-9, 50e-9)
    topp = np.full_like(t, 0.65)
    topn = np.full_like(t, 0.60)
    found = whole.decode(t, bits + [drdy, pcd, vdec, trk, topp, topn], vdd)
    assert found["codes"] == [code]
    assert found["drdy"] == pytest.approx([100.05e-9], abs=1e-11)
    assert found["sampling"] == pytest.approx([49.95e-9], abs=1e-11)
    assert found["samples"][0] == pytest.approx(0.8 + 1e-3 * 49.95 / 200, abs=1e-7)
    assert found["pcd"] == pytest.approx([40.05e-9], abs=1e-11)


def test_decode_refuses_a_missing_waveform():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        whole.decode(t, [t] * 15, 1.2)


def test_residues_are_read_before_each_decision():
    t = np.linspace(0, 500e-9, 50001)
    vdd = 1.2
    trk = np.where(t < 20e-9, vdd, 0.0)
    sampled = 20e-9
    # the top plates step at each capture edge: 0.2 V, then halving
    diff = np.full_like(t, 0.3)
    level = 0.3
    for k in range(1, 11):
        level -= 0.4 / 2 ** k
        diff = np.where(t >= sampled + k * whole.CYCLE, level, diff)
    zeros = [np.zeros_like(t)] * 10
    found = whole.decode(t, zeros + [np.zeros_like(t), np.zeros_like(t), np.full_like(t, 0.8), trk,
                                     0.6 + diff / 2, 0.6 - diff / 2], vdd)
    residue = found["residues"][0]
    assert residue[0] == pytest.approx(0.3, abs=1e-9)
    assert residue[1] == pytest.approx(0.1, abs=1e-9)
    assert residue[2] == pytest.approx(0.0, abs=1e-9)


def test_step_error_sees_a_wrong_aux_step():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import dc_codes
    ideal = [0.3, -0.1, 0.1, 0.0, 0.05]
    assert dc_codes.step_error(ideal, ideal) == pytest.approx(0.0)
    # step 2 is 0.8 LSB short in the circuit (step 1 is 256 LSB of 0.4 V)
    short = [0.3, -0.1, 0.1 - 0.8 * 0.4 / 256, 0.0 - 0.8 * 0.4 / 256, 0.05]
    assert dc_codes.step_error(short, ideal) == pytest.approx(0.8, abs=0.01)
    assert dc_codes.step_error(ideal, short) == pytest.approx(0.8, abs=0.01)

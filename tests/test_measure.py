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
    found = whole.decode(t, bits + [drdy, pcd, vdec, trk], vdd)
    assert found["codes"] == [code]
    assert found["drdy"] == pytest.approx([100.05e-9], abs=1e-11)
    assert found["sampling"] == pytest.approx([49.95e-9], abs=1e-11)
    assert found["samples"][0] == pytest.approx(0.8 + 1e-3 * 49.95 / 200, abs=1e-7)
    assert found["pcd"] == pytest.approx([40.05e-9], abs=1e-11)


def test_decode_refuses_a_missing_waveform():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        whole.decode(t, [t] * 13, 1.2)

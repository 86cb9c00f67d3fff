import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from quesar import measure  # noqa: E402
from quesar_sim import whole  # noqa: E402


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


def frame_record(codes, residues, vdd=1.2, reset=None, drop=()):
    """Waveforms of a whole-ADC run with the given codes and residues, in the deck's timing."""
    reset = reset or whole.SHORT_RESET
    start = whole.first_frame(reset)
    frames = len(codes)
    t = np.arange(0, start + frames * whole.FRAME + 2 * whole.CYCLE, 0.1e-9)
    trk = np.zeros_like(t)
    drdy = np.zeros_like(t)
    bits = [np.zeros_like(t) for _ in range(10)]
    diff = np.zeros_like(t)
    for k, (code, residue) in enumerate(zip(codes, residues)):
        begin = start + k * whole.FRAME
        trk += ramp_pulse(t, begin, begin + 20 * whole.CYCLE, vdd)
        publish = begin + whole.FRAME
        if k not in drop:
            drdy += ramp_pulse(t, publish, publish + whole.CYCLE, vdd)
        for b in range(10):
            if code >> (9 - b) & 1:
                bits[b] = np.where((t > publish) & (t < publish + whole.FRAME), vdd, bits[b])
        for d, value in enumerate(residue):
            at = begin + 20 * whole.CYCLE + d * whole.CYCLE
            diff = np.where(t >= at, value, diff)
    vdec = 0.8 + 1e-3 * t / t[-1]
    columns = bits + [drdy, np.zeros_like(t), vdec, trk, 0.6 + diff / 2, 0.6 - diff / 2,
                      np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)]
    return t, columns


def test_decode_reads_each_frame_and_its_residues():
    residues = [[0.3 - 0.01 * d for d in range(11)], [-0.2 + 0.02 * d for d in range(11)]]
    t, columns = frame_record([517, 3], residues)
    found = whole.decode(t, columns, 1.2, 2, whole.SHORT_RESET)
    assert found["codes"] == [517, 3]
    assert found["residues"][0][0] == pytest.approx(0.3, abs=1e-9)
    assert found["residues"][0][4] == pytest.approx(0.26, abs=1e-9)
    assert found["residues"][1][10] == pytest.approx(0.0, abs=1e-9)
    start = whole.first_frame(whole.SHORT_RESET) + 20 * whole.CYCLE
    assert found["sampling"][1] == pytest.approx(start + whole.FRAME, abs=0.2e-9)


def test_decode_leaves_an_unmarked_frame_empty():
    t, columns = frame_record([517, 3, 9], [[0.0] * 11] * 3, drop=(1,))
    assert whole.decode(t, columns, 1.2, 3, whole.SHORT_RESET)["codes"] == [517, None, 9]


def test_decode_refuses_a_frame_out_of_step():
    t, columns = frame_record([517, 3], [[0.0] * 11] * 2)
    late = np.interp(t - 5e-9, t, columns[13])
    with pytest.raises(measure.MeasureError):
        whole.decode(t, columns[:13] + [late] + columns[14:], 1.2, 2, whole.SHORT_RESET)
    with pytest.raises(measure.MeasureError):
        whole.decode(t, columns, 1.2, 3, whole.SHORT_RESET)
    with pytest.raises(measure.MeasureError):
        whole.decode(t, columns[:15], 1.2, 2, whole.SHORT_RESET)


def test_bits_follow_the_residue_and_the_code():
    # +0.784 V: 1 1 1 1 1 0 0 0 1 1 and a last bit of 1 give 512+256+128+64+32+4+2+1-4 = 995
    bits = [1, 1, 1, 1, 1, 0, 0, 0, 1, 1, 1]
    residue = [0.6]
    for k, bit in enumerate(bits[:10]):
        residue.append(residue[-1] + (-1 if bit else 1) * 0.3 / 2 ** k)
    assert whole.bits_from(residue, 995) == bits
    with pytest.raises(measure.MeasureError):
        whole.bits_from(residue, 999)


def test_a_clipped_code_takes_its_last_decision_from_the_residue():
    # every decision P: 1030 + 1 - 4 = 1027 clips to 1023, whatever the last decision
    for sign, last in ((+1, 1), (-1, 0)):
        residue = [0.7 - 0.01 * k for k in range(10)] + [sign * 0.016]
        assert whole.bits_from(residue, 1023) == [1] * 10 + [last]
    # every decision N but the last ones: 0 + 1 - 4 clips to 0
    residue = [-0.7 + 0.01 * k for k in range(10)] + [-0.016]
    assert whole.bits_from(residue, 0) == [0] * 11
    with pytest.raises(measure.MeasureError):
        whole.bits_from([0.7 - 0.01 * k for k in range(10)] + [0.016], 1022)


def test_step_error_sees_a_wrong_aux_step():
    import dc_codes
    ideal = [0.3, -0.1, 0.1, 0.0, 0.05]
    assert dc_codes.step_error(ideal, ideal) == pytest.approx(0.0)
    # step 2 is 0.8 LSB short in the circuit (step 1 is 256 LSB of 0.4 V)
    short = [0.3, -0.1, 0.1 - 0.8 * 0.4 / 256, 0.0 - 0.8 * 0.4 / 256, 0.05]
    assert dc_codes.step_error(short, ideal) == pytest.approx(0.8, abs=0.01)
    assert dc_codes.step_error(ideal, short) == pytest.approx(0.8, abs=0.01)


def test_step_error_finds_the_third_step_worst():
    import dc_codes
    ideal = [0.3, -0.1, 0.1, 0.0, 0.05]
    # step 3 is 1.5 LSB long, step 2 exact
    long = [0.3, -0.1, 0.1, 0.0 - 1.5 * 0.4 / 256, 0.05]
    assert dc_codes.step_error(long, ideal) == pytest.approx(1.5, abs=0.01)
    assert dc_codes.step_error(ideal, long) == pytest.approx(1.5, abs=0.01)


def test_aux_steps_and_case():
    import dc_codes
    # step 1 of 0.4 V is 256 LSB, so steps 2 to 4 of 0.2, 0.1 and 0.05 V are 128, 64 and 32 LSB
    assert dc_codes.aux_steps([0.3, -0.1, 0.1, 0.0, 0.05]) == pytest.approx([128.0, 64.0, 32.0])
    assert dc_codes.case_of([1, 0, 1, 1, 0, 0, 0, 0, 0, 0, 1]) == "101"
    assert dc_codes.case_of([0, 1, 1, 0]) == "011"
    assert dc_codes.prefix_of([0, 1, 1, 0, 1, 1]) == "0110"


def test_corrections_pair_on_and_off_frames():
    import dc_codes
    rows = [dict(compensation=True, input=-0.55, prefix="0010", steps=dict(circuit=[128.5, 64.2, 32.1], model=[128.7, 64.3, 32.0])),
            dict(compensation=False, input=-0.55, prefix="0010", steps=dict(circuit=[127.9, 65.7, 32.9], model=[128.0, 65.8, 32.8])),
            dict(compensation=False, input=0.55, prefix="1100", steps=dict(circuit=[1.0, 1.0, 1.0], model=[1.0, 1.0, 1.0]))]
    table = dc_codes.corrections(rows)
    # b1..b4 0010: step 2 uses value 0 (b2 == b1), step 3 value 3 (b2 == b1, b3 != b2), step 4 value 9
    # (b2 == b1, b3 != b2, b4 != b3)
    assert [entry[:2] for entry in table] == [(0, 2), (3, 3), (9, 4)]
    assert table[0][2:] == pytest.approx((0.6, 0.7, 1))
    assert table[1][2:] == pytest.approx((-1.5, -1.5, 1))
    assert table[2][2:] == pytest.approx((-0.8, -0.8, 1))


def test_corrections_skip_the_step_with_no_value():
    import dc_codes
    # b1..b4 0101: every decision differs from the one before, so step 4 switches no aux value
    rows = [dict(compensation=True, input=0.1, prefix="0101", steps=dict(circuit=[128.5, 64.2, 32.4], model=[128.7, 64.3, 32.3])),
            dict(compensation=False, input=0.1, prefix="0101", steps=dict(circuit=[127.9, 65.7, 32.4], model=[128.0, 65.8, 32.3]))]
    assert [entry[:2] for entry in dc_codes.corrections(rows)] == [(1, 2), (5, 3)]

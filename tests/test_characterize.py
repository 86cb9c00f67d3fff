import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from quesar import measure  # noqa: E402
from quesar_sim import characterize, drivedeck  # noqa: E402

VDD = 1.2


# TRIP POINT
def test_trip_is_the_midpoint_of_the_change():
    residues = [-2e-3 + 0.25e-3 * k for k in range(16)]
    decisions = [-VDD if r < 0.6e-3 else VDD for r in residues]
    assert characterize.trip_from_ramp(residues, decisions, VDD) == pytest.approx(0.625e-3, abs=1e-9)


def test_trip_sign_follows_the_decisions():
    residues = [-2e-3 + 0.25e-3 * k for k in range(16)]
    low = [-VDD if r < -0.9e-3 else VDD for r in residues]
    assert characterize.trip_from_ramp(residues, low, VDD) == pytest.approx(-0.875e-3, abs=1e-9)


def test_trip_takes_the_middle_of_a_dithered_change():
    residues = [-2e-3 + 0.25e-3 * k for k in range(12)]
    levels = [0] * 5 + [1, 0, 1] + [1] * 4
    decisions = [VDD if level else -VDD for level in levels]
    # first P at -0.75 mV, last N at -0.5 mV
    assert characterize.trip_from_ramp(residues, decisions, VDD) == pytest.approx(-0.625e-3, abs=1e-9)


def test_trip_without_a_clean_change_fails():
    residues = [-2e-3 + 0.25e-3 * k for k in range(8)]
    with pytest.raises(measure.MeasureError):
        characterize.trip_from_ramp(residues, [VDD] * 8, VDD)
    with pytest.raises(measure.MeasureError):
        characterize.trip_from_ramp(residues, [-VDD, VDD] * 4, VDD)
    with pytest.raises(measure.MeasureError):
        characterize.trip_from_ramp(residues, [VDD] * 4 + [-VDD] * 4, VDD)


def test_trip_refuses_an_undecided_output_or_a_falling_ramp():
    residues = [-2e-3 + 0.25e-3 * k for k in range(8)]
    with pytest.raises(measure.MeasureError):
        characterize.trip_from_ramp(residues, [-VDD] * 4 + [0.1] + [VDD] * 3, VDD)
    with pytest.raises(measure.MeasureError):
        characterize.trip_from_ramp(residues[::-1], [-VDD] * 4 + [VDD] * 4, VDD)
    with pytest.raises(measure.MeasureError):
        characterize.trip_from_ramp(residues, [-VDD] * 4 + [VDD] * 3, VDD)


# DRIVER CHARGE
def driver_figures(extra_rise=2e-15, extra_fall=-0.5e-15, plate=30e-15, wire=1e-15, vdec=0.8):
    found = {}
    for kind in "ab":
        for name in drivedeck.SIZES:
            for edge in ("set", "clear"):
                rising = (kind == "a") == (edge == "clear")
                sign = 1 if rising else -1
                tag = f"q_{kind}{name}_{edge}"
                found[f"{tag}_top"] = sign * plate * vdec
                found[f"{tag}_wire"] = sign * wire * vdec
                # ngspice's source current is negative while the source delivers charge
                delivered = (plate + wire) * vdec + extra_rise if rising else extra_fall
                found[f"{tag}_vdec"] = -delivered
    return found


def test_driver_charge_takes_off_the_plate_on_a_rise_only():
    table = drivedeck.extra_charge(driver_figures(), 0.8)
    assert table[("A", "64", "clear")] == pytest.approx(2e-15, abs=1e-20)
    assert table[("B", "64", "set")] == pytest.approx(2e-15, abs=1e-20)
    assert table[("A", "64", "set")] == pytest.approx(-0.5e-15, abs=1e-20)
    assert table[("B", "1", "clear")] == pytest.approx(-0.5e-15, abs=1e-20)


def test_driver_charge_with_a_missing_figure_fails():
    found = driver_figures()
    del found["q_b32_set_top"]
    with pytest.raises(measure.MeasureError):
        drivedeck.extra_charge(found, 0.8)


# TOP-PLATE LOAD AND SHARE RELEASE
def _synthetic_cases(design):
    from quesar import adc
    cases = []
    for vin in characterize.FRONT_INPUTS:
        bits = adc.convert(design, 0.6 + vin / 2, 0.6 - vin / 2, 0.8).bits
        step = abs(adc.convert(design, 0.6 + vin / 2, 0.6 - vin / 2, 0.8, forced=bits).residue[1] -
                   adc.convert(design, 0.6 + vin / 2, 0.6 - vin / 2, 0.8, forced=bits).residue[0])
        cases.append((vin, 0.8, bits, step))
    return cases


def test_top_load_fit_recovers_known_load_curvature_and_release():
    from dataclasses import replace
    from quesar import adc
    base = replace(adc.nominal(), front=(0.86, 0.0, 0.677), top_center=0.677)
    truth = replace(base, top_parasitic=base.top_parasitic + 4e-15, top_curvature=60e-15, release=0.005)
    load, curvature, release = characterize._fit_top_load(base, _synthetic_cases(truth))
    assert load == pytest.approx(4e-15, rel=0.02)
    assert curvature == pytest.approx(60e-15, rel=0.05)
    assert release == pytest.approx(0.005, rel=0.02)
    # a release of the other sign is found with its sign
    truth = replace(truth, release=-0.003)
    assert characterize._fit_top_load(base, _synthetic_cases(truth))[2] == pytest.approx(-0.003, rel=0.02)


def test_release_moves_the_first_step_not_the_read_input():
    from dataclasses import replace
    from quesar import adc
    base = replace(adc.nominal(), front=(0.86, 0.0, 0.677), top_center=0.677)
    plain = adc.convert(base, 0.8, 0.4, 0.8, forced=[1])
    moved = adc.convert(replace(base, release=0.01), 0.8, 0.4, 0.8, forced=[1])
    assert moved.residue[0] == pytest.approx(plain.residue[0], abs=1e-12)
    # the held 0.344 V grows by 1% before the first step
    assert moved.residue[1] - plain.residue[1] == pytest.approx(0.01 * 0.86 * 0.4, rel=0.02)


def test_top_load_fit_needs_three_inputs():
    from dataclasses import replace
    from quesar import adc
    base = replace(adc.nominal(), front=(0.86, 0.0, 0.677), top_center=0.677)
    with pytest.raises(characterize.SimulationError):
        characterize._fit_top_load(base, _synthetic_cases(base)[:2])


# COMPARATOR MEMORY
def memory_rows(trips, leads, trials=5, spread=1e-3):
    """Bisection-like rows of every pair: small residues spread about the pair's trip point and
    decided by it, each led by the pair's lead residue."""
    rows = []
    for pair, (trip, lead) in enumerate(zip(trips, leads)):
        for k in range(trials):
            small = trip + spread * (k - trials // 2 + 0.25) / trials
            rows.append((pair, lead, small, VDD if small > trip else -VDD))
    return rows


TRIPS = (0.1e-3, 0.9e-3, 0.4e-3)
LEADS = (-0.4e-3, -0.172, -0.022)


def test_pair_trip_is_midway_between_the_nearest_decisions():
    found = characterize.pair_trips(memory_rows(TRIPS, LEADS), VDD, pairs=3, trials=5)
    # small residues at trip - 0.35, -0.15, +0.05, +0.25, +0.45 mV: midway between -0.15 and +0.05
    for (lead, trip), known, known_lead in zip(found, TRIPS, LEADS):
        assert trip == pytest.approx(known - 0.05e-3, abs=1e-12)
        assert lead == known_lead


def test_memory_shift_against_each_block_reference():
    below = [(-0.5e-3, 0.5e-3), (-0.172, 0.4e-3), (-0.022, 0.45e-3)]
    above = [(-0.6e-3, -0.5e-3), (0.172, -0.2e-3), (0.022, -0.6e-3)]
    memory = characterize.trip_memory([below, above])
    found = dict((round(x * 1e6), y) for x, y in memory)
    assert found[round(-0.1725e6)] == pytest.approx(-0.1e-3, abs=1e-12)
    assert found[round(-0.0225e6)] == pytest.approx(-0.05e-3, abs=1e-12)
    assert found[round(0.1725e6)] == pytest.approx(0.3e-3, abs=1e-12)
    assert found[round(0.0225e6)] == pytest.approx(-0.1e-3, abs=1e-12)
    # the references: overdrives -1.0 and -0.1 mV, at shift zero between them
    assert found[round(-0.55e-3 * 1e6)] == 0.0
    assert len(memory) == 5
    assert list(memory) == sorted(memory)


def test_memory_fit_takes_rows_and_blocks_in_any_order():
    rows = memory_rows(TRIPS, LEADS)
    forward = characterize.pair_trips(rows, VDD, pairs=3, trials=5)
    assert characterize.pair_trips(rows[::-1], VDD, pairs=3, trials=5) == forward
    assert characterize.pair_trips(rows[1::2] + rows[::2], VDD, pairs=3, trials=5) == forward
    other = [(-0.6e-3, -0.5e-3), (0.172, -0.2e-3)]
    assert characterize.trip_memory([forward, other]) == characterize.trip_memory([other, forward])


def test_memory_fit_refuses_garbled_rows():
    rows = memory_rows(TRIPS, LEADS)
    with pytest.raises(measure.MeasureError):
        characterize.pair_trips(rows[:-1], VDD, pairs=3, trials=5)
    with pytest.raises(measure.MeasureError):
        characterize.pair_trips(rows + [(3, 0.0, 0.0, VDD)], VDD, pairs=3, trials=5)
    undecided = [row if k else (row[0], row[1], row[2], 0.2) for k, row in enumerate(rows)]
    with pytest.raises(measure.MeasureError):
        characterize.pair_trips(undecided, VDD, pairs=3, trials=5)
    one_way = [(pair, lead, small, VDD) for pair, lead, small, _ in rows]
    with pytest.raises(measure.MeasureError):
        characterize.pair_trips(one_way, VDD, pairs=3, trials=5)
    crossed = [(pair, lead, small, -decision if pair == 1 else decision) for pair, lead, small, decision in rows]
    with pytest.raises(measure.MeasureError):
        characterize.pair_trips(crossed, VDD, pairs=3, trials=5)


def test_block_states_are_unbalanced_either_way():
    from quesar import adc
    design = adc.nominal()
    below, above = characterize.block_imbalance(design, False), characterize.block_imbalance(design, True)
    assert below == pytest.approx(-above, abs=1e-12)
    # step 1, 2, 5 and 9 of 256 + 1.5 units on each side: (64 + 32 + 4) * 2 + 1 units of 257.5
    assert below == pytest.approx(-(200 + 1) / 257.5, rel=0.01)


def test_memory_lines_are_read_and_a_garbled_one_fails():
    from quesar_sim import memorydeck
    text = "noise\nmemory trial 0 pair 2 lead -0.172 small 0.000431 decision 1.19\n"
    assert memorydeck.trials(text) == [(2, -0.172, 0.000431, 1.19)]
    with pytest.raises(ValueError):
        memorydeck.trials("memory trial 0 pair 2 lead -0.172 small decision 1.19\n")
    with pytest.raises(characterize.SimulationError):
        characterize.read_memory("memory trial 0 pair x lead 1 small 1 decision 1\n", VDD, False)


def test_memory_deck_has_a_pair_for_each_step_on_each_side():
    from quesar_sim import memorydeck
    for higher in (False, True):
        names = [name for name, _ in memorydeck.pairs(higher)]
        assert names[0] == "reference"
        assert len(names) == 1 + len(memorydeck.LEADS)
        text = memorydeck.deck(0.68, higher)
        assert text.count("echo memory trial") == len(names)
    # a P-higher lead clears the X control: the residue sits one step higher before the small decision
    assert memorydeck.control(2, True) == "DX6" and memorydeck.control(9, False) == "MY1"
    assert memorydeck.held(False) == ["DY7", "DY6", "DY3", "MY1"]


# CHARGING PHASE
def front_file(tmp_path, chg_late=False):
    """A front.txt of a charged frame: VDEC rises from empty over the charging phase while CHG is
    high, TRK tracks the frame and falls once at its sampling instant."""
    import numpy as np
    from quesar_sim import frontdeck
    cycle = frontdeck.CYCLE
    start = frontdeck.CHARGED_START
    stop = start + 32 * cycle
    time = np.arange(0.0, stop, 1e-9)
    armed = frontdeck.CHARGE_FROM + 2 * cycle
    done = frontdeck.CHARGED_START - (1 if chg_late else 10) * cycle
    vdec = np.clip((time - armed) / (done - armed), 0.0, 1.0) * 0.81
    chg = np.where((time > armed) & (time < done), VDD, 0.0)
    trk = np.where((time > start) & (time < start + 20 * cycle), VDD, 0.0)
    zero = np.zeros_like(time)
    columns = [zero + 0.6, zero + 0.6, vdec, trk, zero, zero, zero, chg]
    data = np.column_stack([value for column in columns for value in (time, column)])
    folder = tmp_path / "front"
    folder.mkdir()
    np.savetxt(folder / "front.txt", data)
    return folder


def test_front_reads_vdec_from_empty_and_at_sampling(tmp_path):
    from quesar_sim import frontdeck
    table = characterize.read_front(front_file(tmp_path), VDD)
    cycle = frontdeck.CYCLE
    armed = frontdeck.CHARGE_FROM + 2 * cycle
    done = frontdeck.CHARGED_START - 10 * cycle
    first = frontdeck.CHARGE_FROM + 21 * cycle
    assert table["sampling"] == pytest.approx(frontdeck.CHARGED_START + 20 * cycle, abs=1e-9)
    assert table["empty"] == pytest.approx(0.81 * (first - armed) / (done - armed), abs=1e-4)
    assert table["vdec_sampling"] == pytest.approx(0.81, abs=1e-9)


def test_front_with_chg_high_at_the_end_of_charging_fails(tmp_path):
    with pytest.raises(characterize.SimulationError):
        characterize.read_front(front_file(tmp_path, chg_late=True), VDD)


def test_front_with_a_missing_column_fails(tmp_path):
    import numpy as np
    folder = front_file(tmp_path)
    data = np.loadtxt(folder / "front.txt")
    np.savetxt(folder / "front.txt", data[:, :14])
    with pytest.raises(characterize.SimulationError):
        characterize.read_front(folder, VDD)


def ramp_file(tmp_path, decision):
    """A front.txt whose frame is followed by the trip-point ramp: the residue rises through every
    evaluation and the comparator output is `decision` volts throughout."""
    import numpy as np
    from quesar_sim import frontdeck
    folder = front_file(tmp_path)
    data = np.loadtxt(folder / "front.txt")
    cycle = frontdeck.CYCLE
    start = frontdeck.CHARGED_START
    time = np.arange(0.0, start + 20 * cycle + (12 + characterize.TRIP_CLOCKS) * cycle, 1e-9)
    rows = np.column_stack([np.interp(time, data[:, 0], data[:, 2 * k + 1]) for k in range(8)])
    rows[:, 0] = 0.6 + 0.0164 + 1e-6 * (time - start) / cycle
    rows[:, 4] = decision
    np.savetxt(folder / "front.txt", np.column_stack([value for column in rows.T for value in (time, column)]))
    return folder


def test_a_frame_beyond_its_ramp_gives_no_trip_and_its_residue(tmp_path):
    table = characterize.read_front(ramp_file(tmp_path, VDD), VDD, characterize.TRIP_CLOCKS)
    assert table["trip"] is None
    assert table["beyond"][0] == pytest.approx(0.0164, abs=1e-4)


def test_an_undecided_ramp_still_fails(tmp_path):
    with pytest.raises(characterize.measure.MeasureError):
        characterize.read_front(ramp_file(tmp_path, 0.1), VDD, characterize.TRIP_CLOCKS)

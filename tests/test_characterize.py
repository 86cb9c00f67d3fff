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

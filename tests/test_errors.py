import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from quesar import adc, errors  # noqa: E402
from quesar.errors import AREA  # noqa: E402

KIT_LINES = """.param mm_ok=1
.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
  C1 1 MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
"""


def kit(tmp_path, text):
    path = tmp_path / errors.MISMATCH_LIB
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path


def test_ktc_of_one_picofarad_at_27_c():
    assert errors.ktc_sigma(27.0, 1e-12) == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / 1e-12), rel=1e-9)
    assert errors.ktc_sigma(105.0, 0.6e-12) > errors.ktc_sigma(-40.0, 0.6e-12)
    with pytest.raises(ValueError):
        errors.ktc_sigma(27.0, 0.0)


def test_coefficient_is_read_from_the_kit_model(tmp_path):
    assert errors.mim_coefficient(kit(tmp_path, KIT_LINES)) == pytest.approx(0.01)


def test_the_installed_kit_gives_a_coefficient():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    assert 0.001 < errors.mim_coefficient(root) < 0.1


def test_a_kit_model_of_another_form_fails(tmp_path):
    with pytest.raises(ValueError):
        errors.mim_coefficient(kit(tmp_path, KIT_LINES.replace("/sqrt(l*w*1e12)", "")))
    with pytest.raises(OSError):
        errors.mim_coefficient(tmp_path / "missing")


def test_mismatch_sigma_follows_the_area():
    design = adc.nominal()
    generator = np.random.default_rng(3)
    draws = [errors.mismatch(design, 0.01, generator) for _ in range(3000)]
    for name, farads in (("A1P", design.split[0]), ("A8N", design.split[7])):
        expected = 0.01 / math.sqrt(farads / AREA["typ"])
        assert np.std([d[name] for d in draws]) == pytest.approx(expected, rel=0.06)
    assert set(draws[0]) == set(adc.element_names())


def test_a_larger_first_capacitor_on_p_makes_a_larger_first_step():
    design = adc.nominal()
    bits = [1] * 11
    nominal = adc.step_sizes(design, bits, 0.8)[0]
    larger = adc.step_sizes(replace_mismatch(design, {"A1P": 0.01}), bits, 0.8)[0]
    smaller = adc.step_sizes(replace_mismatch(design, {"A1P": -0.01}), bits, 0.8)[0]
    assert 0.001 < larger / nominal - 1 < 0.01
    assert -0.01 < smaller / nominal - 1 < -0.001


def replace_mismatch(design, table):
    from dataclasses import replace
    return replace(design, mismatch=table)


def test_noise_draws_are_repeatable_and_zero_when_off():
    first = errors.Noise(np.random.default_rng(5), 1e-4, 2e-4, 0.0)
    second = errors.Noise(np.random.default_rng(5), 1e-4, 2e-4, 0.0)
    assert [first.sampled(), first.decision(), first.reservoir()] == [second.sampled(), second.decision(), 0.0]


# TRIP POINT
def test_trip_point_follows_imbalance_and_previous_overdrive():
    from dataclasses import replace
    design = replace(adc.nominal(), trip=((0.5, 1e-3), (-0.5, -1e-3)),
                     trip_memory=((0.17, -0.2e-3), (-0.17, 0.8e-3), (-0.5e-3, 0.0)))
    assert adc.trip_point(design, 0.0) == pytest.approx(0.0, abs=1e-12)
    assert adc.trip_point(design, 0.25) == pytest.approx(0.5e-3, abs=1e-12)
    assert adc.trip_point(design, 0.0, -0.5e-3) == pytest.approx(0.0, abs=1e-12)
    assert adc.trip_point(design, 0.0, -0.17) == pytest.approx(0.8e-3, abs=1e-12)
    assert adc.trip_point(design, 0.0, 0.17) == pytest.approx(-0.2e-3, abs=1e-12)
    assert adc.trip_point(design, 0.25, -0.3) == pytest.approx(1.3e-3, abs=1e-12)
    # between points the shift is linear in the overdrive
    middle = (-0.17 - 0.5e-3) / 2
    assert adc.trip_point(design, 0.0, middle) == pytest.approx(0.4e-3, abs=1e-12)
    assert adc.trip_point(replace(design, trip_memory=None), 0.0, -0.17) == pytest.approx(0.0, abs=1e-12)


def test_conversion_takes_the_memory_of_the_previous_decision():
    from dataclasses import replace
    design = adc.nominal()
    # an input whose third residue is +0.3 mV after two N decisions, the second one large
    third = lambda vin: adc.convert(design, 0.6 + vin / 2, 0.6 - vin / 2, 0.8, forced=[0, 0]).residue[2]
    low, high = -0.7, -0.5
    slope = (third(high) - third(low)) / (high - low)
    vin = low + (0.3e-3 - third(low)) / slope
    plain = adc.convert(design, 0.6 + vin / 2, 0.6 - vin / 2, 0.8)
    assert plain.residue[2] == pytest.approx(0.3e-3, abs=1e-6)
    assert plain.residue[1] < -0.1
    assert plain.bits[:3] == [0, 0, 1]
    # after a large N decision the trip point moves up by 0.8 mV: the third decision turns to N
    shifted = replace(design, trip_memory=((-0.4, 0.8e-3), (-0.01, 0.8e-3), (0.01, -0.8e-3), (0.4, -0.8e-3)))
    moved = adc.convert(shifted, 0.6 + vin / 2, 0.6 - vin / 2, 0.8)
    assert moved.bits[:3] == [0, 0, 0]
    # the opposite shift leaves it P
    other = replace(design, trip_memory=((-0.4, -0.8e-3), (0.4, 0.8e-3)))
    assert adc.convert(other, 0.6 + vin / 2, 0.6 - vin / 2, 0.8).bits[:3] == [0, 0, 1]


def test_share_noise_of_known_capacitors():
    # 100 fF share on a 400 fF top plate at 27 C, gain 0.8: precharge kT*CX/(CT+CX)^2 and partition
    # kT*CX/(CT*(CT+CX)), each side, two sides, referred through the gain
    thermal = errors.BOLTZMANN * 300.15
    expected = math.sqrt(2 * (thermal * 100e-15 / 500e-15 ** 2 + thermal * 100e-15 / (400e-15 * 500e-15))) / 0.8
    assert errors.share_sigma(27, 100e-15, 400e-15, 0.8) == pytest.approx(expected, rel=1e-12)
    assert errors.share_sigma(27, 100e-15, 400e-15, 0.8) == pytest.approx(108.0e-6, rel=0.01)
    # a gain twice as large halves it; a larger top plate lowers it
    assert errors.share_sigma(27, 100e-15, 400e-15, 1.6) == pytest.approx(expected / 2)
    assert errors.share_sigma(27, 100e-15, 800e-15, 0.8) < expected
    for bad in ((27, 0, 400e-15, 0.8), (27, 100e-15, -1e-15, 0.8), (27, 100e-15, 400e-15, 0)):
        with pytest.raises(ValueError):
            errors.share_sigma(*bad)


def test_quantization_of_an_lsb():
    assert errors.quantization(1.6 / 1024) == pytest.approx(451.05e-6, rel=1e-4)
    assert errors.quantization(2e-3) == pytest.approx(2 * errors.quantization(1e-3))
    with pytest.raises(ValueError):
        errors.quantization(0)

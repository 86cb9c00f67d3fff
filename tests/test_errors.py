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

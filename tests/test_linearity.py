"""DNL and INL from a ramp's code histogram: known answers, a wide and a missing code, and bad input."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from quesar import linearity  # noqa: E402

LEVELS = 16


def ramp(edges, per_lsb=64):
    """Codes of a uniform ramp through a quantizer with the given transition levels (in LSB)."""
    inputs = np.linspace(-2, LEVELS + 1, (LEVELS + 3) * per_lsb, endpoint=False)
    return np.searchsorted(edges, inputs, side="right")


def test_ideal_quantizer_is_flat():
    dnl, inl = linearity.histogram(ramp(np.arange(1, LEVELS)), LEVELS)
    assert np.max(np.abs(dnl)) < 1e-12 and np.max(np.abs(inl)) < 1e-12


def test_wide_code_raises_dnl_and_bends_inl():
    edges = np.arange(1, LEVELS).astype(float)
    edges[6] += 0.5                      # code 6 half an LSB wider, code 7 half narrower
    dnl, inl = linearity.histogram(ramp(edges), LEVELS)
    assert dnl[5] == pytest.approx(0.5, abs=0.02) and dnl[6] == pytest.approx(-0.5, abs=0.02)
    assert inl[6] == pytest.approx(0.5, abs=0.02) and inl[7] == pytest.approx(0.0, abs=0.02)
    assert linearity.worst(dnl) == pytest.approx(0.5, abs=0.02)


def test_missing_code_reads_minus_one():
    edges = np.arange(1, LEVELS).astype(float)
    edges[9] = edges[8]                  # code 9 never appears
    dnl, _ = linearity.histogram(ramp(edges), LEVELS)
    assert dnl[8] == pytest.approx(-1.0, abs=1e-9)


def test_worst_keeps_sign_in_either_order():
    assert linearity.worst([0.2, -0.7, 0.5]) == -0.7
    assert linearity.worst([0.7, -0.2, -0.5]) == 0.7


@pytest.mark.parametrize("codes", [[], [0, 3, 99], [0.5, 1, 15], [1, 2, 3, 15], [[0, 15]]])
def test_bad_input_fails(codes):
    with pytest.raises(ValueError):
        linearity.histogram(codes, LEVELS)

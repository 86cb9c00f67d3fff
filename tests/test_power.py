import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import power_post  # noqa: E402
from quesar import measure  # noqa: E402

VDD = 1.2


def frames(glitch=False, analog=50e-6, logic=20e-6):
    t = np.linspace(0, 4.2e-6, 42001)
    phase = (t - 0.1e-6) % 1e-6
    trk = np.where((t > 0.1e-6) & (phase < 0.625e-6), VDD, 0.0)
    columns = [t, -np.full_like(t, analog), t, -np.full_like(t, logic), t, trk]
    for k in range(power_post.CONTROLS):
        wave = np.where((t > 0.1e-6) & (phase > 0.7e-6), VDD, 0.0)
        if glitch and k == 5:
            wave = np.where((phase > 0.65e-6) & (phase < 0.66e-6), VDD, wave)
        columns += [t, wave]
    return np.column_stack(columns)


def test_power_of_known_currents():
    found = power_post.figures(frames(analog=50e-6, logic=20e-6), VDD)
    assert found["analog_uw"] == pytest.approx(60, rel=1e-3)
    assert found["logic_uw"] == pytest.approx(24, rel=1e-3)
    assert found["total_uw"] == pytest.approx(84, rel=1e-3)
    assert found["control_max_rises"] == 1


def test_supplies_are_not_swapped():
    found = power_post.figures(frames(analog=10e-6, logic=30e-6), VDD)
    assert found["logic_uw"] > found["analog_uw"]


def test_a_glitching_control_is_counted():
    assert power_post.figures(frames(glitch=True), VDD)["control_max_rises"] == 2


def test_short_or_garbled_record_fails():
    with pytest.raises(measure.MeasureError):
        power_post.figures(frames()[:, :10], VDD)
    with pytest.raises(measure.MeasureError):
        power_post.figures(frames()[:15000], VDD)

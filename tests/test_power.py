import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from quesar import measure, supply  # noqa: E402

VDD = 1.2
FRAME = 1e-6
TRACK = 0.625e-6


def record(currents, glitch=False):
    """i(VDDD), TRK and the controls of four frames, each frame with its own supply current; TRK
    is high for the first 0.625 us of each frame and every control rises once after it."""
    t = np.linspace(0, 4.2e-6, 84001)
    frame = np.clip(((t - 0.1e-6) // FRAME).astype(int), 0, len(currents) - 1)
    phase = (t - 0.1e-6) % FRAME
    trk = np.where((t > 0.1e-6) & (phase < TRACK), VDD, 0.0)
    current = -np.asarray(currents)[frame]
    columns = [t, current, t, trk]
    for k in range(len(supply.CONTROL_NAMES)):
        wave = np.where((t > 0.1e-6) & (phase > 0.7e-6), VDD, 0.0)
        if glitch and k == 5:
            wave = np.where((phase > 0.65e-6) & (phase < 0.66e-6), VDD, wave)
        columns += [t, wave]
    return np.column_stack(columns)


def test_power_averages_frames_two_and_three():
    found = supply.logic_figures(record([100e-6, 20e-6, 40e-6, 500e-6, 500e-6]), VDD)
    assert found["logic_uw"] == pytest.approx(VDD * 30, rel=2e-3)
    assert found["control_max_rises"] == 1


def test_window_starts_at_the_rising_edge_of_trk():
    # a window from TRK's falling edges would take 375 ns of frame 4 at 500 uA
    found = supply.logic_figures(record([0.0, 10e-6, 10e-6, 500e-6, 500e-6]), VDD)
    assert found["logic_uw"] == pytest.approx(VDD * 10, rel=2e-3)


def test_a_glitching_control_is_counted():
    assert supply.logic_figures(record([10e-6] * 5, glitch=True), VDD)["control_max_rises"] == 2


def test_short_or_garbled_record_fails():
    with pytest.raises(measure.MeasureError):
        supply.logic_figures(record([10e-6] * 5)[:, :10], VDD)
    with pytest.raises(measure.MeasureError):
        supply.logic_figures(record([10e-6] * 5)[:50000], VDD)
    garbled = record([10e-6] * 5)
    garbled[100, 1] = np.nan
    with pytest.raises(measure.MeasureError):
        supply.logic_figures(garbled, VDD)


def test_window_can_start_at_the_first_frame():
    found = supply.logic_figures(record([7e-6, 7e-6, 100e-6, 500e-6, 500e-6]), VDD, first=0)
    assert found["logic_uw"] == pytest.approx(VDD * 7, rel=2e-3)


def test_window_of_one_frame():
    found = supply.logic_figures(record([7e-6, 30e-6, 100e-6, 500e-6, 500e-6]), VDD, first=0, frames=1)
    assert found["logic_uw"] == pytest.approx(VDD * 7, rel=2e-3)
    found = supply.logic_figures(record([7e-6, 30e-6, 100e-6, 500e-6, 500e-6]), VDD, first=1, frames=1)
    assert found["logic_uw"] == pytest.approx(VDD * 30, rel=2e-3)


def test_window_longer_than_the_record_fails():
    with pytest.raises(measure.MeasureError):
        supply.logic_figures(record([10e-6] * 5)[:30000], VDD, first=0, frames=2)

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from quesar import spectrum  # noqa: E402
from quesar.measure import MeasureError  # noqa: E402

POINTS = 4096
CYCLES = 67
AMPLITUDE = 0.9


def tone(cycles=CYCLES, amplitude=AMPLITUDE, levels=None):
    """Carrier plus harmonics given as {order: (dBc, factor)}, the factor scaling the harmonic's
    amplitude after the level is set."""
    record = spectrum.sine_input(POINTS, cycles, amplitude, offset=0.5, phase=0.3)
    for order, (level, factor) in (levels or {}).items():
        height = factor * amplitude * 10 ** (level / 20)
        record = record + spectrum.sine_input(POINTS, order * cycles, height, phase=0.7 * order)
    return record


# CLOSED FORM
def test_figures_of_a_sine_with_harmonics_and_noise():
    noise = np.random.default_rng(7).normal(0, 2e-4, POINTS)

    # Take the noise out of DC, the carrier and both harmonic bins, so that no cross term
    # remains and the closed form below is exact rather than true on average.
    k = np.arange(POINTS)
    noise -= noise.mean()
    for index in (CYCLES, 2 * CYCLES, 3 * CYCLES):
        for basis in (np.sin(2 * np.pi * index * k / POINTS), np.cos(2 * np.pi * index * k / POINTS)):
            noise -= basis * (noise @ basis) / (basis @ basis)

    record = tone(levels={2: (-70, 1), 3: (-80, 1)}) + noise
    result = spectrum.analyse(record, CYCLES)

    signal = AMPLITUDE**2 / 2
    second = signal * 1e-7
    third = signal * 1e-8
    sndr = 10 * math.log10(signal / (second + third + np.mean(noise**2)))
    assert result["signal_bin"] == CYCLES
    assert result["signal_power"] == pytest.approx(signal, rel=1e-9)
    assert result["sndr_db"] == pytest.approx(sndr, abs=0.01)
    assert result["sfdr_db"] == pytest.approx(70, abs=0.01)
    assert result["spur_bin"] == 2 * CYCLES
    assert result["thd_db"] == pytest.approx(10 * math.log10(signal / (second + third)), abs=0.01)
    assert result["harmonic_db"][:2] == pytest.approx([-70, -80], abs=0.01)
    assert len(result["harmonic_db"]) == 8
    assert result["enob"] == pytest.approx((sndr - 1.76) / 6.02, abs=0.002)

    # the noise must count, not only the harmonics
    assert sndr < 10 * math.log10(signal / (second + third)) - 1


# WORST SPUR
@pytest.mark.parametrize("second, third, spur", [(-70, -80, 2), (-80, -70, 3)])
def test_sfdr_takes_the_larger_spur(second, third, spur):
    result = spectrum.analyse(tone(levels={2: (second, 1), 3: (third, 1)}), CYCLES)
    assert result["spur_bin"] == spur * CYCLES
    assert result["sfdr_db"] == pytest.approx(70, abs=0.01)
    assert result["harmonic_db"][:2] == pytest.approx([second, third], abs=0.01)


def test_aliased_harmonic_is_found_at_its_folded_bin():
    cycles = 2047
    result = spectrum.analyse(tone(cycles, levels={2: (-70, 1), 3: (-90, 1)}), cycles)
    assert result["spur_bin"] == 2  # 2 * 2047 = 4094, folded to 4096 - 4094
    assert result["sfdr_db"] == pytest.approx(70, abs=0.01)
    assert result["harmonic_db"][:2] == pytest.approx([-70, -90], abs=0.01)


# SCALE AND SIGN
def test_doubled_harmonic_moves_sfdr_by_six_db():
    single = spectrum.analyse(tone(levels={3: (-70, 1)}), CYCLES)
    double = spectrum.analyse(tone(levels={3: (-70, 2)}), CYCLES)
    assert single["sfdr_db"] - double["sfdr_db"] == pytest.approx(6.02, abs=0.01)


def test_harmonic_and_carrier_sign_leave_the_figures_alone():
    names = ("sndr_db", "sfdr_db", "thd_db", "signal_power")
    upright = spectrum.analyse(tone(levels={2: (-70, 1), 3: (-80, 1)}), CYCLES)
    flipped = spectrum.analyse(tone(levels={2: (-70, -1), 3: (-80, 1)}), CYCLES)
    inverted = spectrum.analyse(tone(amplitude=-AMPLITUDE, levels={2: (-70, 1), 3: (-80, 1)}), CYCLES)
    for result in (flipped, inverted):
        assert result["signal_bin"] == CYCLES
        assert result["spur_bin"] == 2 * CYCLES
        assert [result[name] for name in names] == pytest.approx([upright[name] for name in names], rel=1e-6)


# COHERENT BIN
def test_coherent_bin_is_odd_and_nearest():
    assert spectrum.coherent_bin(4096, 1e6, 490e3) == 2007      # 2007.04 bins
    assert spectrum.coherent_bin(4096, 1e6, 490.2e3) == 2007    # 2007.86, the even 2008 skipped
    assert spectrum.coherent_bin(4096, 1e6, 490.3e3) == 2009    # 2008.27, nearer 2009 than 2007
    assert spectrum.coherent_bin(4096, 1e6, 499.9e3) == 2047    # 2047.59, kept below Nyquist
    assert spectrum.coherent_bin(24, 24.0, 9.2) == 11           # the odd 9 shares a factor with 24


@pytest.mark.parametrize("points, frequency", [(4096, 0), (4096, -1e3), (4096, 500e3), (4096, 600e3),
                                               (8, 100e3), (4096.0, 100e3)])
def test_coherent_bin_refuses_nonsense(points, frequency):
    with pytest.raises(MeasureError):
        spectrum.coherent_bin(points, 1e6, frequency)


# GARBLED RECORDS
@pytest.mark.parametrize("record, cycles, reason", [
    ([], CYCLES, "shorter"),
    (np.where(np.arange(POINTS) == 9, np.nan, tone()), CYCLES, "non-finite"),
    (tone().reshape(64, 64), CYCLES, "one-dimensional"),
    (spectrum.sine_input(1000, 67, 1.0), 67, "power of two"),
    (np.full(POINTS, 512.0), CYCLES, "constant"),
    (tone(68), 68, "co-prime"),
    (tone(), 0, "outside"),
    (tone(), POINTS // 2, "outside"),
    (tone(), 69, "largest bin"),
])
def test_garbled_record_fails(record, cycles, reason):
    with pytest.raises(MeasureError, match=reason):
        spectrum.analyse(record, cycles)

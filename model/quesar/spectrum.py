import math
import operator

import numpy as np

from .measure import MeasureError

SHORTEST = 16


def _integer(value, name):
    try:
        return operator.index(value)
    except TypeError:
        raise MeasureError(f"{name} {value!r} is not an integer")


def _ratio_db(power, reference):
    if reference == 0:
        return math.inf
    if power == 0:
        return -math.inf
    return 10 * math.log10(power / reference)


def coherent_bin(points, rate, frequency):
    """Bin nearest to the frequency whose count of cycles is co-prime with the record length."""
    points = _integer(points, "record length")
    if points < SHORTEST:
        raise MeasureError(f"record of {points} points is shorter than {SHORTEST}")
    if not math.isfinite(rate) or rate <= 0:
        raise MeasureError(f"sample rate {rate!r} is not a positive number")
    if not math.isfinite(frequency) or not 0 < frequency < rate / 2:
        raise MeasureError(f"{frequency!r} Hz lies outside 0 to {rate / 2:g} Hz")

    # bins strictly below Nyquist
    bins = np.arange(1, (points + 1) // 2)
    bins = bins[np.gcd(bins, points) == 1]
    target = frequency * points / rate
    return int(bins[np.argmin(np.abs(bins - target))])


def sine_input(points, cycles, amplitude, offset=0.0, phase=0.0):
    points = _integer(points, "record length")
    if points < 1:
        raise MeasureError(f"record of {points} points is empty")
    k = np.arange(points)
    return amplitude * np.sin(2 * np.pi * cycles * k / points + phase) + offset


def _check(record, cycles, harmonics):
    try:
        record = np.asarray(record, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"record is not numeric: {error}")
    if record.ndim != 1:
        raise MeasureError(f"record of shape {record.shape} is not one-dimensional")
    points = len(record)
    if points < SHORTEST:
        raise MeasureError(f"record of {points} points is shorter than {SHORTEST}")
    if points & (points - 1):
        raise MeasureError(f"record length {points} is not a power of two")
    if not np.all(np.isfinite(record)):
        raise MeasureError("record holds a non-finite value")
    if np.all(record == record[0]):
        raise MeasureError("record is constant")

    cycles = _integer(cycles, "cycle count")
    if not 1 <= cycles < points // 2:
        raise MeasureError(f"{cycles} cycles lie outside 1 to {points // 2 - 1}")
    if math.gcd(cycles, points) != 1:
        raise MeasureError(f"{cycles} cycles are not co-prime with {points} points")

    # A limit of half the length keeps every harmonic off DC, off the carrier and off each other.
    harmonics = _integer(harmonics, "harmonic count")
    if not 2 <= harmonics <= points // 2:
        raise MeasureError(f"harmonic count {harmonics} lies outside 2 to {points // 2}")
    return record, cycles, harmonics


def _folded_bin(index, points):
    index %= points
    return min(index, points - index)


def analyse(record, cycles, harmonics=9):
    """Signal, noise and distortion figures of a coherent sine record (codes or volts)."""
    record, cycles, harmonics = _check(record, cycles, harmonics)
    points = len(record)

    # One-sided power, scaled so that a sine of amplitude A reads A^2/2 in its bin and the bins
    # sum to the variance of the record. Nyquist is not doubled because it has no mirror.
    power = np.abs(np.fft.rfft(record - np.mean(record))) ** 2 / points**2
    power[1:-1] *= 2
    power[0] = 0.0

    largest = int(np.argmax(power))
    if largest != cycles:
        raise MeasureError(f"largest bin is {largest}, not the carrier at {cycles}")
    signal = float(power[cycles])

    # noise and distortion
    rest = power.copy()
    rest[cycles] = 0.0
    spur = int(np.argmax(rest))
    noise = float(np.sum(rest))
    sndr = _ratio_db(signal, noise)

    # harmonics
    levels = [float(power[_folded_bin(order * cycles, points)]) for order in range(2, harmonics + 1)]
    distortion = sum(levels)

    return dict(
        signal_bin=cycles,
        signal_power=signal,
        sndr_db=sndr,
        sfdr_db=_ratio_db(signal, float(rest[spur])),
        spur_bin=spur,
        thd_db=_ratio_db(signal, distortion),
        harmonic_db=[_ratio_db(level, signal) for level in levels],
        enob=(sndr - 1.76) / 6.02,
    )

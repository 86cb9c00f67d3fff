import numpy as np


class MeasureError(ValueError):
    pass


def _check(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise MeasureError(f"waveform shapes {time.shape} and {signal.shape} do not match")
    if not np.all(np.isfinite(signal)) or not np.all(np.isfinite(time)):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, signal


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level upwards (or downwards), linearly interpolated."""
    time, signal = _check(time, signal)
    below = signal < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return list(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def sample(time, signal, at):
    time, signal = _check(time, signal)
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"{at:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(at, time, signal))


def average(time, signal, start, stop):
    """Time average of the signal from start to stop (trapezoidal)."""
    time, signal = _check(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def word(levels, threshold):
    """Integer of a bus sampled at one instant, most significant bit first."""
    value = 0
    for level in levels:
        if not np.isfinite(level):
            raise MeasureError("bus bit is not a number")
        value = 2 * value + int(level > threshold)
    return value


def worst_difference(pairs):
    """Largest absolute difference between paired values (circuit, model)."""
    if not pairs:
        raise MeasureError("nothing to compare")
    return max(abs(a - b) for a, b in pairs)


def count_between(times, start, stop):
    return sum(1 for t in times if start <= t < stop)

import numpy as np


def histogram(codes, levels=1024):
    """DNL and INL in LSB of codes 1 .. levels-2 from the codes of a uniform ramp that overdrives both
    ends. The end codes are left out, since they also hold the ramp beyond full scale. INL is the
    sum of the DNL below each code, so it is zero at both ends of the range."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("no codes")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise ValueError("codes must be whole numbers")
    codes = codes.astype(int)
    if codes.min() < 0 or codes.max() >= levels:
        raise ValueError(f"codes outside 0 .. {levels - 1}")
    counts = np.bincount(codes, minlength=levels)
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the ramp does not reach both end codes")
    inner = counts[1:-1].astype(float)
    dnl = inner / inner.mean() - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)[:-1]))
    return dnl, inl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])

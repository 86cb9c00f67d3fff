import numpy as np

from .adc import convert, step_sizes, with_aux
from .table import AUX_CASES, CASED, FRACTION, OFFSET, WEIGHTS, CaseTable

FLOOR = 1e-4


def _pattern(case):
    step, second_differs, third_differs = case
    bits = [1, 0 if second_differs else 1]
    if step == 3:
        bits.append(1 - bits[1] if third_differs else bits[1])
    return bits + [1] * (11 - len(bits))


def _error(design, index, signed, couplings, against, vdec):
    trial_couplings = list(couplings)
    trial_against = list(against)
    trial_couplings[index] = max(abs(signed), FLOOR * design.split[-1])
    trial_against[index] = signed < 0
    trial = with_aux(design, trial_couplings, trial_against)
    step = AUX_CASES[index][0]
    sizes = step_sizes(trial, _pattern(AUX_CASES[index]), vdec)
    return sizes[step - 1] - sizes[0] / 2 ** (step - 1)


def ideal(design, vdec, sweeps=3, span=1.0):
    """Signed auxiliary couplings (farads; negative switches against the binary step) that make
    steps 2 and 3 binary fractions of step 1 for every case."""
    unit = design.split[-1]
    couplings = [attenuator.coupling for attenuator in design.aux]
    against = list(design.aux_against)
    for _ in range(sweeps):
        for index in range(len(AUX_CASES)):
            low, high = -span * unit, span * unit
            error_low = _error(design, index, low, couplings, against, vdec)
            error_high = _error(design, index, high, couplings, against, vdec)
            if error_low * error_high > 0:
                raise ValueError(f"auxiliary value {index}: no root within {span} unit capacitors")
            for _ in range(40):
                middle = 0.5 * (low + high)
                error_middle = _error(design, index, middle, couplings, against, vdec)
                if error_middle * error_low > 0:
                    low, error_low = middle, error_middle
                else:
                    high = middle
            solved = 0.5 * (low + high)
            couplings[index] = max(abs(solved), FLOOR * unit)
            against[index] = solved < 0
    return [(-c if a else c) for c, a in zip(couplings, against)]


# CASE RECONSTRUCTION

def ramp_point(design, vin, vdec):
    """Decisions, DAC level and step 1 of one held input, compensation on, no noise. The level is
    the held input less what was left beyond the comparator's trip at the last decision: the point
    of the input scale that the decisions stand for, whatever the comparator did on the way."""
    run = convert(design, 0.6 + vin / 2, 0.6 - vin / 2, vdec)
    level = run.residue[0] - (run.residue[10] - run.trips[10])
    return run.bits, level, abs(run.residue[1] - run.residue[0])


def fit_cases(bits, levels, step_one):
    """Least-squares level of each b1 b2 b3 case as a base plus weights of b4..b10, in LSB of 1/256
    of step 1, from ramp points (bits, level in volts, step 1 in volts). Points that clip are left
    out. Returns (base, weights); the base holds 511.5 LSB, which puts a level's upper bin on the
    code that binary weights give it."""
    bits = np.asarray(bits, dtype=int)
    levels = np.asarray(levels, dtype=float)
    if bits.ndim != 2 or bits.shape[1] != 11 or len(levels) != len(bits):
        raise ValueError("ramp points need eleven decisions and one level each")
    lsb = float(np.mean(step_one)) / 256
    nominal = bits @ np.array(WEIGHTS) - OFFSET
    inside = (nominal > 2) & (nominal < 1021)
    cases = bits[:, 0] * 4 + bits[:, 1] * 2 + bits[:, 2]
    base, weights = [], []
    for index in range(8):
        chosen = inside & (cases == index)
        columns = np.column_stack([np.ones(chosen.sum())] + [bits[chosen, k] for k in CASED])
        if chosen.sum() < 4 * columns.shape[1]:
            raise ValueError(f"case {index:03b}: {chosen.sum()} ramp points are too few for a fit")
        solved, *_ = np.linalg.lstsq(columns, levels[chosen] / lsb, rcond=None)
        base.append(float(solved[0]) + 511.5)
        weights.append([float(w) for w in solved[1:]])
    return base, weights


def quantize(base, weights):
    """A case table from fitted bases and weights in LSB."""
    return CaseTable(base=tuple(int(round(FRACTION * b)) for b in base),
                     weights=tuple(tuple(int(round(FRACTION * w)) for w in row) for row in weights))

from .adc import step_sizes, with_aux
from .table import AUX_CASES

FLOOR = 1e-4


def _pattern(case):
    """Decisions up to a value's step that call for it, the rest 1."""
    step = case[0]
    bits = [1]
    for differs in case[1:step]:
        bits.append(1 - bits[-1] if differs else bits[-1])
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


def ideal(design, vdec, sweeps=3, span=2.0):
    """Signed auxiliary couplings (farads; negative switches against the binary step) that make
    steps 2, 3 and 4 binary fractions of step 1 for every case."""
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

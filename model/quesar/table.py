# Decision table shared by the cells, the RTL and the model

from dataclasses import dataclass

WEIGHTS = (512, 256, 128, 64, 32, 16, 8, 8, 4, 2, 1)
OFFSET = 4
STEPS = (256, 128, 64, 32, 16, 8, 4, 4, 2, 1)

# split halves of steps 1..8 in unit capacitors, then the monotonic steps 9 and 10
SPLIT_UNITS = (64, 32, 16, 8, 4, 2, 1, 1)
MONOTONIC_UNITS = (1.0, 0.5)

# auxiliary values: (step, b2 differs from b1, b3 differs from b2)
AUX_CASES = (
    (2, False, None),
    (2, True, None),
    (3, False, False),
    (3, False, True),
    (3, True, False),
    (3, True, True),
)

# CASE RECONSTRUCTION
FRACTION = 32                # reconstruction arithmetic in 1/32 LSB
LIFT = 16                    # LSB added to every base in the RTL, so that its sums stay unsigned
CASED = range(3, 10)         # decisions b4..b10, whose weights follow the b1 b2 b3 case


@dataclass(frozen=True)
class CaseTable:
    """Reconstruction of each b1 b2 b3 case in 1/FRACTION LSB: a base, which holds the decisions
    b1..b3, the output offset and half an LSB for rounding, and the weights of b4..b10."""

    base: tuple
    weights: tuple

    def __post_init__(self):
        if len(self.base) != 8 or len(self.weights) != 8:
            raise ValueError("a case table needs eight cases")
        if any(len(row) != len(CASED) for row in self.weights):
            raise ValueError(f"each case needs {len(CASED)} weights")


def aux_value(step, bits):
    """Index of the auxiliary value switched with a step, from the raw bits b1..b3 (0 or 1)."""
    if step == 2:
        return int(bits[1] != bits[0])
    if step == 3:
        return 2 + 2 * int(bits[1] != bits[0]) + int(bits[2] != bits[1])
    return None


def case_index(bits):
    return 4 * bits[0] + 2 * bits[1] + bits[2]


def reconstruct(bits, cases=None):
    """Output code of eleven decisions: binary weights, or the case table's weights when given."""
    if cases is None:
        code = sum(weight * bit for weight, bit in zip(WEIGHTS, bits)) - OFFSET
    else:
        index = case_index(bits)
        total = cases.base[index] + FRACTION * bits[10]
        total += sum(weight * bits[k] for weight, k in zip(cases.weights[index], CASED))
        code = total // FRACTION
    return min(max(code, 0), 1023)

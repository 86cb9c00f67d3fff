# Decision table shared by the cells, the RTL and the model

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


def aux_value(step, bits):
    """Index of the auxiliary value switched with a step, from the raw bits b1..b3 (0 or 1)."""
    if step == 2:
        return int(bits[1] != bits[0])
    if step == 3:
        return 2 + 2 * int(bits[1] != bits[0]) + int(bits[2] != bits[1])
    return None


def reconstruct(bits):
    code = sum(weight * bit for weight, bit in zip(WEIGHTS, bits)) - OFFSET
    return min(max(code, 0), 1023)

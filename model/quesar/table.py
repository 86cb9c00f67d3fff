# Decision table shared by the cells, the RTL and the model

WEIGHTS = (512, 256, 128, 64, 32, 16, 8, 8, 4, 2, 1)
OFFSET = 4
STEPS = (256, 128, 64, 32, 16, 8, 4, 4, 2, 1)

# split halves of steps 1..8 in unit capacitors, then the monotonic steps 9 and 10
SPLIT_UNITS = (64, 32, 16, 8, 4, 2, 1, 1)
MONOTONIC_UNITS = (1.0, 0.5)

# auxiliary values: (step, b2 differs from b1, b3 differs from b2, b4 differs from b3); a value
# corrects its step for one pattern of the decisions before it and the one that sets the step.
# Step 4 needs no value when every decision differs from the one before: its ideal weight is
# -0.012 to -0.022 Cu over the corners, about 0.03 LSB, and the value's drivers leaked 0.6 nA into
# VDEC at ff, 1.08 V, 105 C.
AUX_CASES = (
    (2, False, None, None),
    (2, True, None, None),
    (3, False, False, None),
    (3, False, True, None),
    (3, True, False, None),
    (3, True, True, None),
) + tuple((4, second, third, fourth) for second in (False, True) for third in (False, True) for fourth in (False, True)
         if not (second and third and fourth))


def aux_value(step, bits):
    """Index of the auxiliary value switched with a step, from the raw bits b1..b4 (0 or 1)."""
    if step == 2:
        return int(bits[1] != bits[0])
    if step == 3:
        return 2 + 2 * int(bits[1] != bits[0]) + int(bits[2] != bits[1])
    if step == 4:
        pattern = 4 * int(bits[1] != bits[0]) + 2 * int(bits[2] != bits[1]) + int(bits[3] != bits[2])
        return 6 + pattern if pattern < 7 else None
    return None


def reconstruct(bits):
    code = sum(weight * bit for weight, bit in zip(WEIGHTS, bits)) - OFFSET
    return min(max(code, 0), 1023)

# ---------------------------------------------------------------------------
# sinc3.py    Reference sinc3 decimator by 128 of the three-level code
# ---------------------------------------------------------------------------

RATIO = 128
SHIFT = 6
FIRST_WORD = 3
MAXIMUM = 32767
MINIMUM = -32768


def code(q_high, q_low):
    """Three-level code y = q_high + q_low - 1; a bubble reads 0."""
    return int(q_high) + int(q_low) - 1


def saturate(value):
    return max(MINIMUM, min(MAXIMUM, value))


def sinc3(codes):
    """Words of the decimator for codes taken from a release of reset.

    Word k is formed as code 128k - 1 is taken and holds codes up to it. The
    first two words have partial kernels and carry no valid, so the list
    starts with the third.
    """
    integrator1 = integrator2 = integrator3 = 0
    delay1 = delay2 = delay3 = 0
    words = []

    for index, y in enumerate(codes):
        if y not in (-1, 0, 1):
            raise ValueError(f"code {index} is {y!r}, not -1, 0 or +1")

        # integrators at the bit rate
        integrator1 += y
        integrator2 += integrator1
        integrator3 += integrator2

        if index % RATIO != RATIO - 1:
            continue

        # combs at the word rate
        comb1 = integrator3 - delay1
        comb2 = comb1 - delay2
        comb3 = comb2 - delay3
        delay1, delay2, delay3 = integrator3, comb1, comb2

        if (index + 1) // RATIO >= FIRST_WORD:
            words.append(saturate(comb3 >> SHIFT))

    return words

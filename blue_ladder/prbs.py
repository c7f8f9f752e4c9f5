"""PRBS generators and the PAM-4 Gray map."""

import numpy as np

PRBS7_TAPS = (7, 6)
PRBS15_TAPS = (15, 14)


def prbs_bits(order, taps, count):
    """Return count bits of a Fibonacci LFSR seeded with all ones."""
    state = [1] * order
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bits[index] = state[-1]
        feedback = state[taps[0] - 1] ^ state[taps[1] - 1]
        state = [feedback] + state[:-1]
    return bits


def prbs7(count=127):
    return prbs_bits(7, PRBS7_TAPS, count)


def prbs15(count=32767):
    return prbs_bits(15, PRBS15_TAPS, count)


def gray_level(a, b):
    """Map MSB a and LSB b to the level X + Y + Z of the thermometer slices."""
    a = np.asarray(a, dtype=np.int8)
    b = np.asarray(b, dtype=np.int8)
    x = a | b
    y = a
    z = a & (1 - b)
    return (x + y + z).astype(np.int8)

import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Return `count` bits of PRBS7 (x^7 + x^6 + 1) as an int array.

    The register shifts left and takes bit 6 XOR bit 5 as the new bit 0,
    which is also the output bit. Every output then obeys
    b[n] = b[n-6] ^ b[n-7], and any non-zero seed gives the full period.
    """
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise TypeError(f"seed must be an integer, got {seed!r}")
    if not 0 < seed < 128:
        raise ValueError(f"seed must be a non-zero 7-bit value, got {seed}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)):
        raise TypeError(f"count must be an integer, got {count!r}")
    if count < 0:
        raise ValueError(f"count must not be negative, got {count}")

    state = int(seed)
    bits = np.empty(count, dtype=int)
    for index in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits[index] = feedback
    return bits

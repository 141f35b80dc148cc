import numpy as np


# Fibonacci register with the newest bit in bit 0. The new bit is both shifted in and
# sent, so x[n] = x[n - tap] xor x[n - length] and seed bit k holds x[-1 - k], the bit
# sent k + 1 slots before the first output.
def _lfsr(count, seed, length, tap):
    if not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, not {count!r}")
    if not isinstance(seed, (int, np.integer)) or not 0 < seed < 1 << length:
        raise ValueError(f"seed must be a nonzero {length}-bit value, not {seed!r}")

    bits = np.zeros(length + count, dtype=np.uint8)
    bits[:length] = [(seed >> (length - 1 - i)) & 1 for i in range(length)]

    # a block of tap bits never reads a bit of its own block
    for start in range(length, length + count, tap):
        stop = min(start + tap, length + count)
        bits[start:stop] = bits[start - tap:stop - tap] ^ bits[start - length:stop - length]
    return bits[length:]


def prbs7(count, seed=0x7F):
    """PRBS-7 (x^7 + x^6 + 1) as uint8 bits: x[n] = x[n-6] xor x[n-7], seed bit k is x[-1-k]."""
    return _lfsr(count, seed, 7, 6)


def prbs31(count, seed=0x7FFFFFFF):
    """PRBS-31 (x^31 + x^28 + 1) as uint8 bits: x[n] = x[n-28] xor x[n-31], seed bit k is x[-1-k]."""
    return _lfsr(count, seed, 31, 28)

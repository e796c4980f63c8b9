import numpy as np

GRAY_SYMBOL = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
PERIOD = 127


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1 from a non-zero 7-bit seed."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be 1 to 127")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = bit
        state = ((state << 1) | bit) & 0x7F
    return bits


def gray_symbols(count, seed=0x7F):
    """PAM4 symbols from consecutive bit pairs, MSB first, Gray mapped."""
    bits = prbs7(2 * count, seed)
    return np.array([GRAY_SYMBOL[(int(bits[2 * i]), int(bits[2 * i + 1]))]
                     for i in range(count)], dtype=np.int8)


def thermometer(symbols):
    """Expected decisions of the lower, mid and upper slicers (rows 0 to 2)."""
    symbols = np.asarray(symbols)
    return np.stack([symbols > level for level in range(3)]).astype(np.int8)

"""PRBS7 (x^7 + x^6 + 1), the pattern of the lane and of the training frames."""

import numpy as np

PERIOD = 127


def prbs7(count, seed=0x7F):
    """count bits of PRBS7 from a 7-bit seed (not zero), as a uint8 array."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed {seed} is not a non-zero 7-bit number")
    state, bits = seed, np.empty(count, dtype=np.uint8)
    for n in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[n] = new
        state = ((state << 1) | new) & 0x7F
    return bits


def align(received, pattern=None):
    """(phase, errors): the phase p of one PRBS7 period at which received[i] best equals
    pattern[(i + p) % 127], and the errors counted there over every received bit."""
    received = np.asarray(received, dtype=np.uint8)
    if received.size < PERIOD:
        raise ValueError(f"{received.size} bits can't fix a PRBS7 phase: at least {PERIOD} are needed")
    pattern = prbs7(PERIOD) if pattern is None else np.asarray(pattern, dtype=np.uint8)
    index = np.arange(received.size)
    errors = [int(np.count_nonzero(received != pattern[(index + phase) % PERIOD])) for phase in range(PERIOD)]
    phase = int(np.argmin(errors))
    return phase, errors[phase]

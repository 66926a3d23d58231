"""MASH 1-1-1 modulator of `rtl/pll_sdm.sv`, bit for bit and cycle for cycle.

State n is the modulator's registers after n steps from the start state, and step 1 is
the first fb_clk edge at which the synchronised run is already high. Element k of
`ratio_sequence` is `ratio` after step k + 1. When run rises with setup to spare before
an fb_clk edge, that edge loads the first synchroniser flop, the next one raises the
synchronised run, and element 0 is `ratio` after the third edge. Before element 0
`ratio` is 16.

Each accumulator adds the registered sum of the stage before:

    sum1[n+1] + M carry1[n+1] = sum1[n] + ratio_frac + d[n]
    sum2[n+1] + M carry2[n+1] = sum2[n] + sum1[n]
    sum3[n+1] + M carry3[n+1] = sum3[n] + sum2[n]
    y[n] = carry1[n-2] + carry2[n-1] - carry2[n-2] + carry3[n] - 2 carry3[n-1] + carry3[n-2]
    ratio after step n + 1 = ratio_int + y[n]

with M = 2**16 and d[n] the dither bit, so y is ratio_frac / M delayed by three steps
plus the third stage's error shaped by (1 - z^-1)^3.
"""

import numpy as np

BITS = 16
MODULUS = 1 << BITS
RATIO_BITS = 5
HELD_RATIO = 16

# x^23 + x^18 + 1, shifted left with the feedback into bit 0
LFSR_BITS = 23
LFSR_TAPS = (22, 17)
LFSR_SEED = 0x5A3C96


def ratio_value(ratio_int, ratio_frac):
    """R as a number."""
    return ratio_int + ratio_frac / MODULUS


def lfsr_bits(cycles, seed=LFSR_SEED):
    """Top bit of the LFSR in states 0 to cycles - 1, which is the dither bit when dither is on."""
    mask = (1 << LFSR_BITS) - 1
    high, low = LFSR_TAPS
    state = seed
    bits = np.empty(cycles, dtype=np.int64)
    for step in range(cycles):
        bits[step] = state >> high & 1
        state = (state << 1 | ((state >> high) ^ (state >> low)) & 1) & mask
    return bits


def accumulate(increments):
    """Sum and carry registers of an accumulator started at zero, in states 0 to len(increments)."""
    total = np.concatenate(([0], np.cumsum(increments, dtype=np.int64)))
    wraps = total // MODULUS
    return total % MODULUS, np.diff(wraps, prepend=0)


def delayed(values, steps):
    """values[n - steps], zero before the start."""
    return np.concatenate((np.zeros(steps, dtype=np.int64), values))[:len(values)]


def modulator_output(ratio_frac, dither, cycles):
    """y[n] in -3 to +4 for states 0 to cycles - 1."""
    if not 0 <= ratio_frac < MODULUS:
        raise ValueError(f"ratio_frac {ratio_frac} is not a 16-bit value")
    if cycles < 0:
        raise ValueError("cycles must not be negative")
    if cycles == 0:
        return np.zeros(0, dtype=np.int64)

    increments = np.full(cycles - 1, ratio_frac, dtype=np.int64)
    if dither:
        increments += lfsr_bits(cycles - 1)
    sum1, carry1 = accumulate(increments)
    sum2, carry2 = accumulate(sum1[:-1])
    sum3, carry3 = accumulate(sum2[:-1])

    inner = delayed(carry2, 1) + carry3 - delayed(carry3, 1)
    return delayed(carry1, 2) + inner - delayed(inner, 1)


def ratio_sequence(ratio_int, ratio_frac, dither, cycles):
    """`ratio` of pll_sdm in its first `cycles` divider cycles after the start (element k after step k + 1)."""
    if not 0 <= ratio_int < 1 << RATIO_BITS:
        raise ValueError(f"ratio_int {ratio_int} is not a {RATIO_BITS}-bit value")
    return (ratio_int + modulator_output(ratio_frac, dither, cycles)) % (1 << RATIO_BITS)


def mean_ratio(sequence):
    """Mean division ratio over a sequence."""
    sequence = np.asarray(sequence)
    if sequence.size == 0:
        raise ValueError("the sequence is empty")
    return float(np.mean(sequence))

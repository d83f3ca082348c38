# ----------------------------------------------------------------------------
# calibration.py    SAR decisions and offset calibration arithmetic
# ----------------------------------------------------------------------------

import numpy as np

CODE_MIN = -512
CODE_MAX = 511
BITS = 10
CAL_CONVERSIONS = 8
FRACTION_BITS = 3
SUM_MIN = -(1 << 12)
SUM_MAX = (1 << 12) - 1


def sar_code(x_lsb, decision_noise_lsb):
    """Code of one conversion of x (in LSB at the converter).

    The monotonic SAR tests the sign first and then one binary weight a
    clock, so the thresholds lie on whole LSB and the code is floor(x),
    clipped. Each decision sees its own comparator noise.
    """
    noise = np.asarray(decision_noise_lsb, dtype=float)
    if noise.shape != (BITS,):
        raise ValueError(f"a conversion takes {BITS} decisions, got {noise.shape}")
    if not np.isfinite(x_lsb) or not np.all(np.isfinite(noise)):
        raise ValueError("input or noise is not a number")

    lower = CODE_MIN
    for bit, decision_noise in zip(range(BITS - 1, -1, -1), noise):
        if x_lsb + decision_noise >= lower + (1 << bit):
            lower += 1 << bit
    return lower


def offset_sum(codes):
    """Sum of the calibration codes, the offset word with three fraction bits."""
    codes = [int(code) for code in codes]
    if len(codes) != CAL_CONVERSIONS:
        raise ValueError(f"calibration takes {CAL_CONVERSIONS} codes, got {len(codes)}")
    if any(code < CODE_MIN or code > CODE_MAX for code in codes):
        raise ValueError("a calibration code lies outside 10 bits")
    return sum(codes)


def corrected(code, word):
    """Raw code less the offset word, rounded half up and saturated to 10 bits.

    As the sequencer does it: (code * 8 - word + 4) shifted right by three
    with sign, then clipped to -512 and 511.
    """
    code = int(code)
    word = int(word)
    if code < CODE_MIN or code > CODE_MAX:
        raise ValueError("the raw code lies outside 10 bits")
    if word < SUM_MIN or word > SUM_MAX:
        raise ValueError("the offset word lies outside 13 bits")
    difference = (code << FRACTION_BITS) - word + (1 << (FRACTION_BITS - 1))
    rounded = difference >> FRACTION_BITS
    return min(max(rounded, CODE_MIN), CODE_MAX)


def convert(x_lsb, sample_sigma_lsb, decision_sigma_lsb, rng):
    """One noisy conversion: sampled noise once, comparator noise per decision."""
    sampled = x_lsb + sample_sigma_lsb * rng.standard_normal()
    return sar_code(sampled, decision_sigma_lsb * rng.standard_normal(BITS))


def calibrate(offset_lsb, sample_sigma_lsb, decision_sigma_lsb, rng):
    """Offset word from eight conversions with the input shorted."""
    return offset_sum(convert(offset_lsb, sample_sigma_lsb, decision_sigma_lsb, rng)
                      for _ in range(CAL_CONVERSIONS))


def residual(offset_lsb, word, sample_sigma_lsb, decision_sigma_lsb, rng, conversions=64):
    """Mean calibrated code at zero input, in LSB."""
    codes = [corrected(convert(offset_lsb, sample_sigma_lsb, decision_sigma_lsb, rng), word)
             for _ in range(conversions)]
    return float(np.mean(codes))

# ----------------------------------------------------------------------------
# sar.py    Monotonic SAR conversion on the DAC weights
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from model import calibration
from model.dac import GROUPS, Side

BITS = calibration.BITS


@dataclass(frozen=True)
class Converter:
    positive: Side
    negative: Side
    vref: float                      # V
    comparator_offset: float = 0.0   # V at the top plates
    comparator_noise: float = 0.0    # V rms, each decision


def convert(converter, held, decision_noise=None):
    """Raw codes for differential samples held on the bottom plates (V).

    The top plates were sampled at VDD, so once the bottom plates drop to VSS
    the top plates carry the inverted sample. DOUT is high when TOP_P is above
    TOP_N, and every decision but the last raises the next group of the lower
    side to VREF. The code is {DOUT, ~DOUT x 9} in decision order, two's
    complement, as the sequencer assembles it.
    """
    held = np.atleast_1d(np.asarray(held, dtype=float))
    if decision_noise is None:
        decision_noise = np.zeros((held.size, BITS))
    decision_noise = np.asarray(decision_noise, dtype=float)
    if decision_noise.shape != (held.size, BITS):
        raise ValueError(f"decision noise must be {held.size} x {BITS}, got {decision_noise.shape}")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(decision_noise))):
        raise ValueError("a sample or its decision noise is not a number")

    raise_positive = converter.vref * converter.positive.weights
    raise_negative = converter.vref * converter.negative.weights
    top = -held
    code = np.zeros(held.size, dtype=int)
    for step in range(BITS):
        dout = top + converter.comparator_offset + decision_noise[:, step] > 0
        if step == 0:
            code -= np.where(dout, 1 << (BITS - 1), 0)
        else:
            code += np.where(dout, 0, 1 << (BITS - 1 - step))
        if step < GROUPS:
            bit = GROUPS - 1 - step
            top = np.where(dout, top - raise_negative[bit], top + raise_positive[bit])
    return code


def conversions(converter, held, rng):
    """Raw codes with the comparator's noise drawn for every decision."""
    held = np.atleast_1d(np.asarray(held, dtype=float))
    noise = converter.comparator_noise * rng.standard_normal((held.size, BITS))
    return convert(converter, held, noise)


def calibrate(converter, held, rng):
    """Offset word from the eight conversions of the shorted input."""
    return calibration.offset_sum(conversions(converter, held, rng))


def calibrated(converter, held, word, rng):
    """Codes after the sequencer subtracts the offset word."""
    return np.array([calibration.corrected(code, word)
                     for code in conversions(converter, held, rng)])

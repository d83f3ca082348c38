# ----------------------------------------------------------------------------
# tracking.py    Settling memory and noise held by each sample
# ----------------------------------------------------------------------------

import numpy as np

from model.preamp import BOLTZMANN, KELVIN


def settle_fraction(error, step):
    """Part of a step still missing at the sampling instant."""
    if not (np.isfinite(error) and np.isfinite(step)):
        raise ValueError("settle error or step is not a number")
    if step <= 0 or error < 0:
        raise ValueError("settle step must be positive and its error not negative")
    fraction = error / step
    if fraction >= 1:
        raise ValueError(f"settle error {error:g} is not smaller than its step {step:g}")
    return fraction


def held(samples, fraction):
    """Samples that still carry a fraction of the step from the previous one.

    Each track starts from the bottom plates left by the previous
    conversion, whose pattern holds the previous sample, so a short track
    lags toward it. The record is taken as periodic, which suits a coherent
    sine and keeps the first sample from an unknown predecessor.
    """
    samples = np.asarray(samples, dtype=float)
    previous = np.roll(samples, 1)
    return samples + fraction * (previous - samples)


def top_plate_noise(side_capacitance, celsius):
    """Differential kT/C that the top-plate switches leave when they open (V rms)."""
    kelvin = celsius + KELVIN
    return float(np.sqrt(sum(BOLTZMANN * kelvin / capacitance for capacitance in side_capacitance)))


def noisy(samples, noise_rms, rng):
    """Samples with white noise of the given rms held by each."""
    samples = np.asarray(samples, dtype=float)
    return samples + noise_rms * rng.standard_normal(samples.shape)

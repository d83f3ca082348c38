# ----------------------------------------------------------------------------
# spectrum.py    Coherent sine, SNDR and ENOB of a code record
# ----------------------------------------------------------------------------

import math

import numpy as np

FULL_SCALE_CODES = 512
HARMONICS = 9


def coherent_cycles(points, wanted):
    """Odd whole number of cycles nearest to wanted, prime to a power-of-two record."""
    if points < 8 or points & (points - 1):
        raise ValueError("the record length must be a power of two")
    cycles = int(round(wanted))
    cycles += 1 - cycles % 2
    if not 0 < cycles < points // 2:
        raise ValueError(f"{wanted} cycles do not fit {points} points")
    return cycles


def sine(points, cycles, amplitude, phase=0.0):
    """A record of whole cycles, so that every cycle falls exactly in one bin."""
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points + phase)


def folded_bin(points, cycles, harmonic):
    position = (harmonic * cycles) % points
    return min(position, points - position)


def analyse(codes, cycles):
    """SNDR, ENOB, THD and SNR of a coherent record, with its power spectrum.

    The rectangular window is exact for whole cycles. DC is left out, the
    signal is its own bin, and harmonics 2 to 9 are taken where they fold.
    Powers are in dB of a full-scale sine of 512 codes.
    """
    codes = np.asarray(codes, dtype=float)
    points = codes.size
    if points < 8 or points & (points - 1):
        raise ValueError("the record length must be a power of two")
    if not np.all(np.isfinite(codes)):
        raise ValueError("a code is not a number")
    if not 0 < cycles < points // 2:
        raise ValueError("the signal bin lies outside the spectrum")

    amplitude = np.abs(np.fft.rfft(codes)) / points
    power = 2 * amplitude ** 2
    power[0] = amplitude[0] ** 2
    if points % 2 == 0:
        power[-1] = amplitude[-1] ** 2

    signal = power[cycles]
    rest = power.copy()
    rest[0] = 0.0
    rest[cycles] = 0.0
    error = rest.sum()
    if signal <= 0 or error <= 0:
        raise ValueError("the record holds no signal or no error")

    harmonic_bins = sorted({folded_bin(points, cycles, harmonic)
                            for harmonic in range(2, HARMONICS + 1)} - {0, cycles})
    distortion = rest[harmonic_bins].sum()
    noise = error - distortion

    sndr = 10 * math.log10(signal / error)
    full_scale = FULL_SCALE_CODES ** 2 / 2
    with np.errstate(divide="ignore"):
        spectrum = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    return {
        "sndr_db": sndr,
        "enob": (sndr - 1.76) / 6.02,
        "signal_dbfs": 10 * math.log10(signal / full_scale),
        "thd_db": 10 * math.log10(distortion / signal) if distortion > 0 else -math.inf,
        "snr_db": 10 * math.log10(signal / noise) if noise > 0 else math.inf,
        "spectrum_dbfs": spectrum,
    }

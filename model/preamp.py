# ----------------------------------------------------------------------------
# preamp.py    Weak-to-moderate inversion pair with resistive loads
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


@dataclass(frozen=True)
class PreampParameters:
    celsius: float
    tail_current: float       # A, both sides
    slope_factor: float       # n
    specific_current: float   # A, one side of the pair
    load_resistance: float    # Ohm, one side
    output_conductance: float # S, one side of the pair at its operating point


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def gm_over_id(celsius, slope_factor, specific_current, current):
    """gm/I_D = 2 / (1 + sqrt(1 + 4 IC)) / (n U_T), IC = I_D / I_spec, in 1/V."""
    ic = np.asarray(current, dtype=float) / specific_current
    return 2.0 / (1.0 + np.sqrt(1.0 + 4.0 * ic)) / (slope_factor * thermal_voltage(celsius))


def fit_inversion(celsius, current, measured):
    """n and I_spec that fit measured gm/I_D against I_D, least squares.

    The residual is taken on the inverse of n U_T gm/I_D, which is linear in
    n. No point is held, so the model's gm at the operating point carries
    the law's own error.
    """
    current = np.asarray(current, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if current.shape != measured.shape or current.size < 3:
        raise ValueError("the gm/ID fit needs at least three points")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(measured))):
        raise ValueError("a gm/ID point is not a number")
    if np.any(current <= 0) or np.any(measured <= 0):
        raise ValueError("a gm/ID point is not positive")

    inverse = 1.0 / (measured * thermal_voltage(celsius))

    def residual(values):
        slope_factor, log_spec = values
        return slope_factor * 0.5 * (1.0 + np.sqrt(1.0 + 4.0 * current / np.exp(log_spec))) - inverse

    start = (float(np.min(inverse)), float(np.log(10.0 * np.median(current))))
    result = least_squares(residual, start, xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=2000)
    if not result.success:
        raise ValueError(f"the gm/ID fit did not converge: {result.message}")
    return float(result.x[0]), float(np.exp(result.x[1]))


def law_error_pct(celsius, slope_factor, specific_current, current, measured):
    """Error of the fitted gm/I_D law against a measured gm/I_D at the same current, in percent."""
    if not (np.isfinite(measured) and measured > 0):
        raise ValueError("the measured gm/ID is not a positive number")
    law = gm_over_id(celsius, slope_factor, specific_current, current)
    return float(100.0 * (law / measured - 1.0))


def inversion_coefficient(p):
    return 0.5 * p.tail_current / p.specific_current


def output_resistance(p):
    """R_L in parallel with the pair's r_o."""
    return 1.0 / (1.0 / p.load_resistance + p.output_conductance)


def transconductance(p):
    """gm of one side at half the tail current."""
    current = 0.5 * p.tail_current
    return current * gm_over_id(p.celsius, p.slope_factor, p.specific_current, current)


def gain(p):
    """Differential small-signal gain, gm R_out."""
    return transconductance(p) * output_resistance(p)


def _pinch_off(current):
    """(V_P - V_S) / U_T of one device at normalised current i = I_D / I_spec.

    The integral of the gm/I_D law above, v = s - 1 + ln((s - 1) / 2) with
    s = sqrt(1 + 4 i), which tends to ln(i) in weak inversion.
    """
    s = np.sqrt(1.0 + 4.0 * current)
    return s - 1.0 + np.log((s - 1.0) / 2.0)


def output(p, v_in):
    """Differential output for a differential input, both in V.

    The two sides share the tail, i1 + i2 = I_tail / I_spec, and differ in
    pinch-off voltage by V_in / (n U_T). In weak inversion this is
    I_tail R_out tanh(V_in / (2 n U_T)).
    """
    total = p.tail_current / p.specific_current
    scale = p.slope_factor * thermal_voltage(p.celsius)
    v_in = np.atleast_1d(np.asarray(v_in, dtype=float))
    if not np.all(np.isfinite(v_in)):
        raise ValueError("preamp input is not a number")

    # Solved in ln(i1 / i2), which keeps both currents positive at any input
    def imbalance(ratio_log, target):
        first = total / (1.0 + np.exp(-ratio_log))
        return _pinch_off(first) - _pinch_off(total - first) - target

    difference = np.empty_like(v_in)
    for index, value in enumerate(v_in):
        target = value / scale
        bound = abs(target) + 1.0
        ratio_log = brentq(imbalance, -bound, bound, args=(target,), xtol=1e-14)
        difference[index] = total * np.tanh(0.5 * ratio_log)

    return difference * p.specific_current * output_resistance(p)

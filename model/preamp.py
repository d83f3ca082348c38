# ----------------------------------------------------------------------------
# preamp.py    Weak-to-moderate inversion pair with resistive loads
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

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


def inversion_coefficient(p):
    return 0.5 * p.tail_current / p.specific_current


def output_resistance(p):
    """R_L in parallel with the pair's r_o."""
    return 1.0 / (1.0 / p.load_resistance + p.output_conductance)


def transconductance(p):
    """gm of one side, gm/I_D = 2 / (1 + sqrt(1 + 4 IC)) / (n U_T)."""
    ic = inversion_coefficient(p)
    weak = 0.5 * p.tail_current / (p.slope_factor * thermal_voltage(p.celsius))
    return weak * 2.0 / (1.0 + np.sqrt(1.0 + 4.0 * ic))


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

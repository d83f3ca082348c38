# ----------------------------------------------------------------------------
# test_preamp_model.py    Known answers of the preamp equations
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import preamp


def weak(**changes):
    values = dict(celsius=27.0, tail_current=10e-6, slope_factor=1.3, specific_current=1.0,
                  load_resistance=25e3, output_conductance=0.0)
    values.update(changes)
    return preamp.PreampParameters(**values)


def test_weak_inversion_gain_is_i_r_over_2_n_ut():
    p = weak()
    expected = 10e-6 * 25e3 / (2 * 1.3 * preamp.thermal_voltage(27.0))
    assert preamp.gain(p) == pytest.approx(expected, rel=1e-4)


def test_moderate_inversion_lowers_gain():
    p = weak(specific_current=5e-6 / 0.16)
    ratio = preamp.gain(p) / preamp.gain(weak())
    assert ratio == pytest.approx(2 / (1 + np.sqrt(1 + 4 * 0.16)), rel=1e-3)


def test_output_conductance_parallels_load():
    p = weak(output_conductance=1 / 25e3)
    assert preamp.gain(p) == pytest.approx(0.5 * preamp.gain(weak()), rel=1e-9)


def test_weak_inversion_output_is_tanh():
    p = weak()
    scale = 2 * 1.3 * preamp.thermal_voltage(27.0)
    v_in = np.array([-0.03, -0.01, 0.0, 0.004, 0.02])
    expected = 10e-6 * 25e3 * np.tanh(v_in / scale)
    assert preamp.output(p, v_in) == pytest.approx(expected, rel=2e-3, abs=1e-9)


def test_output_slope_matches_gain_in_moderate_inversion():
    p = weak(specific_current=20e-6)
    step = 1e-6
    slope = (preamp.output(p, step)[0] - preamp.output(p, -step)[0]) / (2 * step)
    assert slope == pytest.approx(preamp.gain(p), rel=1e-4)


def test_output_sign_follows_input():
    p = weak()
    assert preamp.output(p, 0.01)[0] > 0 > preamp.output(p, -0.01)[0]


def test_output_rejects_nan():
    with pytest.raises(ValueError):
        preamp.output(weak(), [0.0, float("nan")])

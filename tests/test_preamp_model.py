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


# gm/ID fit

def synthetic_curve(celsius, slope_factor, specific_current):
    current = specific_current * np.geomspace(0.01, 0.5, 25)
    return current, preamp.gm_over_id(celsius, slope_factor, specific_current, current)


@pytest.mark.parametrize("celsius", [-40.0, 27.0, 125.0])
def test_fit_recovers_n_and_ispec(celsius):
    current, measured = synthetic_curve(celsius, 1.45, 2e-6)
    slope_factor, specific_current = preamp.fit_inversion(celsius, current, measured)
    assert slope_factor == pytest.approx(1.45, rel=1e-6)
    assert specific_current == pytest.approx(2e-6, rel=1e-5)


def test_fit_of_a_scaled_curve_moves_n_alone():
    current, measured = synthetic_curve(27.0, 1.3, 5e-6)
    slope_factor, specific_current = preamp.fit_inversion(27.0, current, 1.002 * measured)
    assert slope_factor == pytest.approx(1.3 / 1.002, rel=1e-6)
    assert specific_current == pytest.approx(5e-6, rel=1e-5)


def test_fit_is_held_through_no_point():
    current, measured = synthetic_curve(27.0, 1.3, 5e-6)
    bent = measured.copy()
    bent[12] *= 1.01
    slope_factor, specific_current = preamp.fit_inversion(27.0, current, bent)
    error = preamp.law_error_pct(27.0, slope_factor, specific_current, current[12], bent[12])
    assert -1.0 < error < -0.8


def test_law_error_is_law_over_measured():
    law = preamp.gm_over_id(125.0, 1.4, 2e-6, 3e-7)
    assert preamp.law_error_pct(125.0, 1.4, 2e-6, 3e-7, law / 1.003) == pytest.approx(0.3, rel=1e-9)
    assert preamp.law_error_pct(125.0, 1.4, 2e-6, 3e-7, law * 1.003) == pytest.approx(-0.299103, rel=1e-5)


@pytest.mark.parametrize("measured", [0.0, -25.0, float("nan")])
def test_law_error_rejects_a_bad_measurement(measured):
    with pytest.raises(ValueError):
        preamp.law_error_pct(27.0, 1.3, 5e-6, 1e-7, measured)


def test_gm_over_id_in_weak_inversion_is_one_over_n_ut():
    value = preamp.gm_over_id(27.0, 1.4, 1.0, 1e-9)
    assert value == pytest.approx(1 / (1.4 * preamp.thermal_voltage(27.0)), rel=1e-6)


def test_fit_rejects_nan():
    current, measured = synthetic_curve(27.0, 1.3, 5e-6)
    measured[3] = float("nan")
    with pytest.raises(ValueError):
        preamp.fit_inversion(27.0, current, measured)


def test_fit_rejects_negative_gm():
    current, measured = synthetic_curve(27.0, 1.3, 5e-6)
    measured[3] = -measured[3]
    with pytest.raises(ValueError):
        preamp.fit_inversion(27.0, current, measured)


def test_fit_needs_three_points():
    with pytest.raises(ValueError):
        preamp.fit_inversion(27.0, [1e-7, 2e-7], [30.0, 29.0])

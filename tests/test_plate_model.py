# ----------------------------------------------------------------------------
# test_plate_model.py    Known answers of the plate equations
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from model import plate
from model.spice import SimulationError

CASES = Path(__file__).parent / "cases"


# Mobility curvature

def test_mobility_is_one_at_minus_40c():
    assert plate.mobility(-40.0) == pytest.approx(1.0, abs=1e-12)


def test_mobility_at_140c_is_the_curve_end():
    assert plate.mobility(140.0) == pytest.approx(7.174 / 10.921, abs=1e-5)


def test_mobility_at_27c():
    assert plate.mobility(27.0) == pytest.approx(1 - 0.3431 * (67 / 180) ** 2, rel=1e-12)


def test_mobility_falls_when_hot():
    assert plate.mobility(-40.0) > plate.mobility(27.0) > plate.mobility(125.0)


# Sensitivity

def test_sensitivity_at_27c_is_s27():
    assert plate.sensitivity(27.0) == pytest.approx(0.1467e-3, rel=1e-12)


def test_cold_sensitivity_is_five_percent_up():
    assert plate.sensitivity(-40.0) / plate.sensitivity(27.0) == pytest.approx(1.0499, abs=1e-4)


def test_hot_sensitivity_matches_the_drift_table():
    assert plate.sensitivity(125.0) / plate.sensitivity(27.0) == pytest.approx(0.7472, abs=1e-4)


def test_sensitivity_follows_the_bias():
    assert plate.sensitivity(27.0, bias=0.75) == pytest.approx(0.5 * plate.sensitivity(27.0), rel=1e-12)


def test_hall_voltage_keeps_the_field_sign():
    assert plate.hall_voltage(27.0, -75.0) == pytest.approx(-75.0 * 0.1467e-3, rel=1e-12)


# Arms

def test_arm_resistance_at_27c_and_127c():
    assert plate.arm_resistance(27.0) == pytest.approx(2000.0, rel=1e-12)
    assert plate.arm_resistance(127.0) == pytest.approx(2000.0 * (1 + 0.4 + 0.1), rel=1e-12)


def test_arm_resistance_falls_when_cold():
    assert plate.arm_resistance(-40.0) == pytest.approx(2000.0 * (1 - 0.268 + 0.04489), rel=1e-12)


def test_noise_is_4ktr():
    assert plate.noise_density(27.0) == pytest.approx(4 * 1.380649e-23 * 300.15 * 2000.0, rel=1e-9)


def test_bridge_bias_drops_over_the_source_resistance():
    assert plate.bridge_bias(27.0, 1.5, 1.0) == pytest.approx(1.5 * 2000.0 / 2001.0, rel=1e-12)


# Bench model file

def test_values_come_from_the_bench_model():
    values = plate.bench_values()
    assert values["rarm"] == 2000.0
    assert values["sens27"] == pytest.approx(0.1467e-3)


def test_garbled_value_fails():
    with pytest.raises(SimulationError):
        plate.bench_values(CASES / "hall_plate_garbled.spice")


def test_missing_value_fails():
    with pytest.raises(SimulationError, match="curvature"):
        plate.bench_values(CASES / "hall_plate_no_curvature.spice")


def test_missing_file_fails():
    with pytest.raises(SimulationError):
        plate.bench_values(CASES / "no_such_plate.spice")

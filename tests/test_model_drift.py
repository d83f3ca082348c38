# ----------------------------------------------------------------------------
# test_model_drift.py    Tests of the model_drift bench script
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

import model_drift
from bench_io import BenchDataError
from model import plate, preamp

CASES = Path(__file__).parent / "cases"


def points(name):
    return model_drift.read_points((CASES / name).read_text(), 27.0)


def weak(celsius=27.0, **changes):
    values = dict(celsius=celsius, tail_current=77e-6, slope_factor=1.5, specific_current=1.0,
                  load_resistance=12.8e3, output_conductance=0.0)
    values.update(changes)
    return preamp.PreampParameters(**values)


# Least-squares slope

def test_slope_of_a_line():
    fields = np.array(model_drift.FIELDS_MT)
    assert model_drift.least_squares_slope(fields, 3e-3 * fields + 0.2) == pytest.approx(3e-3, rel=1e-12)


def test_slope_keeps_its_sign():
    fields = np.array(model_drift.FIELDS_MT)
    assert model_drift.least_squares_slope(fields, -2e-3 * fields) == pytest.approx(-2e-3, rel=1e-12)


def test_slope_of_a_cubic_is_the_least_squares_line():
    fields = np.array(model_drift.FIELDS_MT)
    values = fields - 1e-5 * fields ** 3
    expected = np.polyfit(fields, values, 1)[0]
    assert model_drift.least_squares_slope(fields, values) == pytest.approx(expected, rel=1e-12)
    assert expected < 1.0


def test_slope_rejects_nan():
    with pytest.raises(BenchDataError):
        model_drift.least_squares_slope([-75.0, 0.0, 75.0], [1.0, float("nan"), 2.0])


def test_slope_needs_distinct_fields():
    with pytest.raises(BenchDataError):
        model_drift.least_squares_slope([0.0, 0.0], [1.0, 2.0])


# Worst difference

@pytest.mark.parametrize("cold, hot, worst_c, worst_pct", [
    (1.003, 0.999, -40.0, 0.3),
    (1.001, 0.996, 125.0, 0.4),
])
def test_worst_difference_takes_the_larger(cold, hot, worst_c, worst_pct):
    model = {-40.0: cold, 27.0: 1.0, 125.0: hot}
    transistor = {-40.0: 1.0, 27.0: 1.0, 125.0: 1.0}
    assert model_drift.worst_difference(model, transistor) == (worst_c, pytest.approx(worst_pct))


def test_worst_difference_is_absolute_in_both_orders():
    low = {-40.0: 0.995, 27.0: 1.0, 125.0: 1.0}
    high = {-40.0: 1.0, 27.0: 1.0, 125.0: 1.0}
    assert model_drift.worst_difference(low, high)[1] == pytest.approx(0.5)
    assert model_drift.worst_difference(high, low)[1] == pytest.approx(0.5)


def test_worst_difference_needs_the_same_temperatures():
    with pytest.raises(BenchDataError):
        model_drift.worst_difference({27.0: 1.0, 125.0: 1.0}, {27.0: 1.0})


# Law error

@pytest.mark.parametrize("cold, hot, worst_c, worst_pct", [
    (0.29, -0.15, -40.0, 0.29),
    (0.15, -0.29, 125.0, -0.29),
])
def test_worst_law_error_keeps_its_sign_in_both_orders(cold, hot, worst_c, worst_pct):
    errors = {-40.0: cold, 27.0: 0.22, 125.0: hot}
    assert model_drift.worst_law_error(errors) == (worst_c, pytest.approx(worst_pct))


@pytest.mark.parametrize("errors", [{}, {27.0: 0.2, 125.0: float("nan")}])
def test_bad_law_errors_fail(errors):
    with pytest.raises(BenchDataError):
        model_drift.worst_law_error(errors)


def test_relative_needs_27c():
    with pytest.raises(BenchDataError):
        model_drift.relative({-40.0: 1.0, 125.0: 2.0})


def test_relative_divides_by_27c():
    assert model_drift.relative({27.0: 2.0, 125.0: 1.5}) == {27.0: 1.0, 125.0: 0.75}


# Model slope

def test_model_slope_is_gain_times_plate_at_small_signal():
    p = weak(specific_current=1.0)
    slope = model_drift.model_slope(p, 27.0, 1.5)
    small = preamp.gain(p) * plate.sensitivity(27.0, plate.bridge_bias(27.0, 1.5, 1.0))
    compression = slope / small - 1
    assert -0.02 < compression < 0


def test_model_slope_follows_mobility():
    cold = model_drift.model_slope(weak(celsius=-40.0, slope_factor=1.5 * 300.15 / 233.15), -40.0, 1.5)
    room = model_drift.model_slope(weak(), 27.0, 1.5)
    assert cold / room == pytest.approx(plate.mobility(-40.0) / plate.mobility(27.0), rel=1e-3)


# Transistor points

def test_points_read_from_the_deck_output():
    read = points("model_drift_points_known.txt")
    values = model_drift.curve_values(read, model_drift.FIELDS_MT, 27.0)
    slope = model_drift.least_squares_slope(model_drift.FIELDS_MT, values)
    assert 1e3 * slope == pytest.approx(1.66861, rel=1e-5)


@pytest.mark.parametrize("name", ["model_drift_points_garbled.txt", "model_drift_points_nan.txt",
                                  "model_drift_points_bias_moved.txt"])
def test_bad_points_fail(name):
    with pytest.raises(BenchDataError):
        points(name)


def test_missing_field_fails():
    read = points("model_drift_points_no_75.txt")
    with pytest.raises(BenchDataError, match="75"):
        model_drift.curve_values(read, model_drift.FIELDS_MT, 27.0)


def test_no_points_fail():
    with pytest.raises(BenchDataError):
        model_drift.read_points("ngspice printed nothing\n", 27.0)


# Figures and table

def test_figures_and_table(tmp_path):
    model_slopes = {-40.0: 1.0, 27.0: 2.0, 125.0: 2.0015}
    transistor_slopes = {-40.0: 1.002, 27.0: 2.0, 125.0: 2.0}
    gains = {-40.0: 10.9, 27.0: 11.4, 125.0: 15.2}
    law_errors = {-40.0: 0.29, 27.0: 0.22, 125.0: -0.31}
    values, model, transistor = model_drift.figures(model_slopes, transistor_slopes, gains, law_errors)
    assert values["error_pct"] == pytest.approx(0.1)
    assert values["error_worst_c"] == -40.0
    assert values["gm_id_error_pct"] == pytest.approx(-0.31)
    assert values["gm_id_error_worst_c"] == 125.0
    assert values["model_ratio_125c"] == pytest.approx(1.00075)
    assert values["transistor_ratio_m40c"] == pytest.approx(0.501)
    model_drift.write_table(tmp_path / "table.txt", model, transistor)
    rows = (tmp_path / "table.txt").read_text().splitlines()
    assert rows[0] == "celsius transistor model"
    assert rows[1] == "-40 0.501000 0.500000"


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchDataError, match="environment"):
        model_drift.measure()

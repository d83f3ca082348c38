# ----------------------------------------------------------------------------
# test_tracking_model.py    Settling memory and held noise
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import tracking


def test_step_lags_toward_the_previous_sample():
    samples = np.array([0.0, 0.0, 1.0, 1.0, 1.0, 0.0])
    held = tracking.held(samples, 0.01)
    assert held == pytest.approx([0.0, 0.0, 0.99, 1.0, 1.0, 0.01])


def test_negative_step_lags_upward():
    held = tracking.held(np.array([0.5, -0.5, -0.5, 0.5]), 0.1)
    assert held == pytest.approx([0.5, -0.4, -0.5, 0.4])


def test_fraction_is_error_over_step():
    assert tracking.settle_fraction(0.1e-3, 0.5) == pytest.approx(2e-4)


@pytest.mark.parametrize("error, step", [(float("nan"), 0.5), (0.1e-3, 0.0), (-1e-4, 0.5),
                                         (0.6, 0.5), (1e-4, float("inf"))])
def test_bad_settle_figures_fail(error, step):
    with pytest.raises(ValueError):
        tracking.settle_fraction(error, step)


def test_top_plate_noise_of_both_sides():
    # 2 kT/C with 4.733 pF a side at 27 C
    assert tracking.top_plate_noise((4.733e-12, 4.733e-12), 27.0) == pytest.approx(41.85e-6, rel=1e-3)
    assert tracking.top_plate_noise((4.733e-12, 4.733e-12), 127.0) == pytest.approx(
        41.85e-6 * np.sqrt(400.15 / 300.15), rel=1e-3)


def test_held_noise_has_its_rms():
    rng = np.random.default_rng(8)
    values = tracking.noisy(np.zeros(40000), 2e-4, rng)
    assert np.std(values) == pytest.approx(2e-4, rel=0.02)

# ----------------------------------------------------------------------------
# test_calibration.py    Tests of the calibration model
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import calibration

QUIET = np.zeros(calibration.BITS)


# SAR decisions

@pytest.mark.parametrize("x, code", [(3.2, 3), (-0.3, -1), (0.0, 0), (255.99, 255),
                                     (-256.0, -256), (600.0, 511), (-600.0, -512)])
def test_sar_code_is_floor_clipped(x, code):
    assert calibration.sar_code(x, QUIET) == code


def test_decision_noise_moves_a_marginal_bit():
    noise = np.zeros(calibration.BITS)
    noise[-1] = -0.2
    assert calibration.sar_code(3.1, noise) == 2


@pytest.mark.parametrize("x, noise", [(1.0, np.zeros(9)), (float("nan"), QUIET),
                                      (1.0, np.full(calibration.BITS, np.inf))])
def test_sar_code_refuses_bad_input(x, noise):
    with pytest.raises(ValueError):
        calibration.sar_code(x, noise)


# Arithmetic of the sequencer

def test_known_offset_comes_back_exactly():
    word = calibration.offset_sum([20] * 8)
    assert word == 160
    assert calibration.corrected(100, word) == 80
    assert calibration.corrected(-100, word) == -120


@pytest.mark.parametrize("code, word, expected", [
    (100, 8 * 20 + 3, 80),      # 79.625 up
    (100, 8 * 20 + 5, 79),      # 79.375 down
    (100, 8 * 20 + 4, 80),      # 79.5 half up
    (-100, -8 * 20 - 3, -80),   # -79.625 down
    (-100, -8 * 20 + 3, -80),   # -80.375 up
    (-100, -8 * 20 + 4, -80),   # -80.5 half up
])
def test_rounding_both_directions(code, word, expected):
    assert calibration.corrected(code, word) == expected


def test_saturation_at_both_ends():
    assert calibration.corrected(511, -8 * 100) == 511
    assert calibration.corrected(-512, 8 * 100) == -512
    assert calibration.corrected(400, -8 * 111) == 511
    assert calibration.corrected(-400, 8 * 113) == -512


@pytest.mark.parametrize("codes", [[1] * 7, [1] * 9, [600] + [0] * 7])
def test_offset_sum_refuses_bad_calibration(codes):
    with pytest.raises(ValueError):
        calibration.offset_sum(codes)


@pytest.mark.parametrize("code, word", [(512, 0), (-513, 0), (0, 4096), (0, -4097)])
def test_corrected_refuses_out_of_range(code, word):
    with pytest.raises(ValueError):
        calibration.corrected(code, word)


# Noise-free calibration

def test_quiet_calibration_removes_a_whole_offset():
    rng = np.random.default_rng(1)
    word = calibration.calibrate(12.0, 0.0, 0.0, rng)
    assert word == 96
    assert calibration.residual(12.0, word, 0.0, 0.0, rng) == 0.0
    assert calibration.residual(15.0, word, 0.0, 0.0, rng) == 3.0


def test_noisy_calibration_stays_near_the_offset():
    rng = np.random.default_rng(3)
    word = calibration.calibrate(-7.4, 0.4, 0.1, rng)
    assert word / 8 == pytest.approx(-7.9, abs=0.5)
    assert abs(calibration.residual(-7.4, word, 0.4, 0.1, rng)) < 1.0

# ----------------------------------------------------------------------------
# test_spectrum_model.py    Known SNDR of coherent records
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import spectrum

POINTS = 4096
CYCLES = 133


def test_white_noise_gives_its_sndr():
    rng = np.random.default_rng(5)
    record = spectrum.sine(POINTS, CYCLES, 256.0, 0.4) + 2.56 * rng.standard_normal(POINTS)
    result = spectrum.analyse(record, CYCLES)
    assert result["sndr_db"] == pytest.approx(10 * math.log10(256 ** 2 / 2 / 2.56 ** 2), abs=0.3)
    assert result["enob"] == pytest.approx((result["sndr_db"] - 1.76) / 6.02)
    assert result["signal_dbfs"] == pytest.approx(-6.02, abs=0.01)


def test_ideal_quantiser_at_minus_6_dbfs():
    codes = np.floor(spectrum.sine(POINTS, CYCLES, 256.0, 0.4))
    assert spectrum.analyse(codes, CYCLES)["sndr_db"] == pytest.approx(55.9, abs=0.4)


def test_third_harmonic_is_distortion():
    record = (spectrum.sine(POINTS, CYCLES, 256.0)
              + spectrum.sine(POINTS, 3 * CYCLES, 2.56))
    result = spectrum.analyse(record, CYCLES)
    assert result["thd_db"] == pytest.approx(-40.0, abs=0.01)
    assert result["sndr_db"] == pytest.approx(40.0, abs=0.01)


def test_folded_harmonic_is_found():
    cycles = 1501
    record = spectrum.sine(POINTS, cycles, 256.0) + spectrum.sine(POINTS, 3 * cycles, 25.6)
    assert spectrum.folded_bin(POINTS, cycles, 3) == 3 * cycles - POINTS
    assert spectrum.folded_bin(POINTS, cycles, 2) == POINTS - 2 * cycles
    assert spectrum.analyse(record, cycles)["thd_db"] == pytest.approx(-20.0, abs=0.01)


def test_dc_is_left_out():
    record = spectrum.sine(POINTS, CYCLES, 256.0) + 30.0 + spectrum.sine(POINTS, 400, 2.56)
    assert spectrum.analyse(record, CYCLES)["sndr_db"] == pytest.approx(40.0, abs=0.01)


def test_coherent_cycles_are_odd():
    assert spectrum.coherent_cycles(4096, 133.1) == 133
    assert spectrum.coherent_cycles(4096, 132.2) == 133
    with pytest.raises(ValueError):
        spectrum.coherent_cycles(4000, 133)
    with pytest.raises(ValueError):
        spectrum.coherent_cycles(4096, 2100)


@pytest.mark.parametrize("record, cycles", [(np.r_[np.zeros(4095), np.nan], CYCLES),
                                            (np.zeros(4096), CYCLES),
                                            (np.ones(3000), CYCLES),
                                            (spectrum.sine(POINTS, CYCLES, 1.0), 2048)])
def test_bad_record_fails(record, cycles):
    with pytest.raises(ValueError):
        spectrum.analyse(record, cycles)

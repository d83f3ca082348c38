# ----------------------------------------------------------------------------
# test_sar_model.py    Known codes of the monotonic SAR model
# ----------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import calibration, dac, sar

CASES = Path(__file__).parent / "cases"
NOMINAL = dac.Mim(area_capacitance=2e-15, edge_growth=0.15, matching=4.7e-3)
VREF = 0.25
LSB = VREF / 512


def converter(case="cdac_groups.spice", **changes):
    side = dac.side(dac.read_capacitors((CASES / case).read_text()), NOMINAL)
    return replace(sar.Converter(side, side, VREF), **changes)


# Ideal DAC

@pytest.mark.parametrize("volts, code", [(0.1, 204), (-0.1, -205), (0.0003, 0), (-0.0003, -1),
                                         (0.2499, 511), (0.3, 511), (-0.3, -512)])
def test_ideal_code_of_a_known_voltage(volts, code):
    assert sar.convert(converter(), [volts])[0] == code


def test_ideal_dac_matches_the_floor_of_the_calibration_model():
    rng = np.random.default_rng(2)
    x_lsb = rng.uniform(-530, 530, 400)
    codes = sar.convert(converter(), x_lsb * LSB)
    expected = [calibration.sar_code(x, np.zeros(calibration.BITS)) for x in x_lsb]
    assert list(codes) == expected


# Weights and comparator

def test_slipped_group_gives_the_monotonic_code():
    # Thresholds after the sign, in units of VREF/496: 256, 256-128,
    # +48, -32, -16 (crossed, bit 4), +8 (crossed, bit 3), +4, -2 (crossed,
    # bit 1), +1. 0.07 V is 138.9 units, so 128 + 16 + 8 + 2. Conventional
    # switching would give 138.
    assert sar.convert(converter("cdac_group6_48.spice"), [0.07])[0] == 154


def test_heavy_positive_msb_raises_its_threshold():
    # Group 8 of the positive side 10% heavy: its step is 281.6/537.6 of
    # VREF, 0.1310 V, so 0.13 V no longer crosses it.
    side = dac.side(dac.read_capacitors((CASES / "cdac_groups.spice").read_text()), NOMINAL)
    groups = list(side.groups)
    groups[8] *= 1.1
    heavy = dac.Side(tuple(groups), side.dummy)
    assert sar.convert(converter(), [0.13])[0] == 266
    assert sar.convert(sar.Converter(heavy, side, VREF), [0.13])[0] < 256
    assert sar.convert(sar.Converter(side, heavy, VREF), [0.13])[0] >= 256


def test_comparator_offset_enters_with_its_sign_turned():
    shifted = converter(comparator_offset=1.0 * LSB)
    assert sar.convert(shifted, [100.5 * LSB])[0] == 99
    assert sar.convert(converter(comparator_offset=-1.0 * LSB), [100.5 * LSB])[0] == 101


def test_noise_on_the_last_decision_moves_the_lsb():
    noise = np.zeros((1, sar.BITS))
    noise[0, -1] = 0.2 * LSB
    assert sar.convert(converter(), [3.1 * LSB], noise)[0] == 2


def test_decision_noise_is_drawn_with_its_rms():
    rng = np.random.default_rng(4)
    noisy = converter(comparator_noise=0.5 * LSB)
    codes = sar.conversions(noisy, np.full(20000, 0.0), rng)
    # A decision at zero with rms of half an LSB: only the sign step is marginal.
    assert np.mean(codes == -1) == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("held, noise", [([0.1, float("nan")], None),
                                         ([0.1], np.zeros((1, 9))),
                                         ([0.1], np.full((1, 10), np.inf))])
def test_bad_input_fails(held, noise):
    with pytest.raises(ValueError):
        sar.convert(converter(), held, noise)


# Calibration through the sequencer's arithmetic

def test_offset_is_calibrated_out():
    rng = np.random.default_rng(1)
    offset = 20.5 * LSB
    word = sar.calibrate(converter(), np.full(8, offset), rng)
    assert word == 160
    codes = sar.calibrated(converter(), np.array([offset + 100.2 * LSB, offset - 50.7 * LSB]),
                           word, rng)
    assert list(codes) == [100, -51]


def test_calibration_needs_eight_conversions():
    with pytest.raises(ValueError):
        sar.calibrate(converter(), np.zeros(7), np.random.default_rng(1))

# ----------------------------------------------------------------------------
# test_sndr_bench.py    Tests of the sndr bench script
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

import sndr
from bench_io import BenchDataError
from model import dac, preamp

CASES = Path(__file__).parent / "cases"
NOMINAL = dac.Mim(area_capacitance=2e-15, edge_growth=0.15, matching=4.7e-3)
VREF = 0.25
QUIET = sndr.BlockFigures(offset_calibrating=0.0, offset_running=0.0, calibration_noise=0.0,
                          sample_noise=0.0, comparator_offset=0.0, comparator_noise=0.0,
                          settle_error=0.0, settle_step=0.5)


def pair(load_resistance):
    """Deep weak inversion, 40 uA of tail."""
    return preamp.PreampParameters(celsius=27.0, tail_current=40e-6, slope_factor=1.35,
                                   specific_current=1.0, load_resistance=load_resistance,
                                   output_conductance=0.0)


def run(parameters=None, measured=QUIET, case="cdac_groups.spice", seed=1):
    capacitors = dac.read_capacitors((CASES / case).read_text())
    values, _ = sndr.figures(parameters or pair(250e3), measured, capacitors, NOMINAL, VREF, seed)
    return values


# Known answers

def test_quiet_channel_is_quantisation_only():
    values = run()
    assert values["sndr_db"] == pytest.approx(55.9, abs=0.4)
    assert values["signal_dbfs"] == pytest.approx(-6.0, abs=0.05)


def test_held_noise_of_one_lsb():
    # Signal 256^2/2 codes^2 against 1/12 + 1, 44.8 dB. The top plates add
    # 2 kT/C, 0.09 LSB rms, which leaves it near 44.8 dB.
    lsb = VREF / 512
    values = run(measured=sndr.BlockFigures(0.0, 0.0, 0.0, lsb, 0.0, 0.0, 0.0, 0.5))
    assert values["sndr_db"] == pytest.approx(10 * math.log10(256 ** 2 / 2 / (1 / 12 + 1)), abs=0.4)


def test_calibration_noise_stays_in_the_offset_word():
    # Eight shorted conversions average one LSB of noise into the word, which
    # moves the record's offset and leaves its SNDR at quantisation.
    lsb = VREF / 512
    values = run(measured=sndr.BlockFigures(0.0, 0.0, lsb, 0.0, 0.0, 0.0, 0.0, 0.5))
    assert values["sndr_db"] == pytest.approx(55.9, abs=0.4)
    assert values["calibration_noise_lsb"] == pytest.approx(1.0, abs=0.01)
    assert values["held_noise_lsb"] < 0.1


def test_pair_compression_is_third_harmonic():
    # Weak inversion: HD3 = x^2 / 12 with x = 0.125 V / (I_tail R_L)
    x = 0.125 / (40e-6 * 25e3)
    values = run(pair(25e3))
    assert values["thd_db"] == pytest.approx(20 * math.log10(x ** 2 / 12), abs=0.5)


def test_slipped_group_fails_the_row():
    assert run(case="cdac_group6_48.spice")["sndr_db"] < 40.0


def test_seed_repeats():
    measured = sndr.BlockFigures(0.0, 0.0, 1.5e-4, 2e-4, 0.0, 1e-4, 0.0, 0.5)
    assert run(measured=measured, seed=4) == run(measured=measured, seed=4)


def test_settle_error_not_below_its_step_fails():
    measured = sndr.BlockFigures(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.6, 0.5)
    with pytest.raises(ValueError):
        run(measured=measured)


# Simulation output

def test_comparator_figures_in_volts():
    offset, noise = sndr.comparator_figures((CASES / "sndr_comparator_known.txt").read_text())
    assert offset == pytest.approx(-0.25e-3)
    assert noise == pytest.approx(75.5e-6)


def test_settle_step_is_twice_the_settled_output():
    error, step = sndr.settle_figures((CASES / "sndr_settle_known.txt").read_text())
    assert error == pytest.approx(0.1e-3)
    assert step == pytest.approx(0.5)


@pytest.mark.parametrize("case", ["sndr_comparator_no_search.txt", "sndr_comparator_no_noise.txt"])
def test_bad_comparator_output_fails(case):
    with pytest.raises(BenchDataError):
        sndr.comparator_figures((CASES / case).read_text())


@pytest.mark.parametrize("case", ["sndr_settle_no_instant.txt", "sndr_settle_garbled.txt"])
def test_bad_settle_output_fails(case):
    with pytest.raises(BenchDataError):
        sndr.settle_figures((CASES / case).read_text())


def test_spectrum_file_has_every_bin(tmp_path):
    path = tmp_path / "spectrum.txt"
    sndr.write_spectrum(path, np.zeros(2049), 4096)
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert len(rows) == 2049
    assert float(rows[-1][0]) == pytest.approx(sndr.SAMPLE_RATE / 2, rel=1e-6)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchDataError):
        sndr.measure()


def test_transfer_follows_plate_and_preamp():
    capacitors = dac.read_capacitors((CASES / "cdac_groups.spice").read_text())
    parameters = pair(25e3)
    fields = np.array([-100.0, -20.0, 0.0, 30.0, 120.0])
    codes = sndr.transfer(parameters, QUIET, capacitors, NOMINAL, VREF, 1, 1.5, fields)
    bias = sndr.plate.bridge_bias(27.0, 1.5, sndr.PLATE_SOURCE_OHM)
    expected = np.floor(preamp.output(parameters, sndr.plate.hall_voltage(27.0, fields, bias)) / (VREF / 512))
    assert np.all(np.abs(codes - np.clip(expected, -512, 511)) <= 2)
    assert codes[0] < codes[1] < codes[2] <= 0 < codes[3] < codes[4]


def test_transfer_file_round_trips(tmp_path):
    path = tmp_path / "transfer.txt"
    sndr.write_transfer(path, np.array([-1.0, 1.0]), np.array([-3, 4]))
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert rows == [["field_mt", "code"], ["-1.00", "-3"], ["1.00", "4"]]

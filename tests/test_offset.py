# ----------------------------------------------------------------------------
# test_offset.py    Tests of the offset bench script
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

import offset
from bench_io import BenchDataError, read_figures

CASES = Path(__file__).parent / "cases"
LSB = 0.25 / 512


def quiet_comparator(offset_v=0.0):
    return {celsius: (offset_v, 0.0) for celsius in offset.TEMPERATURES}


def preamp_lsb(cold, room, hot):
    return {-40.0: (cold * LSB, cold * LSB), 27.0: (room * LSB, room * LSB),
            125.0: (hot * LSB, hot * LSB)}


# Known answers without noise

def test_whole_offset_is_removed():
    result = offset.figures(preamp_lsb(5, 5, 5), quiet_comparator(), 0.0, 0.0, 27.0, LSB, 1)
    assert result["raw_lsb"] == pytest.approx(5.0)
    assert result["residual_lsb"] == 0.0
    assert result["offset_word_lsb"] == 5.0
    assert result["stale_lsb"] == 0.0


def test_comparator_offset_enters_with_its_sign_turned():
    result = offset.figures(preamp_lsb(5, 5, 5), quiet_comparator(1 * LSB), 0.0, 0.0, 27.0, LSB, 1)
    assert result["raw_lsb"] == pytest.approx(4.0)


@pytest.mark.parametrize("cold, hot, stale", [(5, 14, 6), (14, 5, 6), (6, 9, 2)])
def test_stale_offset_takes_the_worse_end(cold, hot, stale):
    result = offset.figures(preamp_lsb(cold, 8, hot), quiet_comparator(), 0.0, 0.0, 27.0, LSB, 1)
    assert result["stale_lsb"] == pytest.approx(stale)


def test_corner_temperature_calibrates_at_that_temperature():
    result = offset.figures(preamp_lsb(-6, 8, 20), quiet_comparator(), 0.0, 0.0, 125.0, LSB, 1)
    assert result["raw_lsb"] == pytest.approx(20.0)
    assert result["residual_lsb"] == 0.0


def test_fixed_seed_repeats():
    first = offset.figures(preamp_lsb(2.3, 4.6, 7.1), quiet_comparator(), 0.3 * LSB, 0.4 * LSB, 27.0, LSB, 5)
    second = offset.figures(preamp_lsb(2.3, 4.6, 7.1), quiet_comparator(), 0.3 * LSB, 0.4 * LSB, 27.0, LSB, 5)
    assert first == second


# Simulation output

def test_preamp_offsets_read_in_volts():
    offsets = offset.preamp_offsets((CASES / "preamp_offset_known.txt").read_text())
    assert offsets[125.0] == pytest.approx((3.5e-3, 3.75e-3))
    assert offsets[-40.0] == pytest.approx((1.25e-3, 1.30e-3))


@pytest.mark.parametrize("case", ["preamp_offset_garbled.txt", "preamp_offset_no_125c.txt"])
def test_bad_preamp_output_fails(case):
    with pytest.raises(BenchDataError):
        offset.preamp_offsets((CASES / case).read_text())


def test_figures_read_and_missing_fails():
    text = (CASES / "preamp_offset_known.txt").read_text()
    assert read_figures(text, ["calibration_noise_uvrms", "sample_noise_uvrms"]) == {
        "calibration_noise_uvrms": 159.5, "sample_noise_uvrms": 174.5}
    with pytest.raises(BenchDataError):
        read_figures(text, ["noise_uvrms"])
    with pytest.raises(BenchDataError):
        read_figures("noise_uvrms = seventy\n", ["noise_uvrms"])


def test_header_temperature_is_moved():
    header = "* tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n"
    assert ".temp -40\n" in offset.header_at(header, -40.0)
    assert ".temp 27" not in offset.header_at(header, -40.0)
    with pytest.raises(BenchDataError):
        offset.header_at("* no temperature\n", 27.0)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchDataError):
        offset.measure()

# ----------------------------------------------------------------------------
# test_top_post.py    Tests of the whole-channel post script
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import top

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "post" / "top.py"
VDD = 1.8


def waveform(codes, enable=2e-6, first=81.25e-6, period=6.5e-6, step=5e-9):
    """EN, VALID, READY and code bits as the deck writes them."""
    time = np.arange(0, first + len(codes) * period, step)
    vectors = np.zeros((len(time), top.COLUMNS))
    vectors[:, 0] = np.where(time >= enable, VDD, 0)
    vectors[:, 2] = np.where(time >= first - 1e-6, VDD, 0)
    for number, code in enumerate(codes):
        start = first + number * period
        vectors[(time >= start) & (time < start + 500e-9), 1] = VDD
        word = code & 0x3FF
        for bit in range(top.CODE_BITS):
            vectors[time >= start, 3 + bit] = VDD * ((word >> bit) & 1)
    return time, vectors


def write(path, time, vectors):
    columns = []
    for index in range(vectors.shape[1]):
        columns += [time, vectors[:, index]]
    np.savetxt(path, np.column_stack(columns))


def test_ideal_codes():
    values = top.figures(*waveform([256, -256, 0]))
    assert values["first_code_us"] == pytest.approx(79.25, abs=0.01)
    assert values["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["zero_code_lsb"] == 0


def test_low_gain_and_offset():
    values = top.figures(*waveform([243, -256, 3]))
    assert values["gain_error_pct"] == pytest.approx((499 / 512 - 1) * 100)
    assert values["zero_code_lsb"] == 3


def test_half_gain_reads_minus_fifty():
    assert top.figures(*waveform([128, -128, 0]))["gain_error_pct"] == pytest.approx(-50.0)


def test_swapped_sign_reads_minus_two_hundred():
    assert top.figures(*waveform([-256, 256, 0]))["gain_error_pct"] == pytest.approx(-200.0)


def test_negative_codes_decode_as_twos_complement():
    assert top.signed_code([1] * 10) == -1
    assert top.signed_code([0] * 9 + [1]) == -512
    assert top.signed_code([1] * 9 + [0]) == 511


def test_too_few_codes_fail():
    with pytest.raises(top.BenchDataError, match="only 2 codes"):
        top.figures(*waveform([256, -256]))


def test_enable_that_never_rises_fails():
    time, vectors = waveform([256, -256, 0])
    vectors[:, 0] = 0
    with pytest.raises(top.BenchDataError, match="EN never rises"):
        top.figures(time, vectors)


def test_missing_file_fails(tmp_path):
    with pytest.raises(top.BenchDataError, match="missing"):
        top.read_columns(tmp_path / "top_codes.txt")


def test_garbled_file_fails():
    with pytest.raises(top.BenchDataError, match="garbled"):
        top.read_columns(CASES / "top_codes_garbled.txt")


def test_short_row_fails():
    with pytest.raises(top.BenchDataError):
        top.read_columns(CASES / "top_codes_short_row.txt")


def test_script_prints_figures_and_fails_without_file(tmp_path):
    write(tmp_path / "top_codes.txt", *waveform([250, -262, -1]))
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    done = subprocess.run([sys.executable, SCRIPT], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 0
    assert "gain_error_pct = 0" in done.stdout
    assert "zero_code_lsb = -1" in done.stdout
    (tmp_path / "top_codes.txt").unlink()
    done = subprocess.run([sys.executable, SCRIPT], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0


def test_script_fails_on_transient_op_or_missing_log(tmp_path):
    write(tmp_path / "top_codes.txt", *waveform([256, -256, 0]))
    (tmp_path / "run.log").write_text("Warning: singular matrix\nTransient op started\n")
    done = subprocess.run([sys.executable, SCRIPT], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "transient op" in done.stderr
    (tmp_path / "run.log").unlink()
    done = subprocess.run([sys.executable, SCRIPT], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "run.log is missing" in done.stderr

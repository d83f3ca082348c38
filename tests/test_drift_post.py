# ----------------------------------------------------------------------------
# test_drift_post.py    Tests of the drift post script
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

import drift

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "post" / "drift.py"


def run(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=env)


def printed(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


# Known answers
# The cases are S(T) B - c(T) B^3 near 1.6 mV/mT. The full span is present at
# -40, 27 and 125 C only. The half span reads +0.8% at -40 C and -1.2% at
# 125 C, the full span -0.4% and -0.3%, and the 5 C range peaks at +2.5% at
# 85 C, between the old nine points, with -2.1% at 100 C.

def test_known_answer():
    sweep = drift.read_sweep(CASES / "drift_known.txt")
    result = drift.figures(sweep)
    assert result["sens_27c_mv_per_mt"] == pytest.approx(1.6, abs=1e-6)
    assert result["sens_error_pct"] == pytest.approx(1.2, abs=1e-4)
    assert result["sens_error_fullscale_pct"] == pytest.approx(0.4, abs=1e-4)
    ranged = drift.range_figures(sweep)
    assert ranged["sens_error_range_pct"] == pytest.approx(2.5, abs=1e-4)
    assert ranged["sens_error_range_worst_c"] == 85


def test_worst_picked_in_both_orders():
    known = drift.read_sweep(CASES / "drift_known.txt")
    swapped = drift.read_sweep(CASES / "drift_swapped_ends.txt")
    for name in ("sens_error_pct", "sens_error_fullscale_pct"):
        assert drift.figures(swapped)[name] == pytest.approx(drift.figures(known)[name], abs=1e-4)
    assert drift.range_figures(swapped)["sens_error_range_pct"] == pytest.approx(
        drift.range_figures(known)["sens_error_range_pct"], abs=1e-4)
    assert drift.range_figures(swapped)["sens_error_range_worst_c"] == 100


def test_range_covers_every_5c_step():
    assert drift.RANGE_C[0] == -40 and drift.RANGE_C[-1] == 125
    steps = [high - low for low, high in zip(drift.RANGE_C, drift.RANGE_C[1:])]
    assert max(steps) <= 5


def test_swapped_sign_at_one_end_reads_large():
    result = drift.figures(drift.read_sweep(CASES / "drift_sign_125c.txt"))
    assert result["sens_error_pct"] == pytest.approx(198.8, abs=1e-3)
    assert result["sens_error_fullscale_pct"] == pytest.approx(199.7, abs=1e-3)


def test_swapped_sign_everywhere_shows_in_sensitivity():
    result = drift.figures(drift.read_sweep(CASES / "drift_sign_all.txt"))
    assert result["sens_27c_mv_per_mt"] == pytest.approx(-1.6, abs=1e-6)
    assert result["sens_error_pct"] == pytest.approx(1.2, abs=1e-4)


# Command line

def test_prints_figures_from_signoff_dir(tmp_path):
    (tmp_path / drift.SWEEP_FILE).write_text((CASES / "drift_known.txt").read_text())
    (tmp_path / drift.LOG_FILE).write_text((CASES / "drift_log_dc.txt").read_text())
    completed = run(env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert completed.returncode == 0, completed.stderr
    figures = printed(completed.stdout)
    assert figures["sens_error_pct"] == pytest.approx(1.2, abs=1e-4)
    assert figures["sens_error_fullscale_pct"] == pytest.approx(0.4, abs=1e-4)
    assert "sens_error_range_pct" not in figures


def test_range_option_prints_range_figures():
    completed = run("--range", CASES / "drift_known.txt", CASES / "drift_log_dc.txt")
    assert completed.returncode == 0, completed.stderr
    figures = printed(completed.stdout)
    assert figures["sens_error_range_pct"] == pytest.approx(2.5, abs=1e-4)
    assert figures["sens_error_range_worst_c"] == 85


@pytest.mark.parametrize("arguments", [["drift_garbled.txt"], ["drift_no_125c.txt"],
                                       ["--range", "drift_no_85c.txt"], ["drift_bias_moved.txt"]])
def test_bad_input_fails(arguments):
    completed = run(*arguments[:-1], CASES / arguments[-1], CASES / "drift_log_dc.txt")
    assert completed.returncode != 0
    assert "drift.py:" in completed.stderr
    assert completed.stdout == ""


def test_moved_bias_state_is_named():
    with pytest.raises(drift.BenchDataError, match="at 60 C"):
        drift.read_sweep(CASES / "drift_bias_moved.txt")


def test_missing_file_fails(tmp_path):
    completed = run(tmp_path / "absent.txt", CASES / "drift_log_dc.txt")
    assert completed.returncode != 0
    assert "missing" in completed.stderr


@pytest.mark.parametrize("log", ["drift_log_transient_op.txt", "absent.txt"])
def test_transient_op_or_missing_log_fails(log):
    completed = run(CASES / "drift_known.txt", CASES / log)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert ("transient op" if "transient" in log else "missing") in completed.stderr


def test_sweep_without_its_log_fails():
    completed = run(CASES / "drift_known.txt")
    assert completed.returncode != 0


def test_missing_signoff_dir_fails():
    completed = run(env={"PATH": ""})
    assert completed.returncode != 0

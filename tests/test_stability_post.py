# ----------------------------------------------------------------------------
# test_stability_post.py    Tests of the stability post script
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import stability

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "post" / "stability.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def printed(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def second_order(time, start, zeta, natural_hz, size):
    """Step response of a second-order loop, zero before the step."""
    omega = 2 * np.pi * natural_hz
    damped = omega * np.sqrt(1 - zeta ** 2)
    elapsed = np.clip(time - start, 0, None)
    envelope = np.exp(-zeta * omega * elapsed)
    shape = 1 - envelope * (np.cos(damped * elapsed) + zeta * omega / damped * np.sin(damped * elapsed))
    return size * shape


def peak_pct(zeta):
    return 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))


def steps(zeta_ctat=0.5, zeta_core=0.3, size_ctat=0.7e-3, size_core=-0.2e-3):
    """V(PC) and V(PG) as the deck writes them: the CTAT step first, then A1's."""
    time = np.arange(0, stability.STOP_S + 1e-9, 2e-9)
    control = 1.17 + second_order(time, stability.CTAT_STEP_S, zeta_ctat, 1.5e6, size_ctat)
    output = 1.19 + second_order(time, stability.CORE_STEP_S, zeta_core, 0.4e6, size_core)
    return time, control, output


def write_folder(folder, time, control, output, log="stability_log_clean.txt"):
    np.savetxt(folder / stability.STEP_FILE, np.column_stack([time, control, time, output]))
    shutil.copy(CASES / log, folder / stability.LOG_FILE)


# Known answers

def test_second_order_overshoot():
    values = stability.figures(*steps())
    assert values["overshoot_ctat_pct"] == pytest.approx(peak_pct(0.5), abs=0.05)
    assert values["overshoot_core_pct"] == pytest.approx(peak_pct(0.3), abs=0.05)


def test_overshoot_does_not_follow_step_size_or_sign():
    small = stability.figures(*steps(size_ctat=0.35e-3, size_core=0.2e-3))
    assert small["overshoot_ctat_pct"] == pytest.approx(peak_pct(0.5), abs=0.05)
    assert small["overshoot_core_pct"] == pytest.approx(peak_pct(0.3), abs=0.05)


def test_loops_are_not_swapped():
    values = stability.figures(*steps(zeta_ctat=0.3, zeta_core=0.7))
    assert values["overshoot_ctat_pct"] == pytest.approx(peak_pct(0.3), abs=0.05)
    assert values["overshoot_core_pct"] == pytest.approx(peak_pct(0.7), abs=0.05)


def test_overdamped_reads_zero():
    time = np.arange(0, stability.STOP_S + 1e-9, 2e-9)
    control = 1.17 + 0.7e-3 * (1 - np.exp(-np.clip(time - stability.CTAT_STEP_S, 0, None) / 0.2e-6))
    assert stability.overshoot_pct(time, control, stability.CTAT_STEP_S, stability.CORE_STEP_S) == 0.0


def test_script_prints_both(tmp_path):
    write_folder(tmp_path, *steps())
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["overshoot_ctat_pct"] == pytest.approx(peak_pct(0.5), abs=0.05)
    assert values["overshoot_core_pct"] == pytest.approx(peak_pct(0.3), abs=0.05)


# Runs that must fail

def test_transient_op_fails(tmp_path):
    write_folder(tmp_path, *steps(), log="stability_log_transient.txt")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "transient op" in result.stderr


def test_missing_log_fails(tmp_path):
    np.savetxt(tmp_path / stability.STEP_FILE, np.column_stack([steps()[0]] * 4))
    assert run(tmp_path).returncode != 0


def test_missing_steps_fail(tmp_path):
    shutil.copy(CASES / "stability_log_clean.txt", tmp_path / stability.LOG_FILE)
    assert run(tmp_path).returncode != 0


def test_flat_response_fails():
    time, control, output = steps()
    with pytest.raises(stability.BenchDataError):
        stability.figures(time, np.full_like(control, 1.17), output)


@pytest.mark.parametrize("case", ["stability_steps_garbled.txt", "stability_steps_short.txt"])
def test_bad_step_file_fails(case):
    with pytest.raises(stability.BenchDataError):
        stability.read_steps(CASES / case)


def test_not_a_number_fails(tmp_path):
    time, control, output = steps()
    control[100] = np.nan
    np.savetxt(tmp_path / "steps.txt", np.column_stack([time, control, time, output]))
    with pytest.raises(stability.BenchDataError):
        stability.read_steps(tmp_path / "steps.txt")

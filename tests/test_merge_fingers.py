# ----------------------------------------------------------------------------
# test_merge_fingers.py    Finger merge of the extracted core
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import merge_fingers

CASES = Path(__file__).parent / "cases"
TOOL = ROOT / "tools" / "merge_fingers.py"


def merged(name):
    return merge_fingers.merge((CASES / name).read_text())


def devices(text):
    """Instance lines by name, each as its words."""
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def sizes(words):
    return {key: float(value) for key, _, value in (word.partition("=") for word in words[6:])}


# Known merge

def test_pair_fingers_become_one_device_in_either_orientation():
    text, counts = merged("merge_known.spice")
    lines = devices(text)
    assert counts == {"bethall_preamp": [4, 2]}
    assert sorted(lines) == ["X0", "X3", "X4", "X5"]
    assert lines["X0"][1:6] == ["OUTN", "gp", "tail", "VSS", "sky130_fd_pr__nfet_01v8"]


def test_merged_device_keeps_the_finger_and_counts_it_in_m_and_mult():
    device = sizes(devices(merged("merge_known.spice")[0])["X0"])
    assert device["w"] == 25 and device["l"] == 3
    assert device["m"] == 3 and device["mult"] == 3


def test_junctions_follow_their_net_and_sum_over_the_fingers():
    device = sizes(devices(merged("merge_known.spice")[0])["X0"])
    assert 3 * device["ad"] == pytest.approx(3 + 3 + 2)
    assert 3 * device["pd"] == pytest.approx(20 + 20 + 15)
    assert 3 * device["as"] == pytest.approx(5 + 1 + 1000)
    assert 3 * device["ps"] == pytest.approx(30 + 10 + 100)


def test_dummy_resistors_and_capacitors_are_kept():
    text, _ = merged("merge_known.spice")
    lines = devices(text)
    assert "m" not in sizes(lines["X3"])
    assert lines["X4"][1:3] == lines["X5"][1:3]
    assert "Cw0 OUTN VSS 1.5e-15" in text and "Cw1 gp tail 2.5e-16" in text
    assert text.splitlines()[-1] == ".ends bethall_preamp"


# Devices that must stay apart

def test_length_width_model_and_bulk_keep_devices_apart():
    text, counts = merged("merge_lengths.spice")
    assert counts == {"bethall_bias": [5, 5]}
    assert all("m" not in sizes(words) for words in devices(text).values())


# Netlists that must fail

@pytest.mark.parametrize("name", ["merge_garbled.spice", "merge_no_length.spice", "merge_no_bulk.spice"])
def test_unreadable_finger_fails(name):
    with pytest.raises(merge_fingers.NetlistError):
        merged(name)


def test_command_fails_on_a_garbled_netlist(tmp_path):
    result = subprocess.run([sys.executable, str(TOOL), str(CASES / "merge_garbled.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "2x5" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_fails_on_a_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, str(TOOL), str(CASES / "merge_none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0

# ----------------------------------------------------------------------------
# test_blocks.py    Netlist reading and sweep files of the block simulations
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from model import blocks, preamp
from model.spice import SimulationError, require_dc, simulate

CASES = Path(__file__).parent / "cases"


def cell(name):
    return blocks.read_cell(CASES / name, blocks.PREAMP_CELL)


# Pair side

def test_extracted_side_counts_fingers_and_skips_dummies():
    device, count = blocks.pair_side(*cell("preamp_extracted.spice"))
    assert device.name == "X1"
    assert count == 3
    assert device.value("w") == 25


def test_merged_side_is_one_device_of_summed_width():
    device, count = blocks.pair_side(*cell("preamp_merged.spice"))
    assert device.name == "X2"
    assert count == 1
    assert device.value("w") == 75
    assert device.line("xpair", ("d", "g", "s", "0")).endswith("w=75 l=3 nf=3")


def test_schematic_side_counts_copies():
    device, count = blocks.pair_side(*cell("preamp_schematic.spice"))
    assert device.name == "XM1A"
    assert count == 4


def test_copied_device_drops_its_copies_and_keeps_expressions():
    device, _ = blocks.pair_side(*cell("preamp_schematic.spice"))
    line = device.line("xpair", ("d", "g", "s", "0"), drop=("m", "mult"))
    assert line.startswith("xpair d g s 0 sky130_fd_pr__nfet_01v8 L=3 W=750 nf=15")
    assert "ad='int((nf+1)/2) * W/nf * 0.29'" in line
    assert " m=" not in line and "mult=" not in line


def test_mixed_sizes_fail():
    with pytest.raises(SimulationError, match="mixes"):
        blocks.pair_side(*cell("preamp_mixed_sizes.spice"))


def test_missing_cell_fails():
    with pytest.raises(SimulationError):
        blocks.read_cell(CASES / "preamp_extracted.spice", "bethall_other")


def test_missing_netlist_fails():
    with pytest.raises(SimulationError):
        blocks.read_cell(CASES / "no_such_netlist.spice", blocks.PREAMP_CELL)


# Load

def test_extracted_load_is_two_segments_from_outn():
    chain = blocks.load_chain(*cell("preamp_extracted.spice"))
    assert [segment.name for segment in chain] == ["X7", "X8"]


def test_schematic_load_is_two_segments_from_outn():
    chain = blocks.load_chain(*cell("preamp_schematic.spice"))
    assert [segment.name for segment in chain] == ["XR1B", "XR1A"]


def test_open_load_fails():
    with pytest.raises(SimulationError, match="chain"):
        blocks.load_chain(*cell("preamp_open_load.spice"))


# Gate sweep

def test_sweep_reads_three_columns():
    gate, current, gm = blocks.read_sweep(CASES / "pair_sweep_known.txt")
    assert gate.size == current.size == gm.size == 13
    assert gm[6] / current[6] == pytest.approx(25.0, rel=1e-9)


def test_fit_window_keeps_a_factor_of_two():
    _, current, gm = blocks.read_sweep(CASES / "pair_sweep_known.txt")
    kept, gm_over_id = blocks.fit_window(current, gm, current[6])
    assert kept.min() > current[6] / 2 and kept.max() < 2 * current[6]
    assert kept.size == 5
    assert np.allclose(gm_over_id, 25.0)


def law_fit():
    _, current, gm = blocks.read_sweep(CASES / "pair_sweep_law.txt")
    return current[30], preamp.fit_inversion(27.0, *blocks.fit_window(current, gm, current[30]))


def test_fit_of_a_law_sweep_recovers_n_and_ispec():
    operating, (slope_factor, specific_current) = law_fit()
    assert operating == pytest.approx(0.24e-6, rel=1e-9)
    assert slope_factor == pytest.approx(1.45, rel=1e-6)
    assert specific_current == pytest.approx(2e-6, rel=1e-5)


@pytest.mark.parametrize("device, error_pct", [(1.0, 0.0), (1.0025, -0.249377), (0.9975, 0.250627)])
def test_law_error_against_the_device_keeps_its_sign(device, error_pct):
    operating, (slope_factor, specific_current) = law_fit()
    measured = device * preamp.gm_over_id(27.0, 1.45, 2e-6, operating)
    error = preamp.law_error_pct(27.0, slope_factor, specific_current, operating, measured)
    assert error == pytest.approx(error_pct, abs=1e-5)


@pytest.mark.parametrize("name", ["pair_sweep_nan.txt", "pair_sweep_garbled.txt",
                                  "pair_sweep_short_row.txt", "no_such_sweep.txt"])
def test_bad_sweep_fails(name):
    with pytest.raises(SimulationError):
        blocks.read_sweep(CASES / name)


def test_pair_deck_places_the_device_at_its_operating_point(tmp_path):
    ports, instances = cell("preamp_extracted.spice")
    device, _ = blocks.pair_side(ports, instances)
    operating = {"supply_voltage": 1.8, "drain_voltage": 1.3, "gate_voltage": 0.75,
                 "source_voltage": 0.23}
    deck = blocks.pair_deck(tmp_path / "header.spice", device, blocks.load_chain(ports, instances),
                            ports, operating, "sweep.txt")
    assert "xpair drain gate source 0 sky130_fd_pr__nfet_01v8" in deck
    assert "vsource  source  0  0.23" in deck
    assert "xload0 load_net_17 bottom 0 sky130_fd_pr__res_high_po_1p41 l=26.6" in deck
    assert "xload1 load_net_17 top 0" in deck
    assert "dc vgate 0.69 0.81" in deck


# Operating point output

@pytest.mark.parametrize("name", ["preamp_op_no_source.txt", "preamp_op_garbled.txt"])
def test_bad_operating_point_fails(name):
    with pytest.raises(SimulationError):
        blocks.read_figures((CASES / name).read_text(), blocks.OPERATING_FIGURES)


def test_transient_operating_point_fails():
    with pytest.raises(SimulationError, match="transient"):
        require_dc((CASES / "preamp_op_transient.txt").read_text(), "preamp_op_-20")


def test_dc_operating_point_passes():
    output = (CASES / "preamp_op_garbled.txt").read_text()
    assert require_dc(output, "preamp_op_27") == output


def test_simulation_that_falls_back_fails(tmp_path):
    with pytest.raises(SimulationError, match="transient"):
        simulate((CASES / "floating_node.sp").read_text(), "floating_node", tmp_path)

# ----------------------------------------------------------------------------
# test_dac_model.py    DAC groups read from netlists and the kit
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import numpy as np
import pytest

from model import dac
from model.spice import SimulationError

CASES = Path(__file__).parent / "cases"
NOMINAL = dac.Mim(area_capacitance=2e-15, edge_growth=0.15, matching=4.7e-3)


def capacitors(case):
    return dac.read_capacitors((CASES / case).read_text())


def header(parameters="mim_parameters_cap_made_up.spice", corner_factor="1"):
    return "\n".join([
        "* test corner",
        f".param corner_factor={corner_factor}",
        f".include {CASES / parameters}",
        f".include {CASES / 'mim_models_global.spice'}",
        ".temp 27",
    ])


# Netlist

def test_group_units_read_from_the_cell_only():
    assert dac.unit_counts(capacitors("cdac_groups.spice")) == [1, 2, 4, 8, 16, 32, 64, 128, 256, 1]


def test_slipped_group_is_read():
    assert dac.unit_counts(capacitors("cdac_group6_48.spice"))[6] == 48


def test_lower_case_and_split_instances_add_on_one_plate():
    assert dac.unit_counts(capacitors("cdac_lower_case.spice"))[8] == 256


def test_group_capacitance_from_the_netlist():
    side = dac.side(capacitors("cdac_groups.spice"), NOMINAL)
    assert side.groups[8] == pytest.approx(256 * 2e-15 * 2.15 ** 2, rel=1e-12)
    assert side.groups[0] == pytest.approx(9.245e-15, rel=1e-12)
    assert side.dummy == pytest.approx(side.groups[0])
    assert side.total == pytest.approx(512 * 9.245e-15, rel=1e-12)


def test_nominal_weights_are_binary():
    side = dac.side(capacitors("cdac_groups.spice"), NOMINAL)
    assert side.weights * 512 == pytest.approx([1, 2, 4, 8, 16, 32, 64, 128, 256])


def test_slipped_group_weight():
    side = dac.side(capacitors("cdac_group6_48.spice"), NOMINAL)
    assert side.weights[6] == pytest.approx(48 / 496)
    assert side.weights[8] == pytest.approx(256 / 496)


@pytest.mark.parametrize("case", ["cdac_no_group3.spice", "cdac_garbled_width.spice",
                                  "cdac_no_end.spice", "cdac_mf_differs.spice",
                                  "cdac_off_top.spice"])
def test_bad_netlist_fails(case):
    with pytest.raises(SimulationError):
        dac.unit_counts(capacitors(case))


def test_netlist_without_the_cell_fails():
    with pytest.raises(SimulationError):
        dac.read_capacitors(".subckt bethall_preamp A B\n.ends\n")


# Kit values

def test_kit_values_at_a_corner():
    mim = dac.kit_mim(header())
    assert mim.area_capacitance == pytest.approx(2.5e-15)
    assert mim.edge_growth == pytest.approx(0.2)
    assert mim.matching == pytest.approx(6e-3)


def test_corner_factor_scales_the_shift():
    assert dac.kit_mim(header(corner_factor="0")).area_capacitance == pytest.approx(2e-15)


def test_garbled_kit_value_fails():
    with pytest.raises(SimulationError):
        dac.kit_mim(header("mim_parameters_cap_garbled.spice"))


def test_header_without_capacitor_parameters_fails():
    text = "\n".join(line for line in header().splitlines() if "parameters" not in line)
    with pytest.raises(SimulationError):
        dac.kit_mim(text)


def test_kit_unit_at_nominal_is_9_25_ff():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's MIM parameters cannot be read")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    text = "\n".join([".param corner_factor=1",
                      f".include {kit / 'parameters_cap_nom.spice'}",
                      f".include {kit / 'models_global.spice'}"])
    mim = dac.kit_mim(text)
    unit = dac.capacitance(dac.Capacitor("XC0", "plate0", 2.0, 2.0, 1), mim)
    assert unit == pytest.approx(9.245e-15, rel=1e-3)
    assert mim.matching == pytest.approx(4.7e-3)


# Mismatch

def test_mismatch_sigma_follows_area_and_copies():
    unit = dac.Capacitor("XC0", "plate0", 2.0, 2.0, 1)
    group = dac.Capacitor("XC8", "plate8", 2.0, 2.0, 256)
    assert dac.mismatch_sigma(unit, NOMINAL) == pytest.approx(4.7e-3 / 2.15)
    assert dac.mismatch_sigma(group, NOMINAL) == pytest.approx(4.7e-3 / 2.15 / 16)


def test_drawn_spread_matches_sigma():
    rng = np.random.default_rng(3)
    parts = capacitors("cdac_groups.spice")
    nominal = dac.side(parts, NOMINAL).groups[0]
    draws = np.array([dac.side(parts, NOMINAL, rng).groups[0] for _ in range(4000)]) / nominal
    assert np.std(draws) == pytest.approx(4.7e-3 / 2.15, rel=0.05)
    assert np.mean(draws) == pytest.approx(1.0, abs=2e-4)


def test_sides_differ_and_repeat_with_the_seed():
    parts = capacitors("cdac_groups.spice")
    positive, negative = dac.sides(parts, NOMINAL, 5)
    assert positive != negative
    assert dac.sides(parts, NOMINAL, 5) == (positive, negative)
    assert dac.sides(parts, NOMINAL, 6) != (positive, negative)

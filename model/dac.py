# ----------------------------------------------------------------------------
# dac.py    Capacitor DAC groups, kit MIM data and weights
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.spice import SimulationError, logical_lines

CELL = "bethall_cdac"
MIM = "sky130_fd_pr__cap_mim_m3_1"
TOP = "top"
GROUPS = 9
DUMMY = "plate_dummy"


@dataclass(frozen=True)
class Mim:
    """The kit's cap_mim_m3_1 law, C = Ca (W + dW)(L + dW) per copy.

    Each copy also draws Ca (1 + A N(0, 1) / sqrt((W + dW)(L + dW) mult)).
    """
    area_capacitance: float   # F/um2, sw_cap_mim_ca
    edge_growth: float        # um added to W and L, sw_cap_mim_dw
    matching: float           # A, sw_mm_cmim


@dataclass(frozen=True)
class Capacitor:
    name: str
    bottom: str
    width: float    # um
    length: float   # um
    copies: int


@dataclass(frozen=True)
class Side:
    """One bethall_cdac instance: group capacitances by bit and its dummy, in F."""
    groups: tuple
    dummy: float

    @property
    def total(self):
        return sum(self.groups) + self.dummy

    @property
    def weights(self):
        """Top-plate step of each group for a VREF step of its bottom plate, over VREF."""
        return np.asarray(self.groups) / self.total


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

# The law and its three values are in the kit under $PDK_ROOT/sky130A/libs.tech/
# combined: the subcircuit in continuous/models_capacitors.spice, Ca and dW of
# the corner in continuous/parameters_cap_{nom,high,low}.spice and A in
# continuous/models_global.spice. The corner's header names the files used.

def _header_params(header):
    values = {}
    for line in header.splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line, re.IGNORECASE)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def _included(header, name_pattern):
    paths = []
    for line in header.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and re.search(name_pattern, words[1]):
            paths.append(Path(words[1].strip("'\"")))
    if len(paths) != 1:
        raise SimulationError(f"the header does not include exactly one {name_pattern} file")
    return paths[0]


def _corner_value(text, name, corner_factor):
    """A value written {nominal+corner_factor*shift}, the process Monte Carlo term left out."""
    number = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
    pattern = (rf"^\.param\s+{name}\s*=\s*\{{\s*{number}\s*\+\s*corner_factor\s*\*\s*{number}\s*\}}")
    match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SimulationError(f"no {name} in the kit's capacitor parameters")
    return float(match.group(1)) + corner_factor * float(match.group(2))


def kit_mim(header):
    """The corner's MIM law from the files that the sign-off header includes."""
    params = _header_params(header)
    if "corner_factor" not in params:
        raise SimulationError("the header sets no corner_factor")
    try:
        corner = _included(header, r"parameters_cap_\w+\.spice$").read_text()
        global_text = _included(header, r"models_global\.spice$").read_text()
    except OSError as error:
        raise SimulationError(f"kit file unreadable: {error}") from None

    area = _corner_value(corner, "sw_cap_mim_ca", params["corner_factor"])
    growth = 1e6 * _corner_value(corner, "sw_cap_mim_dw", params["corner_factor"])
    match = re.search(r"^\+?\s*sw_mm_cmim\s*=\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)", global_text,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SimulationError("no sw_mm_cmim in the kit's global parameters")
    mim = Mim(area, growth, float(match.group(1)))
    if not (0 < mim.area_capacitance < 1e-13 and 0 <= mim.edge_growth < 1 and 0 < mim.matching < 1):
        raise SimulationError(f"the kit's MIM values are out of range: {mim}")
    return mim


def capacitance(capacitor, mim):
    side = (capacitor.width + mim.edge_growth) * (capacitor.length + mim.edge_growth)
    return capacitor.copies * mim.area_capacitance * side


def mismatch_sigma(capacitor, mim):
    """Relative sigma of one instance, the kit's term with mult = its copies."""
    side = (capacitor.width + mim.edge_growth) * (capacitor.length + mim.edge_growth)
    return mim.matching / math.sqrt(side * capacitor.copies)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def _number(text, name, instance):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{instance}: {name}={text} is not a plain number") from None
    if not math.isfinite(value) or value <= 0:
        raise SimulationError(f"{instance}: {name}={text} is not a positive size")
    return value


def read_capacitors(netlist, cell=CELL):
    """Every cap_mim_m3_1 instance of the cell, with its bottom-plate net."""
    body = None
    capacitors = []
    for line in logical_lines(netlist):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            body = []
            continue
        if body is None:
            continue
        if keyword.startswith(".ends"):
            break
        if keyword.startswith("x") and any(word.lower() == MIM for word in words):
            body.append(words)
    else:
        raise SimulationError(f"no complete subcircuit {cell} in the netlist")

    for words in body:
        name = words[0]
        model = [index for index, word in enumerate(words) if word.lower() == MIM][0]
        nodes = [word.lower() for word in words[1:model]]
        params = {}
        for word in words[model + 1:]:
            key, separator, value = word.partition("=")
            if not separator:
                raise SimulationError(f"{name}: unexpected word {word!r}")
            params[key.lower()] = value
        if len(nodes) != 2:
            raise SimulationError(f"{name}: a MIM capacitor has two nodes")
        if "w" not in params or "l" not in params:
            raise SimulationError(f"{name}: no W or L")
        copies = _number(params.get("m", "1"), "m", name)
        if "mf" in params and _number(params["mf"], "mf", name) != copies:
            raise SimulationError(f"{name}: MF and m differ")
        if copies != int(copies):
            raise SimulationError(f"{name}: m={copies} is not a whole count")
        if nodes[0] != TOP:
            raise SimulationError(f"{name}: the top plate is {nodes[0]}, not TOP")
        capacitors.append(Capacitor(name, nodes[1], _number(params["w"], "w", name),
                                    _number(params["l"], "l", name), int(copies)))
    return capacitors


def groups(capacitors):
    """Capacitors by bottom plate: bits 0 to 8 (PLATE0..PLATE8), then the dummy."""
    plates = [f"plate{bit}" for bit in range(GROUPS)] + [DUMMY]
    found = {plate: [] for plate in plates}
    for capacitor in capacitors:
        if capacitor.bottom not in found:
            raise SimulationError(f"{capacitor.name} sits on {capacitor.bottom}, no DAC group")
        found[capacitor.bottom].append(capacitor)
    empty = [plate for plate, members in found.items() if not members]
    if empty:
        raise SimulationError(f"no capacitor on {', '.join(empty)}")
    return [found[plate] for plate in plates]


def unit_counts(capacitors):
    """Copies on each bottom plate, bits 0 to 8 and the dummy."""
    return [sum(capacitor.copies for capacitor in members) for members in groups(capacitors)]


# ----------------------------------------------------------------------------
# Sides
# ----------------------------------------------------------------------------

def side(capacitors, mim, rng=None):
    """One side's group capacitances, with one mismatch draw an instance when rng is given."""
    values = []
    for members in groups(capacitors):
        total = 0.0
        for capacitor in members:
            nominal = capacitance(capacitor, mim)
            if rng is not None:
                nominal *= 1.0 + mismatch_sigma(capacitor, mim) * rng.standard_normal()
            total += nominal
        values.append(total)
    return Side(tuple(values[:GROUPS]), values[GROUPS])


def sides(capacitors, mim, seed):
    """Both bethall_cdac instances, each with its own draw from the seed."""
    rng = np.random.default_rng([int(seed), 11])
    return side(capacitors, mim, rng), side(capacitors, mim, rng)

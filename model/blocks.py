# ----------------------------------------------------------------------------
# blocks.py    Preamp parameters from block simulations
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import preamp
from model.spice import (SimulationError, compose, header_at, logical_lines, read_figures, simulate,
                         spice_number)

ROOT = Path(__file__).resolve().parents[1]
OPERATING_DECK = ROOT / "benches" / "preamp_op.sp"
PREAMP_CELL = "bethall_preamp"
SUPPLY_PORT = 0
OUTN_PORT = 5

OPERATING_FIGURES = ["tail_current", "supply_voltage", "drain_voltage", "gate_voltage",
                     "source_voltage", "bias_voltage"]
PAIR_FIGURES = ["device_current", "device_gm", "device_gds", "load_current"]

# Gate sweep about the operating point, and the part of it that the fit takes
SWEEP_HALF_SPAN_V = 0.06
SWEEP_STEP_V = 0.002
FIT_CURRENT_RATIO = 2.0

# The pair device at the pair's own voltages must carry its share of the tail
SHARE_TOLERANCE = 0.01

PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\"[^\"]*\"|\S+)")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    parameters: tuple   # (name, text) pairs as written

    def value(self, key):
        for name, text in self.parameters:
            if name.lower() == key:
                try:
                    return spice_number(text)
                except SimulationError:
                    raise SimulationError(f"{self.name}: {name}={text} is not a plain number") from None
        return None

    def line(self, name, nodes, drop=()):
        kept = " ".join(f"{key}={text}" for key, text in self.parameters if key.lower() not in drop)
        return f"{name} {' '.join(nodes)} {self.model} {kept}"


def read_cell(netlist_path, cell):
    """Ports and kit instances of one subcircuit of the netlist."""
    path = Path(netlist_path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")

    ports = None
    instances = []
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            ports = tuple(word.lower() for word in words[2:] if "=" not in word)
            continue
        if ports is None:
            continue
        if keyword.startswith(".ends"):
            break
        if not keyword.startswith("x"):
            continue
        models = [index for index, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")]
        if not models:
            continue
        position = models[0]
        model_text = words[position]
        rest = line.split(model_text, 1)[1]
        instances.append(Instance(words[0], tuple(word.lower() for word in words[1:position]),
                                  model_text, tuple(PARAMETER.findall(rest))))

    if ports is None:
        raise SimulationError(f"{path} holds no subcircuit {cell}")
    return ports, instances


def pair_side(ports, instances):
    """One device of the pair side that drives OUTN, and how many it takes to make the side.

    Devices whose gate is tied to their own drain or source are dummies.
    """
    outn = ports[OUTN_PORT]
    side = []
    for instance in instances:
        if "nfet" not in instance.model.lower() or len(instance.nodes) != 4:
            continue
        drain, gate, source, _ = instance.nodes
        if outn not in (drain, source) or gate in (drain, source):
            continue
        side.append(instance)
    if not side:
        raise SimulationError(f"no pair device drives {outn} in {PREAMP_CELL}")

    first = side[0]
    sizes = {(instance.value("w"), instance.value("l"), instance.model.lower()) for instance in side}
    if len(sizes) != 1 or None in next(iter(sizes)):
        raise SimulationError(f"the pair side on {outn} mixes device sizes or gives none: {sorted(map(str, sizes))}")
    count = sum(instance.value("m") or 1.0 for instance in side)
    return first, count


def load_chain(ports, instances):
    """The resistor segments from OUTN up to the supply port.

    The walk starts at OUTN because the supply also feeds the other side.
    """
    supply, outn = ports[SUPPLY_PORT], ports[OUTN_PORT]
    resistors = [instance for instance in instances
                 if "res_" in instance.model.lower() and len(instance.nodes) == 3
                 and instance.nodes[0] != instance.nodes[1]]

    chain = []
    node = outn
    while node != supply:
        step = [instance for instance in resistors if instance not in chain and node in instance.nodes[:2]]
        if len(step) != 1:
            raise SimulationError(f"the load from {outn} to {supply} is not one chain of segments at {node}")
        segment = step[0]
        chain.append(segment)
        node = segment.nodes[1] if segment.nodes[0] == node else segment.nodes[0]
    return chain


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def pair_deck(header_path, device, chain, ports, operating, sweep_file):
    """One pair device at the pair's voltages, its gate swept, and the load beside it."""
    probe = f"@m.xpair.m{device.model.lower()}"
    gate = operating["gate_voltage"]
    supply, outn = ports[SUPPLY_PORT], ports[OUTN_PORT]

    def load_node(node):
        return {supply: "top", outn: "bottom"}.get(node, f"load_{node}")

    segments = [segment.line(f"xload{index}", (load_node(segment.nodes[0]), load_node(segment.nodes[1]), "0"))
                for index, segment in enumerate(chain)]
    lines = [
        "bethall pair: gm/ID of one pair device and the load at their operating point",
        f".include {header_path}",
        "",
        "* Pair device, body at ground as in the preamp",
        f"vdrain   drain   0  {operating['drain_voltage']:.9g}",
        f"vsource  source  0  {operating['source_voltage']:.9g}",
        f"vgate    gate    0  {gate:.9g}",
        device.line("xpair", ("drain", "gate", "source", "0"), drop=("m", "mult")),
        "",
        "* Load of one side, segments as drawn",
        f"vtop     top     0  {operating['supply_voltage']:.9g}",
        f"vbottom  bottom  0  {operating['drain_voltage']:.9g}",
        *segments,
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"save {probe}[id] {probe}[gm] {probe}[gds] i(vbottom)",
        "op",
        f"let device_current = {probe}[id]",
        f"let device_gm = {probe}[gm]",
        f"let device_gds = {probe}[gds]",
        "let load_current = i(vbottom)",
        "print device_current device_gm device_gds load_current",
        "",
        f"dc vgate {gate - SWEEP_HALF_SPAN_V:.9g} {gate + SWEEP_HALF_SPAN_V:.9g} {SWEEP_STEP_V:g}",
        "set wr_singlescale",
        f"wrdata {sweep_file} {probe}[id] {probe}[gm]",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    """Gate voltage, drain current and gm of the pair device's gate sweep."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is garbled: {error}") from None
    if table.shape[1] != 3 or table.shape[0] < 3:
        raise SimulationError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns, "
                              "not a gate sweep of current and gm")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} holds a value that is not a number")
    return table[:, 0], table[:, 1], table[:, 2]


def fit_window(current, gm, operating_current):
    """The sweep points within FIT_CURRENT_RATIO of the operating current."""
    keep = (current > operating_current / FIT_CURRENT_RATIO) & (current < operating_current * FIT_CURRENT_RATIO)
    if keep.sum() < 5:
        raise SimulationError(f"only {keep.sum()} sweep points lie near the operating current")
    return current[keep], gm[keep] / current[keep]


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def operating_point(header_path, netlist_path, folder, celsius):
    name = f"preamp_op_{celsius:g}"
    output = simulate(compose(OPERATING_DECK, header_path, netlist_path), name, folder)
    values = read_figures(output, OPERATING_FIGURES)
    if values["tail_current"] <= 0:
        raise SimulationError(f"the preamp draws {values['tail_current']:.3g} A at {celsius:g} C")
    if not values["source_voltage"] < values["drain_voltage"] < values["supply_voltage"]:
        raise SimulationError(f"the pair is out of its operating range at {celsius:g} C")
    return values


def side_parameters(header_path, folder, celsius, device, count, chain, ports, operating):
    """n, I_spec, g_ds and R_L of one side at its operating point."""
    sweep_file = f"pair_sweep_{celsius:g}.txt"
    deck = pair_deck(header_path, device, chain, ports, operating, sweep_file)
    name = f"pair_{celsius:g}"
    values = read_figures(simulate(deck, name, folder), PAIR_FIGURES)

    share = 0.5 * operating["tail_current"] / count
    if abs(values["device_current"] / share - 1) > SHARE_TOLERANCE:
        raise SimulationError(f"the pair device carries {values['device_current']:.4g} A at {celsius:g} C, "
                              f"not its share {share:.4g} A of the tail")
    if values["load_current"] <= 0:
        raise SimulationError(f"the load carries no current at {celsius:g} C")

    _, current, gm = read_sweep(Path(folder) / sweep_file)
    device_gm_over_id = values["device_gm"] / values["device_current"]
    try:
        slope_factor, specific_current = preamp.fit_inversion(
            celsius, *fit_window(current, gm, values["device_current"]))
        law_error = preamp.law_error_pct(celsius, slope_factor, specific_current,
                                         values["device_current"], device_gm_over_id)
    except ValueError as error:
        raise SimulationError(f"pair gm/ID at {celsius:g} C: {error}") from None
    drop = operating["supply_voltage"] - operating["drain_voltage"]
    return {
        "slope_factor": slope_factor,
        "specific_current": count * specific_current,
        "output_conductance": count * values["device_gds"],
        "load_resistance": drop / values["load_current"],
        "device_gm_over_id": device_gm_over_id,
        "law_error_pct": law_error,
    }


def preamp_parameters(temperatures, folder, header_text, netlist_path):
    """PreampParameters at each temperature, from block simulations at the corner."""
    return pair_characterisation(temperatures, folder, header_text, netlist_path)[0]


def pair_characterisation(temperatures, folder, header_text, netlist_path):
    """PreampParameters and the gm/I_D law's error against the pair device, by temperature.

    header_text is the corner's $SIGNOFF_HEADER, whose .temp line is moved
    to each temperature. Every parameter comes from a simulation made here.
    A table of them is left in preamp_parameters.txt. The error is in percent
    at the device's operating current.
    """
    folder = Path(folder)
    netlist_path = Path(netlist_path).resolve()
    ports, instances = read_cell(netlist_path, PREAMP_CELL)
    device, count = pair_side(ports, instances)
    chain = load_chain(ports, instances)

    parameters = {}
    law_errors = {}
    rows = ["celsius tail_ua slope_factor specific_ua inversion load_kohm gds_us gm_id_device gm_id_model "
            "law_error_pct"]
    for celsius in sorted({float(value) for value in temperatures}):
        header_path = folder / f"header_{celsius:g}.spice"
        header_path.write_text(header_at(header_text, celsius))
        header_path = header_path.resolve()

        operating = operating_point(header_path, netlist_path, folder, celsius)
        side = side_parameters(header_path, folder, celsius, device, count, chain, ports, operating)
        p = preamp.PreampParameters(
            celsius=celsius,
            tail_current=operating["tail_current"],
            slope_factor=side["slope_factor"],
            specific_current=side["specific_current"],
            load_resistance=side["load_resistance"],
            output_conductance=side["output_conductance"],
        )
        parameters[celsius] = p
        law_errors[celsius] = side["law_error_pct"]

        model_gm_id = preamp.transconductance(p) / (0.5 * p.tail_current)
        rows.append(f"{celsius:g} {1e6 * p.tail_current:.5f} {p.slope_factor:.5f} {1e6 * p.specific_current:.4f} "
                    f"{preamp.inversion_coefficient(p):.5f} {1e-3 * p.load_resistance:.5f} "
                    f"{1e6 * p.output_conductance:.5f} {side['device_gm_over_id']:.5f} {model_gm_id:.5f} "
                    f"{side['law_error_pct']:.4f}")

    (folder / "preamp_parameters.txt").write_text("\n".join(rows) + "\n")
    return parameters, law_errors

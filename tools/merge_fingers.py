# ----------------------------------------------------------------------------
# merge_fingers.py    Parallel fingers of an extracted netlist merged
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
MOS_KEYS = ("ad", "as", "pd", "ps", "w", "l")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Line numbers and lines, with their + continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line.rstrip()])
    return lines


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def read_mos(words, number):
    """Name, nodes, model and sizes of one MOS line, drain and source in net order."""
    name, drain, gate, source, bulk, model = words[:6]
    sizes = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        key = key.lower()
        if not equals or key not in MOS_KEYS or key in sizes:
            raise NetlistError(f"line {number}: unexpected {word!r} on {name}")
        try:
            sizes[key] = spice_number(text)
        except NetlistError as error:
            raise NetlistError(f"line {number}: {name} {error}") from None
    missing = [key for key in MOS_KEYS if key not in sizes]
    if missing:
        raise NetlistError(f"line {number}: {name} gives no {', '.join(missing)}")

    # Drain and source are interchangeable, and each junction goes with its net
    if source < drain:
        drain, source = source, drain
        sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
        sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]

    key = (model.lower(), drain, gate, source, bulk, sizes["l"], sizes["w"])
    return key, name, sizes


def mos_line(name, key, fingers):
    """One device for its fingers, junctions averaged so that m times them is their sum.

    The count goes into m, which multiplies the device, and into mult, which
    the kit divides its mismatch sigma by, so that the one draw has the sigma
    of the whole gate area. Width and length stay the finger's, which keeps
    the kit's size-dependent threshold terms as the fingers see them.
    """
    model, drain, gate, source, bulk, length, width = key
    count = len(fingers)
    junctions = {side: sum(finger[side] for finger in fingers) / count for side in ("ad", "pd", "as", "ps")}
    parts = [name, drain, gate, source, bulk, model]
    parts += [f"{side}={junctions[side]:.10g}" for side in ("ad", "pd", "as", "ps")]
    parts += [f"w={width:.10g}", f"l={length:.10g}"]
    if count > 1:
        parts += [f"mult={count}", f"m={count}"]
    return " ".join(parts)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def merge(text):
    """The merged netlist and, for each subcircuit, its MOS count before and after."""
    output = []
    counts = {}
    cell = None
    groups = {}
    places = {}

    for number, line in logical_lines(text):
        words = line.split()
        models = [index for index, word in enumerate(words) if MOS_MODEL.match(word)]
        if not words or words[0].startswith("*"):
            output.append(line)
            continue

        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None or len(words) < 2:
                raise NetlistError(f"line {number}: unexpected .subckt")
            cell, groups, places = words[1], {}, {}
            counts[cell] = [0, 0]
            output.append(line)
        elif keyword == ".ends":
            if cell is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            for index, (name, key, fingers) in groups.items():
                output[index] = mos_line(name, key, fingers)
            counts[cell][1] = len(groups)
            cell = None
            output.append(line)
        elif keyword.startswith("."):
            output.append(line)
        elif cell is None:
            raise NetlistError(f"line {number}: {words[0]} outside a subcircuit")
        elif keyword.startswith("c") and len(words) == 4:
            spice_number(words[3])
            output.append(line)
        elif keyword.startswith("x") and models:
            if models != [5]:
                raise NetlistError(f"line {number}: {words[0]} does not have four nodes and one model")
            key, name, sizes = read_mos(words, number)
            counts[cell][0] += 1
            if key in places:
                groups[places[key]][2].append(sizes)
            else:
                places[key] = len(output)
                groups[len(output)] = (name, key, [sizes])
                output.append(None)
        elif keyword.startswith("x") and len(words) >= 3:
            output.append(line)
        else:
            raise NetlistError(f"line {number}: cannot read {line.strip()!r}")

    if cell is not None:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    if not counts:
        raise NetlistError("the netlist holds no subcircuit")
    return "\n".join(["* Parallel MOS fingers merged by merge_fingers.py", *output]) + "\n", counts


def main():
    parser = argparse.ArgumentParser(description="Merge the parallel MOS fingers of an extracted netlist.")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args()

    try:
        if not arguments.source.is_file():
            raise NetlistError(f"{arguments.source} is missing")
        text, counts = merge(arguments.source.read_text())
    except NetlistError as error:
        sys.exit(f"{arguments.source}: {error}")

    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(text)
    for cell, (before, after) in counts.items():
        print(f"{cell}: {before} MOS fingers merged into {after} devices")


if __name__ == "__main__":
    main()

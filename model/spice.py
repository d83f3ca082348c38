# ----------------------------------------------------------------------------
# spice.py    Block simulations through the sign-off header
# ----------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

NGSPICE_SECONDS = 600

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


class SimulationError(Exception):
    pass


def header_at(header, celsius):
    """The corner's header with its .temp line moved to the given temperature."""
    lines = header.splitlines()
    temps = [number for number, line in enumerate(lines) if line.lower().startswith(".temp")]
    if len(temps) != 1:
        raise SimulationError("the header does not hold exactly one .temp line")
    lines[temps[0]] = f".temp {celsius:g}"
    return "\n".join(lines) + "\n"


def compose(deck, header_path, netlist_path):
    """A bench deck with the header and the cells in front and its includes resolved."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f".include {(deck.parent / words[1]).resolve()}"
        body.append(line)
    return "\n".join([lines[0], f".include {header_path}", f".include {netlist_path}", *body]) + "\n"


def simulate(text, name, folder):
    """Run one deck in batch mode and return its output; any error fails."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=NGSPICE_SECONDS)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} did not finish") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{name} failed: {errors[0] if errors else result.returncode}")
    return require_dc(output, name)


def require_dc(output, name):
    """Reject a run whose operating point came from ngspice's transient fallback."""
    if "transient op started" in output.lower():
        raise SimulationError(f"{name}: an operating point fell back to a transient op, not a DC solution")
    return output


def logical_lines(text):
    """Netlist lines with continuations joined, blank and comment lines left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SimulationError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_figures(text, names):
    """Values printed as 'name = number' for each of the names."""
    found = {}
    for line in text.splitlines():
        words = line.split("=")
        if len(words) != 2 or words[0].strip() not in names:
            continue
        name = words[0].strip()
        try:
            value = float(words[1])
        except ValueError:
            raise SimulationError(f"{name} is garbled: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not a number")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    return found


def spice_number(text):
    """A SPICE number with its scale suffix, such as 2.0k or 0.1467e-3."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise SimulationError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)

# ----------------------------------------------------------------------------
# plate.py    Hall plate sensitivity and arm noise
# ----------------------------------------------------------------------------

from functools import lru_cache
from pathlib import Path

from model.preamp import BOLTZMANN, KELVIN
from model.spice import SimulationError, spice_number

BENCH_MODEL = Path(__file__).resolve().parents[1] / "benches" / "hall_plate.spice"
REFERENCE_C = 27.0
COLDEST_C = -40.0
CURVATURE_SPAN_K = 180.0


@lru_cache(maxsize=None)
def bench_values(path=BENCH_MODEL):
    """The numeric .param values of the plate's bench model."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split("=")
        if len(words) != 2 or not words[0].lower().startswith(".param"):
            continue
        name = words[0].split()[-1].lower()
        if "{" in words[1]:
            continue
        values[name] = spice_number(words[1])
    needed = ["rarm", "tcarm1", "tcarm2", "sens27", "vbiasnom", "curvature"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise SimulationError(f"{path} sets no {', '.join(missing)}")
    return values


# ----------------------------------------------------------------------------
# Sensitivity
# ----------------------------------------------------------------------------

def mobility(celsius):
    """m(T) = mu_H(T) / mu_H(-40 C) = 1 - c ((T + 40) / 180)^2."""
    curvature = bench_values()["curvature"]
    return 1.0 - curvature * ((celsius - COLDEST_C) / CURVATURE_SPAN_K) ** 2


def sensitivity(celsius, bias=None):
    """S(T) = S27 m(T) / m(27 C), in V/mT, scaled with the plate bias."""
    values = bench_values()
    if bias is None:
        bias = values["vbiasnom"]
    return values["sens27"] * bias / values["vbiasnom"] * mobility(celsius) / mobility(REFERENCE_C)


def hall_voltage(celsius, field_mt, bias=None):
    """V_H = S(T) B, in V for a field in mT."""
    return sensitivity(celsius, bias) * field_mt


# ----------------------------------------------------------------------------
# Arms
# ----------------------------------------------------------------------------

def arm_resistance(celsius):
    """R_arm(T) with the first and second order coefficients about 27 C."""
    values = bench_values()
    step = celsius - REFERENCE_C
    return values["rarm"] * (1.0 + values["tcarm1"] * step + values["tcarm2"] * step ** 2)


def bridge_bias(celsius, source, source_resistance):
    """Bias at the plate from a source with series resistance.

    The bridge is two pairs of arms in parallel, R_arm from BIAS to ground.
    """
    bridge = arm_resistance(celsius)
    return source * bridge / (bridge + source_resistance)


def noise_density(celsius):
    """Differential thermal noise at the sense terminals, 4 k T R_arm, in V^2/Hz.

    Each sense terminal sees two arms in parallel, R_arm / 2, so the
    two terminals together give 4 k T R_arm.
    """
    return 4.0 * BOLTZMANN * (celsius + KELVIN) * arm_resistance(celsius)

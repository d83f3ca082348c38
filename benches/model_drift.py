# ----------------------------------------------------------------------------
# model_drift.py    Model sensitivity drift against the transistors
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "post"))

from bench_io import BenchDataError, report  # noqa: E402
from model import blocks, plate, preamp  # noqa: E402
from model.spice import compose, header_at, simulate  # noqa: E402

BENCHES = ROOT / "benches"
SWEEP_DECK = BENCHES / "model_drift.sp"
TABLE_FILE = "model_drift.txt"

TEMPERATURES = (-40.0, -20.0, 0.0, 27.0, 45.0, 65.0, 85.0, 105.0, 125.0)
REFERENCE_C = 27.0
PRINTED_C = (-40.0, 125.0)
FIELDS_MT = (-75.0, -37.5, 0.0, 37.5, 75.0)
MATCH_TOLERANCE = 1e-6

# rplate of drift_bench.spice, in series with the plate bias
PLATE_SOURCE_OHM = 1.0

# A wrong bias state moves IBIAS by tens of mV, the field by a few uV
BIAS_SPREAD_V = 1e-3


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

def read_points(output, celsius):
    """Differential output by field from the deck's sweep_point lines, in V."""
    points = {}
    bias = []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != "sweep_point":
            continue
        try:
            field, vdiff, vbias = (float(word) for word in words[1:])
        except ValueError:
            raise BenchDataError(f"sweep point at {celsius:g} C is garbled: {line.strip()!r}") from None
        if not np.all(np.isfinite((field, vdiff, vbias))):
            raise BenchDataError(f"a sweep point at {celsius:g} C is not a number")
        points[field] = vdiff
        bias.append(vbias)

    if not points:
        raise BenchDataError(f"no sweep points at {celsius:g} C")
    if max(bias) - min(bias) > BIAS_SPREAD_V:
        raise BenchDataError(f"IBIAS moved by {1e3 * (max(bias) - min(bias)):.3g} mV between field points "
                             f"at {celsius:g} C, a wrong operating point")
    return points


def curve_values(points, fields, celsius):
    values = []
    for field in fields:
        match = [value for key, value in points.items() if abs(key - field) < MATCH_TOLERANCE]
        if not match:
            raise BenchDataError(f"no point at {field:g} mT and {celsius:g} C")
        values.append(match[0])
    return np.array(values)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def least_squares_slope(fields, values):
    """Least-squares slope of values against fields."""
    fields = np.asarray(fields, dtype=float)
    values = np.asarray(values, dtype=float)
    if fields.shape != values.shape or fields.size < 2 or np.ptp(fields) == 0:
        raise BenchDataError("a slope needs two or more distinct fields, one value each")
    if not np.all(np.isfinite(values)):
        raise BenchDataError("a value of the slope is not a number")
    centred = fields - fields.mean()
    return float(np.sum(centred * (values - values.mean())) / np.sum(centred ** 2))


def model_slope(parameters, celsius, plate_source):
    """Slope of the model's differential output over the field points, in V/mT."""
    fields = np.array(FIELDS_MT)
    bias = plate.bridge_bias(celsius, plate_source, PLATE_SOURCE_OHM)
    return least_squares_slope(fields, preamp.output(parameters, plate.hall_voltage(celsius, fields, bias)))


def relative(slopes):
    """S(T)/S(27 C) for each temperature."""
    reference = slopes.get(REFERENCE_C)
    if reference is None:
        raise BenchDataError(f"no sensitivity at {REFERENCE_C:g} C")
    if reference == 0:
        raise BenchDataError(f"sensitivity at {REFERENCE_C:g} C is zero")
    return {celsius: slope / reference for celsius, slope in slopes.items()}


def worst_difference(model, transistor):
    """Temperature and size of the worst |model - transistor|, in percent."""
    missing = sorted(set(model) ^ set(transistor))
    if missing:
        raise BenchDataError(f"model and transistors differ in temperatures: {missing}")
    worst = max(sorted(model), key=lambda celsius: abs(model[celsius] - transistor[celsius]))
    return worst, 100 * abs(model[worst] - transistor[worst])


def worst_law_error(errors):
    """Temperature and signed value of the largest gm/I_D law error, in percent."""
    if not errors:
        raise BenchDataError("no gm/ID law errors")
    if not all(np.isfinite(value) for value in errors.values()):
        raise BenchDataError("a gm/ID law error is not a number")
    worst = max(sorted(errors), key=lambda celsius: abs(errors[celsius]))
    return worst, errors[worst]


def temperature_tag(celsius):
    return f"m{-celsius:g}c" if celsius < 0 else f"{celsius:g}c"


def figures(model_slopes, transistor_slopes, gains, law_errors):
    model = relative(model_slopes)
    transistor = relative(transistor_slopes)
    worst_c, error = worst_difference(model, transistor)
    law_c, law_error = worst_law_error(law_errors)
    values = {
        "error_pct": error,
        "error_worst_c": worst_c,
        "gm_id_error_pct": law_error,
        "gm_id_error_worst_c": law_c,
        "sens_27c_mv_per_mt": 1e3 * transistor_slopes[REFERENCE_C],
        "model_sens_27c_mv_per_mt": 1e3 * model_slopes[REFERENCE_C],
        "model_gain_27c": gains[REFERENCE_C],
    }
    for celsius in PRINTED_C:
        tag = temperature_tag(celsius)
        values[f"transistor_ratio_{tag}"] = transistor[celsius]
        values[f"model_ratio_{tag}"] = model[celsius]
        values[f"model_gain_{tag}"] = gains[celsius]
    return values, model, transistor


def write_table(path, model, transistor):
    rows = ["celsius transistor model"]
    rows += [f"{celsius:g} {transistor[celsius]:.6f} {model[celsius]:.6f}" for celsius in sorted(model)]
    Path(path).write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def measure():
    environment = os.environ
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        header = Path(environment["SIGNOFF_HEADER"]).read_text()
        netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
        plate_source = float(environment["SIGNOFF_VPLATE"])
    except (KeyError, ValueError, OSError) as error:
        raise BenchDataError(f"sign-off environment incomplete: {error}") from None

    transistor_slopes = {}
    for celsius in TEMPERATURES:
        header_path = folder / f"sweep_header_{celsius:g}.spice"
        header_path.write_text(header_at(header, celsius))
        name = f"sweep_{celsius:g}"
        output = simulate(compose(SWEEP_DECK, header_path.resolve(), netlist), name, folder)
        points = read_points(output, celsius)
        transistor_slopes[celsius] = least_squares_slope(FIELDS_MT, curve_values(points, FIELDS_MT, celsius))

    parameters, law_errors = blocks.pair_characterisation(TEMPERATURES, folder, header, netlist)
    missing = [celsius for celsius in TEMPERATURES if celsius not in parameters or celsius not in law_errors]
    if missing:
        raise BenchDataError(f"no preamp parameters at {', '.join(f'{c:g}' for c in missing)} C")
    model_slopes = {celsius: model_slope(parameters[celsius], celsius, plate_source) for celsius in TEMPERATURES}
    gains = {celsius: preamp.gain(parameters[celsius]) for celsius in TEMPERATURES}

    values, model, transistor = figures(model_slopes, transistor_slopes, gains, law_errors)
    write_table(folder / TABLE_FILE, model, transistor)
    return values


if __name__ == "__main__":
    sys.exit(report("model_drift.py", measure))

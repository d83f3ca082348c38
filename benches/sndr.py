# ----------------------------------------------------------------------------
# sndr.py    SNDR of a -6 dBFS sine through the model
# ----------------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

from bench_io import BenchDataError, read_figures, report  # noqa: E402
from offset import preamp_offsets  # noqa: E402
from model import blocks, calibration, dac, plate, preamp, sar, spectrum, tracking  # noqa: E402
from model.spice import compose, simulate  # noqa: E402

BENCHES       = ROOT / "benches"
POINTS        = 4096
SAMPLE_RATE   = 2e6 / 13
SIGNAL_HZ     = 5e3
LEVEL_DBFS    = -6.0
DEFAULT_SEED  = 1
SPECTRUM_FILE = "sndr_spectrum.txt"
TRANSFER_FILE = "sndr_transfer.txt"
TRANSFER_MT   = np.linspace(-180.0, 180.0, 721)

# rplate of the drift and top benches, in series with the plate bias
PLATE_SOURCE_OHM = 1.0


@dataclass(frozen=True)
class BlockFigures:
    """Figures of the block simulations at the corner, in V."""
    offset_calibrating: float   # preamp output offset, input shorted
    offset_running: float       # preamp output offset, converting
    calibration_noise: float    # rms at the DAC input in track, input shorted, up to 100 MHz
    sample_noise: float         # rms at the DAC input in track, converting, plate arms included
    comparator_offset: float
    comparator_noise: float     # rms a decision, .noise estimate
    settle_error: float         # at the sampling instant after the settle bench's step
    settle_step: float          # that step, -150 to +150 mT


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def comparator_figures(output):
    values = read_figures(output, ["offset_mv", "noise_uvrms"])
    if abs(values["offset_mv"]) >= 1000:
        raise BenchDataError("comparator offset search failed")
    if values["noise_uvrms"] <= 0:
        raise BenchDataError("comparator noise estimate is not positive")
    return 1e-3 * values["offset_mv"], 1e-6 * values["noise_uvrms"]


def settle_figures(output):
    """Error and step of the settle bench, whose step swings the output from -150 to +150 mT."""
    values = read_figures(output, ["settle_error_mv", "vdiff_settled_mv"])
    if values["settle_error_mv"] >= 1000:
        raise BenchDataError("the settle bench found no sampling instant")
    if values["settle_error_mv"] < 0 or values["vdiff_settled_mv"] <= 0:
        raise BenchDataError("settle error negative or settled output not positive")
    return 1e-3 * values["settle_error_mv"], 2e-3 * values["vdiff_settled_mv"]


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def figures(parameters, measured, capacitors, mim, vref, seed, points=POINTS):
    """SNDR and its parts for the -6 dBFS sine, with the spectrum of the whole record.

    The sine is set at the preamp input for -6 dBFS at its small-signal gain,
    so the pair's compression shows as distortion.
    """
    positive, negative = dac.sides(capacitors, mim, seed)
    nominal = dac.side(capacitors, mim)
    cycles = spectrum.coherent_cycles(points, points * SIGNAL_HZ / SAMPLE_RATE)
    level = vref * 10 ** (LEVEL_DBFS / 20)
    gain = preamp.gain(parameters)
    drive = spectrum.sine(points, cycles, level / gain)
    output = preamp.output(parameters, drive) + measured.offset_running

    fraction = tracking.settle_fraction(measured.settle_error, measured.settle_step)
    top_noise = tracking.top_plate_noise((positive.total, negative.total), parameters.celsius)
    calibration_noise = math.hypot(measured.calibration_noise, top_noise)
    held_noise = math.hypot(measured.sample_noise, top_noise)
    converter = sar.Converter(positive, negative, vref, measured.comparator_offset,
                              measured.comparator_noise)

    def record(converter, shorted_noise, noise):
        rng = np.random.default_rng([int(seed), 13])
        shorted = np.full(calibration.CAL_CONVERSIONS, measured.offset_calibrating)
        word = sar.calibrate(converter, tracking.noisy(shorted, shorted_noise, rng), rng)
        held = tracking.noisy(tracking.held(output, fraction), noise, rng)
        return spectrum.analyse(sar.calibrated(converter, held, word, rng), cycles)

    full = record(converter, calibration_noise, held_noise)
    quiet = record(replace(converter, comparator_noise=0.0), 0.0, 0.0)
    matched = record(replace(converter, positive=nominal, negative=nominal), calibration_noise, held_noise)
    lsb = vref / 512

    return {
        "sndr_db": full["sndr_db"],
        "enob": full["enob"],
        "snr_db": full["snr_db"],
        "thd_db": full["thd_db"],
        "signal_dbfs": full["signal_dbfs"],
        "sndr_noiseless_db": quiet["sndr_db"],
        "sndr_matched_db": matched["sndr_db"],
        "signal_hz": cycles * SAMPLE_RATE / points,
        "preamp_gain": gain,
        "held_noise_lsb": held_noise / lsb,
        "calibration_noise_lsb": calibration_noise / lsb,
        "sample_noise_input_uvrms": 1e6 * measured.sample_noise / gain,
        "top_plate_noise_uvrms": 1e6 * top_noise,
        "comparator_noise_lsb": measured.comparator_noise / lsb,
        "settle_fraction_ppm": 1e6 * fraction,
        "dac_side_pf": 1e12 * nominal.total,
    }, full["spectrum_dbfs"]


def transfer(parameters, measured, capacitors, mim, vref, seed, plate_source, fields=TRANSFER_MT):
    """Calibrated codes against field through plate, preamp and the seeded DAC, without noise."""
    positive, negative = dac.sides(capacitors, mim, seed)
    converter = sar.Converter(positive, negative, vref, measured.comparator_offset)
    rng = np.random.default_rng([int(seed), 17])
    shorted = np.full(calibration.CAL_CONVERSIONS, measured.offset_calibrating)
    word = sar.calibrate(converter, shorted, rng)
    bias = plate.bridge_bias(parameters.celsius, plate_source, PLATE_SOURCE_OHM)
    output = preamp.output(parameters, plate.hall_voltage(parameters.celsius, fields, bias))
    return sar.calibrated(converter, output + measured.offset_running, word, rng)


def write_transfer(path, fields, codes, corner=""):
    lines = [f"# calibrated codes of the model at {corner or 'an unnamed corner'}, no noise",
             "field_mt code"]
    lines += [f"{field:8.2f} {code:5d}" for field, code in zip(fields, codes)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_spectrum(path, spectrum_dbfs, points, corner=""):
    frequencies = np.arange(spectrum_dbfs.size) * SAMPLE_RATE / points
    lines = [f"# sndr spectrum of the model at {corner or 'an unnamed corner'}, -6 dBFS sine, "
             "dB of a 512-code full-scale sine",
             "# frequency_hz  power_dbfs"]
    lines += [f"{frequency:12.3f}  {power:9.3f}" for frequency, power in zip(frequencies, spectrum_dbfs)]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

def measure():
    environment = os.environ
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        header_path = Path(environment["SIGNOFF_HEADER"]).resolve()
        header = header_path.read_text()
        netlist_path = Path(environment["SIGNOFF_NETLIST"]).resolve()
        netlist = netlist_path.read_text()
        celsius = float(environment["SIGNOFF_TEMP"])
        vref = float(environment["SIGNOFF_VREF"])
        plate_source = float(environment["SIGNOFF_VPLATE"])
        seed = int(environment.get("SIGNOFF_SEED") or DEFAULT_SEED)
    except (KeyError, ValueError, OSError) as error:
        raise BenchDataError(f"sign-off environment incomplete: {error}") from None

    capacitors = dac.read_capacitors(netlist)
    mim = dac.kit_mim(header)

    parameters = blocks.preamp_parameters([celsius], folder, header, netlist_path)
    if celsius not in parameters:
        raise BenchDataError(f"no preamp parameters at {celsius:g} C")

    output = simulate(compose(BENCHES / "preamp_offset.sp", header_path, netlist_path),
                      "preamp_offset", folder)
    offsets = preamp_offsets(output)
    if celsius not in offsets:
        raise BenchDataError(f"no preamp offset at {celsius:g} C")
    noise = read_figures(output, ["calibration_noise_uvrms", "sample_noise_uvrms"])
    calibration_noise = 1e-6 * noise["calibration_noise_uvrms"]
    sample_noise = 1e-6 * noise["sample_noise_uvrms"]

    output = simulate(compose(BENCHES / "comparator_input.sp", header_path, netlist_path),
                      "comparator_input", folder)
    comparator_offset, comparator_noise = comparator_figures(output)

    output = simulate(compose(BENCHES / "settle.sp", header_path, netlist_path), "settle", folder)
    settle_error, settle_step = settle_figures(output)

    measured = BlockFigures(*offsets[celsius], calibration_noise, sample_noise, comparator_offset,
                            comparator_noise, settle_error, settle_step)
    try:
        values, spectrum_dbfs = figures(parameters[celsius], measured, capacitors, mim, vref, seed)
    except ValueError as error:
        raise BenchDataError(f"model: {error}") from None
    write_spectrum(folder / SPECTRUM_FILE, spectrum_dbfs, POINTS, environment.get("SIGNOFF_CORNER", ""))
    try:
        codes = transfer(parameters[celsius], measured, capacitors, mim, vref, seed, plate_source)
    except ValueError as error:
        raise BenchDataError(f"model: {error}") from None
    write_transfer(folder / TRANSFER_FILE, TRANSFER_MT, codes, environment.get("SIGNOFF_CORNER", ""))
    values["calibration_noise_uvrms"] = 1e6 * calibration_noise
    values["sample_noise_uvrms"] = 1e6 * sample_noise
    values["comparator_noise_uvrms"] = 1e6 * comparator_noise
    values["comparator_offset_mv"] = 1e3 * comparator_offset
    values["settle_error_mv"] = 1e3 * settle_error
    return values


if __name__ == "__main__":
    sys.exit(report("sndr.py", measure))

# ----------------------------------------------------------------------------
# offset.py    Residual, raw and stale offset of one mismatch sample
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "post"))

from bench_io import BenchDataError, read_figures, report  # noqa: E402
from model import calibration  # noqa: E402
from model.spice import compose, header_at, simulate  # noqa: E402

BENCHES = ROOT / "benches"
TEMPERATURES = (-40.0, 27.0, 125.0)
CALIBRATION_C = 27.0
STALE_C = (-40.0, 125.0)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def preamp_offsets(output):
    """Calibration and run mode output offsets in V, by temperature."""
    offsets = {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != "preamp_offset":
            continue
        try:
            celsius, calibrating, running = (float(word) for word in words[1:])
        except ValueError:
            raise BenchDataError(f"preamp offset line is garbled: {line.strip()!r}") from None
        if not np.all(np.isfinite((celsius, calibrating, running))):
            raise BenchDataError("a preamp offset is not a number")
        offsets[celsius] = (1e-3 * calibrating, 1e-3 * running)
    missing = [celsius for celsius in TEMPERATURES if celsius not in offsets]
    if missing:
        raise BenchDataError(f"no preamp offset at {', '.join(f'{c:g}' for c in missing)} C")
    return offsets


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def figures(preamp, comparator, calibration_noise, sample_noise, corner_c, lsb, seed):
    """Residual, raw and stale offset in LSB.

    preamp maps a temperature to the calibration and run mode output offsets
    and comparator to the comparator's input offset, all in V. The top plates
    carry the inverted sample, so the comparator's offset enters the code
    with its sign turned. calibration_noise and sample_noise are the rms
    noise held by a sample with the input shorted and while converting, and
    comparator[...] noise the rms noise of one decision, in V.
    """
    def offsets(celsius):
        calibrating, running = preamp[celsius]
        comparator_offset = comparator[celsius][0]
        return (calibrating - comparator_offset) / lsb, (running - comparator_offset) / lsb

    shorted_sigma = calibration_noise / lsb
    sample_sigma = sample_noise / lsb
    decision_sigma = comparator[corner_c][1] / lsb
    rng = np.random.default_rng([int(seed), 7])

    calibrating, running = offsets(corner_c)
    word = calibration.calibrate(calibrating, shorted_sigma, decision_sigma, rng)
    residual = calibration.residual(running, word, sample_sigma, decision_sigma, rng)

    stale_word = calibration.calibrate(offsets(CALIBRATION_C)[0], shorted_sigma, decision_sigma, rng)
    stale = [calibration.residual(offsets(celsius)[1], stale_word, sample_sigma, decision_sigma, rng)
             for celsius in STALE_C]

    return {
        "residual_lsb": abs(residual),
        "raw_lsb": running,
        "stale_lsb": max(abs(value) for value in stale),
        "offset_word_lsb": word / 8,
    }


# ----------------------------------------------------------------------------
# Sample
# ----------------------------------------------------------------------------

def measure():
    environment = os.environ
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        header = Path(environment["SIGNOFF_HEADER"]).read_text()
        netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
        corner_c = float(environment["SIGNOFF_TEMP"])
        lsb = float(environment["SIGNOFF_VREF"]) / 512
        seed = int(environment.get("SIGNOFF_SEED") or 0)
    except (KeyError, ValueError, OSError) as error:
        raise BenchDataError(f"sign-off environment incomplete: {error}") from None

    temperatures = sorted(set(TEMPERATURES) | {corner_c})
    headers = {}
    for celsius in temperatures:
        path = folder / f"header_{celsius:g}.spice"
        path.write_text(header_at(header, celsius))
        headers[celsius] = path.resolve()

    output = simulate(compose(BENCHES / "preamp_offset.sp", headers[corner_c], netlist),
                      "preamp_offset", folder)
    preamp = preamp_offsets(output)
    noise = read_figures(output, ["calibration_noise_uvrms", "sample_noise_uvrms"])
    calibration_noise = 1e-6 * noise["calibration_noise_uvrms"]
    sample_noise = 1e-6 * noise["sample_noise_uvrms"]

    comparator = {}
    for celsius in temperatures:
        output = simulate(compose(BENCHES / "comparator_input.sp", headers[celsius], netlist),
                          f"comparator_{celsius:g}", folder)
        values = read_figures(output, ["offset_mv", "noise_uvrms"])
        if abs(values["offset_mv"]) >= 1000:
            raise BenchDataError(f"comparator offset search failed at {celsius:g} C")
        comparator[celsius] = (1e-3 * values["offset_mv"], 1e-6 * values["noise_uvrms"])

    result = figures(preamp, comparator, calibration_noise, sample_noise, corner_c, lsb, seed)
    result.update({
        "preamp_offset_mv": 1e3 * preamp[corner_c][1],
        "comparator_offset_mv": 1e3 * comparator[corner_c][0],
        "calibration_noise_uvrms": 1e6 * calibration_noise,
        "sample_noise_uvrms": 1e6 * sample_noise,
        "comparator_noise_uvrms": 1e6 * comparator[corner_c][1],
    })
    return result


if __name__ == "__main__":
    sys.exit(report("offset.py", measure))

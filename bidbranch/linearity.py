"""INL, DNL, offset and gain error of calibrated model parts, and the fixed-point widths of the loop."""
import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

from . import calibration, model, weights

CODES = 1024
MID_CODE = 512
POINTS_PER_LSB = 32
RAMP_MARGIN_LSB = 4.0     # the ramp runs past both end transitions by this much
RAMP_CHUNK = 8192
PARTS = 100
SEED = 1
CONVERSIONS = 200_000
SNDR_TOLERANCE_DB = 0.1


# OUTPUT CODE
def output_code(output_lsb):
    """10-bit code of an output (X_A - D + X_B)/2 in LSB: code k holds k - 512 <= output < k - 511,
    and outputs beyond either end are clamped to 0 and 1023."""
    return np.clip(np.floor(np.asarray(output_lsb) + MID_CODE), 0, CODES - 1).astype(np.int64)


# CODE DENSITY
@dataclasses.dataclass
class Linearity:
    transitions: np.ndarray   # input (LSB) where code k first appears, k = 1..1023
    dnl: np.ndarray           # codes 1..1022, LSB
    inl: np.ndarray           # codes 1..1023, LSB, against the line through the end transitions
    offset_lsb: float         # output-referred: positive when the codes come early
    gain_error: float         # output over input, less 1
    missing: np.ndarray       # codes 1..1022 that never appeared

    @property
    def worst_dnl(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def worst_inl(self):
        return float(np.max(np.abs(self.inl)))


def ramp(points_per_lsb=POINTS_PER_LSB, margin=RAMP_MARGIN_LSB):
    """A uniform ramp of inputs in LSB across the whole range, and its step."""
    step = 1.0 / points_per_lsb
    half = model.FULL_SCALE_LSB + margin
    count = int(round(2 * half / step))
    return -half + step * (np.arange(count) + 0.5), step


def code_density(codes, start, step):
    """Linearity from the codes of a uniform ramp that starts at start (LSB) and rises by step.

    Each code's width is its count times the step, so the codes need not be monotonic in the input.
    The ideal transition of code k is at k - 512 LSB.
    """
    counts = np.bincount(np.asarray(codes).ravel(), minlength=CODES)[:CODES]
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the ramp does not reach both end codes")
    transitions = start + step * np.cumsum(counts)[:-1]
    widths = counts[1:-1] * step
    span = transitions[-1] - transitions[0]
    ideal_width = span / (CODES - 2)
    dnl = widths / ideal_width - 1
    line = transitions[0] + ideal_width * np.arange(CODES - 1)
    inl = (transitions - line) / ideal_width
    ideal = np.arange(1, CODES) - MID_CODE
    offset = -float((transitions[0] + transitions[-1]) / 2 - (ideal[0] + ideal[-1]) / 2)
    gain_error = float((ideal[-1] - ideal[0]) / span - 1)
    return Linearity(transitions, dnl, inl, offset, gain_error, np.flatnonzero(counts[1:-1] == 0) + 1)


# MODEL PARTS
def calibrated_parts(parameters, parts=PARTS, seed=SEED, conversions=CONVERSIONS, fraction_bits=None):
    """Draws calibrated on the -1 dBFS sine, as the model bench does, with their SNDR afterwards."""
    results, estimate, population = model.calibrate_on_sine(parameters, parts, seed, conversions, snapshots=(),
                                                           fraction_bits=fraction_bits)
    return population, estimate, results[conversions]


def ramp_codes(population, estimate, seed=SEED, noise=False):
    """Codes of every part (parts x points) on the ramp. Without noise they give the static transfer,
    and with it what a histogram test of the part reads."""
    inputs, step = ramp()
    codes = np.empty((population.count, len(inputs)), dtype=np.int64)
    for first in range(0, len(inputs), RAMP_CHUNK):
        part = slice(first, first + RAMP_CHUNK)
        signs_a, signs_b = model.convert_signs(population, inputs[part], seed + first, noise=noise)
        codes[:, part] = output_code(calibration.output(signs_a, signs_b, estimate))
    return codes, inputs[0] - step / 2, step


def linearity_of_parts(population, estimate, noise=False):
    codes, start, step = ramp_codes(population, estimate, noise=noise)
    return [code_density(row, start, step) for row in codes]


def summary(found):
    """For each figure, the median over the parts of its largest magnitude, and its lowest and highest
    signed value over all parts."""
    signed = {
        "inl_lsb": [(one.inl.min(), one.inl.max()) for one in found],
        "dnl_lsb": [(one.dnl.min(), one.dnl.max()) for one in found],
        "offset_lsb": [(one.offset_lsb, one.offset_lsb) for one in found],
        "gain_error_pct": [(100 * one.gain_error, 100 * one.gain_error) for one in found],
        "missing_codes": [(len(one.missing), len(one.missing)) for one in found],
    }
    rows = {}
    for name, pairs in signed.items():
        low, high = np.array(pairs, float).T
        rows[name] = (float(np.median(np.maximum(np.abs(low), np.abs(high)))), float(low.min()), float(high.max()))
    return rows


# FIXED POINT
def integer_bits(largest):
    """Bits left of the binary point, sign included, for a signed register holding +-largest."""
    return int(math.floor(math.log2(largest))) + 2


def register_ranges(estimate):
    """Largest magnitudes that the loop's registers hold, from the fitted weights: each weight, delta,
    a branch code (at most the sum of its weights) and the sum of both codes with delta."""
    branch = np.maximum(np.abs(estimate.weights_a).sum(axis=1), np.abs(estimate.weights_b).sum(axis=1))
    weight = max(np.abs(estimate.weights_a).max(), np.abs(estimate.weights_b).max())
    delta = np.abs(estimate.delta).max()
    return {"weight": float(weight), "delta": float(delta), "branch code": float(branch.max()),
            "code sum and epsilon": float(2 * branch.max() + delta)}


def fixed_point_search(parameters, bits, parts=PARTS, seed=SEED, conversions=CONVERSIONS):
    """Worst-draw SNDR of the float loop and of the fixed-point loop at each number of fractional bits."""
    _, estimate, reference = calibrated_parts(parameters, parts, seed, conversions)
    found = {}
    for fraction_bits in bits:
        _, _, sndr = calibrated_parts(parameters, parts, seed, conversions, fraction_bits)
        found[fraction_bits] = float(np.min(sndr))
        print(f"{fraction_bits} fractional bits: worst draw {found[fraction_bits]:.3f} dB "
              f"(float {np.min(reference):.3f} dB)", flush=True)
    return float(np.min(reference)), found, estimate


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bidbranch.linearity")
    parser.add_argument("parameters", help="model_parameters.json from a model bench run folder")
    parser.add_argument("--fixed-point", metavar="BITS", help="fractional bits to try, for example 8-20")
    parser.add_argument("--parts", type=int, default=PARTS)
    arguments = parser.parse_args(argv)

    path = Path(arguments.parameters)
    if not path.is_file():
        print(f"error: {path} is missing: run signoff sim signoff/adc.toml model --corner CORNER first", file=sys.stderr)
        return 2
    parameters = model.Parameters.load(path)
    print(f"parameters from {path}: Cs/Ct {parameters.input_gain():.4f}, noise {parameters.noise_v * 1e6:.1f} uV rms "
          f"(estimate from .noise), offset sigma {parameters.offset_sigma_v * 1e3:.3f} mV")

    if arguments.fixed_point:
        low, high = (int(text) for text in arguments.fixed_point.split("-"))
        reference, found, estimate = fixed_point_search(parameters, range(low, high + 1), arguments.parts)
        enough = [bits for bits, sndr in found.items() if sndr >= reference - SNDR_TOLERANCE_DB]
        smallest = min((bits for bits in enough if all(b in enough for b in range(bits, high + 1))), default=None)
        for name, largest in register_ranges(estimate).items():
            print(f"{name}: largest {largest:.2f} LSB, {integer_bits(largest)} integer bits with the sign")
        if smallest is None:
            print(f"no width from {low} to {high} fractional bits keeps the worst draw within {SNDR_TOLERANCE_DB} dB")
            return 1
        print(f"fraction_bits = {smallest}")
        return 0

    population, estimate, sndr = calibrated_parts(parameters, arguments.parts)
    print(f"{population.count} draws, seed {SEED}, {CONVERSIONS} conversions of calibration on the -1 dBFS sine, "
          f"worst SNDR {np.min(sndr):.2f} dB; ramp of {POINTS_PER_LSB} points an LSB with frozen weights")
    for noise, label in ((False, "static, without noise"), (True, "with comparator and kT/C noise")):
        print(label)
        for name, (typical, low, high) in summary(linearity_of_parts(population, estimate, noise)).items():
            print(f"  {name}: median {typical:.3f}, {low:+.3f} to {high:+.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

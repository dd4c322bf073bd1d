"""Production tester: LMS fit and screen of one part from a dump of its raw bit pairs."""
import argparse
import dataclasses
import json
import os
import sys
from pathlib import Path

import numpy as np

from . import calibration, model, spectrum, weights

DECISIONS = calibration.DECISIONS
HEADER = "format=bidbranch-bits-1 polarity=1-above order=A,B"
HEADER_FIELDS = dict(field.split("=") for field in HEADER.split())

# FIT LIMITS
# Typical model parts converting a -1 dBFS sine, with planted errors of up to 8 LSB, needed up to 15k
# conversions before every recovered error was within 0.2 LSB and up to 25k for 0.1 LSB.
MIN_CONVERSIONS = 30_000
SWAPPED_BELOW_LSB = -16.0  # halfway from no delta to a delta of -32

# SCREEN LIMITS
# The fitted delta carries the capacitor step (32 within 2 LSB in test mode) and the offset
# difference of the two comparators: 3 sigma of sqrt(2) x 0.94 mV (the offset bench at typ) at
# 0.77 mV per LSB (Cs/Ct of 0.39), about 5.2 LSB. At the design bound of 1.15 mV a comparator it
# would be 6.3 LSB, so a part at that bound can fail on delta alone.
DELTA_MIN_LSB = 24.0
DELTA_MAX_LSB = 40.0

# A weight that is off by more than the redundancy of its step leaves a gap in the search that no
# digital weight can close. The limits are the planned redundancy of steps 1 to 10.
# Step 11 and the last decision are left to the SNDR figure, because decision noise pulls their
# fitted weights 0.25 to 0.4 LSB below nominal without any gap.
WEIGHT_LIMITS_LSB = np.array([32.5, 16.5, 16.5, 8.5, 4.5, 2.5, 2.5, 0.5, 0.5, 0.5])

MIN_SNDR_DB = 56.0
SINE_CONVERSIONS = 8192
SINE_CYCLES = 1021
SINE_DBFS = -1.0
NOISE_SEED = 1


class DumpError(ValueError):
    pass


@dataclasses.dataclass
class Dump:
    path: Path
    header_line: int
    last_line: int
    bits_a: np.ndarray  # conversions x 12, int8 0 or 1
    bits_b: np.ndarray


@dataclasses.dataclass
class Fit:
    estimate: calibration.Estimate
    conversions: int
    applied: int
    delta_before: float
    epsilon_rms: float

    @property
    def skipped(self):
        return self.conversions - self.applied

    @property
    def weights_a(self):
        return self.estimate.weights_a[0]

    @property
    def weights_b(self):
        return self.estimate.weights_b[0]

    @property
    def delta(self):
        return float(self.estimate.delta[0])


# DUMP FILES
def write_dump(path, bits_a, bits_b, comments=(), header=HEADER):
    """One line of 24 characters for each conversion, A's twelve decisions first."""
    bits_a = np.asarray(bits_a)
    bits_b = np.asarray(bits_b)
    if bits_a.shape != bits_b.shape or bits_a.ndim != 2 or bits_a.shape[1] != DECISIONS:
        raise ValueError(f"bits of A and B must both be conversions x {DECISIONS}")
    rows = np.concatenate([bits_a, bits_b], axis=1).astype(np.uint8) + ord("0")
    lines = [f"# {comment}" for comment in comments] + [header]
    lines += [row.tobytes().decode() for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_dump(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DumpError(f"{path}: can't be read ({error})") from None

    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    number = 0
    while number < len(lines) and lines[number].startswith("#"):
        number += 1
    if number == len(lines):
        raise DumpError(f"{path}:{number}: the file ends before the header '{HEADER}'")
    check_header(path, number + 1, lines[number])
    header_line = number + 1

    rows = []
    for number in range(header_line, len(lines)):
        line = lines[number]
        if len(line) != 2 * DECISIONS:
            raise DumpError(f"{path}:{number + 1}: {len(line)} characters where a conversion has {2 * DECISIONS}")
        wrong = next((character for character in line if character not in "01"), None)
        if wrong is not None:
            raise DumpError(f"{path}:{number + 1}: {wrong!r} is not a decision, which must be 0 or 1")
        rows.append(line)
    if not rows:
        raise DumpError(f"{path}:{header_line}: no conversion follows the header")

    table = np.frombuffer("".join(rows).encode(), dtype=np.uint8).reshape(len(rows), 2 * DECISIONS) - ord("0")
    table = table.astype(np.int8)
    return Dump(path, header_line, len(lines), table[:, :DECISIONS], table[:, DECISIONS:])


def check_header(path, number, line):
    if line and set(line) <= set("01"):
        raise DumpError(f"{path}:{number}: a data line where the header '{HEADER}' must be")
    fields = {}
    for word in line.split():
        key, equals, value = word.partition("=")
        if not equals or key in fields:
            raise DumpError(f"{path}:{number}: the header must be '{HEADER}', not {line!r}")
        fields[key] = value
    if fields != HEADER_FIELDS:
        wrong = [f"{key}={fields.get(key, '(missing)')}" for key in HEADER_FIELDS if fields.get(key) != HEADER_FIELDS[key]]
        wrong += [f"{key} (unknown)" for key in fields if key not in HEADER_FIELDS]
        raise DumpError(f"{path}:{number}: unknown header, {', '.join(wrong)}; this tester reads '{HEADER}'")


# FIT
def mean_difference(dump, nominal):
    """Mean of X_A - X_B with nominal weights, which is near +delta for the order A, B."""
    scale = calibration.nominal_scale(nominal)
    signs_a = calibration.signs(dump.bits_a).astype(float)
    signs_b = calibration.signs(dump.bits_b).astype(float)
    return float(np.mean(signs_a @ scale - signs_b @ scale))


def fit(dump, nominal):
    conversions = len(dump.bits_a)
    if conversions < MIN_CONVERSIONS:
        raise DumpError(f"{dump.path}:{dump.last_line}: {conversions} conversions, too few for the LMS to converge "
                        f"(at least {MIN_CONVERSIONS})")

    before = mean_difference(dump, nominal)
    if before < SWAPPED_BELOW_LSB:
        raise DumpError(f"{dump.path}:{dump.header_line}: the branches are swapped, the mean of X_A - X_B with nominal "
                        f"weights is {before:.2f} LSB where the order A,B gives about +{nominal['delta']:.0f}")

    signs_a = calibration.signs(dump.bits_a)[None]
    signs_b = calibration.signs(dump.bits_b)[None]
    estimate = calibration.start(nominal, parts=1)
    applied = int(calibration.calibrate(signs_a, signs_b, estimate)[0])
    if applied < MIN_CONVERSIONS:
        raise DumpError(f"{dump.path}:{dump.last_line}: only {applied} of {conversions} conversions updated the weights, "
                        f"too few for the LMS to converge (at least {MIN_CONVERSIONS}); the others were at a range end "
                        f"or in records that span less than {calibration.MIN_SPAN_LSB:.0f} LSB")

    used = ~calibration.at_range_end(signs_a[0]) & ~calibration.at_range_end(signs_b[0])
    epsilon = (calibration.codes(signs_a, estimate.weights_a) - calibration.codes(signs_b, estimate.weights_b)
               - estimate.delta[:, None])[0, used]
    return Fit(estimate, conversions, applied, before, float(np.sqrt(np.mean(epsilon**2))))


# SCREEN
def search(levels, analog, noise, rng):
    """Signs of an ideal search of one branch: levels in LSB, analog weights of its 12 decisions."""
    signs = np.empty((len(levels), DECISIONS), dtype=np.int8)
    dac = np.zeros(len(levels))
    for k in range(DECISIONS):
        signs[:, k] = np.where(levels + rng.normal(0.0, noise, len(levels)) > dac, 1, -1)
        if k < DECISIONS - 1:
            dac += analog[k] * signs[:, k]
    return signs


def predicted_sndr(result, seed=NOISE_SEED):
    """SNDR of a -1 dBFS coherent sine through an ideal search whose analog weights are the fitted ones.

    Each decision carries Gaussian noise of the post-fit epsilon rms. That epsilon also holds the
    quantization of both branches, so the prediction errs low.
    """
    rng = np.random.default_rng(seed)
    levels, _ = model.sine(SINE_CONVERSIONS, SINE_DBFS, cycles=SINE_CYCLES, length=SINE_CONVERSIONS, phase=0.1)
    signs_a = search(levels + result.delta, result.weights_a, result.epsilon_rms, rng)
    signs_b = search(levels, result.weights_b, result.epsilon_rms, rng)
    record = (signs_a @ result.weights_a - result.delta + signs_b @ result.weights_b) / 2
    return spectrum.analyse(record, SINE_CYCLES).sndr_db


def worst_deviation(result, nominal):
    """(branch, step, deviation in LSB) of the step weight furthest from nominal against its limit."""
    scale = calibration.nominal_scale(nominal)
    rows = [(branch, k + 1, float(fitted[k] - scale[k]))
            for branch, fitted in (("A", result.weights_a), ("B", result.weights_b)) for k in range(len(WEIGHT_LIMITS_LSB))]
    return max(rows, key=lambda row: abs(row[2]) / WEIGHT_LIMITS_LSB[row[1] - 1])


@dataclasses.dataclass
class Verdict:
    delta_ok: bool
    deviation: tuple
    deviation_ok: bool
    sndr_db: float
    sndr_ok: bool

    @property
    def passed(self):
        return self.delta_ok and self.deviation_ok and self.sndr_ok


def screen(result, nominal):
    deviation = worst_deviation(result, nominal)
    sndr = predicted_sndr(result)
    return Verdict(DELTA_MIN_LSB <= result.delta <= DELTA_MAX_LSB, deviation,
                   abs(deviation[2]) <= WEIGHT_LIMITS_LSB[deviation[1] - 1], sndr, sndr >= MIN_SNDR_DB)


# REPORTS
def print_fit(dump, result, nominal):
    scale = calibration.nominal_scale(nominal)
    print(f"{dump.path}: {result.conversions} conversions, mean X_A - X_B with nominal weights {result.delta_before:.2f} LSB")
    print("decision   nominal   weight A   weight B")
    for k in range(DECISIONS):
        print(f"{k + 1:8d} {scale[k]:9.3f} {result.weights_a[k]:10.3f} {result.weights_b[k]:10.3f}")
    print(f"delta {result.delta:.3f} LSB (nominal {nominal['delta']:.3f})")
    print(f"updates applied {result.applied}, skipped {result.skipped}")
    print(f"post-fit epsilon {result.epsilon_rms:.3f} LSB rms")


def print_screen(verdict):
    def mark(ok):
        return "pass" if ok else "FAIL"

    branch, step, deviation = verdict.deviation
    limit = WEIGHT_LIMITS_LSB[step - 1]
    print(f"delta window        {DELTA_MIN_LSB:.0f} to {DELTA_MAX_LSB:.0f} LSB: {mark(verdict.delta_ok)}")
    print(f"weight deviation    {branch} step {step} {deviation:+.3f} LSB, limit {limit:.1f} LSB: {mark(verdict.deviation_ok)}")
    print(f"predicted SNDR      {verdict.sndr_db:.2f} dB, at least {MIN_SNDR_DB:.0f} dB: {mark(verdict.sndr_ok)}")
    print("SCREEN PASS" if verdict.passed else "SCREEN FAIL")


def save(path, dump, result):
    data = {"dump": str(dump.path), "conversions": result.conversions, "applied": result.applied,
            "skipped": result.skipped, "weights_a": result.weights_a.tolist(),
            "weights_b": result.weights_b.tolist(), "delta": result.delta}
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(partial, path)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bidbranch.tester")
    parser.add_argument("action", choices=("fit", "screen"))
    parser.add_argument("dump")
    parser.add_argument("--out", help="write the fitted weights to this JSON file (fit only)")
    arguments = parser.parse_args(argv)
    if arguments.out and arguments.action != "fit":
        parser.error("--out is for fit only")

    try:
        nominal = weights.load()
        dump = read_dump(arguments.dump)
        result = fit(dump, nominal)
    except (DumpError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print_fit(dump, result, nominal)
    if arguments.action == "fit":
        if arguments.out:
            save(arguments.out, dump, result)
            print(f"fitted weights written to {arguments.out}")
        return 0

    verdict = screen(result, nominal)
    print_screen(verdict)
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())

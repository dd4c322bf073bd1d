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
# 0.64 mV per LSB at the comparators (delta bench at typ with the extracted arrays), about 6.2 LSB.
# With the capacitor's 2 LSB that reaches the edges of the window, so a part at 3 sigma can fail on
# delta alone.
DELTA_MIN_LSB = 24.0
DELTA_MAX_LSB = 40.0

# A step larger than every later step together, plus the final half LSB, leaves a gap in the search
# that no digital weight can close. Steps 1 to 10 are judged on that redundancy, with the fitted
# weights of their own branch. Step 11 is the final step, whose shortfall is the quantization.
FINAL_HALF_LSB = 0.5
JUDGED_STEPS = 10

# Fit error of a redundancy. Decision noise pulls the fitted weights of step 11 and of the last
# decision below the analog ones, and every redundancy holds step 11 once. On typical model parts
# step 11 was pulled 1.1 to 1.4 times as far as the last decision, and 1.9 times at 400 uV of
# comparator noise, so the pull is taken as twice the last weight's shortfall from nominal.
WANDER_SIGMAS = 3.0
PULL_FACTOR = 2.0

MIN_SNDR_DB = 56.0
SINE_CONVERSIONS = 8192
SINE_CYCLES = 1021
SINE_DBFS = -1.0
NOISE_SEED = 1


class DumpError(ValueError):
    pass


class OutError(ValueError):
    pass


class DeadPart(Exception):
    """A dump whose decisions never let the loop update, so the part fails without a fit."""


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
    history: np.ndarray = None  # weights of A and B after each record of the last half of the updates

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


def dead_reason(dump):
    """Why no conversion of the dump can update the weights, or None."""
    table = np.concatenate([dump.bits_a, dump.bits_b], axis=1)
    if (table == 1).all():
        return "every decision of both branches is 1"
    if (table == 0).all():
        return "every decision of both branches is 0"
    if (table == table[0]).all():
        line = table[0].astype(np.uint8) + ord("0")
        return f"every conversion gave the same decisions {line.tobytes().decode()}"
    railed = calibration.at_range_end(calibration.signs(dump.bits_a)) | calibration.at_range_end(calibration.signs(dump.bits_b))
    if railed.all():
        return "every conversion has a branch railed, with its twelve decisions equal"
    return None


def fit(dump, nominal):
    conversions = len(dump.bits_a)
    if conversions < MIN_CONVERSIONS:
        raise DumpError(f"{dump.path}:{dump.last_line}: {conversions} conversions, too few for the LMS to converge "
                        f"(at least {MIN_CONVERSIONS})")

    # A dead part can look swapped, so it is caught first.
    reason = dead_reason(dump)
    if reason:
        raise DeadPart(f"{reason}, so the loop never updated")

    before = mean_difference(dump, nominal)
    if before < SWAPPED_BELOW_LSB:
        raise DumpError(f"{dump.path}:{dump.header_line}: the branches are swapped, the mean of X_A - X_B with nominal "
                        f"weights is {before:.2f} LSB where the order A,B gives about +{nominal['delta']:.0f}")

    # Fit record by record, keeping the weights after each one for the wander
    signs_a = calibration.signs(dump.bits_a)[None]
    signs_b = calibration.signs(dump.bits_b)[None]
    estimate = calibration.start(nominal, parts=1)
    gain = estimate.weights_a.sum(axis=1) + estimate.weights_b.sum(axis=1)
    applied = 0
    snapshots = []
    for first in range(0, conversions, calibration.RECORD):
        record = slice(first, first + calibration.RECORD)
        applied += int(calibration.calibrate(signs_a[:, record], signs_b[:, record], estimate, gain)[0])
        snapshots.append((applied, np.concatenate([estimate.weights_a[0], estimate.weights_b[0]])))

    if applied == 0:
        raise DeadPart(f"no record of {calibration.RECORD} conversions has B codes spanning "
                       f"{calibration.MIN_SPAN_LSB:.0f} LSB with both branches inside their range, so the loop never updated")
    if applied < MIN_CONVERSIONS:
        raise DumpError(f"{dump.path}:{dump.last_line}: only {applied} of {conversions} conversions updated the weights, "
                        f"too few for the LMS to converge (at least {MIN_CONVERSIONS}); the others were at a range end "
                        f"or in records that span less than {calibration.MIN_SPAN_LSB:.0f} LSB")

    used = ~calibration.at_range_end(signs_a[0]) & ~calibration.at_range_end(signs_b[0])
    epsilon = (calibration.codes(signs_a, estimate.weights_a) - calibration.codes(signs_b, estimate.weights_b)
               - estimate.delta[:, None])[0, used]
    history = np.array([weights_now for count, weights_now in snapshots if count > applied / 2])
    return Fit(estimate, conversions, applied, before, float(np.sqrt(np.mean(epsilon**2))), history)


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
    quantization of both branches, so the prediction errs low against y, the record before rounding to
    the 10-bit code.
    """
    rng = np.random.default_rng(seed)
    levels, _ = model.sine(SINE_CONVERSIONS, SINE_DBFS, cycles=SINE_CYCLES, length=SINE_CONVERSIONS, phase=0.1)
    signs_a = search(levels + result.delta, result.weights_a, result.epsilon_rms, rng)
    signs_b = search(levels, result.weights_b, result.epsilon_rms, rng)
    record = (signs_a @ result.weights_a - result.delta + signs_b @ result.weights_b) / 2
    return spectrum.analyse(record, SINE_CYCLES).sndr_db


def redundancy(branch_weights):
    """Redundancy of steps 1 to 10 in LSB: every later step plus the final half LSB, less the step."""
    steps = np.asarray(branch_weights, float)[..., :model.STEPS]
    later = np.cumsum(steps[..., ::-1], axis=-1)[..., ::-1] - steps
    return (later + FINAL_HALF_LSB - steps)[..., :JUDGED_STEPS]


@dataclasses.dataclass
class BranchRedundancy:
    value: np.ndarray   # steps 1 to 10, LSB
    wander: np.ndarray  # rms over the last half of the fit
    pull: float

    @property
    def error(self):
        return WANDER_SIGMAS * self.wander + self.pull


def branch_redundancy(result, nominal, branch):
    fitted = result.weights_a if branch == "A" else result.weights_b
    if result.history is None or len(result.history) < 2:
        wander = np.zeros(JUDGED_STEPS)
    else:
        columns = slice(0, DECISIONS) if branch == "A" else slice(DECISIONS, 2 * DECISIONS)
        wander = redundancy(result.history[:, columns]).std(axis=0)
    pull = PULL_FACTOR * max(0.0, nominal["last"] - float(fitted[-1]))
    return BranchRedundancy(redundancy(fitted), wander, pull)


@dataclasses.dataclass
class Verdict:
    delta: float
    delta_ok: bool
    redundancy: dict    # BranchRedundancy of "A" and "B"
    worst: tuple        # (branch, step) with the least redundancy left over its fit error
    sndr_db: float
    sndr_ok: bool

    @property
    def worst_value(self):
        branch, step = self.worst
        return float(self.redundancy[branch].value[step - 1])

    @property
    def worst_error(self):
        branch, step = self.worst
        return float(self.redundancy[branch].error[step - 1])

    @property
    def redundancy_ok(self):
        return self.worst_value >= -self.worst_error

    @property
    def passed(self):
        return self.delta_ok and self.redundancy_ok and self.sndr_ok


def screen(result, nominal):
    found = {branch: branch_redundancy(result, nominal, branch) for branch in "AB"}
    worst = min(((branch, k + 1) for branch in "AB" for k in range(JUDGED_STEPS)),
                key=lambda row: found[row[0]].value[row[1] - 1] + found[row[0]].error[row[1] - 1])
    sndr = predicted_sndr(result)
    return Verdict(result.delta, DELTA_MIN_LSB <= result.delta <= DELTA_MAX_LSB, found, worst, sndr, sndr >= MIN_SNDR_DB)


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


def print_screen(verdict, nominal):
    def mark(ok):
        return "pass" if ok else "FAIL"

    planned = redundancy(calibration.nominal_scale(nominal))
    a, b = verdict.redundancy["A"], verdict.redundancy["B"]
    print("redundancy from the fitted weights: every later step + 0.5 LSB - the step (LSB)")
    print("    step   nominal         A   error A         B   error B")
    for k in range(JUDGED_STEPS):
        print(f"{k + 1:8d} {planned[k]:9.3f} {a.value[k]:9.3f} {a.error[k]:9.3f} {b.value[k]:9.3f} {b.error[k]:9.3f}")
    print(f"fit error = {WANDER_SIGMAS:.0f} x the rms wander of the redundancy over the last half of the fit "
          f"+ {PULL_FACTOR:.0f} x the last weight's shortfall from nominal")
    print(f"  A: wander up to {a.wander.max():.3f} LSB rms, pull {a.pull:.3f} LSB; "
          f"B: wander up to {b.wander.max():.3f} LSB rms, pull {b.pull:.3f} LSB")

    branch, step = verdict.worst
    print(f"delta window        fitted delta {verdict.delta:.3f} LSB, limit {DELTA_MIN_LSB:.0f} to {DELTA_MAX_LSB:.0f} LSB: "
          f"{mark(verdict.delta_ok)}")
    print(f"no gap              least redundancy {branch} step {step} {verdict.worst_value:+.3f} LSB, "
          f"limit at least -{verdict.worst_error:.3f} LSB (its fit error): {mark(verdict.redundancy_ok)}")
    print(f"predicted SNDR      {verdict.sndr_db:.2f} dB, limit at least {MIN_SNDR_DB:.0f} dB: {mark(verdict.sndr_ok)}")
    print("SCREEN PASS" if verdict.passed else "SCREEN FAIL")


def check_out(out, dump_path=None):
    """Refuse an output path that can't take a new file, before any work is done."""
    out = Path(out)
    if out.is_dir():
        raise OutError(f"{out}: is a folder, not a file name")
    if not out.parent.is_dir():
        raise OutError(f"{out}: the folder {out.parent} does not exist")
    if dump_path is None:
        return
    dump_path = Path(dump_path)
    same = out.resolve() == dump_path.resolve()
    if not same and out.exists() and dump_path.exists():
        same = os.path.samefile(out, dump_path)
    if same:
        raise OutError(f"{out}: is the dump itself, the weights need a file of their own")


def save(path, dump, result):
    data = {"dump": str(dump.path), "conversions": result.conversions, "applied": result.applied,
            "skipped": result.skipped, "weights_a": result.weights_a.tolist(),
            "weights_b": result.weights_b.tolist(), "delta": result.delta}
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    try:
        partial.write_text(json.dumps(data, indent=1) + "\n")
        os.replace(partial, path)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise OutError(f"{path}: can't be written ({error})") from None


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bidbranch.tester")
    parser.add_argument("action", choices=("fit", "screen"))
    parser.add_argument("dump")
    parser.add_argument("--out", help="write the fitted weights to this JSON file")
    arguments = parser.parse_args(argv)

    try:
        if arguments.out:
            check_out(arguments.out, arguments.dump)
        nominal = weights.load()
        dump = read_dump(arguments.dump)
        result = fit(dump, nominal)
    except DeadPart as dead:
        print(f"{arguments.dump}: dead part, {dead}")
        if arguments.action == "screen":
            print("SCREEN FAIL")
        return 1
    except (DumpError, OutError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print_fit(dump, result, nominal)
    if arguments.out:
        try:
            save(arguments.out, dump, result)
        except OutError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        print(f"fitted weights written to {arguments.out}")
    if arguments.action == "fit":
        return 0

    verdict = screen(result, nominal)
    print_screen(verdict, nominal)
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())

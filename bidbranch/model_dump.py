"""Tester dump of a typical model part with planted weight errors, for trying the fit and the screen."""
import argparse
import sys

import numpy as np

from . import calibration, model, tester, weights

CONVERSIONS = 40_000
CYCLES = 3001
LENGTH = 8 * model.TEST_LENGTH
PLANTED_STEPS = 7
GAP_LSB = 2.0


def planted_errors(seed, nominal):
    """Errors of A and B in LSB, up to a quarter of each step's nominal redundancy on steps 1 to 7.

    Even at their bounds together they leave every redundancy above zero, so the part has no gap.
    """
    rng = np.random.default_rng((seed, 2))
    bound = tester.redundancy(calibration.nominal_scale(nominal))[:PLANTED_STEPS] / 4
    errors = np.zeros((2, model.STEPS))
    errors[:, :PLANTED_STEPS] = rng.uniform(-1.0, 1.0, (2, PLANTED_STEPS)) * bound
    return errors


def write(path, seed=1, conversions=CONVERSIONS, gap_step=None):
    nominal = weights.load()
    errors = planted_errors(seed, nominal)
    if gap_step is not None:
        planned = tester.redundancy(calibration.nominal_scale(nominal))
        errors[0, gap_step - 1] = planned[gap_step - 1] + GAP_LSB

    parts = model.draw(model.Parameters.typical(), 1, seed, weight_errors_a=errors[0], weight_errors_b=errors[1])
    level, slope = model.sine(conversions, cycles=CYCLES, length=LENGTH)
    bits_a, bits_b = model.convert(parts, level, seed + 100, slope)

    comments = [f"python3 -m bidbranch.model_dump, typical model part of seed {seed}, "
                f"{conversions} conversions of a -1 dBFS sine ({CYCLES} cycles in {LENGTH} conversions)"]
    for branch, row in zip("AB", errors):
        comments.append(f"planted weight errors of {branch}, steps 1 to {model.STEPS} (LSB): "
                        + " ".join(f"{value:+.3f}" for value in row))
    if gap_step is not None:
        comments.append(f"A's step {gap_step} is {GAP_LSB:.0f} LSB past its nominal redundancy, so the part has a gap")
    tester.write_dump(path, bits_a[0], bits_b[0], comments)
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bidbranch.model_dump")
    parser.add_argument("out", help="dump file to write")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--conversions", type=int, default=CONVERSIONS)
    parser.add_argument("--gap", type=int, choices=range(1, tester.JUDGED_STEPS + 1), metavar="STEP",
                        help=f"plant a gap on A's step STEP (1 to {tester.JUDGED_STEPS})")
    arguments = parser.parse_args(argv)
    if arguments.conversions < 1:
        parser.error("--conversions must be at least 1")

    try:
        tester.check_out(arguments.out)
    except tester.OutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    write(arguments.out, arguments.seed, arguments.conversions, arguments.gap)
    print(f"model part of seed {arguments.seed}, {arguments.conversions} conversions, written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Output offset of the dc bench's mismatch samples, read from the post logs of a signoff sim folder."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

CONVERSION = re.compile(r"^conversion at .*?input\s+(-?[0-9.]+) LSB.*?error\s+([-+][0-9.]+) LSB", re.M)
RUN = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<sample>\d+))?$")


def offset_and_error(text):
    """Mean error over the distinct inputs (the output offset with nominal weights) and the largest
    error, from one post log. The first input is converted twice and counts once."""
    errors = {}
    for level, error in CONVERSION.findall(text):
        errors.setdefault(level, float(error))
    if not errors:
        raise ValueError("no conversion lines")
    values = np.array(list(errors.values()))
    return float(values.mean()), float(np.abs(values).max()), len(values)


def read_runs(folder):
    """{corner: {sample (0 for the nominal run): (offset, largest error, inputs)}}, and the run folders
    whose post log holds no conversion (a run still going, or one that failed)."""
    runs, empty = {}, []
    for log in sorted(Path(folder).glob("spec/dc/*/post.log")):
        match = RUN.fullmatch(log.parent.name)
        sample = int(match["sample"] or 0)
        try:
            runs.setdefault(match["corner"], {})[sample] = offset_and_error(log.read_text(errors="replace"))
        except ValueError:
            empty.append(log.parent.name)
    return runs, empty


def spread(offsets):
    """Sample sigma and three times it, about the mean."""
    sigma = float(np.std(offsets, ddof=1))
    return sigma, 3 * sigma


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bidbranch.dc_offset")
    parser.add_argument("folder", help="the --out folder of a signoff sim run of the dc bench")
    arguments = parser.parse_args(argv)
    runs, empty = read_runs(arguments.folder)
    for name in empty:
        print(f"{name}: no conversion in its post log, left out")
    if not runs:
        print(f"error: no dc post logs under {arguments.folder}/spec/dc", file=sys.stderr)
        return 2
    for corner, found in runs.items():
        samples = sorted(sample for sample in found if sample)
        nominal = found.get(0)
        line = f"{corner}:"
        if nominal:
            line += f" nominal offset {nominal[0]:+.2f} LSB, largest error {nominal[1]:.2f} LSB;"
        if len(samples) >= 2:
            offsets = [found[sample][0] for sample in samples]
            sigma, three = spread(offsets)
            worst = max(found[sample][1] for sample in samples)
            line += (f" {len(samples)} mismatch samples, offsets {', '.join(f'{value:+.2f}' for value in offsets)} LSB, "
                     f"mean {np.mean(offsets):+.2f}, sigma {sigma:.2f}, 3 sigma {three:.2f} LSB, largest error {worst:.2f} LSB")
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

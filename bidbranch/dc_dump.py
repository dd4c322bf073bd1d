"""Input and raw decisions of every conversion of the dc bench, written for the behavioural view's test."""
import argparse
import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import conversions, reconstruct, weights
from .measure import BenchError, main_guard, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GENERATOR = "python3 -m bidbranch.dc_dump"
COLUMNS = "sampled_us input_lsb data_a data_b"
ROW = re.compile(r"^(\d+\.\d+) (-?\d+\.\d+) ([01]{12}) ([01]{12})$")
OFFSETS = np.round(np.arange(-300, 301) * 0.01, 2)   # LSB


@dataclasses.dataclass
class Dump:
    header: str
    corner: str
    vdd: float
    vref: float
    conversions: list


def command(corner, folder):
    return ["signoff", "sim", "signoff/adc.toml", "dc", "--corner", corner, "--out", str(folder), "-j", "1"]


def commit():
    """The short hash of HEAD, marked when anything but the dumps differs from it."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=12", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no",
                                  "--", ".", ":(exclude)tests/cases/dc_decisions_*.txt"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"the commit of the run can't be named: {error}") from None
    return head + (" with uncommitted changes" if changed else "")


def deck_value(deck, name):
    """A .param of the deck that signoff wrote for the corner, which sets it before and after the bench."""
    found = set(re.findall(rf"(?mi)^\.param {name}\s*=\s*(\S+)\s*$", deck.read_text()))
    if len(found) != 1:
        raise BenchError(f"{deck} sets .param {name} to {sorted(found) or 'nothing'}, not to one value")
    return float(found.pop())


def write(target, found, corner, folder, vdd, vref, run_commit):
    lines = [f"# {GENERATOR}, run {' '.join(command(corner, folder))}, corner {corner}, "
             f"vdd {vdd:g} V, vref {vref:g} V, commit {run_commit}",
             COLUMNS]
    for one in found:
        lines.append(f"{one.sampled_at * 1e6:.4f} {one.input_lsb:.4f} "
                     f"{conversions.bit_text(one.bits_a)} {conversions.bit_text(one.bits_b)}")
    Path(target).write_text("\n".join(lines) + "\n")


def read(path):
    lines = Path(path).read_text().rstrip("\n").split("\n")
    header = re.match(r"^# python3 -m bidbranch\.dc_dump, run .*, corner (\w+), vdd (\S+) V, vref (\S+) V, commit ", lines[0])
    if not header or len(lines) < 3 or lines[1] != COLUMNS:
        raise ValueError(f"{path} does not begin with the header of {GENERATOR} and its column names")
    found = []
    for number, line in enumerate(lines[2:], start=3):
        row = ROW.match(line)
        if not row:
            raise ValueError(f"{path}:{number}: {line!r} is not a conversion")
        found.append(conversions.Conversion(float(row[1]) * 1e-6, float(row[2]),
                                            np.array(list(row[3]), dtype=np.int8),
                                            np.array(list(row[4]), dtype=np.int8)))
    return Dump(lines[0], header[1], float(header[2]), float(header[3]), found)


def offset_range(found, nominal):
    """Lowest and highest input-referred offset, common to both branches, with which the ideal
    search takes every decision of every conversion, or None."""
    fitting = [offset for offset in OFFSETS
               if all(np.array_equal(reconstruct.search(one.input_lsb + offset, nominal, nominal["delta"]), one.bits_a)
                      and np.array_equal(reconstruct.search(one.input_lsb + offset, nominal), one.bits_b)
                      for one in found)]
    return (min(fitting), max(fitting)) if fitting else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "characterise" / "dc_decisions",
                        help="signoff's run folder")
    arguments = parser.parse_args()
    out = arguments.out.resolve()
    shown = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out

    # The commit is named before the run, which takes minutes.
    run_commit = commit()
    try:
        done = subprocess.run(command(arguments.corner, shown), cwd=ROOT)
    except OSError as error:
        raise BenchError(f"signoff can't be run: {error}") from None
    if done.returncode != 0:
        raise BenchError(f"signoff sim exited with {done.returncode}")

    folder = out / "spec" / "dc" / arguments.corner
    vdd, vref = deck_value(folder / "run.sp", "vdd"), deck_value(folder / "run.sp", "vref")
    found = conversions.read(read_wrdata(folder / "dc_data.txt", conversions.COLUMNS), vdd, vref / 512)
    target = CASES / f"dc_decisions_{arguments.corner}.txt"
    write(target, found, arguments.corner, shown, vdd, vref, run_commit)

    for one in found:
        print(f"conversion at {one.sampled_at * 1e6:.4f} us: input {one.input_lsb:8.2f} LSB, "
              f"A {conversions.bit_text(one.bits_a)} B {conversions.bit_text(one.bits_b)}")
    print(f"{len(found)} conversions written to {target}")
    common = offset_range(found, weights.load())
    print("offset with which an ideal converter takes every decision: "
          + (f"{common[0]:+.2f} to {common[1]:+.2f} LSB" if common else f"none within {OFFSETS[0]:+.0f} to {OFFSETS[-1]:+.0f} LSB"))
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main))

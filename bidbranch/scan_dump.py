"""Scan frames decoded from the run of benches/scan_dump.sp, written as a tester dump."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import conversions, tester
from .measure import BenchError, corner_value, crossings, main_guard, read_wrdata, report, run_folder, sample

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = conversions.COLUMNS + ["clk", "scan_out", "scan_frame"]
PERIOD = 62.5e-9
FRAME = 2 * tester.DECISIONS
RUN = "make scan-dump (signoff sim benches/scan_dump.toml scan_dump --corner typ --samples 0)"


def cycle_values(data, vdd):
    """Rising clock edges and scan_out and scan_frame of the cycle that each one starts.

    Both outputs change just after the rising edge, so they are read late in the cycle.
    """
    edges = crossings(data["time"], data["clk"], vdd / 2, rising=True)
    edges = edges[edges + 0.75 * PERIOD < data["time"][-1]]
    values = {}
    for name in ("scan_out", "scan_frame"):
        levels = sample(data["time"], data[name], edges + 0.75 * PERIOD)
        if np.any(np.abs(levels - vdd / 2) < 0.3 * vdd):
            at = edges[np.argmax(np.abs(levels - vdd / 2) < 0.3 * vdd)]
            raise BenchError(f"{name} sits between the rails in the cycle that starts at {at * 1e9:.1f} ns")
        values[name] = (levels > vdd / 2).astype(np.int8)
    return edges, values["scan_out"], values["scan_frame"]


def frames(edges, scan_out, scan_frame):
    """(start time, 24 bits) of every frame, from the cycle in which scan_frame is high."""
    found = []
    for start in np.flatnonzero(scan_frame):
        if start + FRAME > len(edges):
            raise BenchError(f"the record ends within the frame that starts at {edges[start] * 1e9:.1f} ns")
        if scan_frame[start + 1:start + FRAME].any():
            raise BenchError(f"scan_frame rose again within the frame that starts at {edges[start] * 1e9:.1f} ns")
        found.append((edges[start], scan_out[start:start + FRAME].copy()))
    return found


def match(found_frames, found_conversions):
    """The conversion of each frame: the last one sampled within a conversion period before its start."""
    pairs = []
    for start, bits in found_frames:
        owners = [one for one in found_conversions if start - 16 * PERIOD < one.sampled_at < start]
        if len(owners) != 1:
            raise BenchError(f"no single conversion was sampled in the 1 us before the frame at {start * 1e9:.1f} ns")
        pairs.append((owners[0], bits))
    return pairs


def commit():
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=12", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no",
                                  "--", ".", ":(exclude)tests/cases/scan_dump_*.txt"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"the commit of the run can't be named: {error}") from None
    return head + (" with uncommitted changes" if changed else "")


def write(target, pairs, corner, run_commit):
    """The frames as a tester dump, with data_a and data_b of each conversion as comment lines."""
    comments = [f"python3 -m bidbranch.scan_dump, run {RUN}, corner {corner}, commit {run_commit}"]
    for one, bits in pairs:
        comments.append(f"conversion sampled at {one.sampled_at * 1e6:.4f} us, input {one.input_lsb:.2f} LSB: "
                        f"data_a {conversions.bit_text(one.bits_a)} data_b {conversions.bit_text(one.bits_b)}")
    frames_a = np.array([bits[:tester.DECISIONS] for _, bits in pairs])
    frames_b = np.array([bits[tester.DECISIONS:] for _, bits in pairs])
    tester.write_dump(target, frames_a, frames_b, comments)


def decode(data, vdd, lsb):
    """(conversion, 24 frame bits) of every frame in the record."""
    pairs = match(frames(*cycle_values(data, vdd)), conversions.read(data, vdd, lsb))
    if not pairs:
        raise BenchError("no scan frame was shifted out")
    return pairs


def main():
    vref, vdd = corner_value("VREF"), corner_value("VDD")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("SIGNOFF_CORNER is not set")
    pairs = decode(read_wrdata(run_folder() / "scan_data.txt", COLUMNS), vdd, vref / 512)
    target = ROOT / "tests" / "cases" / f"scan_dump_{corner}.txt"
    write(target, pairs, corner, commit())

    for one, bits in pairs:
        print(f"frame of the conversion at {one.sampled_at * 1e6:.3f} us: {conversions.bit_text(bits)}, "
              f"data_a {conversions.bit_text(one.bits_a)} data_b {conversions.bit_text(one.bits_b)}")
    print(f"written to {target}")
    report({"frames": len(pairs)})
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main))

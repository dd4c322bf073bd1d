"""Delta step of branch A in test mode, and one DAC step at the top plates, from the run of benches/delta.sp."""
import sys

import numpy as np

from . import conversions, reconstruct, weights
from .measure import BenchError, corner_value, crossings, main_guard, read_wrdata, report, run_folder, sample

COLUMNS = conversions.COLUMNS + ["test", "clk", "top_p", "top_n"]
PERIOD = 62.5e-9


def step_lsb(found, modes, nominal):
    """A's code with delta on minus A's code with delta off, across the first change of mode."""
    for before, after, off, on in zip(found, found[1:], modes, modes[1:]):
        if off and not on:
            return reconstruct.code(after.bits_a, nominal) - reconstruct.code(before.bits_a, nominal)
    raise BenchError("no conversion with delta forced off was followed by one with delta on")


def first_step(data, instant, vdd):
    """Top-plate difference and common mode moved by step 1 of branch A, in volts.

    Step 1 switches on the rising clock edge two cycles after the sampling instant. The plates are read
    late in the high half cycle before decision 1 and again late in the high half cycle after the step,
    so the comparator is in reset both times and its kickback does not enter the difference.
    """
    rises = crossings(data["time"], data["clk"], vdd / 2, rising=True)
    edges = rises[rises > instant + PERIOD / 4]
    if len(edges) < 2:
        raise BenchError("the record ends before step 1 switches")
    edge = edges[1]
    before, after = edge - 0.55 * PERIOD, edge + 0.45 * PERIOD
    difference = data["top_p"] - data["top_n"]
    common = (data["top_p"] + data["top_n"]) / 2
    return (sample(data["time"], difference, after) - sample(data["time"], difference, before),
            sample(data["time"], common, after) - sample(data["time"], common, before))


def decision_common_mode(data, instant, vdd, decisions=12):
    """Mean top-plate common mode over decisions 1 to 12 after a sampling instant, in volts.

    Each decision is read late in the high half cycle before the falling edge on which the latch
    decides, which is the input that the comparator resolves.
    """
    rises = crossings(data["time"], data["clk"], vdd / 2, rising=True)
    edges = rises[rises > instant + PERIOD / 4]
    if len(edges) < decisions:
        raise BenchError("the record ends before the last decision")
    common = (data["top_p"] + data["top_n"]) / 2
    return float(np.mean([sample(data["time"], common, edge + 0.45 * PERIOD) for edge in edges[:decisions]]))


def main():
    vref, vdd = corner_value("VREF"), corner_value("VDD")
    data = read_wrdata(run_folder() / "delta_data.txt", COLUMNS)
    nominal = weights.load()
    found = conversions.read(data, vdd, vref / 512)
    modes = [sample(data["time"], data["test"], one.sampled_at) > vdd / 2 for one in found]
    for one, forced in zip(found, modes):
        print(f"conversion at {one.sampled_at * 1e6:.3f} us, delta {'forced off' if forced else 'on'}: "
              f"A {conversions.bit_text(one.bits_a)} ({reconstruct.code(one.bits_a, nominal):.2f} LSB), "
              f"B {conversions.bit_text(one.bits_b)} ({reconstruct.code(one.bits_b, nominal):.2f} LSB)")
    step = step_lsb(found, modes, nominal)
    moved, common = first_step(data, found[-1].sampled_at, vdd)
    first = nominal["steps"][0]
    top_common = decision_common_mode(data, found[-1].sampled_at, vdd)
    report({"step_lsb": step, "dac_step1_mv": moved * 1e3, "dac_step1_per_lsb_mv": abs(moved) * 1e3 / first,
            "dac_step1_common_mode_mv": common * 1e3, "top_common_mode_v": top_common})
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main))

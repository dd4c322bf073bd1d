"""Input sine and DAC code stimulus of benches/sampler.sp, from the nominal weights.

Run as `python3 -m bidbranch.sampler_stimulus build/sampler_stimulus.inc`.
"""
import math
import sys
from pathlib import Path

import numpy as np

from . import spectrum, weights

VREF = 1.0
LSB = VREF / 512
RATE = 1e6
LENGTH = 64
CYCLES = 29
FREQUENCY = CYCLES * RATE / LENGTH
AMPLITUDE_DBFS = -1.0
AMPLITUDE = VREF * 10 ** (AMPLITUDE_DBFS / 20)      # differential peak, full scale is VREF

CLOCK = 62.5e-9
HALF = CLOCK / 2
CONVERSION_CYCLES = 16
SET_CYCLE = 2                     # every step is set at once, on the edge where step 1 would switch
READ_CYCLE = 12                   # read at the end of its high half, where decision 12 would start
RETURN_CYCLE = 13                 # sample rises and the DAC returns to the sampling pattern
FIRST_SAMPLE = 0.5e-6             # first sampling edge on the grid
FIRST_HOLD = 0.1e-6               # end of the tracking phase the run starts in
EDGE_DELAY = 1e-9                 # every edge sits this long after its grid point
EDGE = 100e-12
STEPS = 11

# The source, the switch and the top-plate reset in series with Cs delay the tracked input, so the
# held value is the input of some time before the sampling edge: 3.6 to 3.8 ns at typical, 4.4 to
# 4.6 ns at slow and 2.7 to 2.9 ns at fast (sampler runs of a clean-clone .ci/run of commit abadbed,
# three mismatch samples a corner). The record's codes are picked for 3.6 ns, the middle of that span,
# and the weight conversions' codes for every instant from 2.9 to 4.3 ns, to keep the residue inside
# the linear range of the preamplifier at every corner. The post prints the delay of each run as
# held_delay_a_ns and held_delay_b_ns.
SAMPLING_DELAY = -3.6e-9
SAMPLING_SPREAD = 0.7e-9          # either side of SAMPLING_DELAY

# Conversions after the record measure the step weights, one step each. Each one holds its input while
# the DAC is set to a code A and then to a code B that differs from A in that step and below it, so that
# the top plates move by that step against the lower ones. Both codes keep the nominal residue within
# 1.8 LSB over the span of sampling instants: a step flipped alone would drive the preamplifier hard,
# and its drains couple back into the top plates through Cgd. Slots whose input suits no remaining step
# are left tracking.
WEIGHT_SLOTS = 24                 # most conversion slots after the record that the plan may use
FLIP_CYCLE = 8                    # code B is set here; code A is read one half cycle before
RESIDUE_TARGET = 1.8              # LSB, largest nominal residue of a code read for the weights; the
                                  # smallest, in steps of 0.05 LSB, for which 24 slots flip every step
                                  # over the span (the earlier 1.5 LSB held at one instant)


def sampling_edge(k):
    return FIRST_SAMPLE + k / RATE


def read_time(k):
    return sampling_edge(k) + READ_CYCLE * CLOCK + HALF


def flip_read_time(k):
    """Read of code A in a weight conversion, at the end of the high half before code B is set."""
    return sampling_edge(k) + (FLIP_CYCLE - 1) * CLOCK + HALF


def ideal_input(k, shift=0.0):
    """Differential input in volts at the sampling instant of conversion k, or this shift (s) after it."""
    t = sampling_edge(k) + EDGE_DELAY + SAMPLING_DELAY + shift
    return AMPLITUDE * math.sin(2 * math.pi * FREQUENCY * t)


def all_codes():
    """Every code of the eleven steps, first step first, in counting order."""
    count = 2**STEPS
    return ((np.arange(count)[:, None] >> np.arange(STEPS - 1, -1, -1)) & 1).astype(np.int8)


def code_levels(nominal):
    """Every code of the eleven steps (all_codes order) and its nominal level in LSB."""
    codes = all_codes()
    return codes, (2 * codes.astype(int) - 1) @ np.asarray(nominal["steps"], float)


def input_span(k):
    """The input (LSB) at the earliest and the latest sampling instant of conversion k."""
    return np.array([ideal_input(k, shift) for shift in (-SAMPLING_SPREAD, SAMPLING_SPREAD)]) / LSB


def flip_pairs(span, step, codes, levels):
    """The best codes A and B for a held level anywhere in the span (LSB) that flip this step (0 is the
    first) against the steps below it, with the steps above it alike. Returns the larger nominal residue
    at the worse end of the span, and the pair."""
    residue = np.abs(levels[:, None] - np.asarray(span)[None, :]).max(axis=1)
    groups = residue.reshape(2 ** (step + 1), -1)
    best_in_group = groups.argmin(axis=1)
    candidates = np.flatnonzero(residue < RESIDUE_TARGET + 2)
    found = (np.inf, None, None)
    for first in candidates:
        group = (first >> (STEPS - 1 - step)) ^ 1
        second = group * groups.shape[1] + best_in_group[group]
        worst = max(residue[first], residue[second])
        if worst < found[0]:
            found = (worst, first, second)
    return found


def match(costs, limit):
    """The slot of every step with each cost within the limit, or None (augmenting paths)."""
    owner = [-1] * costs.shape[1]

    def place(step, seen):
        for slot in np.flatnonzero(costs[step] <= limit):
            if slot not in seen:
                seen.add(slot)
                if owner[slot] < 0 or place(owner[slot], seen):
                    owner[slot] = step
                    return True
        return False

    if all(place(step, set()) for step in range(costs.shape[0])):
        return owner
    return None


def weight_plan(nominal):
    """Conversion, step (0 is the first) and codes A and B of every weight conversion, in time order.

    The plan takes the fewest slots after the record in which every step can be flipped once within
    the residue target over the span of sampling instants.
    """
    codes, levels = code_levels(nominal)
    pairs = [[flip_pairs(input_span(LENGTH + n), step, codes, levels) for n in range(WEIGHT_SLOTS)]
             for step in range(STEPS)]
    costs = np.array([[pair[0] for pair in row] for row in pairs])
    for slots in range(STEPS, WEIGHT_SLOTS + 1):
        owner = match(costs[:, :slots], RESIDUE_TARGET)
        if owner is not None:
            return [(LENGTH + slot, step, codes[pairs[step][slot][1]], codes[pairs[step][slot][2]])
                    for slot, step in enumerate(owner) if step >= 0]
    raise ValueError(f"{WEIGHT_SLOTS} conversions after the record can't flip every step within {RESIDUE_TARGET} LSB")


def nominal_codes(nominal):
    """The code of steps 1 to 11 whose nominal level is nearest each conversion's input, and that level
    (LSB), for each conversion of the record. Every step is set at once, so any code can be set."""
    spectrum.coherent_bin(FREQUENCY, RATE, LENGTH)
    codes, levels = code_levels(nominal)
    nearest = [int(np.abs(levels - ideal_input(k) / LSB).argmin()) for k in range(LENGTH)]
    return codes[nearest], levels[nearest]


def pwl(name, node, changes, high_at_start=False):
    """A PWL source from vss; changes are (time, high) pairs in time order."""
    level = high_at_start
    points = ["0 {vdd}" if level else "0 0"]
    for time, high in changes:
        if high != level:
            start, end = ("0", "{vdd}") if high else ("{vdd}", "0")
            points += [f"{time * 1e9:.4f}n {start}", f"{(time + EDGE) * 1e9:.4f}n {end}"]
            level = high
    return [f"{name} {node} 0 pwl("] + [f"+ {point}" for point in points] + ["+ )"]


def line_changes(decisions, plan, step, wanted):
    changes = []
    for k, bits in enumerate(decisions):
        start = sampling_edge(k) + EDGE_DELAY
        changes += [(start + SET_CYCLE * CLOCK, bool(bits[step - 1]) == wanted), (start + RETURN_CYCLE * CLOCK, False)]
    for k, _, first, second in plan:
        start = sampling_edge(k) + EDGE_DELAY
        changes += [(start + SET_CYCLE * CLOCK, bool(first[step - 1]) == wanted),
                    (start + FLIP_CYCLE * CLOCK, bool(second[step - 1]) == wanted),
                    (start + RETURN_CYCLE * CLOCK, False)]
    return changes


def stimulus(nominal):
    decisions, _ = nominal_codes(nominal)
    plan = weight_plan(nominal)
    lines = ["* Generated by python3 -m bidbranch.sampler_stimulus from the nominal weights; do not edit."]

    # INPUT
    peak = AMPLITUDE / 2 / VREF
    lines += [f"vsrcp srcp 0 sin({{vref/2}} {{{peak:.6f}*vref}} {FREQUENCY:.3f} 0 0 0)",
              f"vsrcn srcn 0 sin({{vref/2}} {{{-peak:.6f}*vref}} {FREQUENCY:.3f} 0 0 0)"]

    # SAMPLING PHASE
    # The run starts tracking, so that the top plates are tied to VREF at the operating point, and
    # then holds long enough to charge the bootstrap capacitor before the first tracking phase.
    sample = [(FIRST_HOLD, False)]
    for k in [*range(LENGTH), *(k for k, _, _, _ in plan)]:
        start = sampling_edge(k) + EDGE_DELAY
        sample += [(start - (CONVERSION_CYCLES - RETURN_CYCLE) * CLOCK, True), (start, False)]
    lines += pwl("vsample", "sample_src", sample, high_at_start=True)

    # DAC LINES
    # Step k drives bus bit 11 - k; both branches get the same code.
    for step in range(1, STEPS + 1):
        bit = 11 - step
        lines += pwl(f"vhi{bit}", f"hi{bit}_src", line_changes(decisions, plan, step, True))
        lines += pwl(f"vlo{bit}", f"lo{bit}_src", line_changes(decisions, plan, step, False))
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m bidbranch.sampler_stimulus OUTPUT", file=sys.stderr)
        return 2
    output = Path(arguments[0])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(stimulus(weights.load()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

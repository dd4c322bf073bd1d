"""Input sine and DAC code stimulus of benches/sampler.sp, from the nominal weights.

Run as `python3 -m bidbranch.sampler_stimulus build/sampler_stimulus.inc`.
"""
import functools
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

# The source, the switch and the top-plate reset in series with Cs and the array's bottom-plate
# wiring delay the tracked input, so the held value is the input of some time before the sampling
# edge. With the preamplifier tails at half their first current it is 4.61 to 4.71 ns at typical
# (sign-off run of commit db6c664), 5.44 to 5.47 ns at slow and 3.59 to 3.69 ns at fast (signoff
# sim of the sampler bench on the circuit of commit 11beec0), three mismatch samples a corner, 0.15
# to 0.3 ns shorter than on commit a0af68d. The held values also sit below the input on average, by
# the common-mode conversion of the drawn array and the unit mismatch of each sample. With
# whole-unit weights every level is even, so a code can sit 1 LSB from its target. The record's
# codes are picked for a delay and an offset that keep the residue inside the linear range of the
# preamplifier at every corner: rebuilt from the held values of those nine runs, 4.5 ns and -0.8 LSB
# give a worst residue of 2.64 LSB, where 4.6 ns and -0.6 LSB gave 3.07 LSB in one sample at fast.
# The post prints the delay of each run as held_delay_a_ns and held_delay_b_ns.
SAMPLING_DELAY = -4.5e-9
HELD_OFFSET = -0.8                # LSB

# Eleven conversions after the record measure the step weights, one step each. Each one holds its input
# while the DAC is set to a code A and then to a code B that differs from A in that step and below it,
# so that the top plates move by that step against the lower ones. A step flipped alone would drive the
# preamplifier hard, and its drains couple back into the top plates through Cgd.
# For these conversions the input leaves the sine and holds a flat level midway between the levels of A
# and B, so the held delay does not enter their residues. Each step gets the pair with the closest
# levels, which leaves most of the 3 LSB guard to the level errors of the part.
FLIP_CYCLE = 8                    # code B is set here; code A is read one half cycle before
RESIDUE_TARGET = 1.1              # LSB; the last step has nothing below it, so its pair sits 1.09 LSB
                                  # either side of the input
LEVEL_CHANGE = 20e-9              # after sample rises, the flat input moves to the next level
LEVEL_RAMP = 40e-9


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


def flat_pair(step, codes, levels, peak):
    """Codes A and B that flip this step (0 is the first) against the steps below it with the steps above
    it alike, with the closest levels and, among those, the input nearest mid-scale. Returns the nominal
    residue of both, the codes' indices and the input midway between their levels (LSB). The
    input stays within the peak of the sine."""
    shift = STEPS - 1 - step
    groups = np.arange(len(codes)) >> shift
    best = (np.inf, np.inf, None, None, None)
    for group in np.unique(groups[(groups & 1) == 0]):
        low, high = np.flatnonzero(groups == group), np.flatnonzero(groups == group ^ 1)
        residue = np.abs(levels[low][:, None] - levels[high][None, :]) / 2
        middle = (levels[low][:, None] + levels[high][None, :]) / 2
        key = np.where(np.abs(middle) <= peak, np.round(residue, 2) + np.abs(middle) * 1e-6, np.inf)
        i, j = np.unravel_index(key.argmin(), key.shape)
        if key[i, j] < best[0]:
            best = (key[i, j], residue[i, j], low[i], high[j], middle[i, j])
    return best[1:]


def weight_conversions(nominal):
    """Conversion, step (0 is the first), codes A and B and flat input (LSB) of every weight conversion,
    in time order."""
    return conversions_for(tuple(nominal["steps"]), AMPLITUDE / LSB)


@functools.lru_cache(maxsize=4)
def conversions_for(steps, peak):
    codes, levels = code_levels({"steps": steps})
    found = []
    for step in range(STEPS):
        residue, first, second, middle = flat_pair(step, codes, levels, peak)
        if not residue <= RESIDUE_TARGET:
            raise ValueError(f"no two codes flip step {step + 1} within {RESIDUE_TARGET} LSB of a flat input")
        found.append((LENGTH + step, step, codes[first], codes[second], middle))
    return found


def weight_plan(nominal):
    """Conversion, step (0 is the first) and codes A and B of every weight conversion, in time order."""
    return [conversion[:4] for conversion in weight_conversions(nominal)]


def nominal_codes(nominal):
    """The code of steps 1 to 11 whose nominal level is nearest each conversion's expected held value,
    and that level (LSB), for each conversion of the record. Every step is set at once, so any code can
    be set."""
    spectrum.coherent_bin(FREQUENCY, RATE, LENGTH)
    codes, levels = code_levels(nominal)
    nearest = [int(np.abs(levels - ideal_input(k) / LSB - HELD_OFFSET).argmin()) for k in range(LENGTH)]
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
    conversions = weight_conversions(nominal)
    plan = [conversion[:4] for conversion in conversions]
    lines = ["* Generated by python3 -m bidbranch.sampler_stimulus from the nominal weights; do not edit."]

    # INPUT
    peak = AMPLITUDE / 2 / VREF
    lines += [f"vsinep sinep 0 sin({{vref/2}} {{{peak:.6f}*vref}} {FREQUENCY:.3f} 0 0 0)",
              f"vsinen sinen 0 sin({{vref/2}} {{{-peak:.6f}*vref}} {FREQUENCY:.3f} 0 0 0)"]

    # FLAT LEVELS
    # Each level is set early in the tracking phase before its conversion. The select line hands the
    # input from the sine to the levels with the first of them.
    changes = [sampling_edge(k) + EDGE_DELAY - (CONVERSION_CYCLES - RETURN_CYCLE) * CLOCK + LEVEL_CHANGE
               for k, *_ in conversions]
    for name, sign in (("p", 1), ("n", -1)):
        points, value = [], None
        for time, (*_, middle) in zip(changes, conversions):
            start, value = value, f"{{vref/2{sign * middle * LSB / 2 / VREF:+.8f}*vref}}"
            points += [f"{time * 1e9:.4f}n {start or value}", f"{(time + LEVEL_RAMP) * 1e9:.4f}n {value}"]
        lines += [f"vlevel{name} level{name} 0 pwl("] + [f"+ {point}" for point in points] + ["+ )"]
    lines += [f"vselect select 0 pwl(0 0 {changes[0] * 1e9:.4f}n 0 {(changes[0] + LEVEL_RAMP) * 1e9:.4f}n 1)"]
    lines += [f"bsrc{name} src{name} 0 v=v(sine{name})+v(select)*(v(level{name})-v(sine{name}))" for name in "pn"]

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

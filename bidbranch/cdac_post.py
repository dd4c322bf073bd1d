"""Delta, step weights and top-plate loads of one branch's CDAC array, from the run of benches/cdac_delta.sp."""
import math
import sys

import numpy as np

from . import tester, weights
from .measure import BenchError, corner_value, crossings, main_guard, read_nodes, report, run_folder, sample

TRANSIENT = "cdac_delta.txt"
SMALL_SIGNAL = {"top_p": "cdac_ac_p.txt", "top_n": "cdac_ac_n.txt"}
LINES = ["delta"] + [f"step{k}_{line}" for k in range(1, weights.STEPS + 1) for line in ("hi", "lo")]
COLUMNS = ["time", "top_p", "top_n", "srcp", "srcn", "sample"] + LINES

FULL_SCALE_LSB = 1024
GUARD = 1e-9              # s, a read closes its window this long before the next edge
SETTLED_LSB = 0.01        # largest move over the second half of a window
INPUT_TOLERANCE = 1e-3    # V, of each held input from +VREF, -VREF and mid-scale


# HELD LEVELS AND MOVES
def sampling_edges(data, vdd, vref):
    """The falling edges of sample that end the +full-scale, -full-scale and mid-scale tracking phases."""
    time = data["time"]
    rises = crossings(time, data["sample"], vdd / 2, rising=True)
    falls = crossings(time, data["sample"], vdd / 2, rising=False)
    edges = [falls[falls > rise][0] for rise in rises if np.any(falls > rise)]
    if len(edges) != 3:
        raise BenchError(f"the record holds {len(edges)} complete tracking phases, not 3")
    held = [sample(time, data["srcp"] - data["srcn"], edge) for edge in edges]
    for found, wanted, label in zip(held, (vref, -vref, 0.0), ("+full scale", "-full scale", "mid-scale")):
        if abs(found - wanted) > INPUT_TOLERANCE:
            raise BenchError(f"the {label} hold sampled {found:.4f} V between the inputs, not {wanted:.4f} V")
    return edges


def measure(data, vdd, vref):
    """Full scale at the top plates in volts, every line's move in LSB of the input, and the worst
    move of a read over the second half of its window in LSB.

    A move that raises the input's side of the residue, as delta and a decision 0 do, is positive.
    """
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise BenchError(f"the run saved no {', '.join(missing)}")
    time = data["time"]
    difference = data["top_p"] - data["top_n"]
    lines = {name: (crossings(time, data[name], vdd / 2, rising=True), crossings(time, data[name], vdd / 2, rising=False))
             for name in ["sample"] + LINES}
    edges = np.sort(np.concatenate([np.concatenate(pair) for pair in lines.values()]))
    plus, minus, middle = sampling_edges(data, vdd, vref)
    drifts = []

    def read(at):
        start = edges[edges < at]
        if start.size == 0:
            raise BenchError(f"no edge opens the window read at {at * 1e9:.2f} ns")
        value = sample(time, difference, at)
        drifts.append(abs(value - sample(time, difference, (start[-1] + at) / 2)))
        return value

    def next_edge(after):
        later = edges[edges > after]
        if later.size == 0:
            raise BenchError(f"the record ends in the hold that starts at {after * 1e9:.2f} ns")
        return later[0]

    full_scale = read(next_edge(minus) - GUARD) - read(next_edge(plus) - GUARD)
    if full_scale <= 0:
        raise BenchError(f"the held full scale is {full_scale * 1e3:.3f} mV, so the top plates did not follow the input")
    lsb = full_scale / FULL_SCALE_LSB

    moves = {}
    for name in LINES:
        rises, falls = lines[name]
        if len(rises) != 1 or len(falls) != 1 or not middle < rises[0] < falls[0]:
            raise BenchError(f"{name} does not switch on and off once after the mid-scale sample "
                             f"({len(rises)} rising and {len(falls)} falling edges)")
        moves[name] = -(read(falls[0] - GUARD) - read(rises[0] - GUARD)) / lsb

    settling = max(drifts) / lsb
    if settling > SETTLED_LSB:
        raise BenchError(f"a read moved {settling:.4f} LSB over the second half of its window, "
                         f"more than {SETTLED_LSB} LSB, so the windows are too short")
    return full_scale, moves, settling


# STEP WEIGHTS
def step_weights(moves):
    """Weight of each step in LSB, the mean size of its decision-1 and decision-0 moves."""
    found = []
    for k in range(1, weights.STEPS + 1):
        one, zero = moves[f"step{k}_hi"], moves[f"step{k}_lo"]
        if one >= 0 or zero <= 0:
            raise BenchError(f"step {k} moved the top plates the wrong way: {one:+.3f} LSB after a 1 "
                             f"and {zero:+.3f} LSB after a 0")
        found.append((abs(one) + abs(zero)) / 2)
    return np.array(found)


def step_error_fraction(measured, nominal):
    """Worst error of steps 1 to 10 as a fraction of the step's nominal redundancy, and that step."""
    redundancy = tester.redundancy(nominal["steps"])
    judged = len(redundancy)
    fractions = np.abs(np.asarray(measured, float)[:judged] - np.asarray(nominal["steps"], float)[:judged]) / redundancy
    worst = int(np.argmax(fractions))
    return float(fractions[worst]), worst + 1


# TOP-PLATE LOADS
def bottom_nets(top):
    """The bottom nets of the capacitors on one top plate, from the unit counts of the schematic."""
    side = top[-1]
    return sorted(net for net in weights.unit_counts(weights.NETLIST.read_text())
                  if net == f"vs_{side}" or net.startswith(f"{side}_"))


def top_load(columns, top, nets):
    """Total capacitance on a top plate and the part of it beyond its own capacitors, in farads.

    1 A flows into the top, so each bottom net's current is its share of the total.
    """
    wanted = {"frequency", f"mag(v({top}))"} | {f"mag(i(vprobe_{net}))" for net in nets}
    if set(columns) != wanted:
        missing, extra = sorted(wanted - set(columns)), sorted(set(columns) - wanted)
        raise BenchError(f"the small-signal data of {top} lacks {missing or 'nothing'} and holds {extra or 'nothing'} besides")
    if len(columns["frequency"]) != 1:
        raise BenchError(f"the small-signal data of {top} has {len(columns['frequency'])} frequencies, not 1")
    frequency, volts = columns["frequency"][0], columns[f"mag(v({top}))"][0]
    if frequency <= 0 or volts <= 0:
        raise BenchError(f"{top} reads {volts:g} V at {frequency:g} Hz")
    total = 1 / (2 * math.pi * frequency * volts)
    shares = sum(columns[f"mag(i(vprobe_{net}))"][0] for net in nets)
    if shares > 1:
        raise BenchError(f"the bottom nets of {top} take {shares:.6f} of its current, more than all of it")
    return total, total * (1 - shares)


def main():
    vdd, vref = corner_value("VDD"), corner_value("VREF")
    folder = run_folder()
    full_scale, moves, settling = measure(read_nodes(folder / TRANSIENT), vdd, vref)
    nominal = weights.load()
    measured = step_weights(moves)
    fraction, worst = step_error_fraction(measured, nominal)
    loads = {top: top_load(read_nodes(folder / name, rows=1), top, bottom_nets(top)) for top, name in SMALL_SIGNAL.items()}

    print(f"full scale {full_scale * 1e3:.3f} mV at the top plates, every read settled within {settling:.4f} LSB")
    print("step weights in LSB, steps 1 to 11: " + " ".join(f"{weight:.3f}" for weight in measured))
    print(f"worst step {worst}, {abs(measured[worst - 1] - nominal['steps'][worst - 1]):.3f} LSB from nominal")
    for top, (total, parasitic) in loads.items():
        print(f"{top} carries {total * 1e15:.1f} fF, of which {parasitic * 1e15:.2f} fF lie beyond its own capacitors")
    report({"delta_lsb": moves["delta"], "step_error_fraction": fraction,
            "top_parasitic_ff": max(parasitic for _, parasitic in loads.values()) * 1e15})
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main))

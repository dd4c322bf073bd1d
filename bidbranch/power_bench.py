import os
import sys
from pathlib import Path

import numpy as np

from .measure import BenchError, crossings, main_guard, read_wrdata, report, run_folder
from .ngspice import environment, render, simulate

ROOT = Path(__file__).resolve().parent.parent
CONVERTER_DECK = ROOT / "benches" / "power_converter.sp"
LOGIC_DECK = ROOT / "benches" / "power_logic.sp"
SYNTHESISED = ROOT / "build" / "adc_ctrl_synth.spice"

PERIOD = 62.5e-9
CYCLES = 16            # clock cycles a conversion
DECISIONS = 12
CONVERSIONS = 2        # conversions in the converter's power window
LOGIC_CONVERSIONS = 1  # conversions in the synthesised controller's window
READ_BEFORE = 1e-9     # a decision is read this long before the edge that captures it
DECISION_DELAY = 3e-9  # replayed decisions change this long after the falling clock edge
EDGE = 100e-12
READ_DELAY = 20e-9     # data are read this long after data_valid rises

BITS_A = [f"data_a{index}" for index in range(11, -1, -1)]
BITS_B = [f"data_b{index}" for index in range(11, -1, -1)]
CONVERTER_COLUMNS = ["i_vdd", "i_vref", "clk", "sample", "dec_a", "dec_b", "data_valid", *BITS_A, *BITS_B]
LOGIC_COLUMNS = ["i_vdd", "clk", "sample", "data_valid", *BITS_A, *BITS_B]


# MEASUREMENT
def average_power(time, current, volts, start, stop):
    """Mean power delivered by a source over [start, stop], from ngspice's branch current.

    ngspice counts a source's current into its positive node, so a source that delivers power has a
    negative current.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns is not inside the record "
                         f"({time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    charge = np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2)
    return -volts * charge / (stop - start)


def converter_power(data, vdd, vref):
    """Window of the converter run, and the mean power of the analog supply and of the reference in it."""
    start, stop = window(data["time"], data["sample"], vdd)
    analog = average_power(data["time"], data["i_vdd"], vdd, start, stop)
    reference = average_power(data["time"], data["i_vref"], vref, start, stop)
    return start, stop, analog, reference


def power_figures(analog, reference, logic):
    """The printed figures in uW. Each source must deliver power."""
    for name, value in (("analog", analog), ("reference", reference), ("logic", logic)):
        if not value > 0:
            raise BenchError(f"the {name} source delivers {value * 1e6:.3g} uW on average, so it is wired wrongly")
    return {"total_uw": (analog + reference + logic) * 1e6, "analog_uw": analog * 1e6,
            "reference_uw": reference * 1e6, "logic_uw": logic * 1e6}


def window(time, sample, vdd, conversions=CONVERSIONS):
    """Start and end of the first whole conversions, from falling edges of sample (the sampling edges)."""
    edges = crossings(time, sample, vdd / 2, rising=False)
    if len(edges) < conversions + 1:
        raise BenchError(f"sample fell {len(edges)} times, so {conversions} whole conversions were not run")
    start, stop = edges[0], edges[conversions]
    if abs(stop - start - conversions * CYCLES * PERIOD) > 1e-9:
        raise BenchError(f"the sampling edges are {(stop - start) * 1e9:.2f} ns apart, not {conversions * CYCLES} clock cycles")
    return start, stop


def capture_edges(time, clk, sample, vdd, conversions=CONVERSIONS):
    """For each conversion, the rising clock edges that capture decisions 1 to 12.

    The sampling edge is the rising clock edge just before sample falls, and decision k is captured
    k + 1 edges after it.
    """
    rising = crossings(time, clk, vdd / 2, rising=True)
    falls = crossings(time, sample, vdd / 2, rising=False)[:conversions]
    found = []
    for fall in falls:
        before = np.flatnonzero(rising <= fall)
        if len(before) == 0 or fall - rising[before[-1]] > PERIOD / 4:
            raise BenchError(f"sample fell at {fall * 1e9:.2f} ns with no clock edge just before it")
        first = before[-1] + 2
        if first + DECISIONS > len(rising):
            raise BenchError(f"the record ends before decision {DECISIONS} of the conversion sampled at {fall * 1e9:.2f} ns")
        found.append(rising[first:first + DECISIONS])
    if len(found) < conversions:
        raise BenchError(f"sample fell {len(found)} times, not {conversions}")
    return found


def logic_level(value, vdd, what):
    if abs(value - vdd / 2) < 0.3 * vdd:
        raise BenchError(f"{what} sits at {value:.3f} V, between the rails")
    return int(value > vdd / 2)


def read_decisions(time, dec, edges, vdd, name="dec"):
    """The decisions of each conversion, read just before the edges that capture them."""
    return [np.array([logic_level(np.interp(edge - READ_BEFORE, time, dec), vdd, f"{name} at {(edge - READ_BEFORE) * 1e9:.2f} ns")
                      for edge in conversion], dtype=np.int8) for conversion in edges]


def read_codes(data, vdd):
    """Raw bits (A, B) of every conversion whose data_valid rose and could be read in the record."""
    valid = crossings(data["time"], data["data_valid"], vdd / 2, rising=True)
    codes = []
    for edge in valid:
        at = edge + READ_DELAY
        if at > data["time"][-1]:
            continue
        bits = [np.array([logic_level(np.interp(at, data["time"], data[name]), vdd, f"{name} at {at * 1e9:.2f} ns")
                          for name in names], dtype=np.int8) for names in (BITS_A, BITS_B)]
        codes.append(tuple(bits))
    return codes


def replay_source(name, node, edges, decisions, vdd, start_level=0):
    """A PWL source that gives the recorded decisions at the times a comparator would.

    Decision k changes DECISION_DELAY after the falling clock edge in the middle of its cycle, with
    100 ps edges, and holds until the next decision, as the comparator's latch does.
    """
    points = [(0.0, start_level * vdd)]
    level = start_level
    for conversion, bits in zip(edges, decisions):
        for edge, bit in zip(conversion, bits):
            change = edge - PERIOD / 2 + DECISION_DELAY
            if bit != level:
                points += [(change, level * vdd), (change + EDGE, bit * vdd)]
                level = bit
    pairs = [f"{at:.6e} {volts:.4g}" for at, volts in points]
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[first:first + 4]))
    lines[-1] += ")"
    return "\n".join(lines) + "\n"


def bit_text(bits):
    return "".join(str(int(bit)) for bit in bits)


def check_replay(recorded, converter, logic):
    """The converter's codes must be the decisions read at its comparators, and the controller on
    transistors must deliver the converter's codes over its own, shorter run."""
    if len(converter) < CONVERSIONS or len(recorded) < CONVERSIONS:
        raise BenchError(f"the converter delivered {len(converter)} codes and {len(recorded)} recorded decisions, not {CONVERSIONS}")
    if len(logic) < LOGIC_CONVERSIONS:
        raise BenchError(f"the synthesised controller delivered {len(logic)} codes, not {LOGIC_CONVERSIONS}")
    for index, ((rec_a, rec_b), (con_a, con_b)) in enumerate(zip(recorded, converter), 1):
        if not (np.array_equal(rec_a, con_a) and np.array_equal(rec_b, con_b)):
            raise BenchError(f"conversion {index}: the comparators decided A {bit_text(rec_a)} B {bit_text(rec_b)}, "
                             f"but the RTL delivered A {bit_text(con_a)} B {bit_text(con_b)}")
    for index, ((con_a, con_b), (log_a, log_b)) in enumerate(zip(converter[:LOGIC_CONVERSIONS], logic), 1):
        if not (np.array_equal(con_a, log_a) and np.array_equal(con_b, log_b)):
            raise BenchError(f"conversion {index}: the synthesised controller delivered A {bit_text(log_a)} B {bit_text(log_b)}, "
                             f"not A {bit_text(con_a)} B {bit_text(con_b)}")


def supply(name):
    text = os.environ.get(f"SIGNOFF_{name}")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise BenchError(f"SIGNOFF_{name} is {text!r}, not a number") from None


def main():
    folder = run_folder()
    vdd, vref = supply("VDD"), supply("VREF")
    if not SYNTHESISED.is_file():
        raise BenchError(f"{SYNTHESISED} is missing: run make synth first")
    values, env = environment(folder)

    # CONVERTER RUN
    converter_seconds = simulate(CONVERTER_DECK, folder, values, env)
    data = read_wrdata(folder / "power_converter.txt", CONVERTER_COLUMNS)
    start, stop, analog, reference = converter_power(data, vdd, vref)
    edges = capture_edges(data["time"], data["clk"], data["sample"], vdd)
    recorded = list(zip(read_decisions(data["time"], data["dec_a"], edges, vdd, "dec_a"),
                        read_decisions(data["time"], data["dec_b"], edges, vdd, "dec_b")))
    converter_codes = read_codes(data, vdd)[:CONVERSIONS]
    first = edges[0][0] - PERIOD / 2
    sources = [replay_source(f"vdec_{branch}", f"dec_{branch}_source", edges, [pair[column] for pair in recorded], vdd,
                             logic_level(np.interp(first, data["time"], data[f"dec_{branch}"]), vdd, f"dec_{branch} before decision 1"))
               for column, branch in enumerate("ab")]
    (folder / "power_decisions.inc").write_text("".join(sources))

    # LOGIC RUN
    logic_seconds = simulate(LOGIC_DECK, folder, values, env)
    logic_data = read_wrdata(folder / "power_logic.txt", LOGIC_COLUMNS)
    logic_start, logic_stop = window(logic_data["time"], logic_data["sample"], vdd, LOGIC_CONVERSIONS)
    if abs(logic_start - start) > 1e-9:
        raise BenchError(f"the controller sampled first at {logic_start * 1e9:.2f} ns in the logic run, at {start * 1e9:.2f} ns in the converter run")
    logic = average_power(logic_data["time"], logic_data["i_vdd"], vdd, logic_start, logic_stop)
    check_replay(recorded, converter_codes, read_codes(logic_data, vdd)[:LOGIC_CONVERSIONS])

    figures = power_figures(analog, reference, logic)
    for index, (bits_a, bits_b) in enumerate(converter_codes, 1):
        replayed = "replayed on the synthesised controller with the same codes" if index <= LOGIC_CONVERSIONS else "not replayed"
        print(f"conversion {index}: A {bit_text(bits_a)} B {bit_text(bits_b)}, {replayed}")
    print(f"analog_uw and reference_uw come from the converter run ({converter_seconds:.0f} s wall time), averaged over {CONVERSIONS} conversions, "
          f"logic_uw from the synthesised controller run ({logic_seconds:.0f} s wall time), averaged over {LOGIC_CONVERSIONS}, both from {start * 1e9:.2f} ns")
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main))

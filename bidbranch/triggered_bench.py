import sys
from pathlib import Path

import numpy as np

from . import conversions, reconstruct, weights
from .measure import BenchError, crossings, main_guard, read_wrdata, report, run_folder
from .ngspice import environment, simulate
from .power_bench import (BITS_A, BITS_B, PERIOD, average_power, bit_text, capture_edges, logic_level, read_codes,
                          read_decisions, replay_source, supply)

ROOT = Path(__file__).resolve().parent.parent
CONVERTER_DECK = ROOT / "benches" / "triggered_converter.sp"
LOGIC_DECK = ROOT / "benches" / "triggered_logic.sp"
SYNTHESISED = ROOT / "build" / "adc_ctrl_synth.spice"

SETTLE_CYCLES = 4      # from the edge that asserts pd to the idle window
IDLE_CYCLES = 8        # length of the idle window
TAIL_READ = 1e-9       # the tail replicas are read this long before the comparator's latch fires
SETTLED_PCT = 0.5      # largest distance of the two replicas at decision 12
STEADY = 0.1           # largest drift of the idle current over its window, as a fraction of it
VBN_IDLE = 1e-3        # vbn at the trigger must be below this, in volts
EDGE_SLACK = PERIOD / 4
RATE = 100e3           # conversions a second of power_100k_uw

CONVERTER_COLUMNS = ["i_vdd", "i_vref", "i_clock", "i_tail_wake", "i_tail_on", "clk", "start", "pd", "vbn",
                     "srcp", "srcn", "sample", "dec_a", "dec_b", "data_valid", *BITS_A, *BITS_B]
LOGIC_COLUMNS = ["i_vdd", "clk", "start", "pd", "sample", "data_valid", *BITS_A, *BITS_B]


# EVENTS
def edge_before(edges, at, what):
    """The last rising clock edge at or before a registered output moved, at most a quarter cycle before it."""
    before = edges[edges <= at]
    if len(before) == 0 or at - before[-1] > EDGE_SLACK:
        raise BenchError(f"{what} at {at * 1e9:.2f} ns follows no rising clock edge within {EDGE_SLACK * 1e9:.1f} ns")
    return before[-1]


def events(time, clk, start, pd, vdd):
    """Rising clock edges of the trigger (the last one before START rises), of the wake-up (pd falls)
    and of the return to idle (pd rises), and every rising clock edge of the record."""
    edges = crossings(time, clk, vdd / 2, rising=True)
    pulses = crossings(time, start, vdd / 2, rising=True)
    if len(pulses) != 1:
        raise BenchError(f"START rose {len(pulses)} times, not once")
    trigger = edges[edges < pulses[0]]
    if len(trigger) == 0:
        raise BenchError(f"START rose at {pulses[0] * 1e9:.2f} ns before the first clock edge")
    trigger = trigger[-1]
    if logic_level(np.interp(trigger, time, pd), vdd, "pd at the trigger") != 1:
        raise BenchError(f"pd is low at the trigger at {trigger * 1e9:.2f} ns, so the macro was not powered down")
    after = time >= trigger
    falls = crossings(time[after], pd[after], vdd / 2, rising=False)
    rises = crossings(time[after], pd[after], vdd / 2, rising=True)
    if len(falls) != 1 or len(rises) != 1 or not falls[0] < rises[0]:
        raise BenchError(f"after the trigger pd fell {len(falls)} and rose {len(rises)} times, not once each in this order")
    return trigger, edge_before(edges, falls[0], "pd falling"), edge_before(edges, rises[0], "pd rising"), edges


def idle_window(edges, back, settle=SETTLE_CYCLES, cycles=IDLE_CYCLES):
    """Whole clock cycles of idle, starting settle cycles after the edge that asserted pd."""
    first = int(np.argmin(np.abs(edges - back)))
    if first + settle + cycles >= len(edges):
        raise BenchError(f"the record ends before {settle + cycles} clock cycles of idle after {back * 1e9:.2f} ns")
    return edges[first + settle], edges[first + settle + cycles]


# CURRENTS AND ENERGY
def delivered(time, current, start, stop):
    """Mean current that a source delivers over [start, stop] (ngspice gives it a negative sign)."""
    return average_power(time, current, 1.0, start, stop)


def idle_current(time, current, start, stop):
    """Mean delivered current over the idle window, and the difference of its two halves."""
    middle = (start + stop) / 2
    return delivered(time, current, start, stop), abs(delivered(time, current, start, middle) - delivered(time, current, middle, stop))


def energy_above_idle(time, current, volts, start, stop, idle_start, idle_stop):
    """Energy that a source delivers over [start, stop] beyond its mean power in the idle window."""
    idle = average_power(time, current, volts, idle_start, idle_stop)
    return (average_power(time, current, volts, start, stop) - idle) * (stop - start)


# WAKE-UP
def latch_instants(edges):
    """When each decision's latch fires: the falling clock edge half a cycle before its capture edge."""
    return np.asarray(edges) - PERIOD / 2


def tail_error(time, wake, on, instants):
    """Tail current of the wake replica at decision 1 against the always-on copy at the same instant,
    in percent, and the distance of the two at the last decision, which shows that the copy gives
    the settled value."""
    read = np.asarray(instants) - TAIL_READ
    wake_at, on_at = np.interp(read, time, wake), np.interp(read, time, on)
    if not (on_at > 0).all():
        raise BenchError(f"the always-on tail replica carries {on_at.min() * 1e6:.3g} uA, so it is wired wrongly")
    error = 100 * (wake_at / on_at - 1)
    return error[0], error[-1], wake_at, on_at


# FIRST CONVERSION
def first_conversion(data, vdd, lsb, nominal):
    """Input, output and error in LSB of the one conversion in the record, with nominal weights."""
    found = conversions.read(data, vdd, lsb)
    if len(found) != 1:
        raise BenchError(f"the record holds {len(found)} conversions, not one")
    one = found[0]
    value = reconstruct.output(one.bits_a, one.bits_b, nominal)
    return one, value, value - one.input_lsb


def check_codes(recorded, converter, logic):
    """The RTL must deliver the decisions read at the comparators, and the synthesised controller the RTL's code."""
    for name, codes in (("the comparators", recorded), ("the RTL", converter), ("the synthesised controller", logic)):
        if len(codes) != 1:
            raise BenchError(f"{name} gave {len(codes)} codes, not one")
    for name, (bits_a, bits_b) in (("the RTL", converter[0]), ("the synthesised controller", logic[0])):
        if not (np.array_equal(bits_a, recorded[0][0]) and np.array_equal(bits_b, recorded[0][1])):
            raise BenchError(f"{name} delivered A {bit_text(bits_a)} B {bit_text(bits_b)}, but the comparators decided "
                             f"A {bit_text(recorded[0][0])} B {bit_text(recorded[0][1])}")


def same_timing(converter, logic):
    """Both runs must trigger, wake and return to idle at the same clock edges."""
    for name, one, other in zip(("trigger", "wake-up", "return to idle"), converter, logic):
        if abs(one - other) > 1e-9:
            raise BenchError(f"the {name} edge is at {one * 1e9:.2f} ns in the converter run and at {other * 1e9:.2f} ns in the logic run")


def check_steady(idle, drift):
    """The halves of the idle window must agree, summed over the sources, to a fraction of the idle current."""
    if drift > STEADY * sum(idle.values()):
        raise BenchError(f"the halves of the idle window differ by {drift * 1e6:.3f} uA in all, more than "
                         f"{STEADY:.0%} of the idle current, so it has not settled or a run lost charge")


def figures(idle, energy, vdd, vref):
    """Printed figures from the idle currents (A) and the conversion energies (J) of each source."""
    for name, value in idle.items():
        if not value > 0:
            raise BenchError(f"the {name} source delivers {value * 1e6:.3g} uA in idle, so it is wired wrongly")
    idle_power = vdd * (idle["analog"] + idle["logic"]) + vref * idle["reference"]
    total = sum(energy.values())
    if not total > 0:
        raise BenchError(f"a triggered conversion takes {total * 1e12:.3g} pJ above idle")
    return {"idle_ua": sum(idle.values()) * 1e6, "idle_uw": idle_power * 1e6,
            "idle_analog_ua": idle["analog"] * 1e6, "idle_reference_ua": idle["reference"] * 1e6,
            "idle_logic_ua": idle["logic"] * 1e6,
            "conversion_energy_pj": total * 1e12,
            "energy_analog_pj": energy["analog"] * 1e12, "energy_reference_pj": energy["reference"] * 1e12,
            "energy_logic_pj": energy["logic"] * 1e12,
            "power_100k_uw": (total * RATE + idle_power) * 1e6}


def main():
    folder = run_folder()
    vdd, vref = supply("VDD"), supply("VREF")
    if not SYNTHESISED.is_file():
        raise BenchError(f"{SYNTHESISED} is missing: run make synth first")
    values, env = environment(folder)
    nominal = weights.load()

    # CONVERTER RUN
    converter_seconds = simulate(CONVERTER_DECK, folder, values, env)
    data = read_wrdata(folder / "triggered_converter.txt", CONVERTER_COLUMNS)
    time = data["time"]
    timing = events(time, data["clk"], data["start"], data["pd"], vdd)
    trigger, wake, back, clock = timing
    vbn_before = np.interp(trigger, time, data["vbn"])
    if abs(vbn_before) > VBN_IDLE:
        raise BenchError(f"vbn is {vbn_before * 1e3:.1f} mV at the trigger, so the bias was not powered down")
    idle_start, idle_stop = idle_window(clock, back)

    edges = capture_edges(time, data["clk"], data["sample"], vdd, conversions=1)
    recorded = list(zip(read_decisions(time, data["dec_a"], edges, vdd, "dec_a"),
                        read_decisions(time, data["dec_b"], edges, vdd, "dec_b")))
    converter_codes = read_codes(data, vdd)

    instants = latch_instants(edges[0])
    error_first, error_last, wake_at, on_at = tail_error(time, data["i_tail_wake"], data["i_tail_on"], instants)
    if abs(error_last) > SETTLED_PCT:
        raise BenchError(f"the tail replicas are {error_last:+.2f}% apart at decision 12, so the always-on copy "
                         f"does not give the settled bias")
    one, output, dc_error = first_conversion(data, vdd, vref / 512, nominal)

    # LOGIC RUN
    first = edges[0][0] - PERIOD / 2
    replays = [replay_source(f"vdec_{branch}", f"dec_{branch}_source", edges, [pair[column] for pair in recorded], vdd,
                             logic_level(np.interp(first, time, data[f"dec_{branch}"]), vdd, f"dec_{branch} before decision 1"))
               for column, branch in enumerate("ab")]
    (folder / "triggered_decisions.inc").write_text("".join(replays))
    logic_seconds = simulate(LOGIC_DECK, folder, values, env)
    logic = read_wrdata(folder / "triggered_logic.txt", LOGIC_COLUMNS)
    logic_timing = events(logic["time"], logic["clk"], logic["start"], logic["pd"], vdd)
    same_timing(timing[:3], logic_timing[:3])
    check_codes(recorded, converter_codes, read_codes(logic, vdd))

    # IDLE AND ENERGY
    sources = {"analog": (time, data["i_vdd"], vdd), "reference": (time, data["i_vref"], vref),
               "logic": (logic["time"], logic["i_vdd"], vdd)}
    idle, drift, energy = {}, 0.0, {}
    for name, (when, current, volts) in sources.items():
        idle[name], half = idle_current(when, current, idle_start, idle_stop)
        drift += half
        energy[name] = energy_above_idle(when, current, volts, trigger, idle_start, idle_start, idle_stop)
    clock_buffer, _ = idle_current(time, data["i_clock"], idle_start, idle_stop)

    check_steady(idle, drift)
    result = figures(idle, energy, vdd, vref)
    result.update({"idle_drift_ua": drift * 1e6, "wake_tail_error_pct": abs(error_first),
                   "wake_dc_error_lsb": abs(dc_error)})
    print(f"triggered at {trigger * 1e9:.2f} ns, pd fell at the edge at {wake * 1e9:.2f} ns and rose at the edge at {back * 1e9:.2f} ns")
    print(f"first conversion: input {one.input_lsb:.2f} LSB, A {bit_text(one.bits_a)} B {bit_text(one.bits_b)}, "
          f"output {output:.2f} LSB, error {dc_error:+.2f} LSB, the same code from the synthesised controller")
    print(f"tail replica at decision 1: {wake_at[0] * 1e6:.4f} uA after wake-up, {on_at[0] * 1e6:.4f} uA from the always-on bias "
          f"({error_first:+.3f}%); at decision 12: {wake_at[-1] * 1e6:.4f} and {on_at[-1] * 1e6:.4f} uA ({error_last:+.3f}%)")
    print(f"idle window {idle_start * 1e9:.2f} to {idle_stop * 1e9:.2f} ns ({IDLE_CYCLES} cycles, CLK running), "
          f"energy window {trigger * 1e9:.2f} to {idle_start * 1e9:.2f} ns")
    print(f"clock buffer of the converter run, not counted: {clock_buffer * 1e6:.4f} uA in idle")
    print(f"wall time: converter run {converter_seconds:.0f} s, synthesised controller run {logic_seconds:.0f} s")
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main))

"""Largest terminal-pair voltage of the sampler's devices, from the run of benches/stress.sp."""
import re
import sys

import numpy as np

from .measure import BenchError, main_guard, read_nodes, report, run_folder

DATA = "stress_nodes.txt"
INSTANCES = {"xsp": {"vin": "vinp", "vs": "xcore.vs_p"}, "xsn": {"vin": "vinn", "vs": "xcore.vs_n"}}
SHARED = {"sample": "sample", "vdd": "vdd", "vss": None}
PAIRS = (("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"), ("d", "b"), ("s", "b"))
MOS = re.compile(r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\b", re.I | re.M)

LIMIT = 1.6            # every thin-oxide pair, and junctions of both oxides
INVERTED = 0.4         # gate over both channel ends, so the channel is inverted end to end

# Gate-to-bulk over an inverted channel: the oxide sees the gate-to-channel voltage, which the gs and
# gd pairs hold. A device stands here only while both its gs and gd exceed INVERTED whenever its gb
# is over the limit.
CHANNEL_EXCEPTIONS = {("xmsw", "gb"), ("xmcbin", "gb"), ("xmgpf", "gb")}


def devices(netlist):
    """(name, {terminal: net}, model) of every MOS of the sampler subcircuit in the netlist text."""
    body = re.search(r"^\.subckt\s+sampler\b(.*?)^\.ends", netlist, re.I | re.M | re.S)
    if not body:
        raise BenchError("the netlist holds no sampler subcircuit")
    found = [(m[1].lower(), dict(zip("dgsb", (net.lower() for net in m.groups()[1:5]))), m[6].lower())
             for m in MOS.finditer(body[1])]
    if not found:
        raise BenchError("the sampler subcircuit holds no MOS device")
    return found


def node_voltage(nodes, instance, net):
    """The voltage of a sampler net of one instance, over time."""
    outside = INSTANCES[instance].get(net, SHARED.get(net, f"xcore.{instance}.{net}"))
    if net == "vss":
        return np.zeros_like(nodes["time"])
    if outside not in nodes:
        raise BenchError(f"the run saved no node for {net} of {instance} ({outside})")
    return nodes[outside]


def pair_extremes(first, second):
    """Largest magnitude of first - second and the index where it occurs, in either sign."""
    difference = first - second
    index = int(np.argmax(np.abs(difference)))
    return abs(float(difference[index])), index


def stress(nodes, found):
    """Worst pair outside the exceptions, and the worst case of each exception, over both instances."""
    worst = (0.0, "none")
    exceptions = {}
    for instance in INSTANCES:
        for name, terminals, _ in found:
            volts = {terminal: node_voltage(nodes, instance, net) for terminal, net in terminals.items()}
            for a, b in PAIRS:
                value, index = pair_extremes(volts[a], volts[b])
                label = f"{instance}.{name} v{a}{b}"
                if (name, a + b) in CHANNEL_EXCEPTIONS:
                    over = np.abs(volts[a] - volts[b]) > LIMIT
                    channel = np.minimum(volts["g"] - volts["s"], volts["g"] - volts["d"])
                    if np.any(over & (channel <= INVERTED)):
                        worst = max(worst, (value, label + " (channel not inverted)"))
                    held = exceptions.get(name + "_" + a + b, (0.0,))
                    if value > held[0]:
                        exceptions[name + "_" + a + b] = (value, float(volts["g"][index] - volts["s"][index]),
                                                          float(volts["g"][index] - volts["d"][index]), instance)
                    continue
                worst = max(worst, (value, label))
    return worst, exceptions


def netlist_text(folder):
    """The netlist that the run simulated: signoff's cells file, or the deck itself."""
    for name in ("cells.spice", "run.sp"):
        path = folder / name
        if path.is_file() and re.search(r"^\.subckt\s+sampler\b", path.read_text(), re.I | re.M):
            return path.read_text()
    raise BenchError(f"{folder} holds no netlist with the sampler subcircuit")


def main():
    folder = run_folder()
    found = devices(netlist_text(folder))
    nodes = read_nodes(folder / DATA)
    (value, label), exceptions = stress(nodes, found)
    print(f"largest terminal pair outside the exceptions: {label}, {value:.3f} V")
    figures = {"stress_max_v": value}
    for key, (vgb, vgs, vgd, instance) in sorted(exceptions.items()):
        print(f"exception {key}: {vgb:.3f} V in {instance}, with vgs {vgs:.3f} V and vgd {vgd:.3f} V at that instant")
        figures[f"exception_{key}_v"] = vgb
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main))

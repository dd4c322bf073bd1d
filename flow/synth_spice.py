"""Writes the synthesised controller as a SPICE subcircuit of kit cells, from yosys's JSON netlist."""

import json
import re
import sys
from pathlib import Path

SUBCKT = "adc_ctrl_synth"
SUPPLY, GROUND = "vdd", "vss"
PORTS = ["clk", "rst_n", "en", "start", "test", "test_scan", "dec_a", "dec_b", "sample", "cmp_en", "pd", "cmp_clk",
         "a_hi", "a_lo", "b_hi", "b_lo", "delta_a", "data_a", "data_b", "data_valid", "scan_out", "scan_frame"]

# CLOCK TREE
# Yosys leaves every flip-flop on the clock gate's output, which an lgcp_1 cannot drive with a sane
# edge. The netlist gets the tree that the flow's CTS builds for this controller (flow/config.mk): one
# sg13g2_buf_4 at the root, eight below it and sixteen leaves that share the flip-flops evenly.
# cmp_clk stays on the gate's own net, as in the routed layout.
CLOCK_GATE = "sg13g2_lgcp_1"
TREE = [("sg13g2_buf_4", 1), ("sg13g2_buf_4", 8), ("sg13g2_buf_4", 16)]


def kit_ports(path):
    """{cell: [pin, ...]} in the order of the kit's .subckt lines."""
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)$", Path(path).read_text()):
        ports[match[1]] = match[2].split()
    return ports


def scalar(name, index, width):
    """a_hi[10] becomes a_hi10, as the converter decks name the lines."""
    return name if width == 1 else f"{name}{index}"


def clock_tree(module, ports, net):
    """Buffer lines of the tree, and the leaf node of every clock pin behind the gate."""
    gates = [name for name, cell in module["cells"].items() if cell["type"] == CLOCK_GATE]
    if len(gates) != 1:
        raise SystemExit(f"the netlist has {len(gates)} instances of {CLOCK_GATE}, not one")
    gated = module["cells"][gates[0]]["connections"]["GCLK"][0]
    sinks = sorted((instance, pin) for instance, cell in module["cells"].items()
                   for pin, bits in cell["connections"].items()
                   if gated in bits and cell["port_directions"].get(pin) == "input")
    if not sinks:
        raise SystemExit(f"nothing is clocked by {gates[0]}")

    lines, parents = [], [net(gated)]
    for level, (cell, count) in enumerate(TREE):
        if count % len(parents):
            raise SystemExit(f"{count} buffers of level {level} cannot share {len(parents)} parents evenly")
        outputs = [f"clock_{level}_{index}" for index in range(count)]
        for index, output in enumerate(outputs):
            pins = {"A": parents[index * len(parents) // count], "X": output, "VDD": SUPPLY, "VSS": GROUND}
            lines.append(f"xclock_{level}_{index} {' '.join(pins[pin] for pin in ports[cell])} {cell}")
        parents = outputs
    leaves = {sink: parents[index * len(parents) // len(sinks)] for index, sink in enumerate(sinks)}
    return lines, leaves


def main(netlist_path, cells_path, output_path):
    module = json.loads(Path(netlist_path).read_text())["modules"]["adc_ctrl"]
    ports = kit_ports(cells_path)

    # NETS
    if sorted(module["ports"]) != sorted(PORTS):
        raise SystemExit(f"the netlist has the ports {sorted(module['ports'])}")
    names, port_order = {}, []
    for port in PORTS:
        entry = module["ports"][port]
        width = len(entry["bits"])
        for position, bit in enumerate(reversed(entry["bits"])):
            name = scalar(port, width - 1 - position, width)
            port_order.append(name)
            if isinstance(bit, int):
                names.setdefault(bit, name)
    constants = {"0": GROUND, "1": SUPPLY}

    def net(bit):
        if isinstance(bit, str):
            if bit not in constants:
                raise SystemExit(f"undefined bit {bit!r} in the netlist")
            return constants[bit]
        return names.setdefault(bit, f"n{bit}")

    # Port bits tied straight to another port or a constant keep their own name through a zero-volt source.
    aliases = []
    for port, entry in module["ports"].items():
        width = len(entry["bits"])
        for index, bit in enumerate(entry["bits"]):
            name = scalar(port, index, width)
            if net(bit) != name:
                aliases.append(f"v_{name} {name} {net(bit)} 0")

    # INSTANCES
    tree, leaves = clock_tree(module, ports, net)
    lines = []
    for number, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            raise SystemExit(f"{kind} is not a kit cell")
        nodes = []
        for pin in ports[kind]:
            if pin == "VDD":
                nodes.append(SUPPLY)
            elif pin == "VSS":
                nodes.append(GROUND)
            elif (instance, pin) in leaves:
                nodes.append(leaves[instance, pin])
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0]))
            else:
                raise SystemExit(f"{instance}: pin {pin} of {kind} is not connected")
        lines.append(f"x{number} {' '.join(nodes)} {kind}")

    header = [f".subckt {SUBCKT}"]
    words = port_order + [SUPPLY, GROUND]
    for start in range(0, len(words), 12):
        header.append(("+ " if start else header.pop() + " ") + " ".join(words[start:start + 12]))
    text = "\n".join(header + lines + tree + aliases + [f".ends {SUBCKT}"]) + "\n"
    Path(output_path).write_text(text)
    flops = sum(cell["type"].startswith("sg13g2_df") for cell in module["cells"].values())
    print(f"{output_path}: {len(lines)} cells, {flops} flip-flops, {len(tree)} clock tree buffers for {len(leaves)} clock pins")


if __name__ == "__main__":
    main(*sys.argv[1:4])

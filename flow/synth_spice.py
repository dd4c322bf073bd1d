"""Writes the synthesised controller as a SPICE subcircuit of kit cells, from yosys's JSON netlist."""

import json
import re
import sys
from pathlib import Path

SUBCKT = "adc_ctrl_synth"
SUPPLY, GROUND = "vdd", "vss"
PORTS = ["clk", "rst_n", "en", "start", "test", "test_scan", "dec_a", "dec_b", "sample", "cmp_en", "pd", "cmp_clk",
         "a_hi", "a_lo", "b_hi", "b_lo", "delta_a", "data_a", "data_b", "data_valid", "scan_out", "scan_frame"]

# CLOCK TREES
# Yosys leaves every flip-flop on its clock gate's output, which an lgcp_1 cannot drive with a sane
# edge. Below each gate the netlist gets the tree that the flow's CTS builds for it (flow/config.mk):
# one sg13g2_buf_1 at the root and leaves that share the gate's sinks evenly. The main gate's tree
# drives the other gates' clock pins as well as its own flip-flops, and cmp_clk stays on the main
# gate's own net, as in the routed layout. A gate is looked up by the last part of its instance name.
CLOCK_GATE = "sg13g2_lgcp_1"
MAIN_GATE = "clock_gate"
TREES = {
    "clock_gate": [("sg13g2_buf_1", 1), ("sg13g2_buf_1", 4)],
    "data_clock_gate": [("sg13g2_buf_1", 1), ("sg13g2_buf_1", 4)],
    "scan_clock_gate": [("sg13g2_buf_1", 1), ("sg13g2_buf_1", 8)],
    "step_clock_gate": [("sg13g2_buf_1", 1), ("sg13g2_buf_1", 2)],
}


def kit_ports(path):
    """{cell: [pin, ...]} in the order of the kit's .subckt lines."""
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)$", Path(path).read_text()):
        ports[match[1]] = match[2].split()
    return ports


def scalar(name, index, width):
    """a_hi[10] becomes a_hi10, as the converter decks name the lines."""
    return name if width == 1 else f"{name}{index}"


def clock_tree(module, ports, net, gate):
    """Buffer lines of the tree below one gate, and the leaf node of every clock pin that it drives."""
    kind = gate.split(".")[-1]
    if kind not in TREES:
        raise SystemExit(f"no clock tree is known for the gate {gate}")
    gated = module["cells"][gate]["connections"]["GCLK"][0]
    sinks = sorted((instance, pin) for instance, cell in module["cells"].items()
                   for pin, bits in cell["connections"].items()
                   if gated in bits and cell["port_directions"].get(pin) == "input")
    if not sinks:
        raise SystemExit(f"nothing is clocked by {gate}")

    tag = re.sub(r"\W+", "_", gate).strip("_")
    lines, parents = [], [net(gated)]
    for level, (cell, count) in enumerate(TREES[kind]):
        if count % len(parents):
            raise SystemExit(f"{count} buffers of level {level} below {gate} cannot share {len(parents)} parents evenly")
        outputs = [f"{tag}_{level}_{index}" for index in range(count)]
        for index, output in enumerate(outputs):
            pins = {"A": parents[index * len(parents) // count], "X": output, "VDD": SUPPLY, "VSS": GROUND}
            lines.append(f"x{output} {' '.join(pins[pin] for pin in ports[cell])} {cell}")
        parents = outputs
    leaves = {sink: parents[index * len(parents) // len(sinks)] for index, sink in enumerate(sinks)}
    return lines, leaves


def clock_trees(module, ports, net):
    """The trees below every clock gate. The main gate must drive cmp_clk, and every other gate must
    take its clock from the main gate's tree."""
    gates = sorted(name for name, cell in module["cells"].items() if cell["type"] == CLOCK_GATE)
    if MAIN_GATE not in gates:
        raise SystemExit(f"the netlist has no {CLOCK_GATE} named {MAIN_GATE}")
    main_clock = module["cells"][MAIN_GATE]["connections"]["GCLK"][0]
    if main_clock != module["ports"]["cmp_clk"]["bits"][0]:
        raise SystemExit(f"{MAIN_GATE} does not drive cmp_clk")
    lines, leaves = [], {}
    for gate in gates:
        if gate != MAIN_GATE and module["cells"][gate]["connections"]["CLK"][0] != main_clock:
            raise SystemExit(f"{gate} is not clocked by {MAIN_GATE}")
        tree, found = clock_tree(module, ports, net, gate)
        lines += tree
        leaves.update(found)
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
    tree, leaves = clock_trees(module, ports, net)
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
    gates = sum(cell["type"] == CLOCK_GATE for cell in module["cells"].values())
    print(f"{output_path}: {len(lines)} cells, {flops} flip-flops, {gates} clock gates, {len(tree)} clock tree buffers "
          f"for {len(leaves)} clock pins")


if __name__ == "__main__":
    main(*sys.argv[1:4])

"""Nominal weights of one branch, from the unit counts of the capacitors in cells/cdac.spice.

Run as `python3 -m bidbranch.weights` to regenerate bidbranch/nominal_weights.json.
"""
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "cdac.spice"
OUTPUT = Path(__file__).resolve().parent / "nominal_weights.json"
STEPS = 11
UNIT_SIDE = 1.15                  # um, the square of cdac_u1
UNIT_AREA = UNIT_SIDE ** 2
CELL = "cdac"


def kit_terms(pdk_root=None):
    """Area (F/um2, typical corner) and perimeter (F/um) terms of cap_cmim."""
    models = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    corner = (models / "cornerCAP.lib").read_text()
    typical = re.search(r"(?ms)^\.LIB cap_typ\s*$(.*?)^\.ENDL", corner)
    area = re.search(r"(?m)^\.param cap_carea\s*=\s*(\S+)", typical[1])
    perimeter = re.search(r"(?m)^\.model cmim_core C \(.*CJSW=(\S+?)\)", (models / "capacitors_mod.lib").read_text())
    if not (area and perimeter):
        raise ValueError(f"cap_cmim area or perimeter term not found under {models}")
    return float(area[1]), float(perimeter[1])


def unit_capacitance(pdk_root=None):
    area, perimeter = kit_terms(pdk_root)
    return area * UNIT_AREA + perimeter * 4 * UNIT_SIDE


def subcircuits(text):
    """{name: (ports, instance lines)} of every subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"(?ms)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", text):
        lines = [line.split("$")[0].split() for line in match[3].split("\n")]
        found[match[1].lower()] = (match[2].split(), [words for words in lines if words and not words[0].startswith("*")])
    return found


def unit_counts(text):
    """{bottom net: units} of the cdac cell, from its schematic, where a capacitor is a group
    subcircuit of unit squares between a top plate (top_p or top_n) and its bottom net, or from its
    extracted netlist, where every unit is a device. Dummies with both plates on one net are left out."""
    cells = subcircuits(text)
    if CELL not in cells:
        raise ValueError(f"no .subckt {CELL} in the netlist")
    memo = {}

    def unit(words, where):
        sizes = dict(re.findall(r"(\w+)=(\S+)", " ".join(words)))
        if sizes.get("w") != f"{UNIT_SIDE}u" or sizes.get("l") != f"{UNIT_SIDE}u" or "m" in sizes:
            raise ValueError(f"{where}: {' '.join(words)} is not one {UNIT_SIDE} um unit")
        return 1

    def units(name):
        if name not in memo:
            if name not in cells:
                raise ValueError(f"the capacitor group {name} is not defined in the netlist")
            memo[name] = sum(unit(words, name) if words[3].lower() == "cap_cmim" else units(words[3].lower())
                             for words in cells[name][1])
        return memo[name]

    counts = {}
    for words in cells[CELL][1]:
        kind = words[3].lower() if len(words) > 3 else ""
        if kind != "cap_cmim" and not kind.startswith("cdac_u"):
            continue
        top, bottom = words[1].lower(), words[2].lower()
        if top == bottom:
            continue
        if top not in ("top_p", "top_n"):
            raise ValueError(f"{CELL}: {' '.join(words)} is a capacitor off the top plates")
        counts[bottom] = counts.get(bottom, 0) + (unit(words, CELL) if kind == "cap_cmim" else units(kind))
    return counts


def nominal(counts):
    """Step weights and delta in LSB of the 10-bit scale (VREF/512), from the P and N unit counts."""
    sampling = (counts["vs_p"] + counts["vs_n"]) / 2
    steps = []
    for k in range(1, STEPS + 1):
        up = counts.get(f"p_l{k}", 0) + counts[f"n_h{k}"]
        down = counts[f"p_h{k}"] + counts.get(f"n_l{k}", 0)
        steps.append(256 * (up + down) / sampling)
    delta = 512 * (counts["p_dh"] + counts["n_dl"]) / sampling
    return {"steps": steps, "last": steps[-1] / 2, "delta": delta}


def main():
    weights = nominal(unit_counts(NETLIST.read_text()))
    weights["generated_by"] = "python3 -m bidbranch.weights, from the unit counts of cells/cdac.spice; do not edit"
    OUTPUT.write_text(json.dumps(weights, indent=1) + "\n")
    print(" ".join(f"{value:g}" for value in weights["steps"]), f"last {weights['last']:g} delta {weights['delta']:g}")
    return 0


def load(path=OUTPUT):
    data = json.loads(Path(path).read_text())
    if len(data.get("steps", [])) != STEPS or "delta" not in data or "last" not in data:
        raise ValueError(f"{path} is not a weight file of {STEPS} steps with last and delta")
    return data


if __name__ == "__main__":
    sys.exit(main())

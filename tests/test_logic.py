import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bidbranch import logic_bench, measure


def test_rtl_passes_both_benches(tmp_path):
    assert logic_bench.logic_bench(folder=tmp_path) == {"failures": 0, "reset_unknown_outputs": 0}


# Each change is a plausible slip in the controller that the benches must catch. The text to change is
# matched token by token, so that alignment, indentation and line breaks in the RTL do not matter.
MUTANTS = {
    "delta_never_forced_off": ("delta_a <= !delta_off;", "delta_a <= 1'b1;", "failures"),
    "two_tracking_cycles": ("cycle_next = TRACK;", "cycle_next = 4'd14;", "failures"),
    "last_decision_from_b": ("data_a <= {a_hi, dec_a};", "data_a <= {a_hi, dec_b};", "failures"),
    "steps_in_reverse_order": ("LINE = LAST_STEP - step;", "LINE = step - FIRST;", "failures"),
    "data_valid_held": ("data_valid <= data_load;", "data_valid <= data_load || data_valid;", "failures"),
    "data_not_reset": ("data_a <= '0;", "", "reset_unknown_outputs"),
    # triggered conversions
    "start_pulse_lost": ("pending <= 1'b1;", "pending <= 1'b0;", "failures"),
    "start_pulse_kept_after_its_conversion": ("if (choosing || !active_next)", "if (!active_next)", "failures"),
    "start_pulse_taken_a_cycle_late": ("due = en && (start || pending);", "due = en && (start_seen || pending);",
                                       "failures"),
    "pulse_on_the_last_cycle_kept_as_well": ("choosing = !active || cycle == LAST;",
                                             "choosing = !active || cycle == FINAL;", "failures"),
    "tracking_needs_start": ("cycle == LAST ? !due : !en", "!due", "failures"),
    # power-down
    "pd_low_in_reset": ("pd <= 1'b1;", "pd <= 1'b0;", "failures"),
    "pd_a_cycle_late": ("pd <= !active_next;", "pd <= !active;", "failures"),
    "pd_from_the_clock_enable": ("pd <= !active_next;", "pd <= !clock_on;", "failures"),
    # clock gate
    "clock_runs_in_reset": ("clock_on = rst_n && (", "clock_on = (", "failures"),
    "clock_enabled_by_en_alone": ("active || due ||", "active || en ||", "failures"),
    "clock_stops_with_the_conversion": ("active || due || scan_left != '0 || scan_out || data_valid || scan_frame",
                                        "active || due", "failures"),
    "clock_stops_before_the_frame_ends": ("due || scan_left != '0 ||", "due ||", "failures"),
    "clock_stops_on_the_last_frame_bit": ("scan_out ||", "", "failures"),
    "clock_stops_with_data_valid_high": ("data_valid ||", "", "failures"),
    "comparators_on_the_free_clock": ("cmp_clk = gated_clock;", "cmp_clk = clk;", "failures"),
    # clock gates of the registers that load rarely
    # The frame's registers keep their own hold conditions, so a scan gate that is always open looks
    # the same at the ports and has no mutant here.
    "step_clock_at_every_decision": ("step_on[step] = deciding && (cycle == step || cycle == LAST);",
                                     "step_on[step] = deciding;", "failures"),
    "step_clock_a_cycle_late": ("cycle == step ||", "cycle == step + 1 ||", "failures"),
    "step_not_cleared": ("(cycle == step || cycle == LAST)", "cycle == step", "failures"),
    "data_clock_at_every_edge": (".GATE (data_load)", ".GATE (active)", "failures"),
    "data_clock_a_cycle_early": (".GATE (data_load)", ".GATE (active && cycle == LAST_STEP)", "failures"),
    "scan_clock_misses_the_start": ("scan_on = scan_start ||", "scan_on =", "failures"),
    "scan_clock_stops_before_the_frame_ends": ("scan_start || scan_left != '0 || scan_out;", "scan_start || scan_out;",
                                               "failures"),
    "scan_clock_stops_on_the_last_frame_bit": ("scan_left != '0 || scan_out;", "scan_left != '0;", "failures"),
}


def loose(text):
    """A pattern for text in which any whitespace may stand between tokens."""
    tokens = re.findall(r"\w+|[^\w\s]", text)
    pattern = r"\s*".join(re.escape(token) for token in tokens)
    return (r"\b" if tokens[0][0].isalnum() or tokens[0][0] == "_" else "") + pattern


def mutate(source, name):
    old, new, _ = MUTANTS[name]
    mutant, count = re.subn(loose(old), lambda match: new, source)
    assert count == 1, f"{name}: {count} matches of {old!r} in the controller, not one"
    return mutant


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_benches_catch_a_wrong_controller(tmp_path, name):
    mutant = tmp_path / "adc_ctrl.sv"
    mutant.write_text(mutate(logic_bench.RTL[0].read_text(), name))
    assert logic_bench.logic_bench(rtl=[mutant], folder=tmp_path)[MUTANTS[name][2]] > 0


REFORMATS = {
    "single_spaces": lambda text: re.sub(r"[ \t]+", " ", text),
    "no_indentation": lambda text: re.sub(r"(?m)^[ \t]+", "", text),
    "spaced_punctuation": lambda text: re.sub(r"\s*([{}()\[\],;])\s*", r" \1 ", text),
    "one_statement_a_line": lambda text: re.sub(r";[ \t]*", ";\n", text),
}


@pytest.mark.parametrize("layout", sorted(REFORMATS))
def test_mutants_find_their_text_in_a_reformatted_controller(layout):
    source = REFORMATS[layout](logic_bench.RTL[0].read_text())
    for name in MUTANTS:
        assert mutate(source, name) != source


def test_cosim_harness_returns_the_planted_codes():
    assert (logic_bench.BUILD / "adc_ctrl.vvp").exists(), "build/adc_ctrl.vvp is missing: run make cosim first"
    figures = logic_bench.smoke(logic_bench.ROOT / "tests" / "cases" / "cosim_smoke.sp", "typ")
    assert figures["data_a_code"] == pytest.approx(2730, abs=0.01)
    assert figures["data_b_code"] == pytest.approx(3276, abs=0.01)
    # sampling edge at 343.75 ns, through bridge and kit buffer
    assert 343.75e-9 < figures["sample_fall"] < 344.75e-9
    assert figures["valid_rise"] == pytest.approx(1156.25e-9, abs=1e-9)
    # pd and the gated clock from the edge that leaves idle
    assert 156.25e-9 < figures["pd_fall"] < 157.25e-9
    assert 156.25e-9 < figures["comparator_clock_rise"] < 157.25e-9


# CLOCK TREE OF THE SYNTHESISED NETLIST
def synth_spice():
    spec = importlib.util.spec_from_file_location("synth_spice", logic_bench.ROOT / "flow" / "synth_spice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# The controller's gates: the main one and those of the data, the frame and the eleven steps.
GATES = {"clock_gate": 13, "data_clock_gate": 24, "scan_clock_gate": 30,
         **{f"steps[{step}].step_clock_gate": 4 for step in range(1, 12)}}


def gated_netlist(gates, clocked_from="cmp_clk"):
    """A yosys netlist with the controller's ports and, for every gate named, that many flip-flops on its
    output. clock_gate drives cmp_clk, and the other gates take their clock from clocked_from."""
    bits = iter(range(10, 10**6))
    ports = {name: {"bits": [next(bits)]} for name in synth_spice().PORTS}
    outputs = {gate: ports["cmp_clk"]["bits"][0] if gate == "clock_gate" else next(bits) for gate in gates}
    cells = {}
    for gate, flops in gates.items():
        source = ports["clk" if gate == "clock_gate" else clocked_from]["bits"]
        cells[gate] = {"type": "sg13g2_lgcp_1", "port_directions": {"GCLK": "output", "CLK": "input", "GATE": "input"},
                       "connections": {"GCLK": [outputs[gate]], "CLK": source, "GATE": [next(bits)]}}
        for index in range(flops):
            cells[f"{gate}.flop{index}"] = {
                "type": "sg13g2_dfrbpq_1",
                "port_directions": {"Q": "output", "CLK": "input", "D": "input", "RESET_B": "input"},
                "connections": {"Q": [next(bits)], "CLK": [outputs[gate]], "D": [next(bits)],
                                "RESET_B": ports["rst_n"]["bits"]}}
    return {"modules": {"adc_ctrl": {"ports": ports, "cells": cells}}}


def write_netlist(folder, netlist):
    (folder / "netlist.json").write_text(json.dumps(netlist))
    synth_spice().main(folder / "netlist.json", logic_bench.KIT / "libs.ref" / "sg13g2_stdcell" / "spice"
                       / "sg13g2_stdcell.spice", folder / "netlist.spice")
    return (folder / "netlist.spice").read_text()


def test_every_clock_pin_is_on_a_leaf_of_its_own_gate(tmp_path):
    netlist = gated_netlist(GATES)
    cells = netlist["modules"]["adc_ctrl"]["cells"]
    text = write_netlist(tmp_path, netlist)
    lines = [line.split() for line in text.splitlines() if line.startswith("x")]
    buffers = {words[1]: words[2] for words in lines if words[-1].startswith("sg13g2_buf_")}
    trees = synth_spice().TREES
    assert len(buffers) == sum(count for gate in GATES for _, count in trees[gate.split(".")[-1]])

    def root(node):
        while node in buffers:
            node = buffers[node]
        return node

    # every flip-flop and every gate below the main one hangs on a leaf, which leads back to its gate
    output = {gate: "cmp_clk" if gate == "clock_gate" else f"n{cells[gate]['connections']['GCLK'][0]}" for gate in GATES}
    owner = {f"n{cell['connections']['Q'][0]}": output[name.split(".flop")[0]]
             for name, cell in cells.items() if cell["type"] == "sg13g2_dfrbpq_1"}
    owner.update({output[gate]: "cmp_clk" for gate in GATES if gate != "clock_gate"})
    clocked = [(words[1], words[2]) for words in lines if words[-1] in ("sg13g2_dfrbpq_1", "sg13g2_lgcp_1")
               and words[1] != "cmp_clk"]
    assert len(clocked) == len(owner)
    assert all(clock in buffers and root(clock) == owner[node] for node, clock in clocked)
    leaves = [clock for _, clock in clocked]
    assert max(leaves.count(leaf) for leaf in set(leaves)) <= 8

    # cmp_clk is the main gate's own output, which drives the root buffer of its tree alone
    main = next(words for words in lines if words[-1] == "sg13g2_lgcp_1" and words[1] == "cmp_clk")
    assert main[2] == "clk"
    assert [words[0] for words in lines if "cmp_clk" in words[2:-1]] == ["xclock_gate_0_0"]


def test_gate_without_a_known_tree_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="no clock tree"):
        write_netlist(tmp_path, gated_netlist({"clock_gate": 8, "spare_gate": 4}))


def test_netlist_without_the_main_gate_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="clock_gate"):
        write_netlist(tmp_path, gated_netlist({"data_clock_gate": 8}))


def test_gate_on_the_free_clock_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="not clocked by clock_gate"):
        write_netlist(tmp_path, gated_netlist({"clock_gate": 8, "data_clock_gate": 8}, clocked_from="clk"))


# OBJECT PATH OF THE COSIMULATION
def test_cosim_object_is_linked_into_the_run_folder(tmp_path):
    target = tmp_path / "Clone" / "build" / "adc_ctrl.vvp"
    target.parent.mkdir(parents=True)
    target.write_text("#! vvp\n")
    deck = f'title\n.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["{target}"] delay=1p\n.end\n'
    linked = measure.link_cosim(deck, tmp_path)
    assert 'sim_args=["./cosim_adc_ctrl.vvp"] delay=1p' in linked
    assert linked.lower() == linked.replace(str(target), "./cosim_adc_ctrl.vvp").lower()
    assert (tmp_path / "cosim_adc_ctrl.vvp").resolve() == target


def test_missing_cosim_object_fails(tmp_path):
    deck = f'.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["{tmp_path}/Clone/adc_ctrl.vvp"]\n'
    with pytest.raises(measure.BenchError, match="missing"):
        measure.link_cosim(deck, tmp_path)


def test_smoke_run_without_a_controller_fails(tmp_path, monkeypatch):
    binary = tmp_path / "bin"
    binary.mkdir()
    script = binary / "ngspice"
    script.write_text("#!/bin/sh\necho 'Warning: mismatched XSPICE/co-simulator input counts: 7/0.'\n"
                      "echo 'data_a_code = 0'\nexit 0\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    with pytest.raises(measure.BenchError, match="no controller"):
        logic_bench.smoke(logic_bench.ROOT / "tests" / "cases" / "cosim_smoke.sp", "typ")


# The clone is copied by walking the tree, because an exported tree has no git to list its files.
# What .gitignore leaves out is left out here too.
SKIPPED_FOLDERS = {".git", "__pycache__", ".pytest_cache"}
SKIPPED_SUFFIXES = {".raw", ".vcd", ".fst", ".gds", ".pyc"}


def project_files(root):
    for folder, folders, names in os.walk(root):
        here = Path(folder)
        folders[:] = [name for name in folders
                      if name not in SKIPPED_FOLDERS and not (here == root and name == "build")]
        for name in names:
            if name not in SKIPPED_FOLDERS and Path(name).suffix not in SKIPPED_SUFFIXES:
                yield (here / name).relative_to(root)


def test_project_files_leave_out_build_and_caches(tmp_path):
    for name in ["Makefile", "rtl/adc_ctrl.sv", "build/adc_ctrl.vvp", "bidbranch/__pycache__/model.pyc",
                 ".pytest_cache/v", "doc/comparator.gds", "tests/cases/build/deck.sp"]:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("")
    (tmp_path / ".git").write_text("gitdir: elsewhere")
    found = {str(name) for name in project_files(tmp_path)}
    assert found == {"Makefile", "rtl/adc_ctrl.sv", "tests/cases/build/deck.sp"}


def test_cosim_smoke_runs_in_a_clone_under_capitals(tmp_path):
    clone = tmp_path / "Projects" / "BidBranch"
    for name in project_files(logic_bench.ROOT):
        source = logic_bench.ROOT / name
        if source.is_file():
            (clone / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, clone / name)
    subprocess.run(["make", "-s", "cosim", "harness"], cwd=clone, check=True, capture_output=True)
    done = subprocess.run([sys.executable, "-m", "bidbranch.logic_bench", "smoke"], cwd=clone,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    assert "data_a_code = 2730" in done.stdout and "data_b_code = 3276" in done.stdout
    deck = (clone / "build" / "cosim_smoke" / "typ" / "run.sp").read_text()
    assert 'sim_args=["./cosim_adc_ctrl.vvp"]' in deck

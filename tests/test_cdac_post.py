import math

import numpy as np
import pytest

from bidbranch import cdac_post, measure, tester, weights

NOMINAL = weights.load()
VDD, VREF = 1.2, 1.0
GAIN = 0.46                        # Cs/Ct of the synthetic array
LSB = 2 * VREF * GAIN / 1024       # V at the top plates
STEP = 0.1e-9
SLOT = 10e-9
MOVES_START = 650e-9
END = 1130e-9


def moves_of(delta, step_weights, asymmetry=0.0):
    """Input-referred move of every line: delta, then -(w + a) after a 1 and w - a after a 0."""
    moves = {"delta": delta}
    for k, weight in enumerate(step_weights, start=1):
        moves[f"step{k}_hi"] = -(weight + asymmetry)
        moves[f"step{k}_lo"] = weight - asymmetry
    return moves


def record(moves, mid_input=0.0, slow=None):
    """Columns of a synthetic run: three holds (+full scale, -full scale, mid-scale), then each line on for one slot.

    slow = (line, tau) lets that line's move settle exponentially.
    """
    time = np.arange(0, END, STEP)
    sample = np.zeros_like(time)
    for start, stop in ((0, 20e-9), (100e-9, 200e-9), (300e-9, 400e-9), (500e-9, 600e-9)):
        sample[(time >= start) & (time < stop)] = VDD
    srcp = np.where(time < 250e-9, VREF, np.where(time < 450e-9, 0.0, VREF / 2 + mid_input / 2))
    srcn = np.where(time < 250e-9, 0.0, np.where(time < 450e-9, VREF, VREF / 2 - mid_input / 2))
    held = np.select([time < 200e-9, time < 400e-9, time < 600e-9], [0.0, -GAIN * VREF, GAIN * VREF], -GAIN * mid_input)
    difference = held.copy()
    columns = {"time": time, "srcp": srcp, "srcn": srcn, "sample": sample}
    for index, name in enumerate(cdac_post.LINES, start=1):
        on, off = MOVES_START + (2 * index - 1) * SLOT, MOVES_START + 2 * index * SLOT
        active = (time >= on) & (time < off)
        columns[name] = np.where(active, VDD, 0.0)
        shape = active.astype(float)
        if slow and slow[0] == name:
            shape = np.where(active, 1 - np.exp(-(time - on) / slow[1]), 0.0)
        difference -= moves[name] * LSB * shape
    columns["top_p"] = 0.77 + difference / 2
    columns["top_n"] = 0.77 - difference / 2
    return columns


def write(path, columns, leave_out=()):
    names = [name for name in cdac_post.COLUMNS if name not in leave_out]
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=header, comments="")


def small_signal(top, total, parasitic, leave_out=None):
    """AC columns of one top plate: 1 A in, each bottom net's current in proportion to its units."""
    nets = cdac_post.bottom_nets(top)
    counts = weights.unit_counts(weights.NETLIST.read_text())
    units = sum(counts[net] for net in nets)
    columns = {"frequency": np.array([1e6]), f"mag(v({top}))": np.array([1 / (2 * math.pi * 1e6 * total)])}
    for net in nets:
        if net != leave_out:
            columns[f"mag(i(vprobe_{net}))"] = np.array([(1 - parasitic / total) * counts[net] / units])
    return columns


def test_known_delta_and_weights_come_back(tmp_path):
    planted = np.asarray(NOMINAL["steps"]) + np.linspace(-0.3, 0.3, weights.STEPS)
    write(tmp_path / "run.txt", record(moves_of(31.4, planted, asymmetry=0.7)))
    full_scale, moves, settling = cdac_post.measure(measure.read_nodes(tmp_path / "run.txt"), VDD, VREF)
    assert full_scale == pytest.approx(2 * GAIN * VREF, rel=1e-9)
    assert moves["delta"] == pytest.approx(31.4, abs=1e-6)
    assert cdac_post.step_weights(moves) == pytest.approx(planted, abs=1e-6)
    assert settling < 1e-6


def test_missing_column_fails(tmp_path):
    write(tmp_path / "run.txt", record(moves_of(32, NOMINAL["steps"])), leave_out=("step7_lo",))
    with pytest.raises(measure.BenchError, match="step7_lo"):
        cdac_post.measure(measure.read_nodes(tmp_path / "run.txt"), VDD, VREF)


@pytest.mark.parametrize("end", [550e-9, 1000e-9])
def test_short_record_fails(end):
    columns = record(moves_of(32, NOMINAL["steps"]))
    kept = columns["time"] < end
    with pytest.raises(measure.BenchError):
        cdac_post.measure({name: wave[kept] for name, wave in columns.items()}, VDD, VREF)


def test_wrong_input_at_a_hold_fails():
    with pytest.raises(measure.BenchError, match="mid-scale"):
        cdac_post.measure(record(moves_of(32, NOMINAL["steps"]), mid_input=5e-3), VDD, VREF)


def test_unsettled_move_fails():
    columns = record(moves_of(32, NOMINAL["steps"]), slow=("step1_hi", 1e-9))
    with pytest.raises(measure.BenchError, match="windows are too short"):
        cdac_post.measure(columns, VDD, VREF)


def test_step_moving_the_wrong_way_fails():
    moves = moves_of(32, NOMINAL["steps"])
    moves["step3_hi"] = -moves["step3_hi"]
    with pytest.raises(measure.BenchError, match="step 3"):
        cdac_post.step_weights(moves)


def test_fraction_picks_the_worst_step():
    measured = np.asarray(NOMINAL["steps"], float)
    measured[0] += 10.0     # 10 of step 1's 32.5 LSB of redundancy
    measured[8] -= 0.3      # 0.3 of step 9's 0.5 LSB
    measured[10] += 5.0     # step 11 has no redundancy to judge
    fraction, worst = cdac_post.step_error_fraction(measured, NOMINAL)
    assert worst == 9 and fraction == pytest.approx(0.6)
    assert tester.redundancy(NOMINAL["steps"])[0] == pytest.approx(32.5)


def test_top_load_gives_total_and_parasitic(tmp_path):
    columns = small_signal("top_n", 2.4e-12, 30e-15)
    path = tmp_path / "ac.txt"
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")
    total, parasitic = cdac_post.top_load(measure.read_nodes(path, rows=1), "top_n", cdac_post.bottom_nets("top_n"))
    assert total == pytest.approx(2.4e-12, rel=1e-9) and parasitic == pytest.approx(30e-15, rel=1e-6)


def test_top_load_refuses_a_missing_probe_and_shares_over_one():
    nets = cdac_post.bottom_nets("top_p")
    assert len(nets) == 22 and "vs_p" in nets and "p_dh" in nets
    with pytest.raises(measure.BenchError, match="p_h10"):
        cdac_post.top_load(small_signal("top_p", 2.4e-12, 30e-15, leave_out="p_h10"), "top_p", nets)
    with pytest.raises(measure.BenchError, match="more than all"):
        cdac_post.top_load(small_signal("top_p", 2.4e-12, -5e-15), "top_p", nets)

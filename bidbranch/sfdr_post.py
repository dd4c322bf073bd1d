"""SFDR of the held values from the run of benches/sampler.sp."""
import math
import sys

import numpy as np

from . import sampler_stimulus as stimulus
from . import spectrum, weights
from .measure import BenchError, corner_value, main_guard, read_wrdata, report, run_folder

DATA = "sampler_tops.txt"
COLUMNS = ["top_pa", "top_na", "top_pb", "top_nb"]
BRANCHES = {"a": ("top_pa", "top_na"), "b": ("top_pb", "top_nb")}
RESIDUE_LIMIT = 3.0     # LSB; beyond this the preamplifier is no longer linear when the residue is read
SCALE_RANGE = (1.5, 4.0)
WEIGHT_TOLERANCE = 0.05   # a measured weight this far from nominal, plus 1 LSB, is a miswired step
FULL_SCALE = 512          # LSB, the peak of a full-scale differential sine
HELD_TONE_DBFS = -1.0
HELD_TONE_TOLERANCE = 0.1


def signs(codes):
    return 2 * np.asarray(codes, dtype=int) - 1


def read_tops(data, times):
    """top_p - top_n of each branch at the given times, in volts."""
    times = np.asarray(times)
    if data["time"][0] > times.min() or data["time"][-1] < times.max():
        raise BenchError(f"the record runs from {data['time'][0] * 1e6:.3f} to {data['time'][-1] * 1e6:.3f} us "
                         f"and misses the read points at {times.min() * 1e6:.3f} to {times.max() * 1e6:.3f} us")
    return {branch: np.interp(times, data["time"], data[top_p] - data[top_n]) for branch, (top_p, top_n) in BRANCHES.items()}


def step_weights(data, plan, nominal, lsb):
    """The step weights of each branch in LSB, and Ct/Cs, from the weight conversions after the record.

    Each conversion moves the top plates by the difference of its two codes, which gives one equation
    in the weights. The weights are scaled to the nominal sum, so capacitor mismatch moves the levels
    but not the gain.
    """
    conversions = [k for k, _, _, _ in plan]
    first = read_tops(data, [stimulus.flip_read_time(k) for k in conversions])
    second = read_tops(data, [stimulus.read_time(k) for k in conversions])
    moves = np.array([signs(code_b) - signs(code_a) for _, _, code_a, code_b in plan])
    if moves.shape != (stimulus.STEPS, stimulus.STEPS) or abs(np.linalg.det(moves)) < 1:
        raise BenchError("the weight conversions do not flip every step once")
    expected = np.asarray(nominal["steps"], float)
    found, ratios = {}, {}
    for branch in BRANCHES:
        volts = np.linalg.solve(moves, second[branch] - first[branch])
        ratio = expected.sum() * lsb / volts.sum()
        if not SCALE_RANGE[0] < ratio < SCALE_RANGE[1]:
            raise BenchError(f"branch {branch.upper()}: the steps moved the top plates by {volts.sum() * 1e3:+.3f} mV in all, "
                             f"a Ct/Cs of {ratio:.3f}: the DAC lines or the top plates are swapped")
        measured = volts * ratio / lsb
        off = np.abs(measured - expected) > WEIGHT_TOLERANCE * expected + 1
        if off.any():
            step = int(np.flatnonzero(off)[0])
            raise BenchError(f"branch {branch.upper()}: step {step + 1} measured {measured[step]:.2f} LSB against "
                             f"{expected[step]:.2f} nominal: a DAC line is stuck or miswired")
        found[branch], ratios[branch] = measured, ratio
    residues = {branch: np.concatenate([first[branch], second[branch]]) * ratios[branch] / lsb for branch in BRANCHES}
    return found, ratios, residues


def held_values(data, decisions, measured, ratios, lsb):
    """Held differential input of every conversion of the record, per branch, in LSB, and the residues read.

    With top_p - top_n = (V_dac - V_in) Cs/Ct, the held value is the code level less the residue.
    """
    tops = read_tops(data, [stimulus.read_time(k) for k in range(len(decisions))])
    held, residues = {}, {}
    for branch in BRANCHES:
        residue = tops[branch] * ratios[branch] / lsb
        residues[branch] = residue
        held[branch] = signs(decisions) @ measured[branch] - residue
    return held, residues


def held_delay(record):
    """How long before its sampling edge (s) the held values were the input, from the held tone's phase.

    Conversion k samples at t_k, the edge of the sample line, where the input is A sin(w t_k). Held
    values C sin(w t_k + p) are the input at t_k + p/w. The record is coherent, so the harmonics do not
    move the fitted phase.
    """
    times = np.array([stimulus.sampling_edge(k) + stimulus.EDGE_DELAY for k in range(len(record))])
    angle = 2 * math.pi * stimulus.FREQUENCY * times
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (in_phase, quadrature, _), *_ = np.linalg.lstsq(basis, record, rcond=None)
    return -math.atan2(quadrature, in_phase) / (2 * math.pi * stimulus.FREQUENCY)


def worst(results):
    """The branch with the lower SFDR, and its result."""
    return min(results.items(), key=lambda item: item[1].sfdr_db)


def figures(held, residues):
    delays = {name: held_delay(record) for name, record in held.items()}
    largest = max(float(np.max(np.abs(residue))) for residue in residues.values())
    if largest > RESIDUE_LIMIT:
        raise BenchError(f"a residue of {largest:.2f} LSB was read, over {RESIDUE_LIMIT} LSB: "
                         "the stimulus does not match this circuit or its weights. The held values are the input of "
                         + " and ".join(f"{delay * 1e9:.2f} ns ({name.upper()})" for name, delay in delays.items())
                         + f" before the sampling edge, and the codes assume {-stimulus.SAMPLING_DELAY * 1e9:.2f} ns")
    signal_bin = spectrum.coherent_bin(stimulus.FREQUENCY, stimulus.RATE, stimulus.LENGTH)
    results = {branch: spectrum.analyse(record, signal_bin) for branch, record in held.items()}
    branch, low = worst(results)
    tones = {name: 20 * math.log10(spectrum.tone_amplitude(record, signal_bin) / FULL_SCALE) for name, record in held.items()}
    values = {"sfdr_db": low.sfdr_db, "sndr_db": min(result.sndr_db for result in results.values())}
    values |= {f"sfdr_{name}_db": result.sfdr_db for name, result in results.items()}
    values |= {f"held_tone_{name}_dbfs": tone for name, tone in tones.items()}
    values |= {"worst_spur_bin": low.spur_bin, "residue_max_lsb": largest}
    values |= {f"held_delay_{name}_ns": delay * 1e9 for name, delay in delays.items()}
    values["branch_skew_ps"] = (delays["a"] - delays["b"]) * 1e12
    return branch, values


def tone_fault(values):
    """Why the held tone does not serve the row, or None."""
    for name in BRANCHES:
        tone = values[f"held_tone_{name}_dbfs"]
        if abs(tone - HELD_TONE_DBFS) > HELD_TONE_TOLERANCE:
            return (f"branch {name.upper()} held a tone of {tone:.2f} dBFS, not {HELD_TONE_DBFS:g} +- {HELD_TONE_TOLERANCE:g} dBFS, "
                    "so the record does not measure the row and sfdr_db is printed as 0")
    return None


def analyse(data, nominal, lsb):
    try:
        decisions, _ = stimulus.nominal_codes(nominal)
        plan = stimulus.weight_plan(nominal)
    except ValueError as error:
        raise BenchError(f"the stimulus of the run can't be rebuilt: {error}") from None
    measured, ratios, weight_residues = step_weights(data, plan, nominal, lsb)
    held, residues = held_values(data, decisions, measured, ratios, lsb)
    branch, values = figures(held, {name: np.concatenate([residues[name], weight_residues[name]]) for name in BRANCHES})
    values |= {f"ct_cs_{name}": ratio for name, ratio in ratios.items()}
    return branch, values, measured


def main():
    lsb = corner_value("VREF") / 512
    nominal = weights.load()
    data = read_wrdata(run_folder() / DATA, COLUMNS)
    branch, values, measured = analyse(data, nominal, lsb)
    for name, found in measured.items():
        print(f"branch {name.upper()} step weights (LSB): " + " ".join(f"{weight:.3f}" for weight in found))
    print(f"worst branch {branch.upper()}")
    if fault := tone_fault(values):
        print(fault)
        values["sfdr_db"] = 0.0
    report(values)
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main))

"""DC error of the whole converter, with nominal weights, from the run of benches/dc.sp."""
import os
import sys

import numpy as np

from . import conversions, model, model_bench, reconstruct, weights
from .measure import BenchError, corner_value, main_guard, read_wrdata, report, run_folder

LEVELS = 8


def dc_errors(found, nominal):
    rows = []
    for one in found:
        value = reconstruct.output(one.bits_a, one.bits_b, nominal)
        rows.append((one, value, value - one.input_lsb))
    distinct = {round(one.input_lsb, 1) for one, _, _ in rows}
    if len(distinct) < LEVELS:
        raise BenchError(f"only {len(distinct)} distinct input levels were converted, not {LEVELS}")
    return rows


def worst(rows):
    return max(abs(error) for _, _, error in rows)


def model_outputs(parameters, levels, nominal):
    """Outputs with nominal weights of a model part with no mismatch and no noise, for inputs in LSB."""
    part = model.draw(parameters, 1, seed=1, mismatch=False)
    bits_a, bits_b = model.convert(part, np.asarray(levels, float), seed=1, noise=False)
    return reconstruct.output(bits_a[0], bits_b[0], nominal)


def agreement(transistor, modelled):
    """Largest difference between the two outputs of the same inputs."""
    transistor, modelled = np.asarray(transistor, float), np.asarray(modelled, float)
    if transistor.shape != modelled.shape or transistor.size == 0:
        raise BenchError(f"{transistor.size} transistor outputs against {modelled.size} model outputs")
    return float(np.max(np.abs(transistor - modelled)))


def main():
    vref, vdd = corner_value("VREF"), corner_value("VDD")
    data = read_wrdata(run_folder() / "dc_data.txt", conversions.COLUMNS)
    nominal = weights.load()
    rows = dc_errors(conversions.read(data, vdd, vref / 512), nominal)
    parameters, seconds = model_bench.block_parameters(run_folder(), full=False)
    modelled = model_outputs(parameters, [one.input_lsb for one, _, _ in rows], nominal)
    for (one, value, error), model_value in zip(rows, modelled):
        print(f"conversion at {one.sampled_at * 1e6:.3f} us: input {one.input_lsb:8.2f} LSB, "
              f"A {conversions.bit_text(one.bits_a)} B {conversions.bit_text(one.bits_b)}, output {value:8.2f} LSB, error {error:+.2f} LSB, "
              f"model {model_value:8.2f} LSB")
    print(f"model: no mismatch and no noise, block simulations at the corner ({seconds:.0f} s): {model_bench.describe(parameters)}")
    report({"max_error_lsb": worst(rows), "conversions": len(rows),
            "model_agreement_lsb": agreement([value for _, value, _ in rows], modelled)})
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main))

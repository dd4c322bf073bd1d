import numpy as np
import pytest

from bidbranch import conversions, delta_post, measure, reconstruct, weights
from converter_record import LSB, PERIOD, VDD, record, write

NOMINAL = weights.load()


def modes_record(delta_on, level=0.3, offset_b=-4.0):
    """Two conversions at the same input: the first with delta forced off, the second as delta_on says.

    B converts with an offset of its own, so that its code differs from A's with delta off.
    """
    def corrupt(k, bits_a, bits_b):
        if k == 0 or not delta_on:
            bits_a = reconstruct.search(level, NOMINAL)
        return bits_a, reconstruct.search(level + offset_b, NOMINAL)
    return record([level, level], NOMINAL, corrupt)


def test_step_is_delta_with_its_sign(tmp_path):
    time, columns = modes_record(True)
    write(tmp_path / "d.txt", time, columns, conversions.COLUMNS)
    found = conversions.read(measure.read_wrdata(tmp_path / "d.txt", conversions.COLUMNS), VDD, LSB)
    assert not np.array_equal(found[0].bits_a, found[0].bits_b)
    step = delta_post.step_lsb(found, [True, False], NOMINAL)
    assert step == pytest.approx(NOMINAL["delta"], abs=2 * NOMINAL["last"])


def test_swapped_modes_give_no_step(tmp_path):
    time, columns = modes_record(True)
    write(tmp_path / "d.txt", time, columns, conversions.COLUMNS)
    found = conversions.read(measure.read_wrdata(tmp_path / "d.txt", conversions.COLUMNS), VDD, LSB)
    with pytest.raises(measure.BenchError):
        delta_post.step_lsb(found, [False, True], NOMINAL)


def test_delta_that_never_switched_reads_zero(tmp_path):
    time, columns = modes_record(False)
    write(tmp_path / "d.txt", time, columns, conversions.COLUMNS)
    found = conversions.read(measure.read_wrdata(tmp_path / "d.txt", conversions.COLUMNS), VDD, LSB)
    assert abs(delta_post.step_lsb(found, [True, False], NOMINAL)) < 1e-9


def test_first_step_difference_and_common_mode():
    time = np.arange(0, 1e-6, 0.1e-9)
    clock = np.where((time % 62.5e-9) < 31.25e-9, VDD, 0.0)
    edge = 2 * 62.5e-9
    top_p = 0.8 + np.where(time > edge, 0.12, 0.0)
    top_n = 0.8 - np.where(time > edge, 0.11, 0.0)
    moved, common = delta_post.first_step({"time": time, "clk": clock, "top_p": top_p, "top_n": top_n}, 1e-9, VDD)
    assert moved == pytest.approx(0.23, abs=1e-3) and common == pytest.approx(0.005, abs=1e-3)


def test_decision_common_mode_reads_the_twelve_decisions():
    time = np.arange(0, 2e-6, 0.1e-9)
    clock = np.where((time % 62.5e-9) < 31.25e-9, VDD, 0.0)
    instant = 1e-9
    decision = np.floor((time - instant) / 62.5e-9)
    common = np.where((decision >= 1) & (decision <= 12), 0.79 + 0.001 * (decision - 1), 0.5)
    top_p, top_n = common + 0.05, common - 0.05
    found = delta_post.decision_common_mode({"time": time, "clk": clock, "top_p": top_p, "top_n": top_n}, instant, VDD)
    assert found == pytest.approx(0.79 + 0.001 * 5.5, abs=1e-4)

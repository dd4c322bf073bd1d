import numpy as np
import pytest

from bidbranch import conversions, dc_post, measure, model, model_bench, weights
from converter_record import LSB, VDD, record, write

NOMINAL = weights.load()
LEVELS = [-485.3, -342.7, -197.4, -58.6, 61.2, 203.9, 347.3, 484.6]


def run(tmp_path, monkeypatch, levels=LEVELS, corrupt=None):
    time, columns = record(levels, NOMINAL, corrupt)
    write(tmp_path / "dc_data.txt", time, columns, conversions.COLUMNS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    found = conversions.read(measure.read_wrdata(tmp_path / "dc_data.txt", conversions.COLUMNS), VDD, LSB)
    return dc_post.worst(dc_post.dc_errors(found, NOMINAL))


def test_ideal_converter_is_within_quantization(tmp_path, monkeypatch):
    assert run(tmp_path, monkeypatch) <= NOMINAL["last"]


def flip_last_step(index, where):
    def corrupt(k, bits_a, bits_b):
        if k == index:
            target = bits_a if where == "a" else bits_b
            target[8] ^= 1   # step 9, about 2.2 LSB, which moves the output by about 2.2 LSB
        return bits_a, bits_b
    return corrupt


@pytest.mark.parametrize("index", [0, 7])
def test_a_wrong_decision_shows_at_either_end(tmp_path, monkeypatch, index):
    worst = run(tmp_path, monkeypatch, corrupt=flip_last_step(index, "a"))
    assert 1.6 < worst < 2.8


def test_worst_of_two_unequal_errors_in_both_orders():
    one = conversions.Conversion(0, 10.0, None, None)
    rows = [(one, 11.0, 1.0), (one, 7.0, -3.0)]
    assert dc_post.worst(rows) == 3.0 and dc_post.worst(rows[::-1]) == 3.0


def test_too_few_levels_fail(tmp_path, monkeypatch):
    with pytest.raises(measure.BenchError):
        run(tmp_path, monkeypatch, levels=LEVELS[:5])


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    assert measure.main_guard(dc_post.main) == 1


def test_garbled_record_fails(tmp_path, monkeypatch):
    (tmp_path / "dc_data.txt").write_text("0 1 2\nnot a number\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    assert measure.main_guard(dc_post.main) == 1


def test_bit_between_rails_fails(tmp_path, monkeypatch):
    time, columns = record(LEVELS, NOMINAL)
    columns["data_a5"][:] = VDD / 2
    write(tmp_path / "dc_data.txt", time, columns, conversions.COLUMNS)
    with pytest.raises(measure.BenchError):
        conversions.read(measure.read_wrdata(tmp_path / "dc_data.txt", conversions.COLUMNS), VDD, LSB)


def test_bench_reads_the_input_in_lsb_of_vref_over_512(tmp_path, monkeypatch, capsys):
    time, columns = record(LEVELS, NOMINAL)
    write(tmp_path / "dc_data.txt", time, columns, conversions.COLUMNS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    monkeypatch.setattr(model_bench, "block_parameters", lambda folder, full: (model.Parameters.typical(), 0.0))
    assert measure.main_guard(dc_post.main) == 0
    out = capsys.readouterr().out
    assert "input  -485.30 LSB" in out and "input   484.60 LSB" in out
    assert float(out.split("max_error_lsb = ")[1].split()[0]) <= NOMINAL["last"]

    # The record is an ideal search with the nominal weights, as the typical model part is.
    assert float(out.split("model_agreement_lsb = ")[1].split()[0]) < 1e-6


def test_model_agreement_is_the_largest_difference_in_both_orders():
    assert dc_post.agreement([1.0, -2.0, 3.0], [1.5, 1.0, 3.0]) == 3.0
    assert dc_post.agreement([1.5, 1.0, 3.0], [1.0, -2.0, 3.0]) == 3.0


def test_model_agreement_needs_one_model_output_for_each_conversion():
    with pytest.raises(measure.BenchError):
        dc_post.agreement([1.0, 2.0], [1.0])
    with pytest.raises(measure.BenchError):
        dc_post.agreement([], [])


def test_model_part_without_mismatch_converts_the_dc_inputs_as_the_ideal_search():
    outputs = dc_post.model_outputs(model.Parameters.typical(), LEVELS, NOMINAL)
    assert np.max(np.abs(outputs - np.array(LEVELS))) <= NOMINAL["last"]
    shifted = dc_post.model_outputs(model.Parameters.typical(), np.array(LEVELS) + 3.0, NOMINAL)
    assert np.allclose(shifted - outputs, 3.0, atol=2 * NOMINAL["last"])


@pytest.mark.parametrize("early, fails", [(100e-9, True), (200e-9, False)])
def test_input_must_settle_150_ns_before_sampling(tmp_path, early, fails):
    # The first input arrives this long before its sampling instant at 0.4 us.
    time, columns = record(LEVELS, NOMINAL)
    late = time < 0.4e-6 - early
    columns["srcp"][late] = columns["srcp"][0] + 5 * LSB
    write(tmp_path / "dc_data.txt", time, columns, conversions.COLUMNS)
    data = measure.read_wrdata(tmp_path / "dc_data.txt", conversions.COLUMNS)
    if fails:
        with pytest.raises(measure.BenchError, match="moved"):
            conversions.read(data, VDD, LSB)
    else:
        assert len(conversions.read(data, VDD, LSB)) == len(LEVELS)

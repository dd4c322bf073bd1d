import numpy as np
import pytest

from bidbranch import calibration, linearity, model, weights

NOMINAL = weights.load()
GAIN = 2 * calibration.nominal_scale(NOMINAL).sum()


def density_of(transfer):
    """Linearity of an ideal quantizer fed through transfer (input LSB to output LSB)."""
    inputs, step = linearity.ramp()
    return linearity.code_density(linearity.output_code(transfer(inputs)), inputs[0] - step / 2, step)


def test_output_code_floors_and_clamps():
    codes = linearity.output_code([-600.0, -512.0, -0.001, 0.0, 0.999, 511.0, 600.0])
    assert codes.tolist() == [0, 0, 511, 512, 512, 1023, 1023]


def test_ideal_quantizer_is_linear():
    found = density_of(lambda inputs: inputs)
    assert found.worst_dnl < 1e-9 and found.worst_inl < 1e-9
    assert abs(found.offset_lsb) < 1e-9 and abs(found.gain_error) < 1e-12
    assert found.transitions[0] == pytest.approx(-511.0) and found.transitions[-1] == pytest.approx(511.0)
    assert found.missing.size == 0


def test_planted_missing_code():
    inputs, step = linearity.ramp()
    codes = linearity.output_code(inputs)
    codes[codes == 300] = 301
    found = linearity.code_density(codes, inputs[0] - step / 2, step)
    assert found.missing.tolist() == [300]
    assert found.dnl[300 - 1] == pytest.approx(-1.0)
    assert found.dnl[301 - 1] == pytest.approx(1.0)
    assert found.inl[301 - 1] == pytest.approx(-1.0)
    assert found.worst_inl == pytest.approx(1.0)


def test_known_offset_and_gain_error():
    shifted = density_of(lambda inputs: inputs + 2.0)
    assert shifted.offset_lsb == pytest.approx(2.0, abs=1 / 32)
    assert abs(shifted.gain_error) < 1e-3
    steep = density_of(lambda inputs: 1.01 * inputs)
    assert steep.gain_error == pytest.approx(0.01, rel=0.01)
    assert abs(steep.offset_lsb) < 1 / 32
    assert steep.worst_inl < 0.05


def test_bow_reads_as_inl_against_the_end_line():
    # A quadratic bow of 3 LSB at mid-scale over the end transitions
    found = density_of(lambda inputs: inputs + 3.0 * (1 - (inputs / 511.0) ** 2))
    assert found.worst_inl == pytest.approx(3.0, abs=0.1)
    assert found.offset_lsb == pytest.approx(0.0, abs=0.1)


def test_fixed_point_loop_holds_its_grid():
    parts = model.draw(model.Parameters.typical(), 2, seed=5)
    inputs, slope = model.sine(4 * calibration.RECORD)
    signs_a, signs_b = model.convert_signs(parts, inputs, 7, slope)
    coarse = calibration.start(NOMINAL, 2)
    calibration.calibrate(signs_a, signs_b, coarse, GAIN, fraction_bits=12)
    grid = np.concatenate([coarse.weights_a, coarse.weights_b, coarse.delta[:, None]], axis=1) * 2**12
    assert np.array_equal(grid, np.round(grid))

    floating = calibration.start(NOMINAL, 2)
    calibration.calibrate(signs_a, signs_b, floating, GAIN)
    fine = calibration.start(NOMINAL, 2)
    calibration.calibrate(signs_a, signs_b, fine, GAIN, fraction_bits=40)
    assert np.allclose(fine.weights_a, floating.weights_a, atol=1e-8)
    assert np.allclose(fine.delta, floating.delta, atol=1e-8)
    assert not np.allclose(coarse.weights_a, floating.weights_a, atol=1e-6)


def reference_loop(signs_a, signs_b, weights_a, weights_b, delta):
    """Eqs. 14 to 16 with the skip, record and anchor rules, one conversion at a time, for one part."""
    weights_all = np.concatenate([weights_a, weights_b])
    for first in range(0, len(signs_a), calibration.RECORD):
        record = slice(first, first + calibration.RECORD)
        levels = signs_b[record] @ weights_all[12:]
        if levels.max() - levels.min() < calibration.MIN_SPAN_LSB:
            continue
        for sign_a, sign_b in zip(signs_a[record], signs_b[record]):
            if abs(sign_a.sum()) == 12 or abs(sign_b.sum()) == 12:
                continue
            row = np.concatenate([sign_a, -sign_b]).astype(float)
            error = row @ weights_all - delta
            weights_all = weights_all - calibration.MU_WEIGHT * error * row
            delta = delta + calibration.MU_DELTA * error
            factor = GAIN / weights_all.sum()
            weights_all, delta = weights_all * factor, delta * factor
    return weights_all[:12], weights_all[12:], delta


def test_float_loop_matches_a_plain_loop():
    parts = model.draw(model.Parameters.typical(), 1, seed=5)
    inputs, slope = model.sine(2 * calibration.RECORD)
    signs_a, signs_b = model.convert_signs(parts, inputs, 7, slope)
    estimate = calibration.start(NOMINAL, 1)
    calibration.calibrate(signs_a, signs_b, estimate, GAIN)
    start = calibration.nominal_scale(NOMINAL)
    weights_a, weights_b, delta = reference_loop(signs_a[0], signs_b[0], start, start, NOMINAL["delta"])
    assert np.allclose(estimate.weights_a[0], weights_a, atol=1e-9)
    assert np.allclose(estimate.weights_b[0], weights_b, atol=1e-9)
    assert estimate.delta[0] == pytest.approx(delta, abs=1e-9)
    assert not np.allclose(weights_a, start, atol=1e-3)


def test_integer_bits_include_the_sign():
    assert linearity.integer_bits(273.0) == 10
    assert linearity.integer_bits(40.0) == 7
    assert linearity.integer_bits(1200.0) == 12


def test_summary_keeps_the_sign_of_the_extremes():
    low = density_of(lambda inputs: inputs - 1.5)
    high = density_of(lambda inputs: 1.02 * inputs + 0.5)
    rows = linearity.summary([low, high])
    typical, lowest, highest = rows["offset_lsb"]
    assert lowest == pytest.approx(-1.5, abs=1 / 32) and highest == pytest.approx(0.5, abs=1 / 32)
    assert typical == pytest.approx(1.0, abs=1 / 32)
    assert rows["gain_error_pct"][2] == pytest.approx(2.0, rel=0.01)


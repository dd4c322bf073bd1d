import dataclasses
import json
import math

import numpy as np
import pytest

from bidbranch import calibration, model, weights

NOMINAL = weights.load()
TYPICAL = model.Parameters.typical()
GAIN = 2 * calibration.nominal_scale(NOMINAL).sum()


def calibrate_on(estimate, parts, conversions, first=0, seed=1, amplitude_dbfs=-1.0, level=None, **options):
    """Run the loop over a sine (or a steady level) in chunks, as the model bench does."""
    done = 0
    while done < conversions:
        size = min(model.CHUNK, conversions - done)
        if level is None:
            inputs, slope = model.sine(size, amplitude_dbfs, first=first + done)
        else:
            inputs, slope = np.full(size, level), None
        signs_a, signs_b = model.convert_signs(parts, inputs, seed + done, slope)
        calibration.calibrate(signs_a, signs_b, estimate, GAIN, **options)
        done += size


def calibrated(parameters=TYPICAL, count=8, seed=3, conversions=50_000, **draw_options):
    parts = model.draw(parameters, count, seed, **draw_options)
    estimate = calibration.start(NOMINAL, count)
    calibrate_on(estimate, parts, conversions)
    return parts, estimate


def decision_threshold(level, decision):
    """The input at which the given decision (1 to 12) of branch B balances, on the nominal search that
    the level takes."""
    scale = calibration.nominal_scale(NOMINAL)
    dac = 0.0
    for step in range(decision - 1):
        dac += scale[step] if level > dac else -scale[step]
    return dac


# PARTS
def test_typical_part_without_mismatch_has_the_nominal_weights():
    part = model.draw(TYPICAL, 1, seed=1, mismatch=False)
    assert np.allclose(part.weights_a[0], NOMINAL["steps"], rtol=1e-9)
    assert np.allclose(part.weights_b[0], NOMINAL["steps"], rtol=1e-9)
    assert part.delta[0] == pytest.approx(NOMINAL["delta"], rel=1e-9)
    assert np.allclose(part.constant_a, 0) and part.gain_a[0] == pytest.approx(1.0)


def test_parameters_are_saved_and_read_back(tmp_path):
    TYPICAL.save(tmp_path / "parameters.json")
    assert model.Parameters.load(tmp_path / "parameters.json") == TYPICAL


def test_parameters_saved_before_the_coupling_read_back_uncoupled(tmp_path):
    data = dataclasses.asdict(TYPICAL)
    del data["cross"], data["coupling"]
    (tmp_path / "parameters.json").write_text(json.dumps(data))
    assert model.Parameters.load(tmp_path / "parameters.json") == TYPICAL


def test_weight_spread_follows_the_kit_area_law():
    # Step 9 has four unit plates of 1.3225 um2 and 1% / sqrt(area) each, so its weight, their mean,
    # spreads by half of one plate's sigma.
    parts = model.draw(TYPICAL, 4000, seed=2)
    unit = model.CAP_MISMATCH / math.sqrt(1.15 * 1.15)
    spread = np.std(parts.weights_a[:, 8]) / NOMINAL["steps"][8]
    assert spread == pytest.approx(unit / 2, rel=0.15)


def test_offsets_and_skew_follow_their_parameters():
    parts = model.draw(dataclasses.replace(TYPICAL, offset_sigma_v=2e-3), 4000, seed=4)
    lsb = TYPICAL.lsb_volts()
    assert np.std(parts.shift_a) * lsb == pytest.approx(2e-3, rel=0.1)
    assert np.std(parts.shift_a - parts.shift_b) * lsb == pytest.approx(math.sqrt(2) * 2e-3, rel=0.1)
    assert set(np.round(np.abs(parts.skew) * 1e12)) == {185.0}
    assert 0.4 < np.mean(parts.skew > 0) < 0.6


def test_each_branch_has_its_own_input_gain():
    parts = model.draw(TYPICAL, 4000, seed=4)
    assert np.std(parts.gain_a - parts.gain_b) > 1e-4
    assert abs(np.corrcoef(parts.gain_a, parts.gain_b)[0, 1]) < 0.1


def test_branch_skew_moves_a_only_by_slope_times_skew():
    part = model.draw(TYPICAL, 2, seed=1, mismatch=False)
    part.skew[:] = [185e-12, -185e-12]
    levels = np.linspace(-300.3, 300.3, 41)
    slope = np.full_like(levels, 2e10)   # 3.7 LSB over 185 ps
    still = calibration.start(NOMINAL, 2)
    steady = [calibration.codes(signs, still.weights_a) for signs in model.convert_signs(part, levels, 1, noise=False)]
    moving = [calibration.codes(signs, still.weights_a) for signs in model.convert_signs(part, levels, 1, slope, noise=False)]
    assert np.array_equal(moving[1], steady[1])
    shift = (moving[0] - steady[0]).mean(axis=1)
    assert shift == pytest.approx([3.7, -3.7], abs=0.3)


def test_settled_share_of_eq_17():
    share = model.settled_share(model.PERIOD)
    assert share[0].sum() == 0
    assert share[1, 0] == pytest.approx(1 - math.exp(-model.SETTLE / model.PERIOD))
    assert share[3, 0] == pytest.approx(1 - math.exp(-(2 * model.PERIOD + model.SETTLE) / model.PERIOD))
    assert share[3, 3] == 0


def test_unsettled_step_leaves_the_dac_short():
    # At tau = SETTLE / 2 step 1 has moved 1 - exp(-2) of its 273 LSB, about 236 LSB, by decision 2.
    # An input of 250 LSB is then above the DAC level, where a settled step would put it below.
    settled = model.draw(TYPICAL, 1, seed=1, mismatch=False)
    slow = model.draw(dataclasses.replace(TYPICAL, tau=model.SETTLE / 2), 1, seed=1, mismatch=False)
    assert model.convert(settled, np.array([250.0]), seed=1, noise=False)[1][0, 0, :2].tolist() == [1, 0]
    assert model.convert(slow, np.array([250.0]), seed=1, noise=False)[1][0, 0, :2].tolist() == [1, 1]
    assert model.convert(slow, np.array([230.0]), seed=1, noise=False)[1][0, 0, :2].tolist() == [1, 0]


def test_slow_settling_moves_the_codes():
    quick = model.draw(TYPICAL, 1, seed=1, mismatch=False)
    slow = model.draw(dataclasses.replace(TYPICAL, tau=model.SETTLE / 2), 1, seed=1, mismatch=False)
    levels = np.linspace(-480, 480, 97)
    bits_quick = model.convert(quick, levels, seed=1, noise=False)[1][0]
    bits_slow = model.convert(slow, levels, seed=1, noise=False)[1][0]
    assert not np.array_equal(bits_quick, bits_slow)


# COUPLED TOPS
def coupled(parasitic_n=0.16e-12, coupling=258e-15):
    """The typical part with couplings like the drawn array's: about 0.01 fF a unit from every plate to the
    other side's top, 11 and 5.5 fF from the Cs plates, and 258 fF between the tops."""
    cross = {net: 0.0045 * value for net, (value, _) in TYPICAL.capacitors.items()}
    cross.update(vs_p=11e-15, vs_n=5.5e-15)
    return dataclasses.replace(TYPICAL, cross=cross, coupling=coupling, parasitic_n=parasitic_n)


def solved(parameters, rises):
    """v(top_n) - v(top_p) after the given bottom nets rise by the given volts, from a direct solve of
    the charge balance on both floating tops."""
    to_top = {}
    for net, (value, _) in parameters.capacitors.items():
        other = parameters.cross[net]
        to_top[net] = np.array([value, other] if model.side_of(net) == "p" else [other, value])
    total = sum(to_top.values()) + [parameters.parasitic_p, parameters.parasitic_n]
    coupling = parameters.coupling
    matrix = np.array([[total[0] + coupling, -coupling], [-coupling, total[1] + coupling]])
    charge = sum(volts * to_top[net] for net, volts in rises.items() if net in to_top)
    rise_p, rise_n = np.linalg.solve(matrix, charge)
    return rise_n - rise_p


def solved_lsb(parameters):
    gain = (solved(parameters, {"vs_n": 1.0}) - solved(parameters, {"vs_p": 1.0})) / 2
    return gain * parameters.vref / 512


def test_coupled_parameters_are_saved_and_read_back(tmp_path):
    parameters = coupled(parasitic_n=0.2e-12)
    parameters.save(tmp_path / "parameters.json")
    assert model.Parameters.load(tmp_path / "parameters.json") == parameters


def test_coupling_of_symmetric_tops_divides_the_gain_by_ct_plus_twice_cx():
    symmetric = dataclasses.replace(TYPICAL, coupling=258e-15)
    cs, ct = TYPICAL.capacitors["vs_p"][0], TYPICAL.top_capacitance("p")
    assert TYPICAL.input_gain() == pytest.approx(cs / ct, rel=1e-12)
    assert symmetric.input_gain() == pytest.approx(cs / (ct + 2 * 258e-15), rel=1e-12)


def test_coupled_part_has_the_weights_of_a_direct_solve():
    parameters = coupled(parasitic_n=0.2e-12)
    part = model.draw(parameters, 1, seed=1, mismatch=False)
    lsb, vref = solved_lsb(parameters), parameters.vref
    for step in range(1, model.STEPS + 1):
        up = -solved(parameters, {f"p_l{step}": vref, f"n_h{step}": -vref})
        down = solved(parameters, {f"p_h{step}": -vref, f"n_l{step}": vref})
        assert part.weights_a[0, step - 1] == pytest.approx((up + down) / 2 / lsb, rel=1e-9)
        assert part.constant_a[0, step - 1] == pytest.approx((up - down) / 2 / lsb, rel=1e-9, abs=1e-9)
    assert part.delta[0] == pytest.approx(solved(parameters, {"p_dh": -vref, "n_dl": vref}) / lsb, rel=1e-9)
    assert part.gain_a[0] == pytest.approx(1.0)


def test_common_mode_shift_of_an_asymmetric_part_is_that_of_a_direct_solve():
    # Sampling ends with both Cs plates falling from the common mode to ground. The shift of the
    # uncoupled formula, (Cs_p/Ct_p - Cs_n/Ct_n) times the common mode, is well off here.
    parameters = coupled(parasitic_n=0.2e-12)
    part = model.draw(parameters, 1, seed=1, mismatch=False)
    level = model.COMMON_MODE * parameters.vref
    shift = solved(parameters, {"vs_p": -level, "vs_n": -level}) / solved_lsb(parameters)
    assert part.shift_a[0] == pytest.approx(shift, rel=1e-9) and part.shift_b[0] == pytest.approx(shift, rel=1e-9)
    uncoupled = (parameters.capacitors["vs_p"][0] / parameters.top_capacitance("p")
                 - parameters.capacitors["vs_n"][0] / parameters.top_capacitance("n")) * level / solved_lsb(parameters)
    assert abs(uncoupled - shift) > 1.0


def test_mismatch_draw_scales_the_cross_capacitance_with_its_own(monkeypatch):
    parameters = coupled()
    drawn = []
    solve = model._branch
    monkeypatch.setattr(model, "_branch", lambda parameters, capacitors, cross, switched:
                        drawn.append((capacitors, cross)) or solve(parameters, capacitors, cross, switched))
    model.draw(parameters, 50, seed=6)
    branches = [(capacitors, cross) for capacitors, cross in drawn if np.size(capacitors["vs_p"]) == 50]
    assert len(branches) == 2
    for capacitors, cross in branches:
        for net, (value, _) in parameters.capacitors.items():
            assert np.allclose(cross[net] / capacitors[net], parameters.cross[net] / value, rtol=1e-12)
        assert np.std(capacitors["p_h9"]) / parameters.capacitors["p_h9"][0] > 0.002


# CONVERSION
def test_a_raw_one_means_the_input_is_above_the_dac_level():
    part = model.draw(TYPICAL, 1, seed=1, mismatch=False)
    bits_a, bits_b = model.convert(part, np.array([100.3, -100.3]), seed=1, noise=False)
    assert bits_b[0, 0, 0] == 1 and bits_b[0, 1, 0] == 0
    codes = [calibration.codes(calibration.signs(bits), calibration.start(NOMINAL).weights_a) for bits in (bits_a, bits_b)]
    assert codes[1][0] == pytest.approx([100.3, -100.3], abs=NOMINAL["last"])
    assert (codes[0] - codes[1])[0] == pytest.approx([NOMINAL["delta"]] * 2, abs=2 * NOMINAL["last"] + 0.1)


def test_bits_are_int8():
    part = model.draw(TYPICAL, 3, seed=1)
    bits_a, bits_b = model.convert(part, np.zeros(10), seed=1)
    assert bits_a.dtype == np.int8 and bits_a.shape == (3, 10, 12) and set(np.unique(bits_b)) <= {0, 1}


def test_comparator_noise_toggles_a_balanced_decision():
    part = model.draw(dataclasses.replace(TYPICAL, noise_v=200e-6), 1, seed=1, mismatch=False)
    level = decision_threshold(100.0, 10)
    bits = model.convert(part, np.full(4000, level), seed=5)[1][0]
    assert 0.3 < bits[:, 9].mean() < 0.7
    assert np.all(bits[:, 0] == 1)


def test_sine_is_minus_one_dbfs():
    level, slope = model.sine(model.TEST_LENGTH)
    assert np.max(np.abs(level)) == pytest.approx(512 * 10 ** (-1 / 20), rel=1e-4)
    assert np.max(np.abs(slope)) == pytest.approx(512 * 10 ** (-1 / 20) * 2 * math.pi * model.TEST_BIN / model.TEST_LENGTH * 1e6, rel=1e-3)


# CALIBRATION LOOP
def test_step_sizes_are_the_papers():
    assert calibration.MU_WEIGHT == 2.0**-10 and calibration.MU_DELTA == 2.0**-12


def test_output_is_half_of_a_minus_delta_plus_b():
    estimate = calibration.Estimate(np.full((1, 12), 2.0), np.full((1, 12), 1.0), np.array([3.0]))
    signs_a = np.ones((1, 1, 12), dtype=np.int8)
    signs_b = -np.ones((1, 1, 12), dtype=np.int8)
    assert calibration.output(signs_a, signs_b, estimate)[0, 0] == pytest.approx((24.0 - 3.0 - 12.0) / 2)


def test_calibration_record_keys_and_worst_draw():
    results, estimate, parts = model.calibrate_on_sine(TYPICAL, parts=3, seed=2, conversions=4096, snapshots=(2048,))
    assert sorted(results) == [0, 2048, 4096]
    assert all(len(values) == 3 for values in results.values()) and estimate.parts == 3 and parts.count == 3


def test_calibration_does_not_lose_sndr_on_a_typical_population():
    parts = model.draw(TYPICAL, 8, seed=3)
    estimate = calibration.start(NOMINAL, 8)
    before = model.sndr(parts, estimate, 0, seed=9)
    calibrate_on(estimate, parts, 50_000)
    after = model.sndr(parts, estimate, 0, seed=9)
    assert after.min() >= 56 and np.all(after > before - 0.3)


def test_planted_weight_errors_are_recovered():
    planted_a = np.zeros(11)
    planted_a[2] = 3.0
    planted_b = np.zeros(11)
    planted_b[4] = -1.5
    parts, estimate = calibrated(count=4, conversions=100_000, mismatch=False,
                                 weight_errors_a=planted_a, weight_errors_b=planted_b)
    found_a = estimate.weights_a[:, 2] - NOMINAL["steps"][2]
    found_b = estimate.weights_b[:, 4] - NOMINAL["steps"][4]
    assert np.allclose(found_a, 3.0, atol=0.3) and np.allclose(found_b, -1.5, atol=0.3)
    assert model.sndr(parts, estimate, 0, seed=9).min() >= 56


@pytest.mark.parametrize("first", [28.0, 36.0])
def test_delta_converges_from_either_side(first):
    parts = model.draw(TYPICAL, 4, seed=3)
    reference = calibration.start(NOMINAL, 4)
    calibrate_on(reference, parts, 60_000)
    started = calibration.start(NOMINAL, 4, delta=first)
    calibrate_on(started, parts, 60_000)
    assert np.allclose(started.delta, reference.delta, atol=0.2)
    assert np.all(np.abs(reference.delta - first) > 1)


def test_overdriven_stretch_is_skipped():
    # 110% of full scale saturates A while B still converts. Without the skip the loop loses about
    # 10 dB here.
    parts, estimate = calibrated(count=8, conversions=50_000)
    calibrate_on(estimate, parts, 100_000, first=50_000, amplitude_dbfs=20 * math.log10(1.10))
    assert model.sndr(parts, estimate, 0, seed=9).min() >= 56


def test_branch_b_at_its_range_end_is_skipped_as_well():
    # At 125% of full scale B alone reaches its range end near the negative peaks, between about -609
    # and -577 LSB, where A still converts. Without B's half of the skip the loop loses about 17 dB.
    parts, estimate = calibrated(count=8, conversions=50_000)
    inputs, slope = model.sine(4096, 20 * math.log10(1.25))
    signs_a, signs_b = model.convert_signs(parts, inputs, 1, slope)
    b_only = calibration.at_range_end(signs_b) & ~calibration.at_range_end(signs_a)
    assert b_only.sum(axis=1).min() > 0
    calibrate_on(estimate, parts, 100_000, first=50_000, amplitude_dbfs=20 * math.log10(1.25))
    assert model.sndr(parts, estimate, 0, seed=9).min() >= 56


def test_a_saturated_branch_is_not_an_update():
    parts = model.draw(TYPICAL, 2, seed=3)
    estimate = calibration.start(NOMINAL, 2)
    inputs, slope = model.sine(4096, 20 * math.log10(1.10))
    signs_a, signs_b = model.convert_signs(parts, inputs, 1, slope)
    applied = calibration.calibrate(signs_a, signs_b, estimate, GAIN)
    saturated = calibration.at_range_end(signs_a) | calibration.at_range_end(signs_b)
    assert saturated.any(axis=1).all()
    assert np.array_equal(applied, (~saturated).sum(axis=1))


def test_dwell_on_a_decision_threshold_keeps_the_weights():
    # At the design target of 200 uV of comparator noise a steady input on a decision-10 threshold
    # toggles the last decisions. Without the record rule the loop learns a false step there and the
    # next sine loses about 9 dB.
    noisy = dataclasses.replace(TYPICAL, noise_v=200e-6)
    parts, estimate = calibrated(noisy, count=8, conversions=50_000)
    before = model.sndr(parts, estimate, 0, seed=9)
    kept = estimate.copy()
    calibrate_on(estimate, parts, 200_000, first=50_000, level=decision_threshold(100.0, 10))
    after = model.sndr(parts, estimate, 0, seed=9)
    assert after.min() >= 56 and np.all(after > before - 0.5)
    assert np.array_equal(estimate.weights_a, kept.weights_a) and np.array_equal(estimate.delta, kept.delta)


def test_gain_holds_over_a_run_long_enough_to_show_drift(monkeypatch):
    # Loud noise and a large step make the loop's drift toward zero gain show within 150k updates:
    # without the anchor a 486 LSB input then reads over 1 LSB low.
    noisy = dataclasses.replace(TYPICAL, noise_v=1e-3)

    def reading_change():
        parts = model.draw(noisy, 2, seed=3)
        estimate = calibration.start(NOMINAL, 2)
        options = dict(mu_weight=2.0**-8, mu_delta=2.0**-10)
        calibrate_on(estimate, parts, 50_000, **options)

        def reading():
            signs_a, signs_b = model.convert_signs(parts, np.full(8192, 486.0), 99)
            return calibration.output(signs_a, signs_b, estimate).mean(axis=1)

        first = reading()
        calibrate_on(estimate, parts, 150_000, first=50_000, **options)
        return reading() - first

    assert np.all(np.abs(reading_change()) < 0.3)
    monkeypatch.setattr(calibration, "anchor", lambda weights, delta, gain: None)
    assert np.all(reading_change() < -1.0)

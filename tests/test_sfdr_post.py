import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bidbranch import sampler_stimulus as stimulus
from bidbranch import sfdr_post, spectrum, weights
from bidbranch.measure import BenchError, main_guard

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = weights.load()
STEPS = np.asarray(NOMINAL["steps"], float)
LSB = 1.0 / 512
RATIO = 2.39
COMMON = 0.78
# Heavy weight errors, 1.1 LSB on step 1 and 3.0 LSB summed over the steps, about four times the
# largest step deviation that the sampler bench measured. With the whole-unit nominal weights every
# level of the record is even, so a code can sit a whole LSB from its input, and these errors read
# residues of 3.26 to 3.48 LSB, over the 3 LSB guard. The cases stay in as listed misses.
ERROR_A = np.array([1.1, -0.6, 0.4, -0.3, 0.2, 0.1, -0.1, 0.05, 0.0, 0.02, -0.02])
ERROR_B = np.array([-0.9, 0.7, -0.2, 0.3, -0.1, 0.0, 0.1, -0.05, 0.03, 0.0, 0.01])
HEAVY = pytest.param(ERROR_A, ERROR_B, marks=pytest.mark.xfail(
    strict=True, reason="heavy weight errors read a residue over the 3 LSB guard (pending row sfdr_post_heavy_weight_error)"))
# Weight errors of about twice the largest deviation from nominal that the sampler bench measured
# (0.28 LSB on step 1, sampler runs of a clean-clone .ci/run of commit abadbed): they take the SFDR
# built from nominal levels to about 57 dB, and the residue reads 2.27 to 2.50 LSB.
LARGE_A = np.array([0.6, -0.4, 0.2, -0.1, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
LARGE_B = np.array([-0.5, 0.5, -0.2, 0.1, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])


def held_input(k, harmonic_dbc, later=0.0):
    """Held differential input of conversion k in LSB, with a planted third harmonic: the input of
    -SAMPLING_DELAY + later (s) before the sampling edge, shifted by the held offset."""
    t = stimulus.sampling_edge(k) + stimulus.EDGE_DELAY + stimulus.SAMPLING_DELAY - later
    angle = 2 * math.pi * stimulus.FREQUENCY * t
    third = stimulus.AMPLITUDE * 10 ** (harmonic_dbc / 20) * math.sin(3 * angle)
    return (stimulus.AMPLITUDE * math.sin(angle) + third) / LSB + stimulus.HELD_OFFSET


def tops(code, level, steps):
    """top_p and top_n for a DAC code: top_p - top_n = (V_dac - V_in) Cs/Ct."""
    difference = (sfdr_post.signs(code) @ steps - level) * LSB / RATIO
    return COMMON + difference / 2, COMMON - difference / 2


def write_record(path, branch_a_dbc=-200, branch_b_dbc=-200, error_a=0, error_b=0, later_a=0.0, later_b=0.0):
    """Every read point of the bench: the record, then codes A and B of each weight conversion."""
    decisions, _ = stimulus.nominal_codes(NOMINAL)
    reads = [(stimulus.read_time(k), k, bits) for k, bits in enumerate(decisions)]
    flat = {}
    for k, _, code_a, code_b, middle in stimulus.weight_conversions(NOMINAL):
        reads += [(stimulus.flip_read_time(k), k, code_a), (stimulus.read_time(k), k, code_b)]
        flat[k] = middle
    reads.sort(key=lambda read: read[0])
    columns = []
    for dbc, error, later in ((branch_a_dbc, error_a, later_a), (branch_b_dbc, error_b, later_b)):
        pairs = [tops(code, flat[k] if k in flat else held_input(k, dbc, later), STEPS + error) for _, k, code in reads]
        columns += [np.array([pair[0] for pair in pairs]), np.array([pair[1] for pair in pairs])]
    times = np.array([read[0] for read in reads])
    np.savetxt(path, np.column_stack([part for column in columns for part in (times, column)]))


def analyse(path):
    return sfdr_post.analyse(sfdr_post.read_wrdata(path, sfdr_post.COLUMNS), NOMINAL, LSB)


# KNOWN ANSWERS
def test_planted_harmonic_is_measured(tmp_path):
    write_record(tmp_path / "tops.txt", -70, -70)
    _, values, measured = analyse(tmp_path / "tops.txt")
    assert values["ct_cs_a"] == pytest.approx(RATIO, rel=1e-6)
    assert values["ct_cs_b"] == pytest.approx(RATIO, rel=1e-6)
    assert values["sfdr_db"] == pytest.approx(70, abs=0.1)
    assert values["worst_spur_bin"] == 23
    assert values["held_tone_a_dbfs"] == pytest.approx(-1, abs=0.01)
    assert values["held_tone_b_dbfs"] == pytest.approx(-1, abs=0.01)
    assert values["residue_max_lsb"] < 1.5
    assert np.allclose(measured["a"], STEPS, atol=1e-6)
    assert sfdr_post.tone_fault(values) is None


def test_clean_input_gives_a_clean_record(tmp_path):
    write_record(tmp_path / "tops.txt")
    _, values, _ = analyse(tmp_path / "tops.txt")
    assert values["sfdr_db"] > 120


def nominal_level_sfdr(error):
    """SFDR of a clean input when the levels are built from nominal weights, as a check on the planted error."""
    decisions, _ = stimulus.nominal_codes(NOMINAL)
    held = [held_input(k, -200) for k in range(stimulus.LENGTH)]
    actual = sfdr_post.signs(decisions) @ (STEPS + error)
    residue = actual - held
    return spectrum.analyse(sfdr_post.signs(decisions) @ STEPS - residue, 29).sfdr_db


@pytest.mark.parametrize("error_a, error_b", [
    HEAVY,
    (LARGE_A, LARGE_B)])
def test_weight_error_is_measured_and_leaves_the_sfdr(tmp_path, error_a, error_b):
    assert nominal_level_sfdr(error_a) < 66 and nominal_level_sfdr(error_b) < 66
    write_record(tmp_path / "tops.txt", error_a=error_a, error_b=error_b)
    _, values, measured = analyse(tmp_path / "tops.txt")
    assert values["sfdr_db"] > 110
    for name, error in (("a", error_a), ("b", error_b)):
        expected = (STEPS + error) * STEPS.sum() / (STEPS + error).sum()
        assert np.allclose(measured[name], expected, atol=1e-6)


@pytest.mark.parametrize("error_a, error_b", [
    HEAVY,
    (LARGE_A, LARGE_B)])
def test_weight_error_with_a_planted_harmonic(tmp_path, error_a, error_b):
    write_record(tmp_path / "tops.txt", -70, -72, error_a, error_b)
    branch, values, _ = analyse(tmp_path / "tops.txt")
    assert branch == "a"
    assert values["sfdr_db"] == pytest.approx(70, abs=0.1)
    assert values["sfdr_b_db"] == pytest.approx(72, abs=0.1)


@pytest.mark.parametrize("branch_a, branch_b, worst", [(-70, -60, "b"), (-60, -70, "a")])
def test_worse_branch_sets_the_figure(tmp_path, branch_a, branch_b, worst):
    write_record(tmp_path / "tops.txt", branch_a, branch_b)
    branch, values, _ = analyse(tmp_path / "tops.txt")
    assert branch == worst
    assert values["sfdr_db"] == pytest.approx(60, abs=0.1)
    assert values[f"sfdr_{worst}_db"] == pytest.approx(60, abs=0.1)


def test_stimulus_is_a_minus_1_dbfs_sine():
    text = stimulus.stimulus(NOMINAL)
    peaks = [float(match) for match in re.findall(r"sin\(\{vref/2\} \{(-?[0-9.]+)\*vref\}", text)]
    assert len(peaks) == 2
    assert 20 * math.log10(peaks[0] - peaks[1]) == pytest.approx(-1, abs=0.01)


def test_every_step_is_flipped_once_within_the_linear_range():
    conversions = stimulus.weight_conversions(NOMINAL)
    assert sorted(step for _, step, _, _, _ in conversions) == list(range(stimulus.STEPS))
    for k, step, code_a, code_b, middle in conversions:
        assert code_a[step] != code_b[step] and np.array_equal(code_a[:step], code_b[:step])
        assert abs(middle) <= stimulus.AMPLITUDE / stimulus.LSB
        levels = [sfdr_post.signs(code) @ STEPS for code in (code_a, code_b)]
        assert sum(levels) / 2 == pytest.approx(middle)
        assert abs(levels[0] - middle) <= stimulus.RESIDUE_TARGET


def pwl_points(text, name):
    body = re.search(rf"(?ms)^{name} \S+ 0 pwl\((.*?)\)", text)[1]
    return [(float(time) * 1e-9, value) for time, value in re.findall(r"([0-9.]+)n (\S+)", body)]


def test_flat_levels_hold_the_weight_conversions_inputs():
    text = stimulus.stimulus(NOMINAL)
    conversions = stimulus.weight_conversions(NOMINAL)
    positive, negative = pwl_points(text, "vlevelp"), pwl_points(text, "vleveln")
    select = re.search(r"(?m)^vselect select 0 pwl\(0 0 ([0-9.]+)n 0 ([0-9.]+)n 1\)$", text)
    assert select and float(select[1]) * 1e-9 > stimulus.read_time(stimulus.LENGTH - 1)
    assert float(select[2]) * 1e-9 < stimulus.sampling_edge(stimulus.LENGTH) - 50e-9
    for k, *_, middle in conversions:
        edge = stimulus.sampling_edge(k)
        settled = [(p, n) for (time, p), (_, n) in zip(positive, negative) if time < edge - 50e-9][-1]
        later = [time for time, _ in positive if time > edge]
        value = [float(re.fullmatch(r"\{vref/2([-+][0-9.]+)\*vref\}", part)[1]) for part in settled]
        assert (value[0] - value[1]) * stimulus.VREF / stimulus.LSB == pytest.approx(middle, abs=1e-4)
        assert not later or min(later) > stimulus.read_time(k)
    assert "bsrcp srcp 0 v=v(sinep)+v(select)*(v(levelp)-v(sinep))" in text


def test_record_codes_are_the_nearest_levels():
    # nearest to the input plus the held offset
    codes, levels = stimulus.nominal_codes(NOMINAL)
    every = sfdr_post.signs(stimulus.all_codes()) @ STEPS
    for k, (code, level) in enumerate(zip(codes, levels)):
        target = stimulus.ideal_input(k) / stimulus.LSB + stimulus.HELD_OFFSET
        assert sfdr_post.signs(code) @ STEPS == pytest.approx(level)
        assert abs(level - target) == pytest.approx(np.abs(every - target).min())


def test_held_delay_and_branch_skew_come_from_the_tone_phase(tmp_path):
    write_record(tmp_path / "tops.txt", -70, -70, later_b=0.4e-9)
    _, values, _ = analyse(tmp_path / "tops.txt")
    assert values["held_delay_a_ns"] == pytest.approx(-stimulus.SAMPLING_DELAY * 1e9, abs=1e-3)
    assert values["held_delay_b_ns"] == pytest.approx(-stimulus.SAMPLING_DELAY * 1e9 + 0.4, abs=1e-3)
    assert values["branch_skew_ps"] == pytest.approx(-400, abs=1)
    assert values["sfdr_db"] == pytest.approx(70, abs=0.1)


def test_refused_residue_names_the_held_delay(tmp_path):
    write_record(tmp_path / "tops.txt", later_a=2.5e-9)
    delay = -stimulus.SAMPLING_DELAY * 1e9
    with pytest.raises(BenchError, match=rf"input of {delay + 2.5:.2f} ns \(A\) and {delay:.2f} ns \(B\) before the "
                                         rf"sampling edge, and the codes assume {delay:.2f} ns"):
        analyse(tmp_path / "tops.txt")


# FAULTS THAT MUST FAIL
def test_deck_runs_past_the_last_read():
    stop = re.search(r"(?m)^\.tran \S+ ([0-9.]+)u$", (ROOT / "benches" / "sampler.sp").read_text())
    last = max(stimulus.read_time(k) for k, _, _, _ in stimulus.weight_plan(NOMINAL))
    assert last < float(stop[1]) * 1e-6


@pytest.mark.parametrize("dbfs", [-7, -1.2])
def test_stimulus_at_another_level_fails(tmp_path, monkeypatch, capsys, dbfs):
    monkeypatch.setattr(stimulus, "AMPLITUDE", stimulus.VREF * 10 ** (dbfs / 20))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    try:
        write_record(tmp_path / sfdr_post.DATA, -70, -70)
    except ValueError:
        # No weight plan fits this level, so the post can't rebuild the stimulus either.
        assert main_guard(sfdr_post.main) == 1
        assert "sfdr_db" not in capsys.readouterr().out
        return
    main_guard(sfdr_post.main)
    out = capsys.readouterr().out
    assert f"held a tone of {dbfs:.2f} dBFS" in out
    assert "sfdr_db = 0\n" in out
    assert float(re.search(r"held_tone_a_dbfs = (\S+)", out)[1]) == pytest.approx(dbfs, abs=0.01)


@pytest.mark.parametrize("tone_a, tone_b, branch", [(-1.0, -1.15, "B"), (-0.85, -1.0, "A"), (-1.09, -0.91, None)])
def test_held_tone_of_either_branch_is_bounded(tone_a, tone_b, branch):
    fault = sfdr_post.tone_fault({"held_tone_a_dbfs": tone_a, "held_tone_b_dbfs": tone_b})
    assert (fault is None) if branch is None else fault.startswith(f"branch {branch} held a tone")


def test_swapped_top_plates_are_refused(tmp_path):
    write_record(tmp_path / "tops.txt", -70, -70)
    table = np.loadtxt(tmp_path / "tops.txt")
    table[:, [1, 3]] = table[:, [3, 1]]
    np.savetxt(tmp_path / "tops.txt", table)
    with pytest.raises(BenchError, match="swapped"):
        analyse(tmp_path / "tops.txt")


def test_stuck_step_is_refused(tmp_path):
    error = np.zeros(stimulus.STEPS)
    error[4] = -STEPS[4]
    write_record(tmp_path / "tops.txt", error_b=error)
    with pytest.raises(BenchError, match="step 5"):
        analyse(tmp_path / "tops.txt")


def test_residue_beyond_the_linear_range_is_refused(tmp_path):
    write_record(tmp_path / "tops.txt", -70, -70)
    table = np.loadtxt(tmp_path / "tops.txt")
    table[:10, 1] += 4 * LSB / RATIO
    np.savetxt(tmp_path / "tops.txt", table)
    with pytest.raises(BenchError, match="residue"):
        analyse(tmp_path / "tops.txt")


def test_record_without_the_weight_conversions_is_refused(tmp_path):
    write_record(tmp_path / "tops.txt", -70, -70)
    np.savetxt(tmp_path / "tops.txt", np.loadtxt(tmp_path / "tops.txt")[:70])
    with pytest.raises(BenchError, match="misses"):
        analyse(tmp_path / "tops.txt")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VREF="1.0")
    return subprocess.run([sys.executable, "-m", "bidbranch.sfdr_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("error_a, error_b", [
    HEAVY,
    (LARGE_A, LARGE_B)])
def test_post_prints_the_figures(tmp_path, error_a, error_b):
    write_record(tmp_path / sfdr_post.DATA, -70, -65, error_a, error_b)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "sfdr_db = 65" in done.stdout


def test_missing_record_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "sfdr_db" not in done.stdout


def test_garbled_record_fails(tmp_path):
    (tmp_path / sfdr_post.DATA).write_text("0 0.78 0 0.78\nnot a number\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "sfdr_db" not in done.stdout

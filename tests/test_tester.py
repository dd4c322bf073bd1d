import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bidbranch import calibration, measure, model, model_dump, reconstruct, scan_dump, tester, weights
from converter_record import LSB, VDD, record, write

ROOT = Path(__file__).resolve().parent.parent
SCAN_DUMP = ROOT / "tests" / "cases" / "scan_dump_typ.txt"
NOMINAL = weights.load()
SCALE = calibration.nominal_scale(NOMINAL)
OLD_NOMINAL = "written for the perimeter-weighted nominal weights of the schematic array (pending row tester_cases_on_old_nominal)"
CONVERSIONS = 32_000
MODEL_CONVERSIONS = 40_000


def searched_part(conversions=CONVERSIONS, errors_a=None, errors_b=None, noise=0.25, seed=3):
    """Bits of an ideal search of a -1 dBFS sine with planted analog weight errors (LSB per decision)."""
    rng = np.random.default_rng(seed)
    levels = 512 * 10 ** (-1 / 20) * np.sin(2 * np.pi * 0.1234567 * np.arange(conversions))
    analog_a = SCALE + (np.zeros(12) if errors_a is None else errors_a)
    analog_b = SCALE + (np.zeros(12) if errors_b is None else errors_b)
    signs_a = tester.search(levels + NOMINAL["delta"] + 0.7, analog_a, noise, rng)
    signs_b = tester.search(levels - 0.4, analog_b, noise, rng)
    return (signs_a > 0).astype(np.int8), (signs_b > 0).astype(np.int8)


def run_tester(*arguments):
    return subprocess.run([sys.executable, "-m", "bidbranch.tester", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def run_make(action, dump=None, **variables):
    if dump is not None:
        variables["DUMP"] = dump
    return subprocess.run(["make", "-s", action, *(f"{name}={value}" for name, value in variables.items())],
                          cwd=ROOT, capture_output=True, text=True)


def short_dump(path, lines, comments=("test dump",)):
    path.write_text("".join(f"# {comment}\n" for comment in comments) + "".join(f"{line}\n" for line in lines))
    return path


GOOD_LINE = "101010101010" + "010101010101"


# READING A DUMP
def test_write_and_read_back(tmp_path):
    bits_a, bits_b = searched_part(50)
    tester.write_dump(tmp_path / "d.txt", bits_a, bits_b, ["generator line", "second comment"])
    dump = tester.read_dump(tmp_path / "d.txt")
    assert dump.header_line == 3 and dump.last_line == 53
    assert np.array_equal(dump.bits_a, bits_a) and np.array_equal(dump.bits_b, bits_b)
    assert (tmp_path / "d.txt").read_text().split("\n")[2] == tester.HEADER


def test_a_comes_first_on_each_line(tmp_path):
    tester.write_dump(tmp_path / "d.txt", np.ones((1, 12)), np.zeros((1, 12)))
    assert (tmp_path / "d.txt").read_text().split("\n")[1] == "1" * 12 + "0" * 12


GARBLED = {
    "header missing": ([GOOD_LINE, GOOD_LINE], 2, "header"),
    "format unknown": (["format=bidbranch-bits-2 polarity=1-above order=A,B", GOOD_LINE], 2, "format=bidbranch-bits-2"),
    "polarity inverted": (["format=bidbranch-bits-1 polarity=1-below order=A,B", GOOD_LINE], 2, "polarity=1-below"),
    "order B first": (["format=bidbranch-bits-1 polarity=1-above order=B,A", GOOD_LINE], 2, "order=B,A"),
    "key missing": (["format=bidbranch-bits-1 order=A,B", GOOD_LINE], 2, "polarity=(missing)"),
    "key unknown": ([tester.HEADER + " clock=16M", GOOD_LINE], 2, "clock (unknown)"),
    "not key=value": (["bidbranch bits", GOOD_LINE], 2, "header"),
    "short line": ([tester.HEADER, GOOD_LINE, GOOD_LINE[:-1]], 4, "23 characters"),
    "long line": ([tester.HEADER, GOOD_LINE + "0", GOOD_LINE], 3, "25 characters"),
    "empty line": ([tester.HEADER, GOOD_LINE, "", GOOD_LINE], 4, "0 characters"),
    "a 2": ([tester.HEADER, GOOD_LINE[:5] + "2" + GOOD_LINE[6:]], 3, "'2'"),
    "a space": ([tester.HEADER, GOOD_LINE[:23] + " "], 3, "' '"),
    "comment after the header": ([tester.HEADER, GOOD_LINE, "# late comment" + "0" * 10], 4, "'#'"),
    "no conversion": ([tester.HEADER], 2, "no conversion"),
    "only comments": ([], 1, "ends before the header"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_dump_names_the_line(tmp_path, case):
    lines, number, words = GARBLED[case]
    path = short_dump(tmp_path / "d.txt", lines)
    with pytest.raises(tester.DumpError) as caught:
        tester.read_dump(path)
    assert str(caught.value).startswith(f"{path}:{number}: ")
    assert words in str(caught.value)


def test_missing_dump_fails(tmp_path):
    with pytest.raises(tester.DumpError, match="can't be read"):
        tester.read_dump(tmp_path / "none.txt")


def test_too_few_conversions(tmp_path):
    bits_a, bits_b = searched_part(tester.MIN_CONVERSIONS - 1)
    tester.write_dump(tmp_path / "d.txt", bits_a, bits_b)
    with pytest.raises(tester.DumpError, match=f"{tmp_path / 'd.txt'}:{tester.MIN_CONVERSIONS}: .*too few"):
        tester.fit(tester.read_dump(tmp_path / "d.txt"), NOMINAL)


def test_steady_input_is_a_dead_part(tmp_path):
    # Every line is the same, so no record spans the 512 LSB that an update needs.
    levels = np.full(tester.MIN_CONVERSIONS, 100.3)
    bits_a = np.array([reconstruct.search(100.3, NOMINAL, NOMINAL["delta"])] * len(levels))
    bits_b = np.array([reconstruct.search(100.3, NOMINAL)] * len(levels))
    tester.write_dump(tmp_path / "d.txt", bits_a, bits_b)
    with pytest.raises(tester.DeadPart, match="every conversion gave the same decisions [01]{24}, so the loop never updated"):
        tester.fit(tester.read_dump(tmp_path / "d.txt"), NOMINAL)


def test_input_that_moves_too_little_of_the_time_is_refused(tmp_path):
    # Ten records of a sine update the weights, and the steady input after them does not.
    bits_a, bits_b = searched_part(10 * calibration.RECORD)
    steady_a = np.array([reconstruct.search(100.3, NOMINAL, NOMINAL["delta"])] * tester.MIN_CONVERSIONS)
    steady_b = np.array([reconstruct.search(100.3, NOMINAL)] * tester.MIN_CONVERSIONS)
    tester.write_dump(tmp_path / "d.txt", np.vstack([bits_a, steady_a]), np.vstack([bits_b, steady_b]))
    with pytest.raises(tester.DumpError, match=f"only {10 * calibration.RECORD} of .* updated the weights"):
        tester.fit(tester.read_dump(tmp_path / "d.txt"), NOMINAL)


# FIT
def test_swapped_branches_refused(tmp_path):
    bits_a, bits_b = searched_part(tester.MIN_CONVERSIONS)
    tester.write_dump(tmp_path / "d.txt", bits_b, bits_a, ["first comment"])
    with pytest.raises(tester.DumpError) as caught:
        tester.fit(tester.read_dump(tmp_path / "d.txt"), NOMINAL)
    figure = float(re.search(r"is (-?[0-9.]+) LSB", str(caught.value))[1])
    assert str(caught.value).startswith(f"{tmp_path / 'd.txt'}:2: the branches are swapped")
    assert figure == pytest.approx(-NOMINAL["delta"] - 1.1, abs=1.0)


def test_mean_difference_is_delta_in_order(tmp_path):
    bits_a, bits_b = searched_part(2000)
    tester.write_dump(tmp_path / "d.txt", bits_a, bits_b)
    assert tester.mean_difference(tester.read_dump(tmp_path / "d.txt"), NOMINAL) == pytest.approx(NOMINAL["delta"] + 1.1, abs=0.5)


def test_planted_errors_recovered_from_searched_part(tmp_path):
    # The errors sum to zero, so the gain anchor leaves the other weights where they were.
    errors_a = np.zeros(12)
    errors_b = np.zeros(12)
    errors_a[[0, 2]] = [2.0, -1.0]
    errors_b[[1, 3]] = [-1.5, 0.5]
    tester.write_dump(tmp_path / "clean.txt", *searched_part())
    tester.write_dump(tmp_path / "planted.txt", *searched_part(errors_a=errors_a, errors_b=errors_b))
    reference = tester.fit(tester.read_dump(tmp_path / "clean.txt"), NOMINAL)
    result = tester.fit(tester.read_dump(tmp_path / "planted.txt"), NOMINAL)
    assert result.applied == CONVERSIONS and result.skipped == 0
    assert np.abs(result.weights_a - reference.weights_a - errors_a).max() < 0.2
    assert np.abs(result.weights_b - reference.weights_b - errors_b).max() < 0.2


# SCREEN
def made_fit(delta=NOMINAL["delta"], errors_a=None, errors_b=None, epsilon=0.45):
    estimate = calibration.start(NOMINAL, delta=delta)
    estimate.weights_a[0] += 0 if errors_a is None else errors_a
    estimate.weights_b[0] += 0 if errors_b is None else errors_b
    return tester.Fit(estimate, CONVERSIONS, CONVERSIONS, delta, epsilon)


@pytest.mark.parametrize("delta, passed", [(23.5, False), (24.5, True), (32.6, True), (39.5, True), (40.5, False), (-32.6, False)])
def test_delta_window(delta, passed):
    assert tester.screen(made_fit(delta=delta), NOMINAL).delta_ok is passed


def test_redundancy_of_the_architecture_step_set():
    # The example step set of the range and redundancy budget, and its table
    steps = np.array([272, 144, 72, 40, 22, 12, 6, 4, 2, 1, 1, 0.5])
    assert np.allclose(tester.redundancy(steps), [32.5, 16.5, 16.5, 8.5, 4.5, 2.5, 2.5, 0.5, 0.5, 0.5])


def test_redundancy_of_the_nominal_weights():
    # Every capacitor is a whole number of units, so the nominal weights are the example set.
    planned = tester.redundancy(SCALE)
    assert np.allclose(planned, [32.5, 16.5, 16.5, 8.5, 4.5, 2.5, 2.5, 0.5, 0.5, 0.5], atol=1e-9)
    assert planned[0] == pytest.approx(SCALE[1:11].sum() + 0.5 - SCALE[0])


# A low step past a two-sided limit of 0.5 LSB adds to its own redundancy and takes from the step
# before it. Step 6 at -0.7 LSB leaves step 5 with 3.8 LSB and step 8 keeps the least, 0.5 LSB.
# Step 9 at -0.6 LSB left step 8 with 0.015 LSB of the old nominal weights.
@pytest.mark.parametrize("step, error, worst, own, before", [
    (6, -0.7, 0.5, 3.2, 3.8),
    pytest.param(9, -0.6, 0.015, 1.1, 0.015, marks=pytest.mark.xfail(strict=True, reason=OLD_NOMINAL))])
def test_step_below_nominal_by_more_than_its_planned_redundancy_passes(step, error, worst, own, before):
    errors = np.zeros(12)
    errors[0], errors[step - 1] = 3.0, error
    verdict = tester.screen(made_fit(errors_a=errors), NOMINAL)
    assert verdict.worst == ("A", 8) and verdict.worst_value == pytest.approx(worst, abs=1e-3)
    assert verdict.redundancy["A"].value[step - 1] == pytest.approx(own)
    assert verdict.redundancy["A"].value[step - 2] == pytest.approx(before, abs=1e-3)
    assert verdict.redundancy_ok and verdict.passed


@pytest.mark.parametrize("worse", ["A", "B"])
def test_least_redundancy_found_in_either_branch(worse):
    small, large = np.zeros(12), np.zeros(12)
    small[8], large[9] = 0.1, 0.3
    errors = {"A": large, "B": small} if worse == "A" else {"A": small, "B": large}
    verdict = tester.screen(made_fit(errors_a=errors["A"], errors_b=errors["B"]), NOMINAL)
    assert verdict.worst == (worse, 10) and verdict.worst_value == pytest.approx(0.2)
    assert verdict.redundancy_ok


@pytest.mark.parametrize("error, passed", [(8.0, True), (9.0, False), (10.0, False),
                                           pytest.param(9.0, True, marks=pytest.mark.xfail(strict=True, reason=OLD_NOMINAL))])
def test_gap_on_step_4(error, passed):
    # Step 4 has 8.5 LSB of redundancy in the nominal weights.
    errors = np.zeros(12)
    errors[3] = error
    verdict = tester.screen(made_fit(errors_b=errors), NOMINAL)
    assert verdict.redundancy["B"].value[3] == pytest.approx(8.5 - error, abs=1e-3)
    assert (verdict.worst == ("B", 4)) is not passed
    assert verdict.redundancy_ok is passed and verdict.passed is passed


def test_fit_error_holds_the_wander_and_the_pull():
    result = made_fit()
    result.estimate.weights_b[0, -1] -= 0.25
    wobble = np.zeros((2, 24))
    wobble[1, 10] = 0.2  # step 11 of A, so every redundancy of A moves by 0.2 LSB
    result.history = np.tile(result.estimate.weights_a[0].tolist() + result.estimate.weights_b[0].tolist(), (2, 1)) + wobble
    verdict = tester.screen(result, NOMINAL)
    assert np.allclose(verdict.redundancy["A"].wander, 0.1) and verdict.redundancy["A"].pull == 0
    assert np.allclose(verdict.redundancy["B"].wander, 0) and verdict.redundancy["B"].pull == pytest.approx(0.5)
    assert np.allclose(verdict.redundancy["A"].error, 0.3) and np.allclose(verdict.redundancy["B"].error, 0.5)


@pytest.mark.parametrize("error, passed", [(0.95, True), (1.05, False)])
def test_gap_judged_within_the_fit_error(error, passed):
    # Step 10 at +error leaves 0.5 - error, and a last weight 0.25 LSB short gives 0.5 LSB of pull.
    errors = np.zeros(12)
    errors[9], errors[11] = error, -0.25
    verdict = tester.screen(made_fit(errors_a=errors), NOMINAL)
    assert verdict.worst == ("A", 10) and verdict.worst_error == pytest.approx(0.5)
    assert verdict.redundancy_ok is passed


def test_predicted_sndr_of_nominal_part():
    # Quantization alone: each branch leaves about 0.31 LSB rms and the average of the two about 0.25.
    sndr = tester.predicted_sndr(made_fit(epsilon=0.0))
    assert 60.5 < sndr < 64.0


def test_predicted_sndr_falls_with_noise():
    quiet = tester.predicted_sndr(made_fit(epsilon=0.3))
    loud = tester.predicted_sndr(made_fit(epsilon=0.9))
    assert quiet > tester.MIN_SNDR_DB > loud
    assert quiet - loud > 4


def test_predicted_sndr_sees_a_gap():
    errors = np.zeros(12)
    errors[1] = 30.0
    assert tester.predicted_sndr(made_fit(errors_a=errors, epsilon=0.0)) < tester.predicted_sndr(made_fit(epsilon=0.0)) - 3


def test_search_matches_reconstruct():
    levels = np.array([-400.3, -12.7, 0.4, 255.2, 501.1])
    signs = tester.search(levels, SCALE, 0.0, np.random.default_rng(0))
    for level, row in zip(levels, signs):
        assert np.array_equal(row > 0, reconstruct.search(level, NOMINAL) > 0)


# COMMAND LINE
def test_fit_prints_and_writes(tmp_path):
    tester.write_dump(tmp_path / "d.txt", *searched_part())
    done = run_tester("fit", tmp_path / "d.txt", "--out", tmp_path / "w.json")
    assert done.returncode == 0, done.stderr
    assert f"updates applied {CONVERSIONS}, skipped 0" in done.stdout
    assert len(re.findall(r"(?m)^ +\d+ +[0-9.]+ +[0-9.]+ +[0-9.]+$", done.stdout)) == 12
    assert (tmp_path / "w.json").is_file()


def test_screen_passes_a_good_part(tmp_path):
    tester.write_dump(tmp_path / "d.txt", *searched_part())
    done = run_tester("screen", tmp_path / "d.txt")
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.rstrip().endswith("SCREEN PASS")


def test_screen_fails_a_part_beyond_redundancy(tmp_path):
    errors = np.zeros(12)
    errors[1] = 30.0
    tester.write_dump(tmp_path / "d.txt", *searched_part(errors_a=errors))
    done = run_tester("screen", tmp_path / "d.txt")
    assert done.returncode == 1
    assert re.search(r"no gap +least redundancy A step 2 -[0-9.]+ LSB, limit at least -[0-9.]+ LSB \(its fit error\): FAIL",
                     done.stdout)
    assert done.stdout.rstrip().endswith("SCREEN FAIL")


@pytest.mark.parametrize("action", ["fit", "screen"])
def test_garbled_dump_fails_and_writes_nothing(tmp_path, action):
    bits_a, bits_b = searched_part()
    tester.write_dump(tmp_path / "d.txt", bits_a, bits_b)
    lines = (tmp_path / "d.txt").read_text().split("\n")
    lines[5000] = lines[5000][:-1]
    (tmp_path / "d.txt").write_text("\n".join(lines))
    extra = ["--out", tmp_path / "w.json"] if action == "fit" else []
    done = run_tester(action, tmp_path / "d.txt", *extra)
    assert done.returncode != 0
    assert f"{tmp_path / 'd.txt'}:5001: 23 characters" in done.stderr
    assert not (tmp_path / "w.json").exists()


def test_swapped_dump_fails_and_writes_nothing(tmp_path):
    bits_a, bits_b = searched_part()
    tester.write_dump(tmp_path / "d.txt", bits_b, bits_a)
    done = run_tester("fit", tmp_path / "d.txt", "--out", tmp_path / "w.json")
    assert done.returncode != 0 and "swapped" in done.stderr
    assert not (tmp_path / "w.json").exists()


def test_screen_writes_the_weights_too(tmp_path):
    tester.write_dump(tmp_path / "d.txt", *searched_part())
    done = run_tester("screen", tmp_path / "d.txt", "--out", tmp_path / "w.json")
    assert done.returncode == 0 and done.stdout.rstrip().endswith("SCREEN PASS")
    assert json.loads((tmp_path / "w.json").read_text())["applied"] == CONVERSIONS


# OUTPUT PATH
def bad_out(tmp_path, case):
    """(dump, OUT as given, words of the error) of each kind of output path that can't take the weights."""
    dump = tmp_path / "d.txt"
    if case == "folder missing":
        return dump, tmp_path / "none" / "w.json", "does not exist"
    if case == "a folder":
        (tmp_path / "weights").mkdir()
        return dump, tmp_path / "weights", "is a folder"
    if case == "the dump":
        return dump, dump, "is the dump itself"
    if case == "a link to the dump":
        (tmp_path / "link.json").symlink_to(dump)
        return dump, tmp_path / "link.json", "is the dump itself"
    if case == "the dump spelt relative":
        return dump, os.path.relpath(dump, ROOT), "is the dump itself"
    if case == "the dump through ..":
        (tmp_path / "sub").mkdir()
        return dump, tmp_path / "sub" / ".." / "d.txt", "is the dump itself"
    raise ValueError(case)


@pytest.mark.parametrize("action", ["fit", "screen"])
@pytest.mark.parametrize("case", ["folder missing", "a folder", "the dump", "a link to the dump", "the dump spelt relative",
                                  "the dump through .."])
def test_bad_out_refused_before_the_fit(tmp_path, case, action):
    tester.write_dump(tmp_path / "d.txt", *searched_part())
    before = (tmp_path / "d.txt").read_bytes()
    dump, out, words = bad_out(tmp_path, case)
    files = sorted(tmp_path.rglob("*"))
    done = run_tester(action, dump, "--out", out)
    assert done.returncode == 2 and done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and done.stderr.startswith(f"error: {out}: ") and words in done.stderr
    assert sorted(tmp_path.rglob("*")) == files and (tmp_path / "d.txt").read_bytes() == before


# DEAD PARTS
def dead_dump(path, case):
    bits_a, bits_b = searched_part(tester.MIN_CONVERSIONS)
    if case == "all ones":
        bits_a, bits_b = np.ones_like(bits_a), np.ones_like(bits_b)
    elif case == "all zeros":
        bits_a, bits_b = np.zeros_like(bits_a), np.zeros_like(bits_b)
    elif case == "every line the same":
        bits_a, bits_b = np.tile(bits_a[7], (len(bits_a), 1)), np.tile(bits_b[7], (len(bits_b), 1))
    elif case == "A railed low":
        bits_a = np.zeros_like(bits_a)
    elif case == "B railed high":
        bits_b = np.ones_like(bits_b)
    elif case == "input never moves":
        # a steady input, with decision noise, so the lines differ
        rng = np.random.default_rng(4)
        levels = np.full(tester.MIN_CONVERSIONS, 100.3)
        bits_a = (tester.search(levels + NOMINAL["delta"], SCALE, 0.3, rng) > 0).astype(np.int8)
        bits_b = (tester.search(levels, SCALE, 0.3, rng) > 0).astype(np.int8)
        assert len(np.unique(bits_b, axis=0)) > 1
    else:
        raise ValueError(case)
    tester.write_dump(path, bits_a, bits_b)
    return path


DEAD = {
    "all ones": "every decision of both branches is 1",
    "all zeros": "every decision of both branches is 0",
    "every line the same": "every conversion gave the same decisions",
    "A railed low": "every conversion has a branch railed",
    "B railed high": "every conversion has a branch railed",
    "input never moves": "no record of 1024 conversions has B codes spanning 512 LSB",
}


@pytest.mark.parametrize("case", DEAD)
def test_dead_part_named(tmp_path, case):
    with pytest.raises(tester.DeadPart, match=f"^{DEAD[case]}.*, so the loop never updated$"):
        tester.fit(tester.read_dump(dead_dump(tmp_path / "d.txt", case)), NOMINAL)


@pytest.mark.parametrize("action", ["fit", "screen"])
@pytest.mark.parametrize("case", ["all ones", "A railed low", "input never moves"])
def test_dead_part_is_a_failed_part(tmp_path, case, action):
    dump = dead_dump(tmp_path / "d.txt", case)
    done = run_tester(action, dump, "--out", tmp_path / "w.json")
    assert done.returncode == 1 and done.stderr == ""
    assert done.stdout.startswith(f"{dump}: dead part, {DEAD[case]}")
    assert done.stdout.rstrip().endswith("SCREEN FAIL" if action == "screen" else "so the loop never updated")
    assert not (tmp_path / "w.json").exists()


# SCAN FRAMES
def scan_record(levels, garble=None):
    """A synthetic record whose frames carry the bits of conversions 0, 2, 4 and so on."""
    time, columns = record(levels, NOMINAL)
    clock = np.where(((time - 12.5e-9) % 62.5e-9) < 31.25e-9, VDD, 0.0)
    scan_out, scan_frame = np.zeros_like(time), np.zeros_like(time)
    for k in range(0, len(levels), 2):
        start = k * 1e-6 + 1.2e-6
        bits = np.concatenate([reconstruct.search(levels[k], NOMINAL, NOMINAL["delta"]), reconstruct.search(levels[k], NOMINAL)])
        scan_frame[(time >= start) & (time < start + 62.5e-9)] = VDD
        for index, bit in enumerate(bits):
            scan_out[(time >= start + index * 62.5e-9) & (time < start + (index + 1) * 62.5e-9)] = VDD * bit
    if garble is not None:
        scan_out[(time > garble) & (time < garble + 62.5e-9)] = VDD / 2
    columns.update(clk=clock, scan_out=scan_out, scan_frame=scan_frame)
    return time, columns


def decode_record(tmp_path, *arguments, **options):
    time, columns = scan_record(*arguments, **options)
    write(tmp_path / "s.txt", time, columns, scan_dump.COLUMNS)
    return scan_dump.decode(measure.read_wrdata(tmp_path / "s.txt", scan_dump.COLUMNS), VDD, LSB)


def test_frames_decoded_and_written(tmp_path):
    levels = [-409.9, -265.4, -123.0, 38.3, 185.0, 317.1]
    pairs = decode_record(tmp_path, levels)
    assert [round(one.input_lsb, 1) for one, _ in pairs] == [-409.9, -123.0, 185.0]
    for one, bits in pairs:
        assert np.array_equal(bits, np.concatenate([one.bits_a, one.bits_b]))
    scan_dump.write(tmp_path / "dump.txt", pairs, "typ", "0123abcd")
    dump = tester.read_dump(tmp_path / "dump.txt")
    assert dump.header_line == 5 and len(dump.bits_a) == 3
    assert np.array_equal(dump.bits_a[1], reconstruct.search(-123.0, NOMINAL, NOMINAL["delta"]))


def test_frame_cut_by_the_record_end_fails(tmp_path):
    # The record ends at 4 us, within the frame of the third conversion. The clock edge reads half a
    # time step early because the synthetic clock jumps between two samples.
    with pytest.raises(measure.BenchError, match="record ends within the frame that starts at 3199.5 ns"):
        decode_record(tmp_path, [-409.9, -265.4, -123.0])


def test_scan_out_between_rails_fails(tmp_path):
    with pytest.raises(measure.BenchError, match="scan_out sits between the rails"):
        decode_record(tmp_path, [-409.9, -265.4, -123.0, 38.3], garble=1.5e-6)


def test_no_frame_fails(tmp_path):
    time, columns = scan_record([-409.9, -265.4])
    columns["scan_frame"][:] = 0
    write(tmp_path / "s.txt", time, columns, scan_dump.COLUMNS)
    with pytest.raises(measure.BenchError, match="no scan frame"):
        scan_dump.decode(measure.read_wrdata(tmp_path / "s.txt", scan_dump.COLUMNS), VDD, LSB)


# MODEL PARTS
def model_part(path, seed, errors_a=None, errors_b=None, conversions=MODEL_CONVERSIONS):
    """Dump of a typical model part converting a -1 dBFS sine, with planted errors in LSB per decision."""
    parts = model.draw(model.Parameters.typical(), 1, seed, weight_errors_a=errors_a, weight_errors_b=errors_b)
    level, slope = model.sine(conversions, cycles=3001, length=8 * model.TEST_LENGTH)
    bits_a, bits_b = model.convert(parts, level, seed + 100, slope)
    tester.write_dump(path, bits_a[0], bits_b[0], [f"model part, seed {seed}"])
    return path


def test_planted_errors_recovered_from_model_part(tmp_path):
    # The errors sum to zero, so the gain anchor leaves the fitted weights of the clean part in place.
    errors_a, errors_b = np.zeros(12), np.zeros(12)
    errors_a[[0, 2, 5]] = [8.0, -1.0, -0.5]
    errors_b[[0, 1, 3, 6]] = [-8.0, 1.5, -1.0, 1.0]
    reference = tester.fit(tester.read_dump(model_part(tmp_path / "clean.txt", 11)), NOMINAL)
    result = tester.fit(tester.read_dump(model_part(tmp_path / "planted.txt", 11, errors_a, errors_b)), NOMINAL)
    assert np.abs(result.weights_a - reference.weights_a - errors_a).max() < 0.1
    assert np.abs(result.weights_b - reference.weights_b - errors_b).max() < 0.1


def test_swapped_model_dump_refused(tmp_path):
    dump = tester.read_dump(model_part(tmp_path / "d.txt", 12))
    tester.write_dump(tmp_path / "swapped.txt", dump.bits_b, dump.bits_a)
    done = run_make("fit", tmp_path / "swapped.txt")
    figure = float(re.search(r"is (-?[0-9.]+) LSB", done.stderr)[1])
    assert done.returncode != 0 and "swapped" in done.stderr
    assert -40 < figure < -24


def test_make_screen_passes_a_good_model_part(tmp_path):
    done = run_make("screen", model_part(tmp_path / "d.txt", 11))
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.rstrip().endswith("SCREEN PASS")
    done = run_make("fit", tmp_path / "d.txt")
    assert done.returncode == 0 and f"updates applied {MODEL_CONVERSIONS}, skipped 0" in done.stdout


def test_make_screen_fails_a_model_part_beyond_redundancy(tmp_path):
    # 24 LSB on step 2 is 7.5 LSB past its redundancy, so the search has a gap.
    errors = np.zeros(12)
    errors[1] = 24.0
    done = run_make("screen", model_part(tmp_path / "d.txt", 11, errors_a=errors))
    assert done.returncode != 0 and done.stdout.rstrip().endswith("SCREEN FAIL")
    assert re.search(r"no gap +least redundancy A step 2 -[0-9.]+ LSB, limit at least -[0-9.]+ LSB \(its fit error\): FAIL",
                     done.stdout)


def screened_model_part(tmp_path, step, error, seed=11):
    errors = np.zeros(12)
    errors[step - 1] = error
    result = tester.fit(tester.read_dump(model_part(tmp_path / "d.txt", seed, errors_a=errors)), NOMINAL)
    return result, tester.screen(result, NOMINAL)


@pytest.mark.parametrize("step_7_left", [1.0, pytest.param(1.5, marks=pytest.mark.xfail(strict=True, reason=OLD_NOMINAL))])
def test_step_8_low_past_its_planned_redundancy_passes_on_a_model_part(tmp_path, step_7_left):
    # The old screen failed this part on a step-8 deviation of more than 0.5 LSB. Step 7 keeps 2.5 LSB
    # of nominal redundancy less the 0.78 LSB and the fit's error.
    result, verdict = screened_model_part(tmp_path, 8, -0.78)
    assert result.weights_a[7] - SCALE[7] < -0.5
    assert verdict.redundancy["A"].value[6] > step_7_left and verdict.redundancy["A"].value[7] > tester.redundancy(SCALE)[7]
    assert verdict.passed


@pytest.mark.parametrize("step, error", [(2, 21.5), (4, 10.5), (9, 1.0),
                                         pytest.param(2, 24.0, marks=pytest.mark.xfail(strict=True, reason=OLD_NOMINAL))])
def test_gap_fails_a_model_part(tmp_path, step, error):
    result, verdict = screened_model_part(tmp_path, step, error)
    assert verdict.worst == ("A", step) and not verdict.redundancy_ok and not verdict.passed
    assert verdict.sndr_ok


def test_step_1_planted_40_lsb_high_leaves_a_gap_and_fails(tmp_path):
    # It reads about +29.6 LSB after the gain anchor, inside the old limit of 32.5 LSB.
    result, verdict = screened_model_part(tmp_path, 1, 40.0)
    assert 28 < result.weights_a[0] - SCALE[0] < 31
    assert verdict.worst == ("A", 1) and verdict.worst_value < -3 and not verdict.passed


def test_step_1_planted_40_lsb_low_leaves_no_gap_so_passes(tmp_path):
    # A low step 1 only adds to its own redundancy (32.5 + 40 LSB) and the steps after it are
    # untouched, so no step is larger than what follows it.
    result, verdict = screened_model_part(tmp_path, 1, -40.0)
    assert -33 < result.weights_a[0] - SCALE[0] < -30
    assert verdict.redundancy["A"].value[0] > 70
    assert verdict.redundancy_ok and verdict.passed


# MODEL DUMP TARGET
def test_make_model_dump_with_spaces_then_fit_and_screen(tmp_path):
    (tmp_path / "a b").mkdir()
    (tmp_path / "c d").mkdir()
    dump, out = tmp_path / "a b" / "dump.txt", tmp_path / "c d" / "w.json"
    done = run_make("model-dump", OUT=dump, SEED=3)
    assert done.returncode == 0, done.stderr
    lines = dump.read_text().split("\n")
    assert lines[0].startswith("# python3 -m bidbranch.model_dump, typical model part of seed 3")
    assert lines[1].startswith("# planted weight errors of A, steps 1 to 11 (LSB): ")
    assert len(tester.read_dump(dump).bits_a) == model_dump.CONVERSIONS >= tester.MIN_CONVERSIONS

    done = run_make("fit", dump, OUT=out)
    assert done.returncode == 0, done.stderr
    assert json.loads(out.read_text())["conversions"] == model_dump.CONVERSIONS
    done = run_make("screen", dump)
    assert done.returncode == 0 and done.stdout.rstrip().endswith("SCREEN PASS")


def test_model_dump_planted_errors_leave_no_gap():
    planned = tester.redundancy(SCALE)
    bound = planned[:model_dump.PLANTED_STEPS] / 4
    least = planned[:model_dump.PLANTED_STEPS] - bound - (bound.sum() - np.cumsum(bound))
    assert (least > 1.0).all()
    for seed in range(50):
        errors = model_dump.planted_errors(seed, NOMINAL)
        for branch in errors:
            found = tester.redundancy(SCALE + np.append(branch, 0.0))
            assert (found[:model_dump.PLANTED_STEPS] >= least - 1e-9).all()
            assert np.allclose(found[model_dump.PLANTED_STEPS:], planned[model_dump.PLANTED_STEPS:])
    assert not np.array_equal(model_dump.planted_errors(1, NOMINAL), model_dump.planted_errors(2, NOMINAL))


def test_model_dump_with_a_gap_fails_the_screen(tmp_path):
    model_dump.write(tmp_path / "d.txt", seed=5, gap_step=3)
    done = run_tester("screen", tmp_path / "d.txt")
    assert done.returncode == 1 and done.stdout.rstrip().endswith("SCREEN FAIL")
    assert re.search(r"least redundancy A step 3 -[0-9.]+ LSB", done.stdout)


def test_make_model_dump_needs_out():
    done = run_make("model-dump")
    assert done.returncode != 0 and "make model-dump needs OUT=path" in done.stderr


def test_model_dump_refuses_a_missing_folder(tmp_path):
    done = subprocess.run([sys.executable, "-m", "bidbranch.model_dump", tmp_path / "none" / "d.txt"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 2 and "does not exist" in done.stderr


# TRANSISTOR SCAN DUMP
def scan_dump_conversions():
    """(input LSB, data_a, data_b) of each frame, from the comment lines of the committed dump."""
    text = SCAN_DUMP.read_text()
    found = re.findall(r"(?m)^# conversion sampled at [0-9.]+ us, input (-?[0-9.]+) LSB: data_a ([01]{12}) data_b ([01]{12})$", text)
    return [(float(level), np.array(list(a), int), np.array(list(b), int)) for level, a, b in found]


def test_scan_dump_names_its_run():
    first = SCAN_DUMP.read_text().split("\n")[0]
    assert first.startswith("# python3 -m bidbranch.scan_dump, run make scan-dump")
    assert re.search(r"corner typ, commit [0-9a-f]{12}$", first)


def test_scan_bits_are_data_a_and_data_b():
    dump = tester.read_dump(SCAN_DUMP)
    rows = scan_dump_conversions()
    assert len(rows) == len(dump.bits_a) == 3
    for (_, data_a, data_b), frame_a, frame_b in zip(rows, dump.bits_a, dump.bits_b):
        assert np.array_equal(frame_a, data_a) and np.array_equal(frame_b, data_b)


def test_scan_bits_have_the_stated_polarity():
    # A 1 means the input was above the DAC level, so the nominal reconstruction lands on the input.
    dump = tester.read_dump(SCAN_DUMP)
    for (level, _, _), frame_a, frame_b in zip(scan_dump_conversions(), dump.bits_a, dump.bits_b):
        assert reconstruct.output(frame_a, frame_b, NOMINAL) == pytest.approx(level, abs=2.0)
        assert abs(reconstruct.output(1 - frame_a, 1 - frame_b, NOMINAL) - level) > 50


def test_scan_dump_delta_before_the_fit():
    assert tester.mean_difference(tester.read_dump(SCAN_DUMP), NOMINAL) == pytest.approx(32, abs=3)


@pytest.mark.parametrize("action", ["fit", "screen"])
def test_scan_dump_is_too_short_to_fit(action):
    done = run_make(action, SCAN_DUMP)
    assert done.returncode != 0
    assert f"{SCAN_DUMP}:8: 3 conversions, too few for the LMS to converge" in done.stderr


def test_post_fit_epsilon_is_the_rms_of_the_conversions_used(tmp_path):
    # A noiseless ideal part leaves in epsilon only the two branches' quantization. The last 2,000
    # conversions overdrive the part to 125%, and those at a range end are left out of the figure.
    rng = np.random.default_rng(5)
    levels = 512 * 10 ** (-1 / 20) * np.sin(2 * np.pi * 0.1234567 * np.arange(CONVERSIONS + 2000))
    levels[-2000:] *= 1.25 / 10 ** (-1 / 20)
    signs_a = tester.search(levels + NOMINAL["delta"] + 0.7, SCALE, 0.0, rng)
    signs_b = tester.search(levels - 0.4, SCALE, 0.0, rng)
    tester.write_dump(tmp_path / "d.txt", (signs_a > 0).astype(np.int8), (signs_b > 0).astype(np.int8))
    result = tester.fit(tester.read_dump(tmp_path / "d.txt"), NOMINAL)

    used = ~(calibration.at_range_end(signs_a) | calibration.at_range_end(signs_b))
    difference = signs_a @ SCALE - signs_b @ SCALE
    expected = np.std(difference[used])
    assert 0.2 < expected < 0.6 and used.sum() < len(levels)
    assert result.epsilon_rms == pytest.approx(expected, rel=0.1)
    assert np.std(difference) > 3 * expected

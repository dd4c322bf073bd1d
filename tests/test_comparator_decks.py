import re

import pytest

from bidbranch import logic_bench
from bidbranch.measure import BenchError

CASES = logic_bench.ROOT / "tests" / "cases"


def run_case(tmp_path, name, old, new):
    text = (CASES / f"{name}.sp").read_text()
    assert old in text
    deck = tmp_path / f"{name}.sp"
    deck.write_text(text.replace(old, new, 1))
    return logic_bench.smoke(deck, "typ")


@pytest.mark.parametrize("negative, positive", [(1.3, 0.7), (0.7, 1.3)])
def test_delay_is_the_worse_edge(tmp_path, negative, positive):
    figures = run_case(tmp_path, "comparator_delay_known", "delay_neg=1.3n delay_pos=0.7n",
                       f"delay_neg={negative}n delay_pos={positive}n")
    assert figures["delay_neg_ns"] == pytest.approx(negative, abs=0.005)
    assert figures["delay_pos_ns"] == pytest.approx(positive, abs=0.005)
    assert figures["delay_ns"] == pytest.approx(1.3, abs=0.005)
    assert figures["comparator_uw"] == pytest.approx(120, rel=1e-3)


def failed_log(tmp_path, name, old, new):
    """The log of a case whose measure fails, which the runner must refuse."""
    with pytest.raises(BenchError):
        run_case(tmp_path, name, old, new)
    return (logic_bench.BUILD / name / "typ" / "run.log").read_text()


def test_wrong_decision_after_full_scale_fails_the_delay(tmp_path):
    # dec is low from the start, so the falling edge is missing and the first decision is wrong.
    log = failed_log(tmp_path, "comparator_delay_known", "first={vdd}", "first=0")
    assert "wrong decision: dec was not high" in log
    assert re.search(r"(?m)^delay_ns = 1000$", log)


def test_missing_decision_edge_fails_the_delay(tmp_path):
    # dec rises after the end of the run, so the positive delay is never measured.
    log = failed_log(tmp_path, "comparator_delay_known", "delay_pos=0.7n", "delay_pos=100n")
    assert re.search(r"(?m)^delay_ns = 1E\+09$", log)


@pytest.mark.parametrize("up, down, offset, hysteresis", [(2.5, 0.5, 1.5, 2.0), (-0.4, -2.0, -1.2, 1.6)])
def test_offset_is_the_mean_of_the_two_crossings(tmp_path, up, down, offset, hysteresis):
    figures = run_case(tmp_path, "comparator_offset_known", "up=2.5m down=0.5m", f"up={up}m down={down}m")
    assert figures["offset_mv"] == pytest.approx(offset, abs=0.01)
    assert figures["hysteresis_mv"] == pytest.approx(hysteresis, abs=0.01)


def test_offset_without_a_falling_crossing_fails(tmp_path):
    log = failed_log(tmp_path, "comparator_offset_known", "down=0.5m", "down=-30m")
    assert "dec never fell on the downward ramp" in log
    assert "offset_mv =" not in log


@pytest.mark.parametrize("first, second", [(0.25, 0.21), (0.21, 0.25)])
def test_headroom_is_the_smaller_pair_vds(tmp_path, first, second):
    figures = run_case(tmp_path, "comparator_headroom_known", "first=0.25 second=0.21", f"first={first} second={second}")
    assert figures["preamp_vds_first_v"] == pytest.approx(first, abs=1e-6)
    assert figures["preamp_vds_second_v"] == pytest.approx(second, abs=1e-6)
    assert figures["preamp_vds_min_v"] == pytest.approx(0.21, abs=1e-6)

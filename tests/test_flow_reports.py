from pathlib import Path

import pytest

from bidbranch import flow
from bidbranch.measure import BenchError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def at_corner(name, corner):
    return (CASES / name).read_text().replace("Corner: fast", f"Corner: {corner}")


def write_hold_reports(folder, slow, fast):
    (folder / "flow_hold_slow.rpt").write_text(at_corner(slow, "slow"))
    (folder / "flow_hold_fast.rpt").write_text(at_corner(fast, "fast"))


# SLACK
def test_known_slack_is_the_worst_path():
    assert flow.read_slack(CASES / "setup_slow.rpt", "slow") == pytest.approx(1.7047, abs=1e-6)


def test_violated_slack_keeps_its_sign():
    assert flow.read_slack(CASES / "hold_violated.rpt", "fast") == pytest.approx(-0.0312, abs=1e-6)


@pytest.mark.parametrize("slow, fast", [("hold_violated.rpt", "hold_met.rpt"),
                                        ("hold_met.rpt", "hold_violated.rpt")])
def test_worse_corner_is_picked(tmp_path, slow, fast):
    write_hold_reports(tmp_path, slow, fast)
    assert flow.worst_slack(tmp_path, "hold") == pytest.approx(-0.0312, abs=1e-6)


def test_report_of_the_other_corner_fails():
    with pytest.raises(BenchError):
        flow.read_slack(CASES / "setup_slow.rpt", "fast")


def test_missing_report_fails(tmp_path):
    (tmp_path / "flow_hold_slow.rpt").write_text(at_corner("hold_met.rpt", "slow"))
    with pytest.raises(BenchError):
        flow.worst_slack(tmp_path, "hold")


def test_garbled_report_fails():
    with pytest.raises(BenchError):
        flow.read_slack(CASES / "hold_cut.rpt", "fast")


# ROUTE VIOLATIONS
def test_violations_of_the_last_pass():
    assert flow.read_violations(CASES / "route.log") == 0
    assert flow.read_violations(CASES / "route_left.log") == 3


def test_log_without_a_count_fails(tmp_path):
    with pytest.raises(BenchError):
        flow.read_violations(CASES / "setup_slow.rpt")
    with pytest.raises(BenchError):
        flow.read_violations(tmp_path / "5_2_route.log")


# DERATE
def test_known_derate():
    assert flow.read_derate(CASES / "timed.sdc") == pytest.approx(5.0, abs=1e-9)


def test_one_sided_derate_fails():
    with pytest.raises(BenchError):
        flow.read_derate(CASES / "timed_late_only.sdc")


# ALL FIGURES
def test_figures_of_a_run(tmp_path):
    write_hold_reports(tmp_path, "hold_met.rpt", "hold_met.rpt")
    (tmp_path / "flow_setup_slow.rpt").write_text((CASES / "setup_slow.rpt").read_text())
    (tmp_path / "flow_setup_fast.rpt").write_text(
        (CASES / "setup_slow.rpt").read_text().replace("Corner: slow", "Corner: fast"))
    (tmp_path / "flow_timed.sdc").write_text((CASES / "timed.sdc").read_text())
    (tmp_path / "5_2_route.log").write_text((CASES / "route_left.log").read_text())
    assert flow.read_figures(tmp_path, tmp_path) == pytest.approx(
        {"setup_slack_ns": 1.7047, "hold_slack_ns": 0.1644, "route_violations": 3, "derate_percent": 5.0})


@pytest.mark.parametrize("early, late, smaller", [(0.97, 1.05, 3.0), (0.95, 1.04, 4.0)])
def test_unequal_derates_give_the_smaller_side(tmp_path, early, late, smaller):
    (tmp_path / "timed.sdc").write_text(f"set_timing_derate -early {early:.4f}\nset_timing_derate -late {late:.4f}\n")
    assert flow.read_derate(tmp_path / "timed.sdc") == pytest.approx(smaller, abs=1e-9)

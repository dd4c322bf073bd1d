import sys

import pytest

from bidbranch import datasheet_plots, model

DC_LINE = ("conversion at 1.375 us: input {level:8.2f} LSB, A 100000000000 B 100000000000, "
           "output {level:8.2f} LSB, error +0.10 LSB, model {level:8.2f} LSB\n")


def complete_run(folder):
    for corner in datasheet_plots.CORNERS:
        path = datasheet_plots.parameters_path(folder, corner)
        path.parent.mkdir(parents=True)
        model.Parameters.typical().save(path)
        path = datasheet_plots.dc_log_path(folder, corner)
        path.parent.mkdir(parents=True)
        path.write_text("".join(DC_LINE.format(level=level) for level in range(-400, 400, 100)))
    for corner in datasheet_plots.RATE_CORNERS:
        path = datasheet_plots.command_log_path(folder, "triggered", corner)
        path.parent.mkdir(parents=True)
        path.write_text("wall time: converter run 60 s\nconversion_energy_pj = 120.5\nidle_uw = 1.2\n")
    path = datasheet_plots.command_log_path(folder, "power", "typ")
    path.parent.mkdir(parents=True)
    path.write_text("total_uw = 118.2\n")


def test_complete_run_lacks_nothing(tmp_path):
    complete_run(tmp_path)
    assert datasheet_plots.missing_inputs(tmp_path) == []


def test_every_missing_input_is_named_and_no_plot_written(tmp_path, monkeypatch, capsys):
    run = tmp_path / "run"
    complete_run(run)
    datasheet_plots.parameters_path(run, "slow").unlink()
    datasheet_plots.dc_log_path(run, "fast").write_text(DC_LINE.format(level=10.0))
    (tmp_path / "doc").mkdir()
    monkeypatch.setattr(datasheet_plots, "ROOT", tmp_path)
    monkeypatch.setattr(sys, "argv", ["datasheet_plots", "--run", str(run), "--label", "test"])
    assert datasheet_plots.main() == 1
    message = capsys.readouterr().err.strip().splitlines()
    assert len(message) == 1
    assert str(datasheet_plots.parameters_path(run, "slow")) in message[0]
    assert str(datasheet_plots.dc_log_path(run, "fast")) in message[0]
    assert list((tmp_path / "doc").iterdir()) == []


def test_rate_figures_missing_or_printed_twice_are_named(tmp_path):
    complete_run(tmp_path)
    datasheet_plots.command_log_path(tmp_path, "triggered", "fast").unlink()
    datasheet_plots.command_log_path(tmp_path, "power", "typ").write_text("total_uw = 118.2\ntotal_uw = 119.0\n")
    problems = datasheet_plots.missing_inputs(tmp_path)
    assert len(problems) == 2
    assert str(datasheet_plots.command_log_path(tmp_path, "triggered", "fast")) in problems[0]
    assert "printed 2 times" in problems[1]


def test_power_rate_curve_is_written(tmp_path, monkeypatch):
    complete_run(tmp_path / "run")
    (tmp_path / "doc").mkdir()
    monkeypatch.setattr(datasheet_plots, "ROOT", tmp_path)
    datasheet_plots.power_rate(tmp_path / "run", "test")
    assert (tmp_path / "doc" / "power_rate.png").stat().st_size > 0

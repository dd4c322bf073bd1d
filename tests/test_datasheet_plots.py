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

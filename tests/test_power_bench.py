import os
import re
import stat

import numpy as np
import pytest

from bidbranch import power_bench
from bidbranch.measure import BenchError, main_guard

VDD = 1.2
PERIOD = power_bench.PERIOD
FIRST_SAMPLE = 250e-9
BITS = [np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0], dtype=np.int8),
        np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 0, 0, 1], dtype=np.int8)]


def clock(time):
    return np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)


def sample_wave(time, falls):
    """High for three cycles before each sampling edge, low otherwise."""
    wave = np.zeros_like(time)
    for fall in falls:
        wave[(time >= fall - 3 * PERIOD) & (time < fall)] = VDD
    return wave


def decision_wave(time, falls, conversions):
    """Decision k of a conversion sampled at s is valid from the falling edge in cycle k to the one after."""
    wave = np.zeros_like(time)
    for fall, bits in zip(falls, conversions):
        for k, bit in enumerate(bits, 1):
            start = fall + k * PERIOD + PERIOD / 2 + 3e-9
            wave[(time >= start) & (time < start + PERIOD)] = bit * VDD
    return wave


def record(conversions=BITS):
    time = np.arange(0, 2.26e-6, 0.05e-9)
    falls = [FIRST_SAMPLE + n * 16 * PERIOD for n in range(3)]
    return time, clock(time), sample_wave(time, falls), decision_wave(time, falls, conversions), falls


# AVERAGE POWER
def test_power_of_a_ramp_over_an_unaligned_window():
    time = np.linspace(0, 2e-6, 4001)
    current = -(100e-6 + 50e-6 * time / 2e-6)   # a delivering source has a negative branch current
    start, stop = 0.3333e-6, 1.7777e-6
    expected = 1.2 * (100e-6 + 50e-6 * (start + stop) / 2 / 2e-6)
    assert power_bench.average_power(time, current, 1.2, start, stop) == pytest.approx(expected, rel=1e-9)


def test_power_of_pulses_counts_each_pulse_once():
    starts = np.arange(0, 2e-6, PERIOD)
    time = np.unique(np.concatenate([starts, starts + 0.4e-9, starts + 0.5e-9, starts + 0.6e-9]))
    current = np.where(np.isclose(time % PERIOD, 0.5e-9, atol=1e-15, rtol=0), -1e-3, 0.0)
    # Each pulse is a triangle of 1 mA and 0.2 ns base, so 0.1 pC, and the window holds 16 of them.
    power = power_bench.average_power(time, current, 1.0, 4 * PERIOD, 20 * PERIOD)
    assert power == pytest.approx(0.1e-12 / PERIOD, rel=1e-6)


def test_power_window_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(BenchError):
        power_bench.average_power(time, -np.ones_like(time), 1.2, 0.5e-6, 1.2e-6)


# WINDOW AND DECISIONS
def test_window_spans_two_conversions_from_the_first_sampling_edge():
    time, _, sample, _, falls = record()
    start, stop = power_bench.window(time, sample, VDD)
    assert start == pytest.approx(falls[0], abs=0.1e-9)
    assert stop == pytest.approx(falls[2], abs=0.1e-9)


def test_window_needs_three_sampling_edges():
    time, _, sample, _, _ = record()
    cut = time < 2.1e-6
    with pytest.raises(BenchError):
        power_bench.window(time[cut], sample[cut], VDD)


def test_window_rejects_edges_that_are_not_sixteen_cycles_apart():
    time = np.arange(0, 2.5e-6, 0.05e-9)
    sample = sample_wave(time, [FIRST_SAMPLE, FIRST_SAMPLE + 15 * PERIOD, FIRST_SAMPLE + 31 * PERIOD])
    with pytest.raises(BenchError):
        power_bench.window(time, sample, VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_decisions_are_read_in_their_own_cycles(order):
    conversions = BITS[::order]
    time, clk, sample, dec, _ = record(conversions)
    edges = power_bench.capture_edges(time, clk, sample, VDD)
    found = power_bench.read_decisions(time, dec, edges, VDD)
    assert [list(bits) for bits in found] == [list(bits) for bits in conversions]


def test_replayed_source_gives_the_recorded_decisions():
    time, clk, sample, _, _ = record()
    edges = power_bench.capture_edges(time, clk, sample, VDD)
    text = power_bench.replay_source("vdec_a", "dec_a_source", edges, BITS, VDD)
    numbers = [float(value) for value in re.findall(r"[-+]?\d+\.?\d*(?:e[-+]?\d+)?", text.split("pwl(", 1)[1])]
    at, volts = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(at) > 0)
    for conversion, bits in zip(edges, BITS):
        read = np.interp(conversion - power_bench.READ_BEFORE, at, volts)
        assert list(read) == [bit * VDD for bit in bits]


def test_a_decision_between_the_rails_fails():
    time, clk, sample, dec, _ = record()
    edges = power_bench.capture_edges(time, clk, sample, VDD)
    with pytest.raises(BenchError):
        power_bench.read_decisions(time, np.full_like(dec, VDD / 2), edges, VDD)


# REPLAY CHECK
def test_replay_check_passes_on_equal_codes():
    codes = [(BITS[0], BITS[1]), (BITS[1], BITS[0])]
    power_bench.check_replay(codes, codes, [tuple(bits.copy() for bits in pair) for pair in codes])


# The converter's two codes are checked against its comparators, and the controller's run covers the
# first conversion only.
@pytest.mark.parametrize("which, conversion", [("converter", 1), ("converter", 0), ("logic", 0)])
def test_replay_check_fails_on_one_wrong_bit(which, conversion):
    codes = [(BITS[0], BITS[1]), (BITS[1], BITS[0])]
    wrong = [tuple(bits.copy() for bits in pair) for pair in codes]
    wrong[conversion][1][11] ^= 1
    with pytest.raises(BenchError):
        power_bench.check_replay(codes, wrong if which == "converter" else codes, wrong if which == "logic" else codes)


def test_replay_check_fails_when_the_controller_delivers_nothing():
    codes = [(BITS[0], BITS[1]), (BITS[1], BITS[0])]
    with pytest.raises(BenchError):
        power_bench.check_replay(codes, codes, [])


# SIMULATION OUTPUT
def fake_ngspice(folder, log, status=0):
    binary = folder / "bin"
    binary.mkdir()
    script = binary / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{log}\nEOF\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return {**os.environ, "PATH": f"{binary}:{os.environ['PATH']}"}


@pytest.mark.parametrize("log, status", [
    ("doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted", 0),
    ("Error on line 12 :\n  xcore vinp vinn ...", 0),
    ("No. of Data Rows : 1000", 1),
    ("Warning: mismatched XSPICE/co-simulator input counts: 7/0.\nNo. of Data Rows : 1000", 0),
])
def test_a_failed_simulation_fails(tmp_path, log, status):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.end\n")
    with pytest.raises(BenchError):
        power_bench.simulate(template, tmp_path, {}, fake_ngspice(tmp_path, log, status))


def test_icarus_time_reversal_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.end\n")
    log = "Error: time reversal (1.87646e-07->1.876375221e-07) in Icarus Shim VPI!\nNo. of Data Rows : 1000"
    with pytest.raises(BenchError):
        power_bench.simulate(template, tmp_path, {}, fake_ngspice(tmp_path, log))


def test_controller_object_is_linked_into_the_run_folder(tmp_path):
    assert (power_bench.ROOT / "build" / "adc_ctrl.vvp").is_file(), "build/adc_ctrl.vvp is missing: run make cosim first"
    template, run = tmp_path / "Source" / "deck.sp", tmp_path / "run"
    template.parent.mkdir()
    run.mkdir()
    template.write_text(f"title\n.include {power_bench.ROOT}/benches/converter.inc\n.end\n")
    power_bench.simulate(template, run, {"ROOT": str(power_bench.ROOT)}, fake_ngspice(tmp_path, "No. of Data Rows : 1000"))
    deck = (run / "deck.sp").read_text()
    assert 'sim_args=["./cosim_adc_ctrl.vvp"]' in deck and "build/adc_ctrl.vvp" not in deck
    assert (run / "cosim_adc_ctrl.vvp").resolve() == (power_bench.ROOT / "build" / "adc_ctrl.vvp").resolve()


def test_unknown_deck_name_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include $SIGNOFF_HEADER\n.include $SOMETHING_ELSE\n.end\n")
    with pytest.raises(BenchError):
        power_bench.render(template, {"SIGNOFF_HEADER": "header.spice"})


def test_garbled_record_fails(tmp_path, monkeypatch):
    (tmp_path / "power_converter.txt").write_text("0 1 2 3\n1e-9 oops\n")
    with pytest.raises(BenchError):
        power_bench.read_wrdata(tmp_path / "power_converter.txt", power_bench.CONVERTER_COLUMNS)


def test_bench_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main_guard(power_bench.main) == 1
    assert capsys.readouterr().out.startswith("Error:")


# POWER FIGURES
def converter_record(vdd_ua, vref_ua):
    time, clk, sample, _, falls = record()
    data = {"time": time, "clk": clk, "sample": sample,
            "i_vdd": np.full_like(time, -vdd_ua * 1e-6), "i_vref": np.full_like(time, -vref_ua * 1e-6)}
    return data, falls


def test_supply_and_reference_use_their_own_voltages():
    data, falls = converter_record(50.0, 8.0)
    start, stop, analog, reference = power_bench.converter_power(data, VDD, 1.0)
    assert (start, stop) == (pytest.approx(falls[0], abs=0.1e-9), pytest.approx(falls[2], abs=0.1e-9))
    assert analog == pytest.approx(60e-6, rel=1e-6)
    assert reference == pytest.approx(8e-6, rel=1e-6)


@pytest.mark.parametrize("analog, reference, logic", [(60e-6, 8e-6, 50e-6), (8e-6, 60e-6, 3e-6)])
def test_total_counts_every_source_once(analog, reference, logic):
    figures = power_bench.power_figures(analog, reference, logic)
    assert figures["total_uw"] == pytest.approx((analog + reference + logic) * 1e6, rel=1e-9)
    assert (figures["analog_uw"], figures["reference_uw"], figures["logic_uw"]) == pytest.approx(
        (analog * 1e6, reference * 1e6, logic * 1e6), rel=1e-9)


@pytest.mark.parametrize("which", range(3))
def test_a_source_that_delivers_no_power_fails(which):
    values = [60e-6, 8e-6, 50e-6]
    values[which] = -values[which]
    with pytest.raises(BenchError):
        power_bench.power_figures(*values)

import numpy as np
import pytest

from bidbranch import conversions, reconstruct, triggered_bench, weights
from bidbranch.measure import BenchError, main_guard

VDD, VREF = 1.2, 1.0
LSB = VREF / 512
PERIOD = triggered_bench.PERIOD
NOMINAL = weights.load()
STEP = 0.05e-9
START_RISE, START_FALL = 210e-9, 272.5e-9
WAKE, BACK = 250e-9, 1250e-9     # edges at which pd falls and rises
SAMPLING = WAKE + 3 * PERIOD
LEVEL = 61.2


def clock(time):
    return np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)


def step_up(time, at):
    return np.where(time >= at, VDD, 0.0)


def triggered_record(level=LEVEL, stop=2.01e-6, pd_delay=0.1e-9, pulses=(START_RISE,)):
    """Clock, START, pd, sample, data_valid, source and data columns of one triggered conversion."""
    time = np.arange(0, stop, STEP)
    data = {"time": time, "clk": clock(time)}
    data["start"] = sum(step_up(time, rise) - step_up(time, rise + START_FALL - START_RISE) for rise in pulses)
    data["pd"] = VDD - step_up(time, WAKE + pd_delay) + step_up(time, BACK + pd_delay)
    data["sample"] = step_up(time, WAKE + pd_delay) - step_up(time, SAMPLING + pd_delay)
    data["data_valid"] = step_up(time, BACK + pd_delay) - step_up(time, BACK + PERIOD + pd_delay)
    data["srcp"] = np.full_like(time, VREF / 2 + level * LSB / 2)
    data["srcn"] = np.full_like(time, VREF / 2 - level * LSB / 2)
    bits = [*reconstruct.search(level, NOMINAL, NOMINAL["delta"]), *reconstruct.search(level, NOMINAL)]
    for name, bit in zip(conversions.BITS_A + conversions.BITS_B, bits):
        data[name] = bit * step_up(time, BACK + pd_delay)
    return data


def events(data):
    return triggered_bench.events(data["time"], data["clk"], data["start"], data["pd"], VDD)


# EVENTS
def test_events_are_the_clock_edges_of_trigger_wake_and_return():
    trigger, wake, back, edges = events(triggered_record())
    assert trigger == pytest.approx(3 * PERIOD, abs=0.1e-9)
    assert wake == pytest.approx(WAKE, abs=0.1e-9)
    assert back == pytest.approx(BACK, abs=0.1e-9)
    assert len(edges) == 32   # the record starts on a high phase, so the edge at 0 is not a crossing


def test_a_second_start_pulse_fails():
    with pytest.raises(BenchError):
        events(triggered_record(pulses=(START_RISE, 1500e-9)))


def test_pd_raised_by_reset_after_the_operating_point_passes():
    data = triggered_record()
    data["pd"][data["time"] < 0.1e-9] = 0.0
    assert events(data)[1] == pytest.approx(WAKE, abs=0.1e-9)


def test_pd_low_at_the_trigger_fails():
    data = triggered_record()
    data["pd"][data["time"] < WAKE] = 0.0
    with pytest.raises(BenchError):
        events(data)


def test_pd_that_never_returns_fails():
    data = triggered_record()
    data["pd"][data["time"] > WAKE + 1e-9] = 0.0
    with pytest.raises(BenchError):
        events(data)


def test_pd_that_moves_off_the_clock_edges_fails():
    with pytest.raises(BenchError):
        events(triggered_record(pd_delay=PERIOD / 2))


# IDLE WINDOW
def test_idle_window_is_whole_cycles_after_the_settling_cycles():
    _, _, back, edges = events(triggered_record())
    start, stop = triggered_bench.idle_window(edges, back)
    assert start == pytest.approx(BACK + triggered_bench.SETTLE_CYCLES * PERIOD, abs=0.1e-9)
    assert stop - start == pytest.approx(triggered_bench.IDLE_CYCLES * PERIOD, abs=0.1e-9)


def test_idle_window_past_the_record_fails():
    data = triggered_record(stop=1.7e-6)
    _, _, back, edges = events(data)
    with pytest.raises(BenchError):
        triggered_bench.idle_window(edges, back)


def clock_pulses(time, charge, width=0.2e-9):
    """A triangle of the given charge at every rising clock edge, as a delivering source's current."""
    phase = time % PERIOD
    height = 2 * charge / width
    return -np.where(phase < width, height * (1 - np.abs(phase - width / 2) / (width / 2)), 0.0)


def fine_time(stop=2.01e-6):
    starts = np.arange(0, stop, PERIOD)
    return np.unique(np.concatenate([np.arange(0, stop, 1e-9), *(starts + offset for offset in (0, 0.1e-9, 0.2e-9))]))


def test_idle_current_counts_each_clock_pulse_once():
    time = fine_time()
    current = clock_pulses(time, 30e-15) - 50e-9
    start, stop = 1500e-9, 2000e-9
    mean, drift = triggered_bench.idle_current(time, current, start, stop)
    assert mean == pytest.approx(30e-15 / PERIOD + 50e-9, rel=1e-3)
    assert drift == pytest.approx(0, abs=1e-12)


def test_a_decaying_idle_current_shows_as_drift():
    time = fine_time()
    current = -(50e-9 + 20e-9 * np.exp(-(time - 1250e-9) / 200e-9))
    _, drift = triggered_bench.idle_current(time, current, 1500e-9, 2000e-9)
    halves = [20e-9 * 200e-9 * (np.exp(-(a - 1250e-9) / 200e-9) - np.exp(-(b - 1250e-9) / 200e-9)) / 250e-9
              for a, b in ((1500e-9, 1750e-9), (1750e-9, 2000e-9))]
    assert drift == pytest.approx(halves[0] - halves[1], rel=1e-3)


# ENERGY
def test_energy_above_idle_is_the_extra_charge_times_the_supply():
    time = fine_time()
    extra = np.where((time > 300e-9) & (time < 1100e-9), 60e-6, 0.0)
    current = clock_pulses(time, 30e-15) - 50e-9 - extra
    energy = triggered_bench.energy_above_idle(time, current, 1.2, 3 * PERIOD, 24 * PERIOD, 24 * PERIOD, 32 * PERIOD)
    assert energy == pytest.approx(1.2 * 60e-6 * 800e-9, rel=1e-3)


def test_energy_uses_its_own_source_voltage():
    time = fine_time()
    current = -np.where((time > 300e-9) & (time < 1100e-9), 10e-6, 0.0)
    energy = triggered_bench.energy_above_idle(time, current, 1.0, 3 * PERIOD, 24 * PERIOD, 24 * PERIOD, 32 * PERIOD)
    assert energy == pytest.approx(10e-6 * 800e-9, rel=1e-3)


# TAIL CURRENT AT DECISION 1
def tail_waves(time, tau, settled=5e-6):
    wake = settled * (1 - np.exp(-np.clip(time - WAKE, 0, None) / tau))
    return wake, np.full_like(time, settled)


def decision_instants():
    return triggered_bench.latch_instants(SAMPLING + PERIOD * np.arange(2, 14))


def test_tail_error_is_read_just_before_decision_1_fires():
    time = np.arange(0, 2e-6, STEP)
    wake, on = tail_waves(time, 60e-9)
    first, last, wake_at, _ = triggered_bench.tail_error(time, wake, on, decision_instants())
    fires = SAMPLING + 1.5 * PERIOD - triggered_bench.TAIL_READ
    assert first == pytest.approx(-100 * np.exp(-(fires - WAKE) / 60e-9), rel=1e-3)
    assert abs(last) < 1e-3
    assert wake_at[0] == pytest.approx(5e-6 * (1 - np.exp(-(fires - WAKE) / 60e-9)), rel=1e-6)


def test_tail_error_keeps_its_sign_for_an_overshoot():
    time = np.arange(0, 2e-6, STEP)
    on = np.full_like(time, 5e-6)
    wake = on * (1 + 0.1 * np.exp(-np.clip(time - WAKE, 0, None) / 100e-9))
    first, _, _, _ = triggered_bench.tail_error(time, wake, on, decision_instants())
    assert first > 0


def test_a_dead_always_on_replica_fails():
    time = np.arange(0, 2e-6, STEP)
    wake, _ = tail_waves(time, 60e-9)
    with pytest.raises(BenchError):
        triggered_bench.tail_error(time, wake, np.zeros_like(time), decision_instants())


# FIRST CONVERSION
def test_first_conversion_error_with_nominal_weights():
    one, output, error = triggered_bench.first_conversion(triggered_record(), VDD, LSB, NOMINAL)
    assert one.input_lsb == pytest.approx(LEVEL, abs=1e-6)
    assert output == pytest.approx(reconstruct.output(one.bits_a, one.bits_b, NOMINAL))
    assert abs(error) <= NOMINAL["last"]


def test_a_wrong_step_shows_in_the_first_conversion_error():
    data = triggered_record()
    name = conversions.BITS_B[8]
    data[name] = VDD - data[name]
    data[name][data["time"] < BACK + 0.1e-9] = 0.0
    _, _, error = triggered_bench.first_conversion(data, VDD, LSB, NOMINAL)
    assert 0.8 < abs(error) < 2.0


def test_a_record_without_a_conversion_fails():
    data = triggered_record()
    data["data_valid"] = np.zeros_like(data["time"])
    with pytest.raises(BenchError):
        triggered_bench.first_conversion(data, VDD, LSB, NOMINAL)


# CODES AND TIMING OF THE TWO RUNS
BITS = (np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0], dtype=np.int8), np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 0, 0, 1], dtype=np.int8))


def copy(code):
    return tuple(bits.copy() for bits in code)


def test_equal_codes_pass():
    triggered_bench.check_codes([BITS], [copy(BITS)], [copy(BITS)])


@pytest.mark.parametrize("which", ["converter", "logic"])
def test_one_wrong_bit_fails(which):
    wrong = copy(BITS)
    wrong[1][11] ^= 1
    with pytest.raises(BenchError):
        triggered_bench.check_codes([BITS], [wrong if which == "converter" else BITS], [wrong if which == "logic" else BITS])


def test_a_missing_code_fails():
    with pytest.raises(BenchError):
        triggered_bench.check_codes([BITS], [BITS], [])


def test_runs_that_wake_at_different_edges_fail():
    with pytest.raises(BenchError):
        triggered_bench.same_timing((187.5e-9, 250e-9, 1250e-9), (187.5e-9, 312.5e-9, 1312.5e-9))


# FIGURES
IDLE = {"analog": 0.04e-6, "reference": 0.01e-6, "logic": 0.9e-6}
ENERGY = {"analog": 90e-12, "reference": 18e-12, "logic": 55e-12}


def test_idle_current_and_power_count_every_source_once():
    result = triggered_bench.figures(IDLE, ENERGY, VDD, VREF)
    assert result["idle_ua"] == pytest.approx(0.95, rel=1e-9)
    assert result["idle_uw"] == pytest.approx(1.2 * 0.94 + 1.0 * 0.01, rel=1e-9)


def test_power_at_100k_is_energy_times_rate_plus_idle_power():
    result = triggered_bench.figures(IDLE, ENERGY, 1.1, 0.9)
    idle_uw = 1.1 * 0.94 + 0.9 * 0.01
    assert result["conversion_energy_pj"] == pytest.approx(163, rel=1e-9)
    assert result["power_100k_uw"] == pytest.approx(163e-12 * 100e3 * 1e6 + idle_uw, rel=1e-9)


def test_a_steady_idle_current_passes():
    triggered_bench.check_steady(IDLE, 0.05 * sum(IDLE.values()))


def test_an_idle_current_that_moves_fails():
    with pytest.raises(BenchError):
        triggered_bench.check_steady(IDLE, 0.2 * sum(IDLE.values()))


@pytest.mark.parametrize("name", sorted(IDLE))
def test_a_source_that_delivers_nothing_in_idle_fails(name):
    with pytest.raises(BenchError):
        triggered_bench.figures({**IDLE, name: -IDLE[name]}, ENERGY, VDD, VREF)


def test_a_conversion_below_idle_fails():
    with pytest.raises(BenchError):
        triggered_bench.figures(IDLE, {name: -value for name, value in ENERGY.items()}, VDD, VREF)


# BENCH
def test_bench_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main_guard(triggered_bench.main) == 1
    assert capsys.readouterr().out.startswith("Error:")


def test_bench_without_the_synthesised_controller_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    monkeypatch.setattr(triggered_bench, "SYNTHESISED", tmp_path / "adc_ctrl_synth.spice")
    assert main_guard(triggered_bench.main) == 1
    assert "make synth" in capsys.readouterr().out

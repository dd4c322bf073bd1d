import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bidbranch import conversions, dc_dump, logic_bench, reconstruct, view_weights, weights

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
VIEW = RTL / "bidbranch_adc.sv"
INCLUDE = RTL / "bidbranch_adc_weights.svh"
CONTROLLER = RTL / "adc_ctrl.sv"
DUMP = ROOT / "tests" / "cases" / "dc_decisions_typ.txt"
NOMINAL = weights.load()
STEPS = np.asarray(NOMINAL["steps"], float)
PERIOD = 62.5       # ns
AGREEMENT = 0.54    # LSB, model against transistors on the dc inputs
COMMON_MODE = 0.5   # V
IDEAL = {"OFFSET_A_LSB": 0.0, "OFFSET_B_LSB": 0.0}
CONVERSION = 16 * PERIOD

# TESTBENCH
# The clock rises at 0 as in the decks. Pins change at the listed times, and the run ends at stop.
BENCH = """`timescale 1ns / 1ps
module tb;
    real  vinp = {common_mode}, vinn = {common_mode}, vref = 1.0;
    logic clk = 1'b0, rst_n = 1'b1, en = 1'b0, start = 1'b0, test = 1'b0, test_scan = 1'b0;
    logic tracked = 1'b0;
    wire [11:0] data_a, data_b;
    wire data_valid, scan_out, scan_frame, pd;

    bidbranch_adc #({parameters}) dut (
        .VINP(vinp), .VINN(vinn), .VREF(vref), .CLK(clk), .RST_N(rst_n), .EN(en), .START(start),
        .TEST(test), .TEST_SCAN(test_scan), .DATA_A(data_a), .DATA_B(data_b), .DATA_VALID(data_valid),
        .SCAN_OUT(scan_out), .SCAN_FRAME(scan_frame), .PD(pd));

    // The controller's flip-flops run on its gated clock, which stays low in reset, so they reset on
    // the falling edge of rst_n alone.
    initial #1 rst_n = 1'b0;

    initial forever begin
        #0 clk = 1'b1;
        #{half} clk = 1'b0;
        #{half};
    end

    initial begin
        $display("offset %.6f %.6f", dut.OFFSET_A_LSB, dut.OFFSET_B_LSB);
{events}
        #({stop} - $realtime) $finish;
    end

    always @(posedge dut.sample) tracked = 1'b1;
    always @(negedge dut.sample) if (tracked) begin
        $display("sample %.4f", $realtime);
        tracked = 1'b0;
    end
    always @(negedge clk) if (data_valid !== 1'b0) $display("data %.4f %b %b", $realtime, data_a, data_b);
    always @(pd) $display("pd %.4f %b", $realtime, pd);
endmodule
"""


@dataclasses.dataclass
class Run:
    offsets: tuple  # input-referred offsets of A and B, LSB
    samples: list   # times of the sampling edges, ns
    data: list      # (time, data_a, data_b) at every data_valid, bits as text
    pd: list        # (time, value) at every change


def bench_text(events, stop, parameters):
    lines = []
    for at, pin, value in sorted(events, key=lambda event: event[0]):
        text = repr(float(value)) if pin in ("vinp", "vinn", "vref") else f"1'b{int(value)}"
        lines.append(f"        #({at!r} - $realtime) {pin} = {text};")
    settings = {"NOISE_LSB": 0.0, **parameters}
    return BENCH.format(common_mode=COMMON_MODE, half=PERIOD / 2, stop=repr(float(stop)), events="\n".join(lines),
                        parameters=", ".join(f".{name}({value!r})" for name, value in settings.items()))


def simulate(folder, events, stop, view=VIEW, **parameters):
    """The view in Icarus with the pin events (time in ns, pin, value), noise off unless given."""
    folder = Path(folder)
    bench = folder / "tb.sv"
    bench.write_text(bench_text(events, stop, parameters))
    kit = [str(path) for path in logic_bench.kit_models(folder / "kit")]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "tb", "-I", str(Path(view).parent), "-o", str(folder / "tb.vvp"),
                               str(bench), str(view), str(CONTROLLER), *kit], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    done = subprocess.run(["vvp", "-n", str(folder / "tb.vvp")], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    run = Run((), [], [], [])
    for line in done.stdout.split("\n"):
        words = line.split()
        if words[:1] == ["offset"]:
            run.offsets = (float(words[1]), float(words[2]))
        elif words[:1] == ["sample"]:
            run.samples.append(float(words[1]))
        elif words[:1] == ["data"]:
            run.data.append((float(words[1]), words[2], words[3]))
        elif words[:1] == ["pd"]:
            run.pd.append((float(words[1]), words[2]))
    return run


def differential(level, vref=1.0):
    """vinp and vinn of an input in LSB."""
    lsb = vref / 512
    return [("vinp", COMMON_MODE + level * lsb / 2), ("vinn", COMMON_MODE - level * lsb / 2)]


def at(time, pins):
    return [(time, pin, value) for pin, value in pins]


def bits(text):
    return np.array(list(text), dtype=np.int8)


def codes(run):
    return [(reconstruct.code(bits(data_a), NOMINAL) - NOMINAL["delta"], reconstruct.code(bits(data_b), NOMINAL))
            for _, data_a, data_b in run.data]


def continuous(level, stop):
    """Events of continuous conversion of one input, START held high."""
    return at(0.0, differential(level)) + [(0.0, "start", 1), (100.0, "rst_n", 1), (150.0, "en", 1)], stop


# COMPARISON WITH THE TRANSISTOR RUN
def thresholds(decisions, delta):
    """DAC level of each decision in LSB, from the nominal weights and the decisions before it."""
    moves = STEPS * (2 * decisions[:-1].astype(float) - 1)
    return np.concatenate(([0.0], np.cumsum(moves))) - delta


def compared(level, decisions, delta):
    """Number of leading decisions that lie farther than the model agreement from their threshold."""
    close = np.flatnonzero(np.abs(level - thresholds(decisions, delta)) < AGREEMENT)
    return int(close[0]) if close.size else len(decisions)


def disagreements(dump, run):
    """(conversion, branch, decision) of every compared decision in which the view differs, and the
    number compared. Each margin is taken at the input that the view's comparator sees, its own
    offset included."""
    assert len(run.data) >= len(dump.conversions), f"the view delivered {len(run.data)} conversions"
    found, count = [], 0
    offset_a, offset_b = run.offsets
    for index, (one, (_, data_a, data_b)) in enumerate(zip(dump.conversions, run.data)):
        for branch, transistor, view, delta, offset in (
                ("A", one.bits_a, bits(data_a), NOMINAL["delta"], offset_a),
                ("B", one.bits_b, bits(data_b), 0.0, offset_b)):
            length = compared(one.input_lsb + offset, transistor, delta)
            count += length
            found += [(index, branch, k + 1) for k in np.flatnonzero(transistor[:length] != view[:length])]
    return found, count


def dc_events(dump):
    """The dc bench's reset, EN and clock with START held high, and each input from mid-way through
    the conversion before its own, as the deck switches them."""
    events = [(0.0, "vref", dump.vref), (0.0, "start", 1), (100.0, "rst_n", 1), (150.0, "en", 1)]
    for one in dump.conversions:
        events += at(max(0.0, one.sampled_at * 1e9 - CONVERSION / 2), differential(one.input_lsb, dump.vref))
    stop = dump.conversions[-1].sampled_at * 1e9 + 14 * PERIOD
    return events, stop


def test_dump_names_a_clean_commit_at_typ():
    dump = dc_dump.read(DUMP)
    assert re.fullmatch(r"# python3 -m bidbranch\.dc_dump, run signoff sim signoff/adc\.toml dc --corner typ "
                        r"--out \S+ -j 1, corner typ, vdd 1\.2 V, vref 1 V, commit [0-9a-f]{12}", dump.header)
    assert len(dump.conversions) == 9
    assert len({round(one.input_lsb, 1) for one in dump.conversions}) == 8


def test_dump_reads_back_what_was_written(tmp_path):
    written = dc_dump.read(DUMP).conversions
    dc_dump.write(tmp_path / "d.txt", written, "typ", "build/x", 1.2, 1.0, "0123456789ab with uncommitted changes")
    again = dc_dump.read(tmp_path / "d.txt")
    assert again.header.endswith("commit 0123456789ab with uncommitted changes")
    for one, other in zip(written, again.conversions, strict=True):
        assert other.sampled_at == pytest.approx(one.sampled_at) and other.input_lsb == pytest.approx(one.input_lsb)
        assert np.array_equal(other.bits_a, one.bits_a) and np.array_equal(other.bits_b, one.bits_b)


def test_dump_refuses_a_garbled_row(tmp_path):
    lines = DUMP.read_text().split("\n")
    lines[4] = lines[4][:-1] + "2"
    (tmp_path / "d.txt").write_text("\n".join(lines))
    with pytest.raises(ValueError, match=r"d\.txt:5: .* is not a conversion"):
        dc_dump.read(tmp_path / "d.txt")


def test_offset_range_of_an_ideal_converter():
    found = [conversions.Conversion(0.0, one.input_lsb,
                                    reconstruct.search(one.input_lsb - 0.3, NOMINAL, NOMINAL["delta"]),
                                    reconstruct.search(one.input_lsb - 0.3, NOMINAL))
             for one in dc_dump.read(DUMP).conversions]
    low, high = dc_dump.offset_range(found, NOMINAL)
    assert low <= -0.3 <= high and high - low < 1
    found[2].bits_b[0] ^= 1
    assert dc_dump.offset_range(found, NOMINAL) is None


def test_view_takes_the_transistor_decisions(tmp_path):
    dump = dc_dump.read(DUMP)
    events, stop = dc_events(dump)
    run = simulate(tmp_path, events, stop)
    # The kit buffers delay the transistor run's sampling edge by about half a nanosecond.
    transistor = [one.sampled_at * 1e9 for one in dump.conversions]
    assert run.samples == pytest.approx(transistor, abs=1.0)
    found, count = disagreements(dump, run)
    assert found == []
    assert count >= 4 * len(dump.conversions)


@pytest.fixture
def mutant(tmp_path):
    """A copy of the view and its include, with one edit to either."""
    def make(name, old, new):
        folder = tmp_path / "mutant"
        folder.mkdir()
        shutil.copy(VIEW, folder)
        shutil.copy(INCLUDE, folder)
        target = folder / name
        text = target.read_text()
        assert text.count(old) == 1, f"{old!r} is not once in {name}"
        target.write_text(text.replace(old, new))
        return folder / VIEW.name
    return make


MUTANTS = {
    "step_3_weight_80": ("bidbranch_adc_weights.svh", "3: step_weight = 72.0;", "3: step_weight = 80.0;"),
    "branches_swapped": ("bidbranch_adc.sv", ".dec_a      (dec_a),\n        .dec_b      (dec_b),",
                         ".dec_a      (dec_b),\n        .dec_b      (dec_a),"),
}


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_comparison_catches_a_wrong_view(tmp_path, mutant, name):
    view = mutant(*MUTANTS[name])
    dump = dc_dump.read(DUMP)
    events, stop = dc_events(dump)
    found, _ = disagreements(dump, simulate(tmp_path, events, stop, view=view))
    assert found


# MODES
def test_start_pulse_converts_once(tmp_path):
    level = 203.9
    events = at(0.0, differential(level)) + [(100.0, "rst_n", 1), (150.0, "en", 1),
                                              (490.0, "start", 1), (540.0, "start", 0)]
    run = simulate(tmp_path, events, 5000.0, **IDEAL)
    assert len(run.samples) == 1 and len(run.data) == 1
    _, data_a, data_b = run.data[0]
    assert np.array_equal(bits(data_a), reconstruct.search(level, NOMINAL, NOMINAL["delta"]))
    assert np.array_equal(bits(data_b), reconstruct.search(level, NOMINAL))


def test_pd_high_while_idle(tmp_path):
    events = at(0.0, differential(-58.6)) + [(100.0, "rst_n", 1), (990.0, "en", 1), (990.0, "start", 1),
                                              (2990.0, "en", 0)]
    run = simulate(tmp_path, events, 6000.0)
    changes = [(time, value) for time, value in run.pd if time > 100.0]
    assert run.pd[0][1] == "1" and [value for _, value in changes] == ["0", "1"]
    woke, slept = changes[0][0], changes[1][0]
    assert woke < run.samples[0] and slept > run.data[-1][0] - PERIOD
    assert all(woke < time < slept for time in run.samples) and len(run.data) >= 2


@pytest.mark.parametrize("test, delta", [(0, NOMINAL["delta"]), (1, 0.0)])
def test_test_without_scan_removes_delta(tmp_path, test, delta):
    level = 61.2
    events = at(0.0, differential(level)) + [(0.0, "test", test), (0.0, "start", 1), (100.0, "rst_n", 1),
                                             (150.0, "en", 1)]
    run = simulate(tmp_path, events, 3000.0, **IDEAL)
    assert len(run.data) == 2
    for _, data_a, data_b in run.data:
        assert np.array_equal(bits(data_a), reconstruct.search(level, NOMINAL, delta))
        assert np.array_equal(bits(data_b), reconstruct.search(level, NOMINAL))


def test_no_reference_gives_unknown_decisions(tmp_path):
    events, stop = continuous(61.2, 2500.0)
    run = simulate(tmp_path, events + [(0.0, "vref", 0.0)], stop)
    assert run.data and all(set(data_a + data_b) == {"x"} for _, data_a, data_b in run.data)


# OFFSET AND NOISE
def test_offset_moves_its_own_branch(tmp_path):
    level = -197.4
    plain = codes(simulate(tmp_path, *continuous(level, 2500.0), **IDEAL))
    moved = codes(simulate(tmp_path, *continuous(level, 2500.0), OFFSET_A_LSB=6.0, OFFSET_B_LSB=-3.0))
    assert len(plain) == len(moved) == 2
    for (a, b), (a_moved, b_moved) in zip(plain, moved):
        assert a_moved - a == pytest.approx(6.0, abs=1.0) and b_moved - b == pytest.approx(-3.0, abs=1.0)


def test_noise_is_seeded(tmp_path):
    # 100 LSB is the threshold of B's decisions 8 and 12, which go either way with noise.
    level = 100.0
    first = simulate(tmp_path, *continuous(level, 20000.0), NOISE_LSB=0.3, SEED=7, **IDEAL).data
    again = simulate(tmp_path, *continuous(level, 20000.0), NOISE_LSB=0.3, SEED=7, **IDEAL).data
    other = simulate(tmp_path, *continuous(level, 20000.0), NOISE_LSB=0.3, SEED=8, **IDEAL).data
    assert first == again and first != other
    assert len({data_b for _, _, data_b in first}) > 1


# WEIGHT INCLUDE
def test_include_is_current():
    assert INCLUDE.read_text() == view_weights.render(NOMINAL)
    assert INCLUDE.read_text().split("\n")[0] == view_weights.FIRST_LINE

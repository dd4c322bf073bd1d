"""The model bench: block simulations at the corner, then calibration of 100 mismatch draws on a sine."""
import math
import re
import sys
from pathlib import Path
from time import monotonic

import numpy as np

from . import model, weights
from .measure import BenchError, corner_value, main_guard, report, run_folder
from .ngspice import environment, simulate

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
PARTS = 100
SEED = 1
CONVERSIONS = 200_000
STRETCH = 50_000
OFFSET_COPIES = 16
MISMATCH_LIBRARIES = re.compile(r"(?im)^(\.lib\s+\S+\s+)((?:mos|res|cap)_[a-z]+)\s*$")
NUMBER = r"([-+0-9.eE]+)"
DECIMAL = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d{1,3})?)"
RESPONSE = re.compile(rf"(inject|plate) (\w+) = {DECIMAL} {DECIMAL} {DECIMAL} {DECIMAL}")
FREQUENCY = 1e6                   # of the .ac runs in model_capacitance.sp


# BLOCK SIMULATIONS
def run_deck(name, folder, values, env, text=None, results=True):
    """Run a deck of benches/ (or the given text under that name) and return what it wrote to its
    results file, or its log. The decks write results to a file because ngspice's notes on stderr
    can break into a line of the log."""
    template = folder / "templates" / name
    template.parent.mkdir(exist_ok=True)
    template.write_text(text if text is not None else (BENCHES / name).read_text())
    written = (folder / name).with_suffix(".txt")
    written.unlink(missing_ok=True)
    simulate(template, folder, values, env, minutes=10)
    if not results:
        return (folder / name).with_suffix(".log").read_text(errors="replace")
    if not written.is_file():
        raise BenchError(f"{name} wrote no {written.name}")
    return written.read_text()


def figures(log, pattern, what):
    found = re.findall(pattern, log, re.M)
    if not found:
        raise BenchError(f"the {what} run printed no {pattern!r} line")
    return found


def responses(log):
    """{(inject or plate, name): complex v(top_p) and v(top_n)} from the .ac run of both tops. Every line
    must be one response, written once."""
    found = {}
    for line in log.splitlines():
        if not line.strip():
            continue
        match = RESPONSE.fullmatch(line.strip())
        if not match:
            raise BenchError(f"the capacitance run wrote {line.strip()!r}, not the response of both tops")
        if (match[1], match[2]) in found:
            raise BenchError(f"the capacitance run wrote {match[1]} {match[2]} twice")
        real_p, imaginary_p, real_n, imaginary_n = (float(text) for text in match.groups()[2:])
        found[match[1], match[2]] = np.array([complex(real_p, imaginary_p), complex(real_n, imaginary_n)])
    return found


def capacitances(log, netlist_text):
    """Model parameters of the two-top network from the .ac responses of both tops: each bottom net's
    capacitance to its own top (with its units) and to the other top, each top's parasitic to ground
    and the coupling between the tops."""
    found = responses(log)
    units = weights.unit_counts(netlist_text)
    tops = sorted(name for kind, name in found if kind == "inject")
    plates = {name for kind, name in found if kind == "plate"}
    if tops != ["top_n", "top_p"] or plates != set(units):
        raise BenchError(f"the capacitance run drove tops {tops} and plates {sorted(plates)}, "
                         f"not both tops and the {len(units)} plates of the cdac cell")

    # TOPS
    # The inverse of the 2x2 impedance is Y = G + jwC. A row sum of C is that top's capacitance to
    # ground, and the terms off its diagonal are minus the coupling.
    omega = 2 * math.pi * FREQUENCY
    impedance = np.column_stack([found["inject", "top_p"], found["inject", "top_n"]])
    capacitance = np.linalg.inv(impedance) / (1j * omega)
    coupling = -(capacitance[0, 1] + capacitance[1, 0]).real / 2
    total = {"p": capacitance[0, 0].real - coupling, "n": capacitance[1, 1].real - coupling}

    # PLATES
    # A plate driven by 1 V injects jw times its capacitances into the floating tops, so Y v / jw is its
    # capacitance to top_p and to top_n.
    capacitors, cross = {}, {}
    for net in units:
        to_p, to_n = (capacitance @ found["plate", net]).real
        own, other = (to_p, to_n) if model.side_of(net) == "p" else (to_n, to_p)
        capacitors[net], cross[net] = (float(own), units[net]), float(other)
    parasitic = {side: total[side] - sum(value for net, (value, _) in capacitors.items() if model.side_of(net) == side)
                 - sum(value for net, value in cross.items() if model.side_of(net) != side) for side in "pn"}

    if min(value for value, _ in capacitors.values()) <= 0 or min(parasitic.values()) <= 0:
        raise BenchError(f"a capacitance came out zero or negative: plates {min(v for v, _ in capacitors.values()):.3g} F, "
                         f"parasitic {parasitic}")
    if wrong := sorted(net for net, value in cross.items() if abs(value) >= capacitors[net][0]):
        raise BenchError(f"{', '.join(wrong)} couple more to the other side's top than to their own")
    return dict(capacitors=capacitors, cross=cross, parasitic_p=float(parasitic["p"]), parasitic_n=float(parasitic["n"]),
                coupling=float(coupling))


def settling(log):
    tau = float(figures(log, rf"^tau_s = {NUMBER}\s*$", "settling")[-1])
    if not 1e-12 < tau < 5e-9:
        raise BenchError(f"the largest step settles with tau = {tau * 1e9:.3g} ns, outside 1 ps to 5 ns")
    return tau


def noise(log):
    value = float(figures(log, rf"^noise_uv = {NUMBER}\s*$", "noise")[-1])
    if not 0 < value < 2000:
        raise BenchError(f"the noise run gave {value} uV")
    return value * 1e-6


def offset_sigma(log):
    """Sample sigma of the copies' input-referred offsets: preamp balance plus the latch pair's balance
    over the preamp gain."""
    preamp = {int(index): (float(at), float(slope)) for index, at, slope in
              figures(log, rf"^preamp (\d+) = {NUMBER} {NUMBER}\s*$", "offset")}
    latch = {int(index): float(at) for index, at in figures(log, rf"^latch (\d+) = {NUMBER}\s*$", "offset")}
    if set(preamp) != set(range(1, OFFSET_COPIES + 1)) or set(latch) != set(preamp):
        raise BenchError(f"the offset run measured {len(preamp)} preamps and {len(latch)} latch pairs, not {OFFSET_COPIES} each")
    offsets = []
    for index in sorted(preamp):
        at, gain = preamp[index]
        if at == -1 or latch[index] == -1 or gain == 0:
            raise BenchError(f"comparator copy {index} did not balance inside its sweep")
        offsets.append(at + latch[index] / gain)
    return float(np.std(offsets, ddof=1)), offsets


def mismatch_header(header):
    """signoff's header with the kit's mismatch libraries in place of the plain corner ones."""
    text = Path(header).read_text()
    changed, count = MISMATCH_LIBRARIES.subn(lambda match: f"{match[1]}{match[2]}_mismatch", text)
    if count < 3:
        raise BenchError(f"{header} holds {count} MOS, resistor or capacitor libraries, so mismatch can't be switched on")
    return changed


def deck_with_models(name):
    """A plain deck of benches/ with the models and cells included after its title line."""
    title, _, body = (BENCHES / name).read_text().partition("\n")
    return (f"{title}\n.include $SIGNOFF_HEADER\n.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
            f".include $SIGNOFF_NETLIST\n{body}")


def deck_header(folder):
    """The models and options that signoff put at the top of the deck that it ran in the folder.

    A deck's post gets SIGNOFF_HEADER, but signoff writes that file only for a command bench, so the
    header is taken from the deck itself: every line before it includes the cells."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise BenchError(f"{deck} is missing, so the models of the run are not known")
    lines = deck.read_text().split("\n")
    cells = [index for index, line in enumerate(lines) if re.fullmatch(r"(?i)\.include\s+\"?cells\.spice\"?\s*", line)]
    if not cells or not any(line.lower().startswith(".lib") for line in lines[:cells[0]]):
        raise BenchError(f"{deck} has no model libraries ahead of its cells")
    header = Path(folder) / "header.spice"
    header.write_text("\n".join(lines[:cells[0]]) + "\n")
    return header


def block_parameters(folder, full=True):
    """Model parameters from the block simulations at the corner. Without full, only what a part with no
    mismatch and no noise needs: capacitances and settling."""
    values, env = environment(folder)
    if not Path(values["SIGNOFF_HEADER"]).is_file():
        values["SIGNOFF_HEADER"] = str(deck_header(folder))
    netlist_text = Path(values["SIGNOFF_NETLIST"]).read_text()
    started = monotonic()
    network = capacitances(run_deck("model_capacitance.sp", folder, values, env), netlist_text)
    tau = settling(run_deck("model_settling.sp", folder, values, env))
    noise_v, sigma = 0.0, 0.0
    if full:
        noise_v = noise(run_deck("comparator_noise.sp", folder, values, env, deck_with_models("comparator_noise.sp"), results=False))
        (folder / "header_mismatch.spice").write_text(mismatch_header(values["SIGNOFF_HEADER"]))
        sigma, _ = offset_sigma(run_deck("model_offset.sp", folder, {**values, "SIGNOFF_HEADER": str(folder / "header_mismatch.spice")}, env))
    parameters = model.Parameters(**network, tau=tau, noise_v=noise_v, offset_sigma_v=sigma,
                                  vref=corner_value("VREF"), temperature=corner_value("TEMP"))
    return parameters, monotonic() - started


def sndr_figures(results):
    """Worst draw after the full calibration and after the stretch, from {conversions: SNDR of each draw}."""
    if any(len(results.get(count, ())) != PARTS for count in (0, STRETCH, CONVERSIONS)):
        raise BenchError(f"the model returned SNDRs after {sorted(results)} conversions, not {PARTS} draws after 0, {STRETCH} and {CONVERSIONS}")
    return {"sndr_min_db": float(np.min(results[CONVERSIONS])), "sndr_min_50k_db": float(np.min(results[STRETCH])),
            "sndr_median_db": float(np.median(results[CONVERSIONS])), "sndr_nominal_min_db": float(np.min(results[0]))}


def describe(parameters):
    total_p, total_n = parameters.top_capacitance("p"), parameters.top_capacitance("n")
    cross_p, cross_n = parameters.cross.get("vs_p", 0.0), parameters.cross.get("vs_n", 0.0)
    return (f"Ct {total_p * 1e12:.3f} / {total_n * 1e12:.3f} pF (parasitic {parameters.parasitic_p * 1e15:.1f} / "
            f"{parameters.parasitic_n * 1e15:.1f} fF), top to top {parameters.coupling * 1e15:.1f} fF, Cs to the other "
            f"top {cross_p * 1e15:.2f} / {cross_n * 1e15:.2f} fF, input gain {parameters.input_gain():.4f}, "
            f"tau of step 1 {parameters.tau * 1e12:.0f} ps")


def main():
    folder = run_folder()
    parameters, block_seconds = block_parameters(folder)
    parameters.save(folder / "model_parameters.json")
    print(f"block simulations ({block_seconds:.0f} s): {describe(parameters)}, comparator noise "
          f"{parameters.noise_v * 1e6:.1f} uV rms (estimate from .noise), offset sigma "
          f"{parameters.offset_sigma_v * 1e3:.3f} mV over {OFFSET_COPIES} copies at DC")

    started = monotonic()
    results, estimate, _ = model.calibrate_on_sine(parameters, PARTS, SEED, CONVERSIONS, snapshots=(STRETCH,))
    before = results[0]
    print(f"model ({monotonic() - started:.0f} s): {PARTS} draws, seed {SEED}, -1 dBFS sine at {model.TEST_BIN} cycles in "
          f"{model.TEST_LENGTH}; SNDR with nominal weights {before.min():.2f} dB worst, {np.median(before):.2f} dB median; "
          f"after {STRETCH} conversions {results[STRETCH].min():.2f} / {np.median(results[STRETCH]):.2f} dB; after "
          f"{CONVERSIONS} {results[CONVERSIONS].min():.2f} / {np.median(results[CONVERSIONS]):.2f} dB; "
          f"delta {estimate.delta.min():.2f} to {estimate.delta.max():.2f} LSB")
    report(sndr_figures(results))
    return 0


if __name__ == "__main__":
    sys.exit(main_guard(main))

"""The model bench: block simulations at the corner, then calibration of 100 mismatch draws on a sine."""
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


def capacitances(log, netlist_text):
    """{bottom net: (F, units)} and the parasitic capacitance of each top, from the .ac shares."""
    totals = {side: float(value) for side, value in figures(log, rf"^total top_([pn]) = {NUMBER}\s*$", "capacitance")}
    shares = {net: float(value) for net, value in figures(log, rf"^share (\w+) = {NUMBER}\s*$", "capacitance")}
    units = weights.unit_counts(netlist_text)
    if set(totals) != {"p", "n"} or set(shares) != set(units):
        raise BenchError(f"the capacitance run measured tops {sorted(totals)} and plates {sorted(shares)}, "
                         f"not both tops and the {len(units)} plates of the cdac cell")
    found = {net: (shares[net] * totals[model.side_of(net)], units[net]) for net in units}
    parasitic = {side: totals[side] - sum(value for net, (value, _) in found.items() if model.side_of(net) == side)
                 for side in "pn"}
    if min(value for value, _ in found.values()) <= 0 or min(parasitic.values()) <= 0:
        raise BenchError(f"a capacitance came out zero or negative: plates {min(v for v, _ in found.values()):.3g} F, "
                         f"parasitic {parasitic}")
    return found, parasitic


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
    capacitors, parasitic = capacitances(run_deck("model_capacitance.sp", folder, values, env), netlist_text)
    tau = settling(run_deck("model_settling.sp", folder, values, env))
    noise_v, sigma = 0.0, 0.0
    if full:
        noise_v = noise(run_deck("comparator_noise.sp", folder, values, env, deck_with_models("comparator_noise.sp"), results=False))
        (folder / "header_mismatch.spice").write_text(mismatch_header(values["SIGNOFF_HEADER"]))
        sigma, _ = offset_sigma(run_deck("model_offset.sp", folder, {**values, "SIGNOFF_HEADER": str(folder / "header_mismatch.spice")}, env))
    parameters = model.Parameters(capacitors, parasitic["p"], parasitic["n"], tau, noise_v, sigma,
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
    return (f"Ct {total_p * 1e12:.3f} / {total_n * 1e12:.3f} pF (parasitic {parameters.parasitic_p * 1e15:.1f} / "
            f"{parameters.parasitic_n * 1e15:.1f} fF), Cs/Ct {parameters.input_gain():.4f}, "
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

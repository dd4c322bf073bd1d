"""Datasheet curves from the run folders of a signoff run of signoff/adc.toml.

Run as `make plots LABEL="the run"`, with RUN=build/signoff/adc as the default folder. It reads the
model bench's block parameters and the dc bench's post logs at typ, slow and fast, reruns the model
from those parameters, and writes doc/model_spectrum.png, doc/model_convergence.png and
doc/dc_error.png. From the figures of the triggered bench at typ and fast and of the power bench at
typ it draws doc/power_rate.png.
"""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import calibration, model, spectrum, weights  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typ", "slow", "fast")
CHECKPOINTS = (1_000, 2_000, 5_000, 10_000, 20_000, 50_000, 100_000, 200_000)
CONVERSION = re.compile(r"^conversion at .*?input\s+(\S+) LSB.*?error\s+(\S+) LSB, model\s+(\S+) LSB", re.M)
SIZE = (6.4, 3.6)
RATE_CORNERS = ("typ", "fast")
RATE_FIGURES = {"triggered": ("conversion_energy_pj", "idle_uw"), "power": ("total_uw",)}
RATES = np.logspace(3, 6, 61)  # conversions a second


def parameters_path(run, corner):
    return Path(run) / "spec" / "model" / corner / "model_parameters.json"


def dc_log_path(run, corner):
    return Path(run) / "spec" / "dc" / corner / "post.log"


def parameters(run, corner):
    return model.Parameters.load(parameters_path(run, corner))


def dc_rows(run, corner):
    """(input, transistor error, model output) of each conversion of the dc bench's post log."""
    text = dc_log_path(run, corner).read_text()
    return np.array([(float(level), float(error), float(modelled)) for level, error, modelled in CONVERSION.findall(text)])


def command_log_path(run, bench, corner):
    return Path(run) / "spec" / bench / corner / "command.log"


def printed(run, bench, corner, names):
    """The figures that a command bench printed as 'name = value', each exactly once."""
    text = command_log_path(run, bench, corner).read_text()
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(found) != 1:
            raise ValueError(f"{name} printed {len(found)} times")
        values[name] = float(found[0])
    return values


def missing_inputs(run):
    """Every input that is absent or unusable, so that nothing is drawn from a partial run."""
    problems = []
    for corner in CORNERS:
        path = parameters_path(run, corner)
        if not path.is_file():
            problems.append(str(path))
        else:
            try:
                parameters(run, corner)
            except (ValueError, KeyError, TypeError):
                problems.append(f"{path} (unreadable)")
    for corner in CORNERS:
        path = dc_log_path(run, corner)
        if not path.is_file():
            problems.append(str(path))
        elif len(dc_rows(run, corner)) < 8:
            problems.append(f"{path} (fewer than 8 conversions with a model output)")
    for bench, names in RATE_FIGURES.items():
        for corner in RATE_CORNERS:
            path = command_log_path(run, bench, corner)
            if not path.is_file():
                if bench == "triggered" or corner == "typ":
                    problems.append(str(path))
                continue
            try:
                printed(run, bench, corner, names)
            except ValueError as error:
                problems.append(f"{path} ({error})")
    return problems


def convergence(run, label):
    figure, axes = plt.subplots(figsize=SIZE)
    worst_corner = None
    for corner in CORNERS:
        results, _, _ = model.calibrate_on_sine(parameters(run, corner), checkpoints=CHECKPOINTS)
        counts = sorted(results)
        worst = [results[count].min() for count in counts]
        median = [np.median(results[count]) for count in counts]
        shown = [max(count, 300) for count in counts]
        line, = axes.semilogx(shown, worst, marker="o", label=f"{corner}, worst of 100")
        axes.semilogx(shown, median, linestyle="--", color=line.get_color(), label=f"{corner}, median")
        if worst_corner is None or worst[-1] < worst_corner[1]:
            worst_corner = (corner, worst[-1])
    axes.axhline(56, color="black", linewidth=0.8)
    axes.set_xlabel("calibration conversions (0 drawn at 300)")
    axes.set_ylabel("SNDR, dB")
    axes.set_title(f"Model: SNDR of 8192 conversions with frozen weights ({label})", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "model_convergence.png", dpi=90)
    return worst_corner[0]


def spectra(run, corner, label):
    nominal = weights.load()
    chosen = parameters(run, corner)
    results, estimate, population = model.calibrate_on_sine(chosen)
    worst = int(np.argmin(results[max(results)]))
    part = population.select(worst)
    level, slope = model.sine(model.TEST_LENGTH, first=200_000)
    signs_a, signs_b = model.convert_signs(part, level, 11, slope)
    before = calibration.output(signs_a, signs_b, calibration.start(nominal, 1))[0]
    fitted = calibration.Estimate(estimate.weights_a[worst:worst + 1], estimate.weights_b[worst:worst + 1], estimate.delta[worst:worst + 1])
    after = calibration.output(signs_a, signs_b, fitted)[0]

    figure, axes = plt.subplots(figsize=SIZE)
    frequency = np.arange(model.TEST_LENGTH // 2 + 1) / model.TEST_LENGTH * model.RATE / 1e3
    full_scale = model.FULL_SCALE_LSB ** 2 / 2
    for record, name in ((before, "nominal weights"), (after, "after 200k conversions")):
        power = spectrum.power_bins(record)
        result = spectrum.analyse(record, model.TEST_BIN)
        axes.plot(frequency, 10 * np.log10(np.maximum(power, 1e-20) / full_scale), linewidth=0.5,
                  label=f"{name}: SNDR {result.sndr_db:.1f} dB, SFDR {result.sfdr_db:.1f} dB")
    axes.set_ylim(-130, 5)
    axes.set_xlabel("frequency, kHz")
    axes.set_ylabel("dBFS")
    axes.set_title(f"Model at {corner}, worst of 100 draws, 8192 points ({label})", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "model_spectrum.png", dpi=90)


def dc_error(run, label):
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        rows = dc_rows(run, corner)
        # corners drawn side by side, 10 LSB apart, so that equal errors stay visible
        shown = rows[:, 0] + 10 * (index - 1)
        line, = axes.plot(shown, rows[:, 1], marker="o", linestyle="none", label=f"{corner}, transistors")
        axes.plot(shown, rows[:, 2] - rows[:, 0], marker="x", linestyle="none", color=line.get_color(), label=f"{corner}, model")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("input, LSB (corners offset by 10 LSB)")
    axes.set_ylabel("output - input, LSB")
    axes.set_title(f"DC error with nominal weights, eight inputs ({label})", fontsize=9)
    axes.legend(fontsize=7, ncol=3)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "dc_error.png", dpi=90)


def power_rate(run, label):
    """Power against the conversion rate in triggered mode, from one triggered conversion's energy
    and the idle power, with the power bench's continuous 1 MS/s figure where it was run."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in RATE_CORNERS:
        triggered = printed(run, "triggered", corner, RATE_FIGURES["triggered"])
        power = triggered["conversion_energy_pj"] * 1e-12 * RATES * 1e6 + triggered["idle_uw"]
        line, = axes.loglog(RATES / 1e3, power, label=f"{corner}, triggered: {triggered['conversion_energy_pj']:.1f} pJ "
                                                       f"a conversion, {triggered['idle_uw']:.2f} uW idle")
        if command_log_path(run, "power", corner).is_file():
            continuous = printed(run, "power", corner, RATE_FIGURES["power"])["total_uw"]
            axes.loglog([1e3], [continuous], marker="o", linestyle="none", color=line.get_color(),
                        label=f"{corner}, continuous at 1 MS/s: {continuous:.1f} uW")
    axes.set_xlabel("conversion rate, kS/s")
    axes.set_ylabel("power, uW")
    axes.set_title(f"Power against conversion rate, VDD and VREF with the controller ({label})", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "power_rate.png", dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "adc"))
    parser.add_argument("--label", required=True, help="the run that made the folders, named in each title")
    options = parser.parse_args()
    problems = missing_inputs(options.run)
    if problems:
        print(f"error: no plot written, because these inputs are missing (run the model and dc benches "
              f"at typ, slow and fast, and the triggered and power benches at typ): {', '.join(problems)}", file=sys.stderr)
        return 1
    dc_error(options.run, options.label)
    power_rate(options.run, options.label)
    worst = convergence(options.run, options.label)
    spectra(options.run, worst, options.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Runs the conversion control benches: the Icarus logic bench and the d_cosim smoke deck. 'kit' writes
the kit's cell models for Icarus into build/kit."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import COSIM_FAULT, BenchError, link_cosim

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
RTL = [ROOT / "rtl" / "adc_ctrl.sv"]
GATES = BUILD / "adc_ctrl_synth.v"

# LOGIC BENCH
BENCHES = {
    "failures": ROOT / "tests" / "logic" / "tb_adc_ctrl.sv",
    "reset_unknown_outputs": ROOT / "tests" / "logic" / "tb_adc_ctrl_reset.sv",
}

# SMOKE DECK
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
CORNERS = {
    "typ": ("tt", "typ", 1.2, 27),
    "slow": ("ss", "wcs", 1.08, -40),
    "fast": ("ff", "bcs", 1.32, 85),
}


def run(command, log, cwd=ROOT, env=None, minutes=10):
    """Run a command, keep its output in log and return it. A non-zero exit is an error."""
    try:
        done = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=minutes * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]}: {error}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {done.returncode}, see {log}")
    return done.stdout + done.stderr


def figure(name, text):
    """The one value printed as 'name = N'. Two or none is an error."""
    found = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    return int(found[0])


def kit_models(folder):
    """The kit's cell models for Icarus, which the controller needs for its clock gate. Their specify
    blocks are dropped, because Icarus rejects them, and with them the delayed copies of the inputs
    that those blocks drive."""
    source = KIT / "libs.ref" / "sg13g2_stdcell" / "verilog"
    text = (source / "sg13g2_stdcell.v").read_text()
    text = re.sub(r"(?ms)^\s*specify\b.*?^\s*endspecify\b", "", text)
    text = re.sub(r"\bdelayed_(\w+)", r"\1", text)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "sg13g2_stdcell.v").write_text(text)
    return [Path(folder) / "sg13g2_stdcell.v", source / "sg13g2_udp.v"]


def logic_bench(gates=False, rtl=RTL, folder=None):
    folder = Path(folder or BUILD / ("logic_gates" if gates else "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    if gates and not GATES.exists():
        raise BenchError(f"{GATES} is missing: run make synth first")
    sources = ([GATES] if gates else list(rtl)) + kit_models(folder)
    figures = {}
    for name, bench in BENCHES.items():
        binary = folder / f"{bench.stem}.vvp"
        # Every kit cell that the design leaves unused would be a root of its own.
        run(["iverilog", "-g2012", "-s", bench.stem, "-o", binary, bench, *sources],
            folder / f"{bench.stem}.compile.log")
        text = run(["vvp", "-n", binary], folder / f"{bench.stem}.log", cwd=folder)
        figures[name] = figure(name, text)
    return figures


# SMOKE DECK
def header(corner):
    process, passive, vdd, temp = CORNERS[corner]
    models = KIT / "libs.tech" / "ngspice" / "models"
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{passive}", "CAP": f"cap_{passive}",
                "HBT": f"hbt_{passive}", "DIO": f"dio_{process}"}
    lines = [f".lib {models}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".include {models}/sg13g2_bondpad.lib",
              f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
              ".option seed=1 method=gear reltol=1e-4", f".temp {temp}", f".param vdd={vdd}", ".param vref=1.0"]
    return "\n".join(lines)


def spice_environment(folder):
    """ngspice reads its start-up file from SPICE_USERINIT_DIR, which loads the kit's compiled device models."""
    osdi = sorted((KIT / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return {**os.environ, "SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"}


def expand(path):
    """The deck's text with $ROOT set and the project's own includes written out, as signoff reads it."""
    text = path.read_text().replace("$ROOT", str(ROOT))
    include = re.compile(rf"(?im)^\.include\s+['\"]?({re.escape(str(ROOT))}/[^'\"\s]+)['\"]?\s*$")
    return include.sub(lambda match: expand(Path(match[1])).rstrip("\n"), text)


def smoke(deck, corner, minutes=10):
    folder = BUILD / deck.stem / corner
    folder.mkdir(parents=True, exist_ok=True)
    lines = expand(deck).split("\n")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    text = f"* {lines[0]} at {corner}\n{header(corner)}\n" + "\n".join(body) + "\n.end\n"
    (folder / "run.sp").write_text(link_cosim(text, folder))
    log = run(["ngspice", "-b", "run.sp"], folder / "run.log", cwd=folder, env=spice_environment(folder), minutes=minutes)
    if re.search(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", log) or COSIM_FAULT.search(log):
        raise BenchError(f"ngspice reported an error or loaded no controller, see {folder / 'run.log'}")
    measured = re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log)
    return {name.lower(): float(value) for name, value in measured if name.lower() not in ("stack",)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", nargs="?", default="logic", choices=["logic", "gates", "smoke", "kit"])
    parser.add_argument("--deck", type=Path, default=ROOT / "tests" / "cases" / "cosim_smoke.sp")
    parser.add_argument("--corner", default="typ", choices=sorted(CORNERS))
    parser.add_argument("--minutes", type=float, default=10)
    arguments = parser.parse_args()
    if arguments.what == "kit":
        print(" ".join(str(path) for path in kit_models(BUILD / "kit")))
        return 0
    try:
        if arguments.what in ("logic", "gates"):
            figures = logic_bench(gates=arguments.what == "gates")
        else:
            figures = smoke(arguments.deck, arguments.corner, arguments.minutes)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

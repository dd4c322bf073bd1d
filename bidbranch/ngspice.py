"""Running the project's own ngspice decks from a bench command, with signoff's models and cells."""
import os
import re
import subprocess
from pathlib import Path
from time import monotonic

from .measure import COSIM_FAULT, BenchError, link_cosim

ROOT = Path(__file__).resolve().parent.parent
MINUTES = 30           # for one ngspice run

FAULTS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|cannot open|mismatched|too (few|many) parameters", re.I | re.M)


def environment(folder):
    """Everything a deck names with $, and an ngspice start-up file that loads the kit's device models."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    values = {"ROOT": str(ROOT), "PDK_ROOT": str(pdk)}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set, so the bench has no models or cells")
        values[name] = os.environ[name]
    init = folder / "spice"
    init.mkdir(parents=True, exist_ok=True)
    osdi = sorted((pdk / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError(f"no compiled device models under {pdk}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (init / ".spiceinit").write_text("\n".join(lines) + "\n")
    return values, {**os.environ, "SPICE_USERINIT_DIR": str(init), "PDK": "ihp-sg13g2"}


def render(template, values):
    """The deck with every $NAME filled in. Included project .inc files are written out in place,
    because converter.inc names its Icarus image by $ROOT."""
    def fill(text):
        return re.sub(r"\$([A-Z_]+)", lambda match: values.get(match[1], match[0]), text)

    def inline(match):
        path = Path(match[1])
        return fill(path.read_text()).rstrip("\n") if path.suffix == ".inc" and ROOT in path.parents else match[0]

    text = fill(template.read_text())
    text = re.sub(r"(?im)^\.include\s+(\S+)\s*$", inline, text)
    if left := sorted(set(re.findall(r"\$[A-Z_]+", text))):
        raise BenchError(f"{template.name} names {', '.join(left)}, which the bench does not know")
    return text


def simulate(template, folder, values, env, minutes=MINUTES):
    """Run one deck in the folder and return its wall time. A non-zero exit or an error in the log fails."""
    deck = folder / template.name
    deck.write_text(link_cosim(render(template, values), folder))
    log = deck.with_suffix(".log")
    started = monotonic()
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, stdout=output,
                                  stderr=subprocess.STDOUT, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name} ran longer than {minutes} minutes, see {log}") from None
    seconds = monotonic() - started
    text = log.read_text(errors="replace")
    faults = [line.strip() for line in text.split("\n") if FAULTS.search(line) or COSIM_FAULT.search(line)]
    if done.returncode != 0 or faults:
        cause = faults[0][:160] if faults else f"ngspice exited with {done.returncode}"
        raise BenchError(f"{deck.name}: {cause}, see {log}")
    return seconds

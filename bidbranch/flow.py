import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .measure import BenchError

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
RUN = Path("ihp-sg13g2") / "adc_ctrl" / "base"
CORNERS = ("slow", "fast")
CORES = 2

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.\s*$")
DERATE = re.compile(r"-(early|late)\s+(\d+(?:\.\d+)?)(?:\s|$)")


# REPORTS
def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None


def read_slack(path, corner):
    """Worst slack of a report_checks report, in ns. Every path must be at the named corner."""
    text = read_text(path)
    slacks = []
    corners = set()
    for line in text.splitlines():
        if line.startswith("Corner:"):
            corners.add(line.split(":", 1)[1].strip())
        elif "slack" in line:
            match = SLACK.match(line)
            if not match:
                raise BenchError(f"{path}: unreadable slack line '{line.strip()}'")
            value = float(match.group(1))
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise BenchError(f"{path}: slack {value} marked {match.group(2)}")
            slacks.append(value)
    if not slacks:
        raise BenchError(f"{path}: no slack found")
    if corners != {corner}:
        raise BenchError(f"{path}: expected corner {corner}, found {sorted(corners) or 'none'}")
    return min(slacks)


def worst_slack(folder, check):
    """The worse of the slow and fast corners for check 'setup' or 'hold'."""
    return min(read_slack(Path(folder) / f"flow_{check}_{corner}.rpt", corner) for corner in CORNERS)


def read_violations(path):
    """Violations left by the last pass of the detailed router."""
    found = None
    for line in read_text(path).splitlines():
        if "Number of violations" in line:
            match = VIOLATIONS.search(line)
            if not match:
                raise BenchError(f"{path}: unreadable line '{line.strip()}'")
            found = int(match.group(1))
    if found is None:
        raise BenchError(f"{path}: no violation count")
    return found


def read_derate(path):
    """Smallest on-chip derate, in percent, of the constraints that the flow timed with."""
    early = []
    late = []
    for line in read_text(path).splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        found = DERATE.findall(line)
        if len(found) != 1:
            raise BenchError(f"{path}: unreadable derate '{line.strip()}'")
        side, value = found[0]
        (early if side == "early" else late).append(float(value))
    if not early or not late:
        raise BenchError(f"{path}: the early and the late derate must both be set")
    return round(100 * min(1 - max(early), min(late) - 1), 6)


def read_figures(reports, logs):
    return {
        "setup_slack_ns": worst_slack(reports, "setup"),
        "hold_slack_ns": worst_slack(reports, "hold"),
        "route_violations": read_violations(Path(logs) / "5_2_route.log"),
        "derate_percent": read_derate(Path(reports) / "flow_timed.sdc"),
    }


# FLOW
def run_flow(minutes):
    """Run the stock flow from scratch into build/flow. A failed step is an error."""
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"

    # An outer make's flags and job server must not reach the flow's own make.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={CORES}", "finish"]
    with log.open("w") as output:
        try:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment,
                                  timeout=minutes * 60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"flow did not finish: {error}") from None
    if done.returncode != 0:
        raise BenchError(f"flow exited with {done.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--read", action="store_true", help="read the reports of the last run only")
    parser.add_argument("--minutes", type=float, default=15)
    arguments = parser.parse_args()

    start = time.monotonic()
    try:
        if not arguments.read:
            run_flow(arguments.minutes)
        figures = read_figures(WORK / "reports" / RUN, WORK / "logs" / RUN)
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    if not arguments.read:
        print(f"flow: {time.monotonic() - start:.0f} s wall", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

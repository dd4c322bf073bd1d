"""Small helpers shared by the bench scripts: reading ngspice wrdata files and printing figures."""
import os
import re
import sys
from pathlib import Path

import numpy as np


class BenchError(RuntimeError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set, so there is no run to read")
    return Path(folder)


def read_wrdata(path, columns):
    """The columns of an ngspice wrdata file as {name: array}, with the first column's time as 'time'.

    wrdata writes a time column before every vector, so a file of n vectors has 2n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing: the deck wrote no data")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} can't be read: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(columns) or not np.isfinite(table).all():
        raise BenchError(f"{path} has {table.shape[1]} columns of {table.shape[0]} rows, not {2 * len(columns)} finite columns")
    data = {"time": table[:, 0]}
    data.update({name: table[:, 2 * index + 1] for index, name in enumerate(columns)})
    return data


def read_nodes(path, rows=2):
    """{vector name: array} of a wrdata file written with wr_vecnames and wr_singlescale, of at least rows rows."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing: the deck wrote no data")
    lines = path.read_text().split("\n")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name).lower() for name in lines[0].split()]
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} can't be read: {error}") from None
    if len(names) < 2 or table.shape[1] != len(names) or not np.isfinite(table).all():
        raise BenchError(f"{path} has {table.shape[1] if table.size else 0} columns for {len(names)} names")
    if table.shape[0] < rows:
        raise BenchError(f"{path} has {table.shape[0]} rows, fewer than {rows}")
    # The scale comes again among the vectors of `wrdata all`; a complex vector's two columns differ.
    found = {}
    for index, name in enumerate(names):
        if name in found and not np.array_equal(found[name], table[:, index]):
            raise BenchError(f"{path} names {name} twice with different values, as a complex vector does")
        found[name] = table[:, index]
    return found


def crossings(time, wave, level, rising=True):
    """Times at which the wave crosses the level, interpolated."""
    above = wave > level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1, v0, v1 = time[edges], time[edges + 1], wave[edges], wave[edges + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, wave, at):
    return np.interp(at, time, wave)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main_guard(function):
    try:
        return function()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"Error: {error}")
        return 1


def corner_value(name):
    """A number that signoff gives the bench's scripts as SIGNOFF_NAME."""
    text = os.environ.get(f"SIGNOFF_{name}")
    if text is None:
        raise BenchError(f"SIGNOFF_{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_{name} is {text!r}, not a number") from None


# d_cosim loads nothing and only warns when its object is not found.
COSIM_FAULT = re.compile(r"mismatched XSPICE|cannot open|unable to open", re.I)


def link_cosim(text, folder):
    """The deck with every d_cosim object linked into the run folder and named by a relative path.

    ngspice lowers the case of a path in sim_args, so a clone under a folder such as /tmp/Clone
    would hand Icarus a path that does not exist. The run must start in the folder.
    """
    def link(match):
        target = Path(match[2])
        if not target.is_file():
            raise BenchError(f"{target} is missing: run make cosim first")
        place = Path(folder) / f"cosim_{target.name.lower()}"
        place.unlink(missing_ok=True)
        place.symlink_to(target.resolve())
        return f"{match[1]}./{place.name}"

    return re.sub(r'(?im)^(\.model\s.*\bsim_args\s*=\s*\[\s*")([^"]+)', link, text)

"""Run ngspice on a deck built from the sign-off header and netlist."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

TOP = Path(__file__).resolve().parent.parent / "spice" / "watnap.spice"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(?i)(error|doAnalyses|simulation\(s\) aborted|timestep too small|"
                     r"singular matrix|no such vector|failed)")


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands a command bench through its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.directory = Path(environ["SIGNOFF_DIR"])
        self.name = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.seed = environ.get("SIGNOFF_SEED") or ""

    def describe(self):
        return "corner %s, %.3g V, %g C, seed %s, netlist %s" % (
            self.name, self.vdd, self.temp, self.seed or "none", self.netlist)


def run(corner, name, body, expect=(), may_fail=(), timeout=1800, top=False, netlist=None):
    """Write NAME.sp in the run folder, simulate it and return its printed figures.

    body is the deck below the includes; its .control block prints each
    figure as 'name = value'. Every figure in expect must be printed, unless
    it is also in may_fail; any ngspice error raises. With top, the
    hand-written top level is included after the cells. netlist replaces
    the cells that signoff wrote, for a bench that alters a copy of them.
    """
    folder = corner.directory
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / (name + ".sp")
    includes = [corner.header, str(netlist or corner.netlist)] + ([str(TOP)] if top else [])
    deck.write_text("* %s\n%s\n%s\n.end\n" % (
        name, "".join(".include %s\n" % path for path in includes), body))
    log = folder / (name + ".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, timeout=timeout,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError("%s: ngspice timed out after %d s" % (name, timeout)) from exc
    log.write_text(result.stdout)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    if result.returncode != 0:
        raise SimulationError("%s: ngspice exited %d, see %s" % (name, result.returncode, log))
    for line in result.stdout.splitlines():
        if FAILURE.search(line) and "warning" not in line.lower():
            raise SimulationError("%s: %s (see %s)" % (name, line.strip(), log))
    missing = [figure for figure in expect if figure not in figures and figure not in may_fail]
    if missing:
        raise SimulationError("%s: no figure %s (see %s)" % (name, ", ".join(missing), log))
    return figures


def read_wrdata(path):
    """Columns of an ngspice wrdata file as a list of float lists (x, y pairs kept)."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError as exc:
            raise SimulationError("unparsed line in %s: %r" % (path, line)) from exc
    if not rows:
        raise SimulationError("no data in %s" % path)
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise SimulationError("ragged rows in %s" % path)
    return [list(column) for column in zip(*rows)]


def read_record(path, names, start, stop):
    """A wrdata record as named numpy columns, checked to cover start to stop."""
    columns = read_wrdata(path)
    if len(columns) != len(names):
        raise SimulationError("%s has %d columns, not %d" % (path, len(columns), len(names)))
    data = dict(zip(names, (np.asarray(column) for column in columns)))
    time = data[names[0]]
    if time[0] > start + 1e-12 or time[-1] < stop - 1e-12:
        raise SimulationError("record %g to %g s does not cover the window %g to %g s" % (
            time[0], time[-1], start, stop))
    return data

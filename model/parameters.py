"""The model's parameters as a block run leaves them in its folder.

model.json holds the scalars and names two ngspice wrdata records (written
with wr_singlescale): the switch's DC sweep (gate voltage, conductance) and
the gate waveforms (time, gate a, gate b).
"""

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.blocklo import ModelError, SwitchConductance, Switching

SCALARS = ("corner", "r_source", "r_load", "c_load", "v_mcm", "level", "start", "stop",
           "f_if")


def read_columns(path, count):
    """Columns of a wrdata record with one time or sweep axis."""
    path = Path(path)
    if not path.is_file():
        raise ModelError("record %s is missing" % path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError("%s line %d is not numbers: %r" % (path, number, line)) from None
        if len(rows[-1]) != count:
            raise ModelError("%s line %d has %d columns, not %d" % (
                path, number, len(rows[-1]), count))
    if len(rows) < 2:
        raise ModelError("%s holds fewer than two rows" % path)
    return [np.asarray(column) for column in zip(*rows)]


@dataclass
class Parameters:
    corner: str
    r_source: float
    r_load: float
    c_load: float
    v_mcm: float
    level: float
    start: float
    stop: float
    f_if: float
    switch: SwitchConductance
    time: np.ndarray
    gate_a: np.ndarray
    gate_b: np.ndarray

    def switching(self, switch=None):
        """Switch conductances over the whole LO periods of the record's window."""
        return Switching.from_gates(self.time, self.gate_a, self.gate_b, switch or self.switch,
                                    self.level, self.start, self.stop)


def load_parameters(folder):
    """Parameters from a run folder that holds model.json and its records."""
    folder = Path(folder)
    path = folder / "model.json"
    if not path.is_file():
        raise ModelError("%s is missing: run the model bench first" % path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError("%s is not JSON: %s" % (path, error)) from None
    missing = [key for key in SCALARS + ("sweep", "gates") if key not in data]
    if missing:
        raise ModelError("%s lacks %s" % (path, ", ".join(missing)))
    voltage, conductance = read_columns(folder / data["sweep"], 2)
    time, gate_a, gate_b = read_columns(folder / data["gates"], 3)
    scalars = {key: data[key] for key in SCALARS}
    for key in SCALARS[1:]:
        scalars[key] = float(scalars[key])
    return Parameters(switch=SwitchConductance(voltage, conductance), time=time,
                      gate_a=gate_a, gate_b=gate_b, **scalars)

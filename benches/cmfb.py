"""Common-mode loop gain of the IF amplifier, broken by Tian's double injection.

The loop is broken in a copy of the cells: the CMFB input device's gate is
moved from the sense node to a new node, and a zero-volt source joins them.
The product cell itself has no source in it.

The IF pins may carry any load from none to 0.5 pF each, so the loop is run
at each load in LOADS, always with the pins' own wiring from the top level
on top, and the worst phase margin is the figure, pm_deg.
"""

import re
import sys

from watnap import measure, spice

# load on each IF pin beyond its wiring (F): none, the middle and the most that
# the pins are documented for
LOADS = (0.0, 0.25e-12, 0.5e-12)

BODY = """vdd vdd 0 {vdd}
ven en 0 {vdd}
ibias vdd ibias 20u
xbias vdd 0 en ibias eni enb nbias vmcm vicm vocm bias
rsourcep vmcm inp 72
rsourcen vmcm inn 72

xamp vdd 0 eni enb nbias vicm vocm inp inn outp outn if_amp
cloadp outp 0 {cload}
cloadn outn 0 {cload}
iinject 0 xamp.sense dc 0 ac 0

.save v(xamp.sense) v(xamp.feedback) i(v.xamp.vbreak)

.control
set num_threads=1

alter @v.xamp.vbreak[acmag]=1
ac dec 50 10k 3g
let voltage_ratio = -v(xamp.sense) / v(xamp.feedback)

alter @v.xamp.vbreak[acmag]=0
alter @iinject[acmag]=1
ac dec 50 10k 3g
let current_ratio = 1 / ac2.i(v.xamp.vbreak) - 1

* middlebrook's combination of the two return ratios
let loop = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)

let loop_dc_db = loop_db[0]
if loop_dc_db le 0
  echo cmfb: no loop gain at low frequency
  quit 1
end
let unity = -999
meas ac unity when loop_db=0 fall=1
let phase_at_unity = -999
meas ac phase_at_unity find loop_phase when loop_db=0 fall=1
if unity eq -999 or phase_at_unity eq -999
  echo cmfb: the loop gain does not cross 0 db
  quit 1
end
let pm_deg = 180 + phase_at_unity
let ugf_mhz = unity / 1e6

echo pm_deg = $&pm_deg
echo ugf_mhz = $&ugf_mhz
echo loop_dc_db = $&loop_dc_db
.endc"""


def broken_copy(text, cell="if_amp", sense="SENSE", gate="FEEDBACK"):
    lines = text.splitlines()
    begin = next((k for k, line in enumerate(lines)
                  if re.match(r"(?i)\.subckt\s+%s\s" % cell, line)), None)
    if begin is None:
        raise spice.SimulationError("no subcircuit %s in the cells" % cell)
    end = next(k for k in range(begin, len(lines)) if lines[k].lower().startswith(".ends"))
    moved = 0
    for k in range(begin + 1, end):
        fields = lines[k].split()
        if fields and fields[0].upper().startswith("XM") and len(fields) > 5 and fields[2] == sense:
            fields[2] = gate
            lines[k] = " ".join(fields)
            moved += 1
    if moved != 1:
        raise spice.SimulationError("%d devices have their gate on %s, not one" % (moved, sense))
    lines.insert(end, "VBREAK %s %s 0" % (sense, gate))
    return "\n".join(lines) + "\n"


def pin_wiring(top=spice.TOP, pin="IFP"):
    """The wiring capacitance (F) that the top level puts on an IF pin."""
    for line in top.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].lower().startswith("c") and fields[1] == pin \
                and fields[2] == "VSS":
            return spice_number(fields[3])
    raise spice.SimulationError("no wiring capacitor on %s in %s" % (pin, top))


def spice_number(text):
    match = re.fullmatch(r"(?i)([-+0-9.eE]+)(f|p|n)?", text)
    if not match:
        raise spice.SimulationError("unparsed value %r" % text)
    return float(match.group(1)) * {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9}[
        match.group(2) and match.group(2).lower()]


def main():
    corner = spice.Corner()
    print(corner.describe())
    copy = corner.directory / "cells_broken.spice"
    copy.parent.mkdir(parents=True, exist_ok=True)
    with open(corner.netlist) as handle:
        copy.write_text(broken_copy(handle.read()))
    wiring = pin_wiring()
    runs = {}
    for load in LOADS:
        tag = "%dff" % round(load * 1e15)
        cload = load + wiring
        print("load %s on each IF pin, %.1f fF with its wiring" % (tag, cload * 1e15))
        runs[tag] = spice.run(corner, "cmfb_%s" % tag, BODY.replace("{cload}", "%.4gf" % (cload * 1e15)),
                              expect=["pm_deg", "ugf_mhz", "loop_dc_db"], netlist=copy)
        for name in ("pm_deg", "ugf_mhz", "loop_dc_db"):
            print("%s_%s = %.3f" % (name, tag, runs[tag][name]))
    tag, _ = measure.worst({tag: figures["pm_deg"] for tag, figures in runs.items()}, pick=min)
    print("worst phase margin at load %s" % tag)
    for name in ("pm_deg", "ugf_mhz", "loop_dc_db"):
        print("%s = %.3f" % (name, runs[tag][name]))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print("cmfb: %s" % error, file=sys.stderr)
        sys.exit(1)

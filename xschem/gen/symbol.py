"""Types out xschem/watnap.sym, the macro's symbol, from its pin list.

The pins are written in the order of the watnap subcircuit in
spice/watnap.spice, which is the order that @pinlist netlists.
"""

import sys

# name, direction, side, row (rows are 20 units apart)
PINS = [
    ("VDD", "inout", "top", 0),
    ("VSS", "inout", "bottom", 0),
    ("EN", "in", "left", 0),
    ("IBIAS", "in", "left", 1),
    ("T0", "in", "left", 3),
    ("T1", "in", "left", 4),
    ("T2", "in", "left", 5),
    ("T3", "in", "left", 6),
    ("T4", "in", "left", 7),
    ("T5", "in", "left", 8),
    ("RFP", "in", "left", 10),
    ("RFN", "in", "left", 11),
    ("IFP", "out", "right", 0),
    ("IFN", "out", "right", 1),
    ("REFCLK", "in", "left", 13),
    ("CAL", "in", "left", 14),
    ("CAL_DONE", "out", "right", 3),
    ("CODE0", "out", "right", 5),
    ("CODE1", "out", "right", 6),
    ("CODE2", "out", "right", 7),
    ("CODE3", "out", "right", 8),
    ("CODE4", "out", "right", 9),
    ("CODE5", "out", "right", 10),
]
HALF_WIDTH = 140
TOP = -160
BOTTOM = 160
STUB = 20

# the symbol netlists the macro's own netlist, which `make macro` writes
HEADER = """v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file dirname [abs_sym_path watnap.sym]]/../build/netlist/watnap_macro.spice)"
}
V {}
S {}
E {}
"""


def pin(name, direction, side, row):
    if side in ("left", "right"):
        sign = -1 if side == "left" else 1
        x = sign * (HALF_WIDTH + STUB)
        y = TOP + 20 + 20 * row
        line = "L 4 %d %d %d %d {}" % (x, y, sign * HALF_WIDTH, y)
        flip = 0 if side == "left" else 1
        label = "T {%s} %d %d 0 %d 0.2 0.2 {}" % (name, sign * (HALF_WIDTH - 5), y - 6, flip)
    else:
        y = TOP - STUB if side == "top" else BOTTOM + STUB
        x = 0
        edge = TOP if side == "top" else BOTTOM
        line = "L 4 %d %d %d %d {}" % (x, y, x, edge)
        offset = 4 if side == "top" else -18
        label = "T {%s} %d %d 0 0 0.2 0.2 {}" % (name, x + 4, edge + offset)
    box = "B 5 %.1f %.1f %.1f %.1f {name=%s dir=%s}" % (x - 2.5, y - 2.5, x + 2.5, y + 2.5,
                                                         name, direction)
    return "\n".join([box, line, label])


def main(path):
    body = [HEADER.rstrip("\n")]
    body.append("P 4 5 %d %d %d %d %d %d %d %d %d %d {}" % (
        -HALF_WIDTH, TOP, HALF_WIDTH, TOP, HALF_WIDTH, BOTTOM, -HALF_WIDTH, BOTTOM,
        -HALF_WIDTH, TOP))
    body.append("T {@symname} -40 -10 0 0 0.3 0.3 {}")
    body.append("T {@name} %d %d 0 0 0.2 0.2 {}" % (HALF_WIDTH - 40, TOP - 20))
    for entry in PINS:
        body.append(pin(*entry))
    with open(path, "w") as handle:
        handle.write("\n".join(body) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "xschem/watnap.sym")

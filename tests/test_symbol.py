import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "xschem" / "gen"))
import symbol as watnap_symbol  # noqa: E402

XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"


def subckt_pins():
    text = (ROOT / "spice" / "watnap.spice").read_text()
    match = re.search(r"^\.subckt watnap ((?:.*\n)(?:\+.*\n)*)", text, re.M)
    assert match, "no .subckt watnap in spice/watnap.spice"
    return match.group(1).replace("+", " ").split()


def pin_point(side, row):
    if side in ("left", "right"):
        sign = -1 if side == "left" else 1
        return sign * (watnap_symbol.HALF_WIDTH + watnap_symbol.STUB), \
            watnap_symbol.TOP + 20 + 20 * row
    return 0, (watnap_symbol.TOP - watnap_symbol.STUB if side == "top"
               else watnap_symbol.BOTTOM + watnap_symbol.STUB)


def test_symbol_file_is_its_generator_output(tmp_path):
    written = tmp_path / "watnap.sym"
    watnap_symbol.main(str(written))
    assert written.read_text() == (ROOT / "xschem" / "watnap.sym").read_text()


def test_symbol_pins_follow_the_subcircuit():
    assert [name for name, *_ in watnap_symbol.PINS] == subckt_pins()


def test_symbol_netlists_the_macro(tmp_path):
    # a schematic with the symbol and a port of the same name on every pin
    port = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {watnap.sym} 0 0 0 0 {name=x1}"]
    for index, (name, direction, side, row) in enumerate(watnap_symbol.PINS):
        x, y = pin_point(side, row)
        lines.append("C {%s} %d %d 0 0 {name=p%d lab=%s}" % (port[direction], x, y, index, name))
    (tmp_path / "placed.sch").write_text("\n".join(lines) + "\n")
    (tmp_path / "home" / ".xschem").mkdir(parents=True)
    if not XSCHEMRC.exists():
        pytest.fail("the kit's xschemrc is missing: %s" % XSCHEMRC)
    result = subprocess.run(
        ["xschem", "--rcfile", str(XSCHEMRC), "-n", "-s", "-q", "-x", "--tcl",
         "set undo_type memory; append XSCHEM_LIBRARY_PATH :%s" % (ROOT / "xschem"),
         "-o", str(tmp_path), "placed.sch"],
        cwd=tmp_path, env=dict(os.environ, HOME=str(tmp_path / "home")),
        capture_output=True, text=True, timeout=120)
    netlist = tmp_path / "placed.spice"
    assert result.returncode == 0 and netlist.exists(), result.stdout + result.stderr
    text = netlist.read_text()
    instance = re.search(r"^x1 (.*) watnap$", text, re.M)
    assert instance, text
    assert instance.group(1).split() == subckt_pins()
    include = re.search(r"^\.include (\S+)$", text, re.M)
    assert include, text
    assert Path(include.group(1)).resolve() == ROOT / "build" / "netlist" / "watnap_macro.spice"

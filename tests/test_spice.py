import pytest

from watnap import spice


def corner_in(folder):
    header = folder / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    netlist = folder / "cells.spice"
    netlist.write_text(".subckt divider a b vss\nr1 a b 1k\nr2 b vss 1k\n.ends\n")
    return spice.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                         "SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_CORNER": "tt",
                         "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})


def test_corner_outside_signoff_fails():
    with pytest.raises(spice.SimulationError):
        spice.Corner({})


def test_run_returns_printed_figures(tmp_path):
    corner = corner_in(tmp_path)
    body = """v1 a 0 {vdd}
x1 a b 0 divider
.control
op
let half = v(b)
echo half = $&half
.endc"""
    figures = spice.run(corner, "divider", body)
    assert figures["half"] == pytest.approx(0.9, rel=1e-6)
    assert (tmp_path / "run" / "divider.sp").exists()


def test_run_with_an_unknown_node_fails(tmp_path):
    corner = corner_in(tmp_path)
    body = """v1 a 0 {vdd}
x1 a b 0 divider
.control
op
let half = v(nowhere)
echo half = $&half
.endc"""
    with pytest.raises(spice.SimulationError):
        spice.run(corner, "broken", body)


def test_missing_figure_fails(tmp_path):
    corner = corner_in(tmp_path)
    body = """v1 a 0 {vdd}
x1 a b 0 divider
.control
op
echo nothing printed
.endc"""
    with pytest.raises(spice.SimulationError):
        spice.run(corner, "silent", body, expect=["half"])

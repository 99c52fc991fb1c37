"""The cmfb bench's IF pin loads and its broken copy of the cells."""

import pytest

from benches import cmfb
from watnap import spice

CELL = """.subckt if_amp vdd vss sense out
XM1 mirror SENSE common vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20
XM2 load VOCM common vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20
.ends
"""


def test_pin_wiring_is_the_top_level_capacitor_on_ifp():
    # spice/watnap.spice puts 15 fF of wiring on each IF pin
    assert cmfb.pin_wiring() == pytest.approx(15e-15)


def test_pin_wiring_without_a_capacitor_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("cwire_ifn IFN VSS 15f\n")
    with pytest.raises(spice.SimulationError):
        cmfb.pin_wiring(top)


@pytest.mark.parametrize("text, value", [("15f", 15e-15), ("0.5p", 0.5e-12), ("2e-15", 2e-15),
                                         ("1N", 1e-9)])
def test_spice_number(text, value):
    assert cmfb.spice_number(text) == pytest.approx(value)


def test_spice_number_refuses_an_unknown_suffix():
    with pytest.raises(spice.SimulationError):
        cmfb.spice_number("15u")


def test_the_loads_run_from_none_to_the_documented_half_picofarad():
    assert min(cmfb.LOADS) == 0.0
    assert max(cmfb.LOADS) == pytest.approx(0.5e-12)


def test_broken_copy_moves_one_gate_and_joins_it_with_a_source():
    text = cmfb.broken_copy(CELL)
    assert "XM1 mirror FEEDBACK common" in text
    assert "VBREAK SENSE FEEDBACK 0" in text
    assert text.index("VBREAK") < text.index(".ends")


def test_broken_copy_needs_exactly_one_sense_gate():
    with pytest.raises(spice.SimulationError):
        cmfb.broken_copy(CELL.replace("XM2 load VOCM", "XM2 load SENSE"))

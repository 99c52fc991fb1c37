"""Known answers for active power (review V5: the bench's bias current counted once)."""

import numpy as np
import pytest

from benches import rf
from tests.test_spice import corner_in
from watnap import measure, spice


def test_average_power_of_a_square_current():
    # 1 mA for half the run and 3 mA for the other half: 2 mA mean, 3.6 mW at 1.8 V
    time = np.linspace(0.0, 1e-6, 2001)
    supply = np.where(time < 0.5e-6, 1e-3, 3e-3)
    assert measure.average_power(time, supply, 1.8) == pytest.approx(3.6e-3, rel=1e-3)


def test_average_power_needs_a_run():
    with pytest.raises(measure.MeasureError):
        measure.average_power([0.0, 0.0, 0.0, 0.0], [1e-3] * 4, 1.8)


def test_rf_supplies_count_the_bias_current_once(tmp_path):
    # The rf bench's own supplies into a known load: 1.8 V on 1.8 kohm draws
    # 1 mA, and the 20 uA of IBIAS flows from vdd into 10 kohm, so the
    # supply delivers 1.02 mA, 1.836 mW, whatever the bias resistor.
    corner = corner_in(tmp_path)
    body = rf.SUPPLIES + """
rload vdd 0 1.8k
rbias ibias 0 10k
ren en 0 1meg
.tran 1n 100n
.control
set num_threads=1
run
let supply = -i(vdd)
set wr_singlescale
wrdata power.txt supply
.endc"""
    spice.run(corner, "power", body)
    time, supply = (np.asarray(c) for c in spice.read_wrdata(corner.directory / "power.txt"))
    assert measure.average_power(time, supply, 1.8) * 1e3 == pytest.approx(1.836, rel=1e-4)

"""Block-LO passive mixer model after "Analytical passive mixer power gain models"
(Lont et al., Proc. IEEE ISCAS 2010)."""

from model.blocklo import (
    ModelError,
    Switching,
    SwitchConductance,
    available_gain,
    average_thevenin_conductance,
    conversion_gain,
    if_response,
    input_resistance,
    load_transfer,
    m_prime,
    matched_source_load,
    mixing_function,
    one_period,
    output_impedance,
    reflection_db,
    thevenin_conductance,
    transducer_gain,
)
from model.parameters import Parameters, load_parameters

__all__ = [
    "ModelError", "Switching", "SwitchConductance", "Parameters", "load_parameters",
    "available_gain", "average_thevenin_conductance", "conversion_gain", "if_response",
    "input_resistance", "one_period", "load_transfer", "m_prime", "matched_source_load",
    "mixing_function", "output_impedance", "reflection_db", "thevenin_conductance",
    "transducer_gain",
]

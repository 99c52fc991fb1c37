# Block-LO model

The model in `model/` treats the switch quad as a linear periodically time-variant resistive network, as "Analytical passive mixer power gain models" (Lont et al., ISCAS 2010) does, and takes every parameter from transistor runs of the same corner. It is held to the transistors by the specification's row model_agreement (at most 1.5 dB) through the bench `model`.

## Equations

R_S is the differential source resistance (100 ohm), R_L and C_L the differential IF load, and g_a(t), g_b(t) the conductances of the two switch phases: phase a joins RFP to IFP and RFN to IFN, phase b crosses them.

| Quantity | Function | Paper |
|---|---|---|
| Thevenin conductance seen from the IF port, g_T(t) | `thevenin_conductance` | equation 4 |
| Mixing function, v_T = m v_rf | `mixing_function` | equations 5 and 6 |
| Average Thevenin conductance | `average_thevenin_conductance` | equations 7 and 8 |
| m'(t), whose mean is M'(0) | `m_prime` | equation 15 |
| Load transfer H_load with the IF pole | `load_transfer` | equations 13 and 16 |
| Conversion gain, EMF to IF, IF held over a period | `conversion_gain` | equations 18 and 19 |
| Conversion gain and input impedance, C_L finite | `if_response` | equations 11, 25 and 26 |
| Transducer gain | `transducer_gain` | equation 22 |
| Available gain | `available_gain` | equation 23 |
| Input resistance, RF at the LO and in phase | `input_resistance` | equation 27 |
| Output impedance | `output_impedance` | equation 28 |
| The source and load that match both ports | `matched_source_load` | section V-B, Table I |

Equation 4 assumes that the two phases never conduct together. While both do, the quad is a lattice, and the model uses g_T = (g_a + g_b + 2 R_S g_a g_b) / (2 + R_S (g_a + g_b)) and m = (g_a - g_b) / (g_a + g_b + 2 R_S g_a g_b), which reduce to equations 4 and 6 when either phase is off. The product g_T m, which drives the IF node, stays finite when both are off.

The time-varying treatment replaces the block LO's g_max by the switch's own g(V_G), read from a DC sweep with source and drain at the switch common mode, and applied to the recorded gate waveforms over whole LO periods. Finite edges, the break-before-make dead time of the skewed final drivers and any overlap are therefore in g_T(t) and m'(t). With a number g_max in place of the record, every function returns the paper's closed form for the ideal block LO.

`if_response` solves equation 11 step by step over the mean LO period of the record, with the RF at f_LO + f_IF and C_L finite, and takes the conversion gain and the port current of equation 25 at their own tones. Equation 18 holds the IF constant over an LO period; with C_L of about 10 pF the two agree within 0.01 dB on gain. With C_L at a hundredth of its value (the planted fault if_load_cap) equation 18 reads 0.5 dB high at tt and 0.9 dB at ss, while the time solution stays within 0.13 dB of the transistors. They differ on input resistance. Equation 27 is derived with the RF exactly at the LO and in phase with it, where the IF is a DC level and both sidebands of its re-conversion land on the RF. At a 10 MHz IF half of that current goes to the image, so equation 27 reads far too high (189, 268 and 165 ohm at tt, ss and ff against 118.6, 181.3 and 104.7 ohm on the transistors), and the model's S11 comes from `if_response`.

## Parameters from the block runs

The bench `model` (`benches/model.py`) simulates, at the corner that signoff gives it:

1. a trim search (the bisection of `watnap/trim.py`) on 60 ns runs of the same circuit as the long run, started as it is from its operating point, so that the code's LO is the long run's;
2. 270 ns of bias, lo_path, the mixer core (extracted) and if_load, with the 100 ohm differential source, 22 pF a pin, the top level's wiring estimates and 0.3 pF a side for the IF amplifier's input, fitted from 120 to 270 ns by `watnap.measure.rf_figures` for the transistors' transducer gain and S11, and recording both switch gates and the tap voltage V_MCM;
3. a DC sweep of the core's final inverter input that runs gate GA from VDD to 0 while switch M1 carries a 2 mV differential about V_MCM, for g(V_G), and an AC run of a second if_load at the IF, for R_L and C_L.

It writes `model.json`, `model_switch.txt` and `model_gates.txt` into its run folder; `model.load_parameters(folder)` reads them back, and `Parameters.switching()` gives the switch conductances over the record's whole LO periods.

```python
from model import load_parameters, blocklo

parameters = load_parameters("build/model_records/spec/model/tt")
switching = parameters.switching()
solved = blocklo.if_response(switching, parameters.r_source, parameters.r_load,
                             parameters.c_load, parameters.f_if)
g_t = blocklo.average_thevenin_conductance(switching, parameters.r_source)
```

## Agreement with the transistors

Model bench, extracted core, `signoff sim signoff/watnap.toml model --corner tt` (and ss, ff), 2026-12-25. The transistor columns come from the same transient as the gate record. Static is equation 19 with r_on at a gate at VDD; held is equation 18 over the recorded gates; the model's figure is the time solution.

| Figure | tt | ss | ff |
|---|---|---|---|
| Best code, LO (MHz) | 16, 918.51 | 35, 917.34 | 12, 911.37 |
| V_MCM (V) | 0.252 | 0.224 | 0.256 |
| r_on at VDD (ohm) | 23.27 | 26.69 | 22.31 |
| R_L (ohm), C_L (pF) | 144.2, 10.13 | 159.5, 11.39 | 127.2, 8.95 |
| Average g_T (mS) | 5.948 | 4.779 | 6.207 |
| GT, static r_on (dB) | -5.582 | -5.782 | -5.543 |
| GT, held IF (dB) | -5.228 | -5.406 | -5.260 |
| GT, model (dB) | -5.232 | -5.411 | -5.264 |
| GT, transistors (dB) | -5.294 | -5.443 | -5.333 |
| model.gt_error_db | 0.063 | 0.032 | 0.070 |
| R_in, model / transistors (ohm) | 120.1 / 118.6 | 185.0 / 181.3 | 105.9 / 104.7 |
| S11, model / transistors (dB) | -20.0 / -19.4 | -10.4 / -10.4 | -26.1 / -23.9 |

The static model reads 0.2 to 0.35 dB below the transistors, not above them as the budget expected: the skewed final drivers leave each phase off for part of its half period, and while C_L holds the IF the average Thevenin conductance falls faster than the converted signal, so the dead time raises the gain. The recorded gates carry that dead time, and the model then stands 0.03 to 0.07 dB above the transistors. The remainder is what the model leaves out: the switches' own capacitances, the pins' wiring and the 22 pF coupling capacitors in series with the source. The bench took 2.4 minutes a corner in `make model-records` (two corners side by side) and 2.8 to 3.4 minutes a corner beside other simulations, against its 12-minute limit.

## Records outside CI

`make model-records` runs the bench at tt, ss and ff and then `doc/plots/model_records.py`, which writes GT and S11 against RF frequency and against IF, and GT and S11 against switch width and R_L, into [model_records.md](model_records.md) and [model_records.png](model_records.png).

![model records](model_records.png)

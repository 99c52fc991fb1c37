# Watnap

Watnap is the 915 MHz front end of a battery sensor radio's wake-up receiver, a hard macro on SKY130. It has no LNA: the 100 ohm differential RF port drives a passive double-balanced NMOS quad directly, the quad is switched with a 50% block LO from a trimmed current-starved ring oscillator, and an AC-coupled IF amplifier gives a differential IF pair. The radio keeps it powered down and strobes it on through EN, so power-down current and wake-up time are specified beside gain and match.

```
 RFP/RFN ──► mixer_core ──► if_load ──► if_amp ──► IFP/IFN
 (100 ohm)   quad + final    R_L, C_L,   AC-coupled pair,
             LO drivers      tap         PMOS loads, CMFB
                 ▲            ▲
             lo_buffer        └── V_MCM follower ◄──┐
                 ▲                                   │
 TRIM[5:0] ► code mux ► lo_trim_dac ► lo_ring        │
                 ▲                                   │
 IBIAS, EN ─► bias ──────────────────────────────────┘

 LOA ──► lo_prescaler ──► freq_search ──► code mux, CODE[5:0], CAL_DONE
         (LO/8)           ▲ REFCLK
 EN, CAL ──► search_supply: hvt header (switched rail), rail reset, output clamps
```

The switches sit at a common mode of about 0.25 V, set by the centre tap of the shunt res_high_po load and driven by a source follower in the bias block. That low common mode gives the switches about 0.4 V more gate overdrive than a quad DC-coupled to the IF pair could have, which holds their conductance at the slow corner without more LO drive. The switch conductance and the load are sized together from the block-LO analysis of "Analytical passive mixer power gain models" (section V) for transducer power gain rather than voltage gain.

The frequency search and its prescaler run on a switched rail behind a pfet_01v8_hvt header, which is open only while EN and CAL are both high. The search then drives the trim DAC through the code mux in place of TRIM and leaves its result on CODE[5:0] with CAL_DONE high. The radio reads and stores the code while CAL_DONE is high, and drives it on TRIM. The stored code holds the LO near 915 MHz only at the supply and temperature at which the search ran, so the radio runs CAL again whenever either has moved since: over -40 to 85 C a held code moves the LO by up to 46 MHz (the datasheet, Trim and the frequency search). When CAL falls the rail is discharged, CODE and CAL_DONE are held low by gates on the unswitched supply, and the DAC takes TRIM again. The prescaler's input is a small inverter on LOA, matched by a dummy on LOB, so that the LO sees the same load with the header on or off.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.5 to 1.98 V |
| RFP, RFN | input | 100 ohm differential RF; DC sits at V_MCM, so drive through coupling capacitors of at most 22 pF a pin or a floating balun winding |
| EN | input | CMOS enable, high is active |
| TRIM[5:0] | input | static binary oscillator trim word; a higher code is a higher frequency; ignored while EN and CAL are both high |
| IBIAS | input | 20 uA sunk into the pin from a source tied to VDD, gated off in power-down |
| IFP, IFN | output | differential IF, common mode VDD/2, each loaded by up to 0.5 pF |
| REFCLK | input | the radio's 32 MHz reference clock, CMOS levels; it reaches only the search logic |
| CAL | input | CMOS, high together with EN to run a frequency search; low while receiving |
| CAL_DONE | output | high once the search has finished and CODE holds its result; low while EN or CAL is low; loaded by up to 0.5 pF |
| CODE[5:0] | output | the search's result (SPICE pins CODE0 to CODE5), the trim code nearest 915 MHz; low while EN or CAL is low; each loaded by up to 0.5 pF |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 6aabf43 with an empty HOME and /usr/bin/python3 first on PATH (2026-12-26, 2727 s on 8 cores), that is `signoff run` on each of the five configurations in signoff/: watnap (the whole macro) and the four drawn cells, mixer_core, lo_trim_dac, lo_ring and lo_buffer, each on its own rows. watnap ended SIGNOFF OPEN: everything that failed stands on the pending list; the four cells ended SIGNOFF PASS. The mixer core and the three cells of the LO path are drawn in Magic (layout/), and every bench that holds them simulates their extracted netlists (capacitance only); bias, if_load, if_amp, lo_prescaler and search_supply are simulated from their schematics, and the Netlist column says which. tt is 1.8 V and 27 C, ss is 1.5 V and -40 C, ff is 1.98 V and 85 C; rows judged at both temperature ends show -40 C / 85 C. The datasheet (doc/datasheet.md) has every row, the design review's rows beside them, and the plots.

| Figure | Bench | Netlist | Limit | tt | ss | ff |
|---|---|---|---|---|---|---|
| Transducer gain (dB) | rf | core and LO path extracted | at least -9, stretch -7 | -5.34 | -5.43 | -5.37 |
| S11 (dB) | rf | core and LO path extracted | at most -8; -10 at ss (review) | -21.1 | -12.5 | -24.5 |
| Conversion gain, EMF to IF output (dB) | rf | core and LO path extracted | at least 10 at tt, 6 elsewhere | 16.7 | 17.6 | 15.5 |
| Active power (mW) | rf | core and LO path extracted | at most 3 at tt | 2.93 | | |
| LO at the best code (MHz) | lo_trim | core and LO path extracted | 902 to 928 | 918.0 / 912.1 | 911.3 / 916.2 | 911.5 / 908.9 |
| LO at code 63, 40 mismatch samples, lowest (MHz) | lo_max | core and LO path extracted | at least 928 | | 980.8 / 954.2 | |
| Wake-up from EN, worse of code 0 and 63 (ns) | wake | core and LO path extracted | at most 1000 | 237.2 | 288.1 | 342.0 |
| Power-down current (uA) | pd | LO path extracted, with the search's header | at most 1 at ff | | | 0.288 |
| Model transducer gain against the transistors (dB) | model | model, core and LO path extracted | at most 1.5 | 0.065 | 0.037 | 0.067 |
| IF amplifier's common-mode loop, phase margin, worst of 0, 0.25 and 0.5 pF a pin (degrees) | cmfb | schematic | at least 45 | 67.1 | 76.2 | 59.4 |
| Double-sideband noise figure, estimate (dB) | noise | model and .noise | stretch, at most 12 | 27.1 | 26.6 | 28.2 |
| Prescaler output periods that are not eight LO periods, code 63 | lo_prescaler | core and LO path extracted | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Frequency search: failed checks; unknown outputs after reset | logic_sim | RTL | 0; 0 | 0; 0 | | |
| Frequency search: worst slack, slow and fast Liberty (ns); route violations | logic_flow | routed | at least 0; 0 | 0.144, 0.157; 0 | | |

Every binding row of the specification is met. Two rows stand in `signoff/pending`, the list of what is not met, which CI prints. The LO duty at the buffer, a row of the design review, is 47.65% at ss, -40 C against 48 to 52%: the switch that now keeps the ring's NMOS branch from leaking in power-down (4.9 uA before it) costs that branch a few percent of its current at 1.5 V (doc/design-notes.md, LO layout). The noise figure, a stretch row that gates nothing, is 27 to 28 dB against 12 dB: without an LNA, the IF amplifier's input noise follows a passive gain of about -5 dB, and its tail now runs at 120 uA instead of 180 uA so that the drawn LO path fits the 3 mW row (doc/design-notes.md, if_amp and Noise). The thinnest margins are the largest trim step at tt, -40 C (19.1 MHz against 20 MHz), the active power (2.93 mW against 3 mW) and S11 at ss (-12.5 dB against the review's -10 dB). All four planted faults were caught in the same run. The crossings that the specification asks for are in doc/crossings.md; they were run before the LO path was drawn and were not rerun, except the common-mode loop's, which holds at least 61.9 degrees at each of them over the same loads (`signoff sim` of cmfb at each crossing on 6aabf43, doc/design-notes.md, if_amp).

| Cell | Size | Drawing |
|---|---|---|
| mixer_core | 19.07 x 37.37 um | doc/mixer_core_layout.md |
| lo_ring | 1006.5 um² | doc/lo_ring_layout.md |
| lo_trim_dac | 1338.6 um² | doc/lo_trim_dac_layout.md |
| lo_buffer | 242.5 um² | doc/lo_buffer_layout.md |

Each is clean in DRC (Magic and the kit's KLayout deck) and in LVS (netgen), in its own configuration of the same CI run, which also holds one row on the cell alone: the ring's frequency at the DAC's full-scale current from a real mirror, the DAC's carry from code 31 to 32 in 40 samples, and the buffer's duty and phase skew.

![mixer_core layout](doc/mixer_core_layout.png) ![lo_ring layout](doc/lo_ring_layout.png)

![lo_trim_dac layout](doc/lo_trim_dac_layout.png) ![lo_buffer layout](doc/lo_buffer_layout.png)

## Using it

The project needs the tools of an open analog flow on its PATH: ngspice 45, xschem and Magic with the SKY130 kit under `$PDK_ROOT`, KLayout and netgen (which signoff calls for the core's DRC and LVS), Python 3 with the packages in `requirements.txt`, Icarus Verilog, Yosys and OpenROAD with the ORFS flow in `$FLOW_HOME` (for the frequency search's logic), and `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands on the pending list, `signoff/pending`.

On a fresh machine, `make rf` installs the Python packages, netlists the schematics, draws the four cells and runs the main job, the rf bench at the typical corner, with the drawn cells extracted. It prints its progress as it goes (each trim code as the search measures it, then the whole-circuit runs) and ends with the transducer gain, S11, conversion gain, active power and best trim code, and signoff's verdict on each row. In the CI run above the rf bench took 21 minutes at tt and 22 at ss, sharing 8 cores with the other benches; it was not timed alone on one core since the LO path was drawn. `make test` does the same set-up and runs the tests of the measurement code. CI (`.ci/run`) runs `make test` and then `signoff run` on each configuration in `signoff/`. Longer runs outside CI: `make crossings` (each block's shortest bench at the specification's crossings, written to doc/crossings.md), `make ring-sweep` (ring frequency against starving current, in the design notes) `make model-records` (the block-LO model's GT and S11 against RF, IF, switch width and R_L, in doc/model_records.md) and `make lo-settle` (the LO's settling after a trim step in a running ring, in doc/freq_search.md). `make logic` runs the frequency search's Icarus bench and its OpenROAD flow, each judged on its rows. `make plots` draws the datasheet's plots from the run folders that a whole `signoff run` of watnap and mixer_core leaves in build/signoff. To place the macro in an xschem schematic, use xschem/watnap.sym: it netlists the `watnap` subcircuit and includes build/netlist/watnap_macro.spice, which `make macro` writes.

| Folder | Contents |
|---|---|
| xschem/ | one leaf schematic for each block, and the macro's symbol watnap.sym (typed out by `xschem/gen/symbol.py`); `xschem/gen/` holds the scripts that type out bias.sch, if_amp.sch, the LO chain's sheets and the search's lo_prescaler.sch and search_supply.sch from their device lists, through one sheet helper |
| layout/ | the Magic scripts that draw mixer_core, lo_ring, lo_trim_dac and lo_buffer, with their shared procedures in lib.tcl and render.py for the pictures (`make layout`; the GDS stays in build/) |
| spice/ | `watnap.spice`, the hand-written top level with its estimated wiring, and the view of the search logic while its rail is off (its leakage and input load) |
| benches/ | plain ngspice decks and the command benches that run ngspice through signoff's header |
| watnap/ | measurement code: tone fit, S11 and gain, frequency, settling, power, trim search |
| model/ | the block-LO model (doc/model.md), with its parameters read from the model bench's runs |
| signoff/ | the configurations, the specification's locked rows and the pending list |
| crossings/, sweeps/ | configurations and the script for the runs outside CI |
| rtl/ | `freq_search.sv`, the start-up frequency search (doc/freq_search.md) |
| tb/ | its Icarus bench, reset test and ring model, and `logic_sim.sh` that runs them |
| flow/ | `run.sh`, `config.mk` and `constraint.sdc` that take freq_search through the kit's stock ORFS flow on sky130hd, and `report.tcl` that times it at the slow and fast Liberty corners |
| tests/ | tests of the measurement code; tests/faults/ holds the planted faults, each a patch that signoff applies to a copy |
| doc/ | the datasheet (datasheet.md) and its plots, drawn by doc/plots/datasheet.py; the design review (design_review.rst); design notes with each failure met and its fix; the model, the frequency search, the crossings table and the layouts with their pictures |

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

The frequency search and its prescaler run on a switched rail behind a pfet_01v8_hvt header, which is open only while EN and CAL are both high. The search then drives the trim DAC through the code mux in place of TRIM and leaves its result on CODE[5:0] with CAL_DONE high. The radio reads and stores the code while CAL_DONE is high, and drives it back on TRIM. When CAL falls the rail is discharged, CODE and CAL_DONE are held low by gates on the unswitched supply, and the DAC takes TRIM again. The prescaler's input is a small inverter on LOA, matched by a dummy on LOB, so that the LO sees the same load with the header on or off.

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

Every figure below comes from one run of `.ci/run` on a clean clone of commit 23415f4 with an empty HOME (SIGNOFF PASS for mixer_core and SIGNOFF OPEN for watnap, every open item on the pending list; 1205 s on 8 cores, 114 CPU-minutes, with the crossings running beside it), that is `signoff run signoff/watnap.toml` and `signoff run signoff/mixer_core.toml`. CI on a clean clone of a59aff0, which changed only docs, the crossings script, a shared record reader and the pd bench's as_printed key, wrote the same values for every row (their values.csv files compared equal) in 937 s (105 CPU-minutes). The mixer core is drawn (layout/mixer_core.tcl) and every bench that holds it simulates its extracted netlist (capacitance only); the other blocks are simulated from their schematics. The Netlist column says which. The column gives the corner: tt is 1.8 V and 27 C, ss is 1.5 V and -40 C, ff is 1.98 V and 85 C; the trim benches and IBIAS run each process corner at -40 C and 85 C, and show both. The bench that printed each figure is named in the second column.

| Figure | Bench | Netlist | Limit | tt | ss | ff |
|---|---|---|---|---|---|---|
| Transducer gain (dB) | rf | core extracted | at least -9, stretch -7 | -5.30 | -5.45 | -5.34 |
| S11 (dB) | rf | core extracted | at most -8; -10 at ss (review) | -19.4 | -10.4 | -23.7 |
| Conversion gain, EMF to IF output (dB) | rf | core extracted | at least 10 at tt, 6 elsewhere | 17.7 | 18.3 | 16.6 |
| Active power (mW) | rf | core extracted | at most 3 at tt | 2.73 | 1.88 | 3.46 |
| Best trim code, LO (MHz) | rf | core extracted | | 16, 918.5 | 35, 917.3 | 13, 921.3 |
| Mixer core alone, transducer gain (dB) | core (mixer_core) | extracted | at least -9 | -5.38 | -5.53 | -5.42 |
| Break-before-make, ideal LO (ps) | core | extracted | at most 5 | 0 | 0 | 0 |
| Break-before-make, real LO path, 40 samples (ps) | overlap | core extracted | at most 5 at ff | | | 0 (dead time 3.4 to 10.2) |
| LO at the best code, -40 C / 85 C (MHz) | lo_trim | core extracted | 902 to 928 | 909.5 / 918.1 | 917.1 / 915.4 | 911.0 / 921.4 |
| Best code, -40 C / 85 C | lo_trim | core extracted | | 12 / 21 | 35 / 45 | 4 / 13 |
| LO at code 0, -40 C / 85 C (MHz) | lo_trim | core extracted | below 880 | 744 / 710 | 597 / 604 | 848 / 776 |
| LO at code 63, -40 C / 85 C (MHz) | lo_trim | core extracted | above 960 | 1356 / 1200 | 1078 / 985 | 1511 / 1311 |
| Largest step in band, -40 C / 85 C (MHz) | lo_trim | core extracted | at most 20 | 14.4 / 11.4 | 8.7 / 6.8 | 16.9 / 12.9 |
| LO duty at the buffer, -40 C / 85 C (%) | lo_trim | core extracted | 48 to 52 | 51.7 / 51.6 | 50.7 / 51.8 | 50.9 / 51.4 |
| LO at code 63, 40 mismatch samples, lowest at -40 C / 85 C (MHz) | lo_max | core extracted | at least 928 | | 1023.0 / 956.2 | |
| DAC step from code 31 to 32, 40 samples (LSB) | dac_carry | schematic | 0.1 to 2 | 0.42 to 1.27 | | |
| Wake-up from EN, worse of code 0 and 63 (ns) | wake | schematic | at most 1000 | 230.5 | 147.4 | 385.0 |
| Power-down current (uA) | pd | schematic | at most 1 at ff | | | 0.18 |
| IBIAS headroom below VDD, -40 C / 85 C (V) | ibias | schematic | at least 0.5 | 1.00 / 1.03 | 0.68 / 0.72 | 1.20 / 1.23 |
| Common-mode loop phase margin (degrees) | cmfb | schematic | at least 45 | 61.9 | 71.9 | 60.2 |
| IF amplifier gain at 10 MHz (dB) | ifamp | schematic | at least 24 at tt, 21 elsewhere | 27.6 | 27.9 | 27.1 |

Every row is met. The thinnest margins are S11 at ss (-10.4 dB against the review's -10 dB: the 36 um switches that bring active power under 3 mW raise the input resistance at ss), the LO duty at ss, 85 C (51.8% against 52%) and active power (2.73 mW against 3 mW). Open, and printed by CI from `signoff/pending`: the block-LO model, the noise estimate, the frequency search's prescaler, header and clamps, the second circuit fault, and the datasheet. The frequency search's logic (rtl/freq_search.sv) meets its rows and its planted fault is caught: doc/freq_search.md. The crossings that the specification asks for are in doc/crossings.md.

![mixer_core layout](doc/mixer_core_layout.png)

The drawn mixer core (doc/mixer_core_layout.md): 19.07 x 37.37 um, four 36 um switches in a cross-quad with the LOA and LOB drivers mirrored north and south; DRC clean in Magic and the kit's KLayout deck, LVS clean in netgen (mixer_core run of the same CI).

## Using it

The project needs the tools of an open analog flow on its PATH: ngspice 45, xschem and Magic with the SKY130 kit under `$PDK_ROOT`, KLayout and netgen (which signoff calls for the core's DRC and LVS), Python 3 with the packages in `requirements.txt`, Icarus Verilog, Yosys and OpenROAD with the ORFS flow in `$FLOW_HOME` (for the frequency search's logic), and `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands on the pending list, `signoff/pending`.

On a fresh machine, `make rf` installs the Python packages, netlists the schematics, draws the mixer core and runs the main job, the rf bench at the typical corner, with the core extracted. It prints its progress as it goes (each trim code as the search measures it, then the whole-circuit runs) and ends with the transducer gain, S11, conversion gain, active power and best trim code, and signoff's verdict on each row; it takes about 6 (the rf bench at tt took 6.1 minutes on an idle core, `make rf` on 2026-12-25 before the core was drawn, 8.3 to 8.6 minutes a corner in CI on a clean clone of a59aff0, whose simulations share the cores) minutes on one core. `make test` does the same set-up and runs the tests of the measurement code. CI (`.ci/run`) runs `make test` and then `signoff run` on each configuration in `signoff/`. Longer runs outside CI: `make crossings` (each block's shortest bench at the specification's crossings, written to doc/crossings.md), `make ring-sweep` (ring frequency against starving current, in the design notes) `make model-records` (the block-LO model's GT and S11 against RF, IF, switch width and R_L, in doc/model_records.md) and `make lo-settle` (the LO's settling after a trim step in a running ring, in doc/freq_search.md). `make logic` runs the frequency search's Icarus bench and its OpenROAD flow, each judged on its rows.

| Folder | Contents |
|---|---|
| xschem/ | one leaf schematic for each block; `xschem/gen/` holds the scripts that type out bias.sch, if_amp.sch, the LO chain's sheets and the search's lo_prescaler.sch and search_supply.sch from their device lists, through one sheet helper |
| layout/ | `mixer_core.tcl`, the Magic script that draws the mixer core (`make layout`; the GDS stays in build/) |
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
| doc/ | design review (design_review.rst), design notes with each failure met and its fix, the crossings table, the layout and its picture |

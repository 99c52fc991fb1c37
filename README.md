# Watnap

Watnap is the 915 MHz front end of a battery sensor radio's wake-up receiver, a hard macro on SKY130. It has no LNA: the 100 ohm differential RF port drives a passive double-balanced NMOS quad directly, the quad is switched with a 50% block LO from a trimmed current-starved ring oscillator, and an AC-coupled IF amplifier gives a differential IF pair. The radio keeps it powered down and strobes it on through EN, so power-down current and wake-up time are specified beside gain and match.

```
 RFP/RFN ──► mixer_core ──► if_load ──► if_amp ──► IFP/IFN
 (100 ohm)   quad + final    R_L, C_L,   AC-coupled pair,
             LO drivers      tap         PMOS loads, CMFB
                 ▲            ▲
             lo_buffer        └── V_MCM follower ◄──┐
                 ▲                                   │
 TRIM[5:0] ► lo_trim_dac ► lo_ring                   │
                 ▲                                   │
 IBIAS, EN ─► bias ──────────────────────────────────┘
```

The switches sit at a common mode of about 0.25 V, set by the centre tap of the shunt res_high_po load and driven by a source follower in the bias block. That low common mode gives the switches about 0.4 V more gate overdrive than a quad DC-coupled to the IF pair could have, which holds their conductance at the slow corner without more LO drive. The switch conductance and the load are sized together from the block-LO analysis of "Analytical passive mixer power gain models" (section V) for transducer power gain rather than voltage gain.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.5 to 1.98 V |
| RFP, RFN | input | 100 ohm differential RF; DC sits at V_MCM, so drive through coupling capacitors of at most 22 pF a pin or a floating balun winding |
| EN | input | CMOS enable, high is active |
| TRIM[5:0] | input | static binary oscillator trim word; a higher code is a higher frequency |
| IBIAS | input | 20 uA sunk into the pin from a source tied to VDD, gated off in power-down |
| IFP, IFN | output | differential IF, common mode VDD/2, each loaded by up to 0.5 pF |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 469d6f9 (SIGNOFF OPEN on both configurations, 597 s on 8 cores), that is `signoff run signoff/watnap.toml` and `signoff run signoff/mixer_core.toml`, on the schematic netlists (no layout is extracted yet). The column gives the corner: tt is 1.8 V and 27 C, ss is 1.5 V and -40 C, ff is 1.98 V and 85 C; the trim benches run each process corner at -40 C and 85 C, and show both. The bench that printed each figure is named in the second column.

| Figure | Bench | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| Transducer gain (dB) | rf | at least -9, stretch -7 | -5.17 | -5.17 | -5.16 |
| S11 (dB) | rf | at most -8 | -24.0 | -15.6 | -24.4 |
| Conversion gain, EMF to IF output (dB) | rf | at least 10 at tt, 6 elsewhere | 17.8 | 18.6 | 16.8 |
| Active power (mW) | rf | at most 3 at tt | 2.69 | 1.91 | 3.38 |
| Best trim code, LO (MHz) | rf | | 9, 913.4 | 53, 913.9 | 5, 920.4 |
| Mixer core alone, transducer gain (dB) | core | at least -9 | -5.24 | -5.19 | -5.31 |
| LO at the best code, -40 C / 85 C (MHz) | lo_trim | 902 to 928 | 920.1 / 917.4 | 914.5 / 917.8 | 914.1 / 921.9 |
| LO at code 32, -40 C / 85 C (MHz) | lo_trim | reported | 1151 / 1254 | 826 / 969 | 1289 / 1355 |
| LO at code 63, 40 mismatch samples, lowest at -40 C / 85 C (MHz) | lo_max | at least 928 | | 919.7 / 1053.7 (unmet) | |
| Wake-up from EN (ns) | wake | at most 1000 | 290 | 129 | 576 |
| Power-down current (uA) | pd | at most 1 at ff | | | 0.62 |
| Common-mode loop phase margin (degrees) | cmfb | at least 45 | 61.9 | 71.9 | 60.2 |
| IF amplifier gain at 10 MHz (dB) | ifamp | at least 24 at tt, 21 elsewhere | 27.6 | 27.9 | 27.1 |

The LO's code-63 reach at ss, -40 C is the open figure: in 6 of the 40 mismatch samples the ring stops short of 928 MHz, and the nominal ring reaches 944.7 MHz against the design's own target of 960 MHz. These rows, and every part not built yet (the block-LO model, the noise estimate, the frequency search and its logic rows, the drawn mixer core, the planted faults and the datasheet), stand in `signoff/pending` with their figures, and CI prints that list.

## Using it

The project needs the tools of an open analog flow on its PATH: ngspice 45, xschem and Magic with the SKY130 kit under `$PDK_ROOT`, KLayout and netgen (which signoff calls for the core's DRC and LVS), Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands on the pending list, `signoff/pending`.

On a fresh machine, `make rf` installs the Python packages, netlists the schematics, draws the mixer core and runs the main job, the rf bench at the typical corner, with the core extracted. It prints its progress as it goes (each trim code as the search measures it, then the whole-circuit runs) and ends with the transducer gain, S11, conversion gain, active power and best trim code, and signoff's verdict on each row; it takes about RF_MINUTES minutes on one core. `make test` does the same set-up and runs the tests of the measurement code. CI (`.ci/run`) runs `make test` and then `signoff run` on each configuration in `signoff/`. Longer runs outside CI: `make crossings` (each block's shortest bench at the specification's crossings, written to doc/crossings.md) and `make ring-sweep` (ring frequency against starving current, in the design notes).

| Folder | Contents |
|---|---|
| xschem/ | one leaf schematic for each block; `xschem/gen/` holds the scripts that type out bias.sch, if_amp.sch and the LO chain's sheets from their device lists, through one sheet helper |
| layout/ | `mixer_core.tcl`, the Magic script that draws the mixer core (`make layout`; the GDS stays in build/) |
| spice/ | `watnap.spice`, the hand-written top level with its estimated wiring |
| benches/ | plain ngspice decks and the command benches that run ngspice through signoff's header |
| watnap/ | measurement code: tone fit, S11 and gain, frequency, settling, power, trim search |
| signoff/ | the configurations, the specification's locked rows and the pending list |
| crossings/, sweeps/ | configurations and the script for the runs outside CI |
| tests/ | tests of the measurement code; tests/faults/ holds the planted faults, each a patch that signoff applies to a copy |
| doc/ | design review (design_review.rst), design notes with each failure met and its fix, the crossings table, the layout and its picture |

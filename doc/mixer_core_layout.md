# mixer_core layout

The passive NMOS quad and its four final LO inverters, drawn by `layout/mixer_core.tcl` in Magic from the kit's device generators. `make layout` writes build/layout/mixer_core.gds (never committed); `signoff run signoff/mixer_core.toml` checks DRC (Magic full rules and the kit's KLayout deck), LVS (netgen) and extracts capacitance, and simulates the core bench on the extracted netlist.

![mixer_core layout](mixer_core_layout.png)

Picture: `make layout-png` (klayout -b -r layout/render.py on build/layout/mixer_core.gds, kit layer colours), 2026-12-25. North is up: LOA's drivers at the top, LOB's at the bottom, RF trunks on the west side, IF trunks on the east side.

## Floorplan

| | |
|---|---|
| size | 19.07 x 44.87 um, 855.7 um² (signoff figure mixer_core.area_um2) |
| switches | M1 to M4, nfet_01v8_lvt 48 um / 0.15 um each, as two units of 4 fingers x 6 um |
| array | 2 rows x 4 columns; top row M1 M3 M2 M4, bottom row M4 M2 M3 M1 (cross-quad): every switch has one unit in each row and each half, and all four centroids fall on the array's centre |
| phases along a row | GA GB GA GB on top, GB GA GB GA below, so a gradient in x or y moves both pairs alike |
| rails | RF and IF on metal 2 over each row (RFP, IFP, IFN, RFN from the row's outer edge in), drains to RF, sources to IF; RF trunks on metal 3 to the west, IF trunks on metal 3 to the east |
| gate wiring | three metal 2 channels (above, between and below the rows) each carry a GA and a GB trunk; every unit takes its gate from both poly bars through two metal 1 stubs; GA is fed from its strap on the west side, GB from its strap on the east side, both trunks 10.47 um long |
| final inverters | LOA's pair (nfet_01v8 28 um, pfet_01v8_hvt 36 um, 4 fingers each, in their own tap rings) at the north, LOB's at the south, the one the other's image through the array's centre |
| supplies | VDD on metal 3 rails beside each inverter pair, joined by metal 4 down the centre line; VSS on the guard ring |
| substrate | p-tap guard ring with local interconnect and metal 1 around the whole core, and a p-tap row through the channel between the switch rows |
| ports | RFP, RFN, IFP, IFN on metal 3 (west and east trunks), LOA, LOB on metal 2 at the north and south edges, VDD on metal 3, VSS on metal 1; each labelled in the top cell |

## Extracted figures

Run: `signoff run signoff/mixer_core.toml -j 1 -v`, 2026-12-25 (C-only extraction, no wire resistance).

| check | result |
|---|---|
| drc | no violation (Magic full rules and the kit's KLayout deck) |
| lvs | 8 devices and 8 ports match |
| pex | 152.3 fF of wiring |
| spec core_transducer_gain | -5.034, -5.038, -5.099 dB at tt, ss, ff (at least -9) |

Wiring capacitance of each net, summed over its couplings (build/extracted/mixer_core.spice from `signoff extract signoff/mixer_core.toml mixer_core`): GA 30.85 fF, GB 30.57 fF, of which 3.54 fF is GA-GB coupling; LOA 8.88 fF, LOB 8.89 fF; RFP 29.7, RFN 29.3, IFP 37.0, IFN 34.6 fF (about 10 fF of each is RF-IF coupling along the rails); VDD 40.4 fF, VSS 54.5 fF. The first drawing carried 33.8 fF on each gate net and 9.25 fF on each LO input: its gate trunks all ran the full 10.5 um and the drivers' output bars were 2.9 um tall. Trimming each trunk to its farthest stub (lengths matched between the phases) and a 1 um output bar took 3 fF off each phase, and 14 uA off the core's supply at tt.

Skew between the phases through the final drivers, `python3 -m layout.gate_skew CORE.dat` on the core bench's waveforms (the bench drives LOB as LOA delayed by exactly half an LO period; positive is GB late):

| corner | run (core.dat of) | skew at GA/GB fall | skew at rise |
|---|---|---|---|
| tt | `signoff sim signoff/mixer_core.toml core --corner tt` | -0.02 ps | -0.06 ps |
| ss | `signoff sim signoff/mixer_core.toml core --corner ss` | -0.02 ps | -0.15 ps |
| ff | `signoff sim signoff/mixer_core.toml core --corner ff` | -0.02 ps | -0.05 ps |
| tt, ss | the same with `--schematic` | 0.00 ps | 0.00 ps |

This is the systematic skew that the drawing adds; it is far under the 10 ps at which overlap returns at ff. Mismatch between the two drivers, and wire resistance, are not in this figure.

## Core bench, extracted against schematic

`signoff sim signoff/mixer_core.toml core --corner X` (extracted) and the same with `--schematic`, 2026-12-25:

| figure | tt extracted | tt schematic | ss extracted | ss schematic | ff extracted |
|---|---|---|---|---|---|
| gt_db (row core_transducer_gain, at least -9) | -5.034 | -5.243 | -5.038 | -5.190 | -5.099 |
| s11_db (core bench alone) | -22.58 | -24.75 | -12.04 | -13.27 | -18.16 |
| r_in_ohm | 91.29 | 94.53 | 161.3 | 151.81 | 79.98 |
| x_in_ohm | -11.26 | -9.86 | -23.27 | -17.84 | -9.77 |
| edge_rise_ps | 59.16 | 52.32 | 123.65 | 105.44 | 51.99 |
| edge_fall_ps | 22.93 | 20.05 | 27.27 | 23.59 | 23.09 |
| v_cross (V) | 0.413 | 0.438 | 0.125 | 0.141 | 0.531 |
| overlap_ps | 0 | 0 | 0 | 0 | 0 |
| i_core_ma | 0.634 | 0.513 | 0.505 | 0.403 | 0.726 |

The gate nets carry about 31 fF of wiring that the schematic lacks, about 20% more load on the final drivers, so the gate edges are 13 to 17% slower, the phases cross lower and the core's supply current rises by 24% (2 x 31 fF x 1.8 V x 915 MHz is 0.10 mA of the 0.12 mA; the rest is the drivers' extracted drains). The slower rise lengthens the break-before-make dead time a little, which is why the extracted transducer gain is 0.15 to 0.2 dB higher; the port sees a little more shunt capacitance (x_in more negative). The core's S11 here is the core bench's alone; the specification's S11 row is judged on the whole circuit.

## In the whole circuit

`signoff sim signoff/watnap.toml rf --corner X` with mixer_core's layout key in signoff/watnap.toml (the core extracted, every other block schematic), 2026-12-25. The schematic column at tt is the same command with `--schematic` on the same day; at ss and ff it is the README's CI run of commit 469d6f9.

| figure | tt extracted | tt schematic | ss extracted | ss schematic | ff extracted | ff schematic |
|---|---|---|---|---|---|---|
| gt_db (transducer_gain, at least -9) | -4.974 | -5.169 | -4.991 | -5.17 | -4.961 | -5.16 |
| s11_db (s11 at most -8; s11_slow at most -10 at ss) | -23.15 | -24.02 | -15.13 | -15.6 | -22.97 | -24.4 |
| conv_gain_db | 18.00 | 17.80 | 18.78 | 18.6 | 17.00 | 16.8 |
| p_active_mw (active_power, at most 3 at tt) | 2.961 | 2.685 | 2.099 | 1.91 | 3.711 | 3.38 |
| best_code, f_lo_mhz | 9, 913.39 | 9, 913.38 | 53, 913.86 | 53, 913.9 | 5, 920.40 | 5, 920.4 |

The extracted core costs 0.28 mW at tt: 0.22 mW in the final drivers (the core's supply current above) and about 0.05 mW in the buffer, which now drives 8.9 fF more on each LO input. That leaves 39 uW under the active-power row at tt. The first drawing, before the trunks were trimmed, gave 2.990 mW.

## Planted fault

tests/faults/layout_m4_gate_on_ga.patch puts switch M4's gate on the GA trunks (one letter in the device table); it is declared as a [[fault]] in signoff/mixer_core.toml with `build = "make layout"` and `fails = "lvs"`.

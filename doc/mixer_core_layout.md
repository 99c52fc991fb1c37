# mixer_core layout

The passive NMOS quad and its four final LO inverters, drawn by `layout/mixer_core.tcl` in Magic from the kit's device generators. `make layout` writes build/layout/mixer_core.gds (never committed); `signoff run signoff/mixer_core.toml` checks DRC (Magic full rules and the kit's KLayout deck), LVS (netgen) and extracts capacitance, and simulates the core bench on the extracted netlist.

![mixer_core layout](mixer_core_layout.png)

Picture: `make layout-png` (klayout -b -r layout/render.py on build/layout/mixer_core.gds, kit layer colours), 2026-12-25, the 36 um quad. North is up: LOA's drivers at the top, LOB's at the bottom, RF trunks on the west side, IF trunks on the east side.

## Floorplan

| | |
|---|---|
| size | 19.07 x 37.37 um, 712.6 um² (signoff figure mixer_core.area_um2; 855.7 um² with the 48 um quad) |
| switches | M1 to M4, nfet_01v8_lvt 36 um / 0.15 um each, as two units of 4 fingers x 4.5 um |
| array | 2 rows x 4 columns; top row M1 M3 M2 M4, bottom row M4 M2 M3 M1 (cross-quad): every switch has one unit in each row and each half, and all four centroids fall on the array's centre |
| phases along a row | GA GB GA GB on top, GB GA GB GA below, so a gradient in x or y moves both pairs alike |
| rails | RF and IF on metal 2 over each row (RFP, IFP, IFN, RFN from the row's outer edge in), drains to RF, sources to IF; RF trunks on metal 3 to the west, IF trunks on metal 3 to the east |
| gate wiring | three metal 2 channels (above, between and below the rows) each carry a GA and a GB trunk; every unit takes its gate from both poly bars through two metal 1 stubs; GA is fed from its strap on the west side, GB from its strap on the east side, both trunks 10.47 um long |
| final inverters | LOA's pair (nfet_01v8 21 um, pfet_01v8_hvt 27 um, 4 fingers each, in their own tap rings) at the north, LOB's at the south, the one the other's image through the array's centre |
| supplies | VDD on metal 3 rails beside each inverter pair, joined by metal 4 down the centre line; VSS on the guard ring |
| substrate | p-tap guard ring with local interconnect and metal 1 around the whole core, and a p-tap row through the channel between the switch rows |
| ports | RFP, RFN, IFP, IFN on metal 3 (west and east trunks), LOA, LOB on metal 2 at the north and south edges, VDD on metal 3, VSS on metal 1; each labelled in the top cell |

## Extracted figures

The script is written for any finger length: hu (half the switch finger), hn and hp (half the inverters' fingers) place the rails, the row pitch (yr = hu + 1.1, so the middle channel with its trunks and tap row stays as it was), the outer gate channels, the inverters, the LO bus, the VDD rails and the guard ring.

Run: `signoff run signoff/mixer_core.toml -j 2`, 2026-12-25, SIGNOFF PASS (C-only extraction, no wire resistance).

| check | result |
|---|---|
| drc | no violation (Magic full rules and the kit's KLayout deck) |
| lvs | 8 devices and 8 ports match |
| pex | 125.3 fF of wiring (152.3 fF with the 48 um quad) |
| spec core_transducer_gain | -5.378, -5.526, -5.424 dB at tt, ss, ff (at least -9); -5.034, -5.038, -5.099 dB with the 48 um quad |
| faults | layout_m4_gate_on_ga caught by LVS |

Wiring capacitance of each net, summed over its couplings (build/extracted/mixer_core.spice from `signoff extract signoff/mixer_core.toml mixer_core`, 2026-12-25): GA 26.43 fF, GB 26.16 fF, of which 3.55 fF is GA-GB coupling; LOA 7.72 fF, LOB 7.73 fF; RFP 23.3, RFN 23.0, IFP 28.9, IFN 27.2 fF; VDD 33.4 fF, VSS 46.7 fF. With the 48 um quad they were GA 30.85, GB 30.57, LOA 8.88, LOB 8.89, RFP 29.7, RFN 29.3, IFP 37.0, IFN 34.6, VDD 40.4 and VSS 54.5 fF: the gate trunks keep their lengths (the columns did not move), and the shorter poly bars' neighbours, rails and driver columns carry the 4.4 fF less a phase. The first drawing carried 33.8 fF on each gate net and 9.25 fF on each LO input: its gate trunks all ran the full 10.5 um and the drivers' output bars were 2.9 um tall. Trimming each trunk to its farthest stub (lengths matched between the phases) and a 1 um output bar took 3 fF off each phase, and 14 uA off the core's supply at tt.

Skew between the phases through the final drivers, `python3 -m layout.gate_skew CORE.dat` on the core bench's waveforms (the bench drives LOB as LOA delayed by exactly half an LO period; positive is GB late):

| corner | run (core.dat of) | skew at GA/GB fall | skew at rise |
|---|---|---|---|
| tt | `signoff sim -j 2 signoff/watnap.toml core --corner tt,ss,ff`, 2026-12-25 | -0.02 ps | -0.08 ps |
| ss | the same run | -0.03 ps | -0.19 ps |
| ff | the same run | -0.02 ps | -0.06 ps |

With the 48 um quad (`signoff sim signoff/mixer_core.toml core --corner X`) the skews were -0.02 ps at the fall and -0.06, -0.15 and -0.05 ps at the rise at tt, ss and ff, and 0.00 ps on the schematic (tt, ss).

This is the systematic skew that the drawing adds; it is far under the 10 ps at which overlap returns at ff. Mismatch between the two drivers, and wire resistance, are not in this figure.

## Core bench

The 36 um quad, extracted: `signoff sim -j 2 signoff/watnap.toml core --corner tt,ss,ff`, 2026-12-25. The 48 um quad, extracted and schematic: `signoff sim signoff/mixer_core.toml core --corner X` and the same with `--schematic`, 2026-12-25. The 36 um quad's schematic: `signoff sim -j 2 --schematic --out build/signoff/watnap.sim.core_sch signoff/watnap.toml core --corner tt,ss`, 2026-12-25.

| figure | tt 36 um | tt 48 um | tt 48 um schematic | ss 36 um | ss 48 um | ss 48 um schematic | ff 36 um | ff 48 um | tt 36 um schematic | ss 36 um schematic |
|---|---|---|---|---|---|---|---|---|---|---|
| gt_db (row core_transducer_gain, at least -9) | -5.378 | -5.034 | -5.243 | -5.526 | -5.038 | -5.190 | -5.424 | -5.099 | -5.646 | -5.700 |
| s11_db (core bench alone) | -24.06 | -22.58 | -24.75 | -10.08 | -12.04 | -13.27 | -24.18 | -18.16 | -23.19 | -11.08 |
| r_in_ohm | 106.24 | 91.29 | 94.53 | 187.29 | 161.3 | 151.81 | 93.19 | 79.98 | 110.71 | 174.88 |
| x_in_ohm | -11.34 | -11.26 | -9.86 | -23.33 | -23.27 | -17.84 | -9.82 | -9.77 | -9.93 | -17.64 |
| edge_rise_ps | 58.95 | 59.16 | 52.32 | 124.81 | 123.65 | 105.44 | 52.14 | 51.99 | 50.84 | 103.11 |
| edge_fall_ps | 22.04 | 22.93 | 20.05 | 26.25 | 27.27 | 23.59 | 23.02 | 23.09 | 18.93 | 22.15 |
| v_cross (V) | 0.411 | 0.413 | 0.438 | 0.126 | 0.125 | 0.141 | 0.531 | 0.531 | 0.440 | 0.147 |
| overlap_ps | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| i_core_ma | 0.490 | 0.634 | 0.513 | 0.390 | 0.505 | 0.403 | 0.560 | 0.726 | 0.384 | 0.302 |

The drivers shrank with their load, so the gate edges and the crossing voltage are where they were. The core's supply current falls by 23% at every corner (0.144 mA at tt, 0.26 mW). The hand estimate, C V^2 f on a gate net 3/4 of 0.15 pF, gave 0.22 mW; the drivers' own drains and their crowbar current shrink with them, which the estimate left out. Each switch's r_on rises by about 4/3 (20 to about 27 ohm at tt), so the input resistance rises (2 r_on + R_L in series, seen through the block-LO transformation): 106 ohm at tt, 187 ohm at ss, and the transducer gain falls by 0.34 to 0.49 dB. The wiring on each gate net is 26 fF of the total; it was 31 fF. Against its own schematic the extracted 36 um core draws 27% more current at tt (0.490 against 0.384 mA) and has 0.27 dB more gain, as the 48 um core did (24%, 0.21 dB).

## In the whole circuit

`signoff sim signoff/watnap.toml rf --corner X` with mixer_core's layout key in signoff/watnap.toml (the core extracted, every other block schematic), 2026-12-25. The 36 um quad: `signoff sim -j 1 --out build/signoff/watnap.sim.rf_tt signoff/watnap.toml rf --corner tt`, `signoff sim -j 1 signoff/watnap.toml rf --corner ss` and `signoff sim -j 1 --out build/signoff/watnap.sim.rf_ff signoff/watnap.toml rf --corner ff`. The 48 um quad on the merged LO path: the figures that issue 6 quotes from the same command at tt, 2026-12-25 (3.271 mW, -4.98 dB, -23.2 dB; -15.1 dB at ss).

| figure | tt 36 um | tt 48 um | ss 36 um | ss 48 um | ff 36 um |
|---|---|---|---|---|---|
| gt_db (transducer_gain, at least -9; stretch -7) | -5.321 | -4.98 | -5.439 | | -5.360 |
| s11_db (s11 at most -8; s11_slow at most -10 at ss) | -20.38 | -23.2 | -10.94 | -15.1 | -24.31 |
| conv_gain_db | 17.67 | | 18.33 | | 16.61 |
| p_active_mw (active_power, at most 3 at tt) | 2.887 | 3.271 | 2.001 | | 3.588 (the row is at tt only) |
| best_code, f_lo_mhz | 20, 918.12 | | 41, 920.83 | | 13, 912.71 |

The smaller quad takes 0.384 mW off the active power at tt: 0.26 mW in the final drivers (the core's supply current above); the other 0.125 mW was not split out by a run, and is mostly the LO buffer's, which drives 1.2 fF less wiring and a quarter less gate on each LO input (the trim search also chose another code, 20 at 918.1 MHz). The row is met with 0.113 mW to spare. S11 at ss keeps 0.94 dB under the s11_slow row: the switches' r_on rose with the shrink, and the input resistance at ss with it (187 ohm on the core bench).

## Planted fault

tests/faults/layout_m4_gate_on_ga.patch puts switch M4's gate on the GA trunks (one letter in the device table); it is declared as a [[fault]] in signoff/mixer_core.toml with `build = "make layout"` and `fails = "lvs"`.

# lo_trim_dac layout

The six-bit binary current DAC that sets the ring's starving current, drawn by `layout/lo_trim_dac.tcl` in Magic from the kit's device generators. `make build/layout/lo_trim_dac.gds` writes the GDS (never committed); `signoff run signoff/lo_trim_dac.toml -j 2` checks DRC (Magic full rules and the kit's KLayout deck) and LVS (netgen), extracts capacitance, and runs the carry bench at every corner with 40 mismatch samples each.

![lo_trim_dac layout](lo_trim_dac_layout.png)

Picture: `klayout -b -r layout/render.py -rd gds=build/layout/lo_trim_dac.gds -rd png=doc/lo_trim_dac_layout.png`, 2026-12-25. North is up: the switch row, the base source and the clamp at the top, the current array below.

## Floorplan

| | |
|---|---|
| size | 39.07 x 20.97 um with the implant round the guard ring, 819.3 um² (signoff figure lo_trim_dac.area_um2) |
| unit | nfet_01v8 1.36 / 3 um, one finger; bit 0's stack units 1.57 / 3, bit 1's 1.47 / 3, each in a unit's place |
| array | 3 rows x 7 columns at 4.2 x 3.4 um, point-symmetric about the centre unit, in a ring of 24 dummies (two more rows and two more columns) |
| rows, west to east | bottom: 4 5 0 5 0 5 4; middle: 5 3 1 2 1 3 5; top: 4 5 0 5 0 5 4 (bit numbers) |
| centroids | every bit falls on the centre unit: bit 5's eight units spread over all three rows, bit 4 on the four corners, bit 3 and bit 1 in pairs about the centre, bit 0's four stack units in the two outer rows, bit 2 in the centre |
| dummies | the unit with gate contacts, drain, source and gate shorted on metal 1 to the tap above it; LVS drops them |
| gate | NBIAS on one poly bar below each row, contacted east of column 6 and stacked up to a metal 3 trunk, which also takes M0's gate and MC's drain and leaves as the NBIAS pin at the north edge |
| sources | the west column of every unit goes up on metal 1 to a p-tap strip with local interconnect along the top of its row, 0.6 um from the diffusion; the five strips join the guard ring at both ends |
| bit nodes | each row band has metal 2 tracks for the nets in that row; metal 3 trunks over the array take SB0 to SB5 to their switches' sources, and join the S0B track of the bottom row to that of the top row |
| switches | S1 to S6 (1 um fingers: nf 1, 1, 1, 1, 2, 4) and S0 (4 fingers of 1 um for the schematic's 2 of 2 um) in a row at the north, drains on a metal 2 IDAC rail that leaves at the west edge |
| base and clamp | M0 (5 fingers of 0.95 / 1) beside S0, its sources down to the top dummy row's tap in local interconnect; MC (0.42 / 0.15) at the east end |
| ports | T0 to T5, ENI and ENB on metal 2 at the north edge; NBIAS and VDD on metal 3 at the north edge (VDD has no device in this cell); VSS on the guard ring's metal 1; IDAC on metal 2 at the west edge |

LVS merges the separate unit devices of bits 3, 4 and 5, the switches' fingers and M0's fingers into the schematic's fingered devices, and drops the shorted dummies: 19 devices and 12 ports match.

## Signoff

Run: `signoff run signoff/lo_trim_dac.toml -j 2`, 2026-12-25, SIGNOFF PASS (C-only extraction, no wire resistance).

| check | result |
|---|---|
| drc | no violation (Magic full rules and the kit's KLayout deck) |
| lvs | 19 devices and 12 ports match |
| pex | 78.7 fF of wiring |
| spec dac_monotonic | worst 0.431, 0.211 and 0.574 LSB at tt, ss and ff over 40 samples each (0.1 to 2) |

The bench, `benches/lo_trim_dac_carry.sp`, feeds NBIAS from the bias block's 4 / 1 diode on 20 uA and loads IDAC with the ring's own mirror input (the 16 / 0.5 lvt diode, its 4 / 0.5 branch and the 2 / 0.5 nmos diode), and measures codes 0, 31, 32 and 63. Figures over the 40 samples of the same run (least, mean, greatest):

| figure | tt | ss | ff |
|---|---|---|---|
| i_code0_ua | 19.90, 21.08, 22.33 | 16.05, 17.23, 18.50 | 23.20, 24.39, 25.65 |
| i_code63_ua | 61.45, 63.92, 67.43 | 54.46, 57.04, 60.77 | 67.17, 69.59, 73.01 |
| step_lsb | 0.431, 0.935, 1.447 | 0.211, 0.803, 1.402 | 0.574, 1.030, 1.493 |

## Against the schematic

`signoff sim -j 2 signoff/lo_trim_dac.toml dac_carry --corner tt,ss,ff --samples 0` and the same with `--schematic`, 2026-12-25, without mismatch:

| figure | tt drawn | tt schematic | ss drawn | ss schematic | ff drawn | ff schematic |
|---|---|---|---|---|---|---|
| i_code0_ua | 21.06 | 21.01 | 17.20 | 18.06 | 24.38 | 23.46 |
| i_code63_ua | 63.97 | 63.85 | 57.10 | 58.72 | 69.65 | 67.94 |
| step_lsb | 0.963 | 0.964 | 0.835 | 1.179 | 1.056 | 0.789 |

At tt the two agree within 0.3%. At ss and ff they differ because the schematic's fingered devices (M0 nf 5, M4 to M6 nf 2 to 8, and the switches) are simulated as one wide device each, while the drawn units are extracted as separate fingers. A copy of the schematic with those devices split into single fingers, simulated the same way, gives the drawn figures (0.8353 LSB and 17.18 uA at ss, 1.0558 LSB and 24.31 uA at ff). So the difference comes from the way the schematic is written, not from the drawing. The likely cause is that the kit's corner shifts are binned by total width rather than finger width.

## Wiring

Wiring capacitance of each net, with its couplings summed (build/extracted/lo_trim_dac.spice from `signoff extract signoff/lo_trim_dac.toml lo_trim_dac`, 2026-12-25): NBIAS 33.0 fF, of which 25.2 fF is to VSS; SB5 19.4 fF; SB4 13.1 fF, with 5.8 fF between SB4 and SB5; IDAC 7.2 fF; SB3 6.2 fF; S0B 4.8 fF; SB2, SBASE and SB1 3.2 to 3.3 fF; SB0, S0C, S0A and S1A 1.9 to 2.3 fF. The hand estimate in the script gave NBIAS about 11 fF, SB5 10 fF, SB4 7 fF and IDAC 3 fF. It left out the fringe of the poly bars and the units' own 3 um gate endcaps over the field, and it took 0.1 fF/um for metal 2 tracks that run beside one another at 0.15 um in rows 0 and 2. Every net but IDAC is held at DC. NBIAS carries about 0.75 pF of gate, so its wiring is under 5% of that.

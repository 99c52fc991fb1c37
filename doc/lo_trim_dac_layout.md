# lo_trim_dac layout

The six-bit segmented current DAC that sets the ring's starving current, drawn by `layout/lo_trim_dac.tcl` in Magic from the kit's device generators. It gives I = I_base + u m + b5 (M + u m), with m = code[4:0]: a step of u below code 32 and of 2u above it, for the ring's 3.4 times wider current span from ff, -40 C to ss, 85 C. `make build/layout/lo_trim_dac.gds` writes the GDS (never committed); `signoff run signoff/lo_trim_dac.toml -j 3` checks DRC (Magic full rules and the kit's KLayout deck) and LVS (netgen), extracts capacitance, and runs the carry bench at every corner with 40 mismatch samples each.

![lo_trim_dac layout](lo_trim_dac_layout.png)

Picture: `klayout -b -r layout/render.py -rd gds=build/layout/lo_trim_dac.gds -rd png=doc/lo_trim_dac_layout.png`, 2026-12-25. North is up: the switch row, the base source and the clamp at the top, the current array below.

## Floorplan

| | |
|---|---|
| size | 42.67 x 27.97 um with the implant round the guard ring, 1193.5 um² (signoff figure lo_trim_dac.area_um2; 819.3 um² for the linear DAC) |
| unit | nfet_01v8 1.06 / 3.38 um, one finger, 4u (about 1.8 uA at tt); bits 2 to 5 are units, each its own device |
| narrow bits | bit 1 one 0.51 / 3.38 um (2u), bit 0 two 0.57 / 3.38 um in series (u), M's fraction three 0.42 / 3.38 um in series (about u/2), each in a unit's place |
| array | 5 rows x 7 columns of slots at 4.6 x 3.4 um, mirror-symmetric about column 3, with dummies in the four corner slots and a ring of 28 more (two more rows and two more columns) |
| rows, west to east | top: d B4 M B1 M B4 d; then F M A4 F A4 M F; centre: A0 B3 A3 A2 A3 B3 A0; then B0 M A4 B2 A4 M B0; bottom: d B4 M A1 M B4 d (A and B the two copies of bits 0 to 4, M the 8 units of bit 5, F its fraction, d a dummy) |
| centroids | bits 2 to 5 of both copies fall on the centre slot (A2): M's eight units in rows 0, 1, 3 and 4, A4 in rows 1 and 3, B4 in rows 0 and 4, A3 and B3 in the centre row; B2, A1, B1 and the middle of F sit on column 3 off the centre row; each stack of bit 0 and F has its halves in one row, mirrored about column 3 |
| dummies | the unit with gate contacts, drain, source and gate shorted on metal 1 to the tap above it; LVS drops them |
| gate | NBIAS on one poly bar below each row; rows 1 to 3 are contacted east of column 6 and stacked up to a metal 3 trunk, rows 0 and 4 (a dummy in column 6) east of column 5 and led to the trunk on metal 2; the trunk also takes M0's gate and MC's drain and leaves as the NBIAS pin at the north edge |
| sources | the west column of every device on VSS goes up on metal 1 to a p-tap strip with local interconnect along the top of its row, 0.8 um from a unit's diffusion; the seven strips join the guard ring at both ends |
| bit nodes | each row band has up to five metal 2 tracks for the nets in that row (the stacks' inner nodes stay in their row); eleven metal 3 trunks over the array take A0 to A4, B0 to B4 and M5 to their switches' sources |
| switches | 1 um fingers in a row at the north: SM (t5, 2 fingers), then for each bit k from 4 to 0 SA_k (t_k) and the series pair SB_k (t_k, drain on IDAC) over SC_k (t5), joined on metal 1; S0 (4 fingers of 1 um for the schematic's 2 of 2 um); drains on a metal 2 IDAC rail that leaves at the west edge. SA_k's and SB_k's gates are joined on metal 2 and go up as the T_k pin; SC0 to SC4 and SM meet on a metal 3 T5 bus |
| base and clamp | M0 (2 fingers of 0.95 / 1.25) beside S0, its sources down to the top dummy row's tap in local interconnect; MC (0.42 / 0.15) east of the NBIAS trunk |
| ports | T0 to T5, ENI and ENB on metal 2 at the north edge; NBIAS and VDD on metal 3 at the north edge (VDD has no device in this cell); VSS on the guard ring's metal 1; IDAC on metal 2 at the west edge |

LVS merges the separate units of each bit, the switches' fingers and M0's fingers, and drops the shorted dummies: 50 devices and 12 ports match.

## Signoff

Run: `signoff run signoff/lo_trim_dac.toml -j 3 --out build/h_dac/run`, 2026-12-25, SIGNOFF PASS (C-only extraction, no wire resistance).

| check | result |
|---|---|
| drc | no violation (Magic full rules and the kit's KLayout deck) |
| lvs | 50 devices and 12 ports match |
| pex | 135.2 fF of wiring |
| spec dac_monotonic | 0.762 to 1.469, 0.801 to 1.620 and 0.717 to 1.358 LSB at tt, ss and ff over 40 samples each (0.1 to 2) |

The bench, `benches/lo_trim_dac_carry.sp`, feeds NBIAS from the bias block's 4 / 1 diode on 20 uA and loads IDAC with the ring's mirror input (the 11.2 / 0.35 lvt diode and its 11.2 / 0.35 branch in two fingers each, and the 5.6 / 0.35 nmos diode; only the diode sets IDAC's voltage), and measures codes 0, 15, 16, 31, 32, 47, 48 and 63; the LSB is the span over 63. Figures over the 40 samples of the same run (least, mean, greatest):

| figure | tt | ss | ff |
|---|---|---|---|
| i_code0_ua | 6.69, 7.33, 7.93 | 5.47, 6.12, 6.74 | 7.74, 8.38, 8.99 |
| i_code63_ua | 48.63, 50.26, 53.00 | 43.21, 44.93, 47.81 | 53.22, 54.83, 57.52 |
| step_lsb (31 to 32) | 0.762, 1.072, 1.469 | 0.801, 1.160, 1.620 | 0.717, 0.997, 1.358 |
| step15_lsb | 0.441, 0.701, 1.018 | 0.502, 0.801, 1.167 | 0.376, 0.614, 0.904 |
| step47_lsb | 1.031, 1.415, 1.836 | 1.162, 1.616, 2.110 | 0.896, 1.240, 1.620 |

The carry's sigma is 0.202, 0.237 and 0.183 LSB at tt, ss and ff. The narrow bits run about 5% low at ss and 5% high at ff against the unit; they are sized for even steps at ff, where the band lies in the lower half, so the carry sits at 1.13 LSB at ss and 0.98 LSB at ff, and the 47 to 48 step, where both copies carry into bit 2 at once, at 1.66 LSB at ss (no row holds it; the upper half's steps are 2u by design).

## Against the schematic and the linear DAC

`signoff sim -j 3 signoff/lo_trim_dac.toml dac_carry --corner tt,ss,ff --samples 0` and the same with `--schematic`, 2026-12-25, without mismatch; the linear DAC's drawn figures are from the same bench on a1e35bd's layout:

| figure | tt drawn | tt schematic | ss drawn | ss schematic | ff drawn | ff schematic |
|---|---|---|---|---|---|---|
| i_code0_ua | 7.376 | 7.359 | 6.166 | 6.336 | 8.430 | 8.239 |
| i_code15_ua | 14.182 | 14.155 | 12.279 | 12.440 | 15.834 | 15.632 |
| i_code16_ua | 14.680 | 14.653 | 12.795 | 12.954 | 16.307 | 16.105 |
| i_code31_ua | 21.485 | 21.448 | 18.907 | 19.057 | 23.710 | 23.497 |
| i_code32_ua | 22.201 | 22.163 | 19.606 | 19.760 | 24.431 | 24.214 |
| i_code47_ua | 35.798 | 35.739 | 31.818 | 31.953 | 39.221 | 38.983 |
| i_code48_ua | 36.791 | 36.731 | 32.844 | 32.977 | 40.164 | 39.925 |
| i_code63_ua | 50.386 | 50.306 | 45.054 | 45.167 | 54.951 | 54.691 |
| step_lsb | 1.049 | 1.049 | 1.132 | 1.140 | 0.977 | 0.973 |
| linear DAC, drawn: i_code0_ua, i_code63_ua | 7.376, 50.317 | | 6.166, 46.090 | | 8.430, 53.736 | |

Code 0 is the linear DAC's to 0.01%; code 63 is +0.14%, -2.25% and +2.26% from it at tt, ss and ff, because the 1.06 / 3.38 unit moves 2.6% against the old 1.36 / 3 unit at the corners. Every one of the 63 steps is positive at all three corners (a scratch sweep of all codes on the extracted netlist): below code 31 the steps are 0.43 to 0.51 uA at tt, 0.36 to 0.53 uA at ss and 0.47 to 0.50 uA at ff, against 0.70 to 0.77 uA for the linear DAC at ff; the carry is 0.70 to 0.72 uA, and the steps above it 0.86 to 1.03, 0.71 to 1.06 and 0.94 to 0.99 uA at tt, ss and ff. At ss, 1.5 V, -40 C and code 63 IDAC sits at 0.77 V; the copy B units behind their switch pair see 0.49 V against a saturation voltage of 0.17 V, since SB_k, with its gate at VDD, holds its source near 0.53 V and SC_k drops 44 mV.

The schematic writes every unit as its own device, as drawn, so the two now agree within 0.5% but for the base: M0 is still two fingers of one device in the schematic, which the kit bins by total width (2 to 3% apart at ss and ff).

## Wiring

Wiring capacitance of each net, with its couplings summed (build/extracted/lo_trim_dac.spice from `signoff extract signoff/lo_trim_dac.toml lo_trim_dac`, 2026-12-25): NBIAS 49.8 fF, of which 40.4 fF is to VSS; M5 28.4 fF, 10.7 fF of it to A4 and B4, whose tracks share its rows; A4 13.3 fF; B4 13.1 fF; IDAC 9.3 fF; B3 8.4 fF; A3 7.7 fF; T5 7.3 fF (its bus); the rest 2 to 5 fF. The hand estimate in the script gave NBIAS about 18 fF, M5 12 fF, A4 and B4 4 fF and IDAC 5 fF. As for the linear array, it left out the fringe of the poly bars and the units' gate endcaps over the field, and it took 0.1 fF/um for metal 2 tracks that run beside one another at 0.15 um. Every net but IDAC is held at DC. NBIAS carries about 0.8 pF of gate (97 um² against the linear DAC's 91), so its wiring is about 6% of that. With the linear DAC's NBIAS wiring at 31.7 fF, the segmented DAC adds about 6% to NBIAS's load, and NBIAS reaches 0.68 V 1.4 ns later at ss, 85 C and 2.3 ns later at tt, 85 C; the ring's first full swing at code 0 comes 2.3 ns later at both, 49.0 against 46.7 ns at ss and 39.9 against 37.7 ns at tt (scratch: the ring_start deck run to 80 ns on a1e35bd's extracted ring, with one DAC or the other, nominal).

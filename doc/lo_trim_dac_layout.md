# lo_trim_dac layout

The six-bit segmented current DAC that sets the ring's starving current, drawn by `layout/lo_trim_dac.tcl` in Magic from the kit's device generators. It gives I = I_base + u m + t5 (M + 2u m), with m = code[4:0] and M = 33u: copy B of bits 0 to 4 weighs twice copy A, so the step is u below code 32 and 3u above it. The band lies in the lower half at ff, -40 C, where the step must be small against the ring's current, and in the upper half at ss, 85 C, where code 63 must still reach. `make build/layout/lo_trim_dac.gds` writes the GDS (never committed); `signoff run signoff/lo_trim_dac.toml -j 3` checks DRC (Magic full rules and the kit's KLayout deck) and LVS (netgen), extracts capacitance, and runs the carry bench at every corner with 40 mismatch samples each.

![lo_trim_dac layout](lo_trim_dac_layout.png)

Picture: `klayout -b -r layout/render.py -rd gds=build/layout/lo_trim_dac.gds -rd png=doc/lo_trim_dac_layout.png`, 2026-12-25. North is up: the switch row, the base source and the clamp are at the top, and the current array is below them.

## Floorplan

| | |
|---|---|
| size | 42.67 x 31.37 um with the implant round the guard ring, 1338.6 um² (signoff figure lo_trim_dac.area_um2; 1193.5 um² for the 2u DAC's 5 x 7 array) |
| unit | nfet_01v8 0.86 / 3.28 um, one finger, 4u (1.50 uA at tt). Bits 2 to 4 of copy A, bits 1 to 4 of copy B and M's 32u are units, each its own device: 30 units |
| narrow devices | copy A's bit 1 and copy B's bit 0 are each one 0.42 / 3.54 um device (2u). Copy A's bit 0 and M's fraction are each two 0.44 / 3.28 um devices in series (u) |
| array | 6 rows x 7 columns of slots at 4.6 x 3.4 um, mirror-symmetric about column 3. Dummies fill the four corner slots, both ends of column 3 and a ring of 30 more (two more rows and two more columns) |
| rows, bottom to top | 0: d B4 M d M B4 d; 1: B4 M A3 B0 B2 M B4; 2: A0a B3 A4 A2 A4 B3 A0b; 3: MFa B3 A4 B1 A4 B3 MFb; 4: B4 M B2 A1 A3 M B4; 5: d B4 M d M B4 d (A and B are the two copies of bits 0 to 4, M the 8 units of bit 5, MF its stack and d a dummy) |
| centroids | Every bit made of two or more units has its centroid at the array's centre, which lies between rows 2 and 3 on column 3. M's 8 units and B4's 8 are in rows 0, 1, 4 and 5; A4 and B3 are in rows 2 and 3; A3 and B2 are point-symmetric pairs in rows 1 and 4. The single units A2 and B1 sit on column 3, half a row below and above the centre. The narrow A1 and B0 are also on column 3, in rows 4 and 1, so that copy A's first-order gradient in y (A2 -0.5 x 4u, A1 +1.5 x 2u, A0 -0.5 x u) equals that of M's stack (+0.5 x u) and cancels in the 31 to 32 carry. Each stack has its two halves in one row, mirrored about column 3 |
| dummies | the unit with gate contacts; drain, source and gate are shorted on metal 1 to the tap above it, and LVS drops them. In rows 0 and 5 the NBIAS poly bar runs under column 3's dummy, so it lies 1.25 um below those rows instead of 1.05 um |
| gate | NBIAS is on one poly bar below each row. Rows 1 to 4 are contacted east of column 6 and stacked up to a metal 3 trunk. Rows 0 and 5 end at column 5, are contacted east of it and reach the trunk on metal 2. The trunk also takes M0's gate and MC's drain and leaves as the NBIAS pin at the north edge |
| sources | the west column of every device on VSS goes up on metal 1 to a p-tap strip with local interconnect along the top of its row, 0.8 um from a unit's diffusion. The eight strips join the guard ring at both ends |
| bit nodes | each row band has up to five metal 2 tracks for the nets in that row, and every row now holds five or fewer. The stacks' inner nodes stay in their row. Twelve metal 3 trunks over the array take A0 to A4, B0 to B4 (B4 on two) and M5 to their switches' sources |
| switches | 1 um fingers in a row at the north. SM (t5, 2 fingers) comes first. Bit 4 follows as SC4B SB4B SA4 SB4A SC4A: copy B's 8 units go through two series pairs in parallel, one on each side of SA4, so that the three T4 gates join on one metal 2 bar. SA4's source and the two SC4 sources drop straight onto their trunks. Bits 3 to 0 each have SA_k (t_k) and the series pair SB_k (t_k, drain on IDAC) over SC_k (t5), joined on metal 1. Then comes S0 (4 fingers of 1 um for the schematic's 2 of 2 um). The drains sit on a metal 2 IDAC rail that leaves at the west edge. The SC gates and SM's gate meet on a metal 3 T5 bus |
| base and clamp | M0 (2 fingers of 0.95 / 1.25) sits beside S0, its sources taken down to the top dummy row's tap in local interconnect. MC (0.42 / 0.15) is east of the NBIAS trunk |
| ports | T0 to T5, ENI and ENB are on metal 2 at the north edge. NBIAS and VDD are on metal 3 at the north edge (VDD has no device in this cell). VSS is on the guard ring's metal 1, and IDAC is on metal 2 at the west edge. The edges are unchanged, and so are the pins' distances from the north-west corner, except that T4 to T0 lie 0.8 to 1.3 um further east and ENI 1.1 um further east. The cell is 3.4 um taller, to the south |

LVS merges the separate units of each bit, the switches' fingers and M0's fingers, and drops the shorted dummies: 57 devices and 12 ports match.

NBIAS gate: 30 x 0.86 x 3.28 + 2 x 0.42 x 3.54 + 4 x 0.44 x 3.28 + M0's 1.9 x 1.25 = 95.7 um². This is the sum of w x l over the 38 extracted devices whose gate is NBIAS (build/extracted/lo_trim_dac.spice). The same sum for the 2u DAC at l 3.28 gives 93.8 um²; its 97 um² was taken at l 3.38.

## Signoff

Run: `signoff run signoff/lo_trim_dac.toml -j 3 --out build/h_dac2/run`, 2026-12-25, SIGNOFF PASS (C-only extraction, no wire resistance).

| check | result |
|---|---|
| drc | no violation (Magic full rules and the kit's KLayout deck) |
| lvs | 57 devices and 12 ports match |
| pex | 160.8 fF of wiring |
| spec dac_monotonic | 0.693 to 1.429, 0.702 to 1.568 and 0.670 to 1.335 LSB at tt, ss and ff over 40 samples each (0.1 to 2) |

The bench is `benches/lo_trim_dac_carry.sp`. It feeds NBIAS from the bias block's 4 / 1 diode on 20 uA and loads IDAC with the ring's mirror input: the 11.2 / 0.35 lvt diode in two fingers and its 11.2 / 0.35 branch in two, into the 5.6 / 0.35 nmos diode in two fingers (the run below had the branch at 22.4 / 0.35 in four fingers into an 11.2 / 0.35 diode, as the ring had then). Only the diode sets IDAC's voltage. The bench measures codes 0, 15, 16, 31, 32, 47, 48 and 63, and the LSB is the span over 63, 2u here. Figures over the 40 samples of the same run (least, mean, greatest):

| figure | tt | ss | ff |
|---|---|---|---|
| i_code0_ua | 6.689, 7.398, 7.837 | 5.467, 6.191, 6.642 | 7.740, 8.452, 8.892 |
| i_code63_ua | 52.262, 54.605, 56.930 | 45.838, 48.254, 50.682 | 57.883, 60.222, 62.525 |
| step_lsb (31 to 32, 2u) | 0.693, 1.018, 1.429 | 0.702, 1.090, 1.568 | 0.670, 0.961, 1.335 |
| step15_lsb (15 to 16, u) | 0.314, 0.557, 0.812 | 0.374, 0.657, 0.958 | 0.260, 0.479, 0.710 |
| step47_lsb (47 to 48, 3u) | 1.108, 1.609, 2.033 | 1.198, 1.787, 2.283 | 1.019, 1.471, 1.855 |

The carry's sigma is 0.181, 0.212 and 0.165 LSB at tt, ss and ff. The hand estimate of 0.16 LSB counted only the 15 units of M and copy A. The 15 to 16 and 47 to 48 steps carry into bit 2 of one or both copies at once, which is why they spread most. No row holds them: the upper half's steps are 3u = 1.5 LSB by design, and the worst sample's 2.28 LSB at ss lies in the half where the band sits at ss, 85 C, with the ring's steps near 8 MHz there before this change.

## Against the schematic and the 2u DAC

`signoff sim -j 3 signoff/lo_trim_dac.toml dac_carry --corner tt,ss,ff --samples 0` and the same with `--schematic`, 2026-12-25, without mismatch. The 2u DAC's drawn figures are the ones this page recorded at 2c56f33, from the same bench; they were not rerun.

| figure | tt drawn | tt schematic | ss drawn | ss schematic | ff drawn | ff schematic |
|---|---|---|---|---|---|---|
| i_code0_ua | 7.376 | 7.359 | 6.166 | 6.336 | 8.430 | 8.239 |
| i_code15_ua | 12.981 | 12.955 | 11.113 | 11.274 | 14.624 | 14.424 |
| i_code16_ua | 13.395 | 13.369 | 11.548 | 11.709 | 15.015 | 14.814 |
| i_code31_ua | 19.000 | 18.965 | 16.494 | 16.647 | 21.208 | 20.998 |
| i_code32_ua | 19.775 | 19.739 | 17.235 | 17.391 | 22.011 | 21.797 |
| i_code47_ua | 36.612 | 36.551 | 32.173 | 32.305 | 40.537 | 40.295 |
| i_code48_ua | 37.801 | 37.738 | 33.348 | 33.478 | 41.730 | 41.486 |
| i_code63_ua | 54.636 | 54.547 | 48.284 | 48.390 | 60.254 | 59.981 |
| step_lsb | 1.034 | 1.034 | 1.108 | 1.115 | 0.976 | 0.973 |
| 2u DAC, drawn: i_code0_ua, i_code63_ua | 7.376, 50.386 | | 6.166, 45.054 | | 8.430, 54.951 | |

Code 0 matches the 2u DAC's. Code 63 is 8.4%, 7.2% and 9.7% above it at tt, ss and ff, since the span is 126u' = 100.8 old u against 94.5.

All 64 codes were swept on the extracted netlist, and every one of the 63 steps is positive at all three corners. This was a scratch deck in build/h_dac2/scratch: the carry bench's circuit, its header and its .spiceinit, with one operating point per code. Steps in uA (mean in brackets):

| | tt | ss | ff |
|---|---|---|---|
| below code 31 (u) | 0.353 to 0.427 (0.375) | 0.284 to 0.450 (0.333) | 0.390 to 0.418 (0.412) |
| 0.8 x the 2u DAC's u | 0.374 | 0.344 | 0.400 |
| carry 31 to 32 (2u) | 0.776 | 0.741 | 0.803 |
| above code 32 (3u) | 1.080 to 1.213 (1.125) | 0.898 to 1.202 (1.002) | 1.192 to 1.245 (1.234) |
| upper mean over lower mean | 3.00 | 3.01 | 2.99 |

On the schematic the lower half's mean step is 0.80, 0.79 and 0.81 times the 2u DAC's at tt, ss and ff (0.374 against 0.467, 0.333 against 0.421, and 0.412 against 0.507 uA, from codes 0 and 31). The steps are flattest at ff, where the band lies in the lower half: the step from code 0 to 1 (bit 0) is 0.414 uA there, and the step from 1 to 2 (bit 1 less bit 0) is 0.417 uA. The narrow devices are sized for that corner. At ss the narrow devices run about 10% under the unit (0.308 and 0.284 uA against 0.450 uA where a unit takes over at codes 3 to 4), as they did in the 2u DAC. The u below code 32 gives a current step of 0.412 / 11.9 = 3.5% at ff, -40 C, where the band lies, and about 18 MHz when scaled from the ring's 22.2 MHz. The LO path's own trim search gives 18.1 MHz (next section).

Switches at ss, 1.5 V, -40 C, code 63 (the same scratch sweep): IDAC is at 0.768 V. Copy B's units (bits 3 and 4) see 0.503 V on their drains, and a unit's saturation voltage there is 0.169 V (`.op` of one 0.86 / 3.28 device at that bias, scratch). Their pair's middle node is at 0.544 V. Copy A's bit 4 and M sit at 0.544 and 0.543 V. With one pair for copy B's bit 4 (8 units, 1.6 times the 2u DAC's 7.5 uA) the schematic left those units at 0.457 V, against 0.49 V in the 2u DAC, so bit 4 has two pairs. Each of copy B's pairs now carries at most 4 units, as SA4 does.

The schematic writes every unit as its own device, as drawn. Above code 0 the two agree within 0.4%, and only the base differs: M0 is still two fingers of one device in the schematic, which the kit bins by total width (2 to 3% apart at ss and ff).

## In the LO path

`signoff sim -j 3 signoff/watnap.toml lo_trim --corner ff,ss --at temp=-40,85 --samples 0 --out build/h_dac2/lo_trim`, 2026-12-25. This is the trim search on bias, this DAC, the ring, the buffer and the mixer core, with the drawn cells extracted and bias from its schematic, without mismatch, on the ring before its power-down switch (MPB at twice IDAC). tt was not run. The whole circuit's figures on the present ring are in the README.

| | ff, -40 C | ff, 85 C | ss, -40 C | ss, 85 C |
|---|---|---|---|---|
| best code | 9 | 6 | 48 | 51 |
| f at best code, MHz | 918.46 | 909.85 | 914.65 | 916.91 |
| largest step in 880 to 960 MHz, MHz (lo_step, at most 20) | 18.14 | 13.97 | 13.22 | 8.70 |
| code 0, code 63, MHz | 747.3, 1843.7 | 820.8, 1643.3 | 366.2, 1048.3 | 464.0, 979.6 |
| duty, % | 50.39 | 50.99 | 48.25 | 49.97 |

With the 2u DAC, the largest step was 22.2 MHz at ff, -40 C. Code 63 at ss, 85 C reaches 979.6 MHz (lo_code63_above_band, at least 960), and code 0 at ff, 85 C stays at 820.8 MHz (at most 880).

## Wiring

Wiring capacitance of each net, with its couplings summed (build/extracted/lo_trim_dac.spice from `signoff extract signoff/lo_trim_dac.toml lo_trim_dac`, 2026-12-25):

| net | fF | notes |
|---|---|---|
| NBIAS | 59.5 | 48.9 fF of it to VSS |
| M5 | 32.5 | 14.3 fF of it to B4, whose tracks share its four rows |
| B4 | 29.9 | |
| B3 | 14.0 | |
| A4 | 12.2 | |
| IDAC | 9.9 | |
| A3 | 8.7 | |
| T5 | 8.0 | its bus |
| the rest | 3.7 to 6.1 | |
| all nets | 160.8 | 135.2 for the 5 x 7 array |

The hand estimate in the script is scaled from the 5 x 7 array's extraction. It gave NBIAS about 50 fF for six bars, M5 and B4 28 fF each, A4 and B3 12 fF, and IDAC 8 fF. NBIAS came out higher because the estimate took 8 fF a bar, which is only the part to VSS in the 5 x 7 extraction (40.4 fF for five bars; 48.9 fF for six now). The couplings to the bit tracks over the bars (9.4 fF then, 10.6 fF now) were left out. With them, the 5 x 7 array's 49.8 fF scales to 60 fF for six rows, as extracted. Every net but IDAC is held at DC. NBIAS carries about 0.8 pF of gate (95.7 um²), so its wiring is about 7% of it. At about 8.4 fF/um² of gate, gate and wiring together come to 3% more than the 2u DAC's (93.8 um² and 49.8 fF). The ring's start from power-down (ring_start) was not rerun with this cell.

# lo_ring layout

The four-stage current-starved ring and its bias mirrors, drawn by `layout/lo_ring.tcl` in Magic from the kit's device generators. `make build/layout/lo_ring.gds` writes the GDS (never committed); `signoff run signoff/lo_ring.toml -j 2` checks DRC, LVS and extraction and runs benches/lo_ring_freq.sp at every corner. The fifth drawing carried the starving and bias mirrors at l = 0.35 um in half as many fingers as the fourth, each twice as wide, so that the extracted netlist held 120 devices instead of 198. Since then the mirrors carry 5 x IDAC a rail (MT 56/0.35 and MB 28/0.35, ten fingers each) the NMOS branch one IDAC (MPB 11.2/0.35 and MND 5.6/0.35, two fingers each) through MPS, a series switch (pfet_01v8_lvt, two fingers of 5/0.5 um, gate ENB) that opens MPB's drain in power-down, and MKI, the start kick (nfet_01v8, two fingers of 12/4 um), sits in the two empty corners west of the p tap strip: 132 extracted devices, the schematic's 55 with parallel fingers merged. At twice IDAC, MPB (22.4 um of lvt at l 0.35, VDD across it at Vsg 0 in power-down) leaked 4.7 uA at ff, 1.98 V, 85 C; behind MPS its drain floats to VDD. The stage cores and their links are as in the fourth drawing. It signs off.

![lo_ring layout](lo_ring_layout.png)

Picture: `klayout -b -r layout/render.py -rd gds=build/layout/lo_ring.gds -rd png=doc/lo_ring_layout.png` (with MPS). North is up. Stages 1 (west) and 2 (east) are on the top row and 4 (west) and 3 (east) on the bottom row. The starving pfets are in the wide rows at the north and south, and the starving nfets at the west and east. MKI's two fingers are the tall devices at the west edge, over and under MND; MPS is the two-finger device at the west end of the south pfet row.

## Floorplan

| | |
|---|---|
| size | 1006.5 um² (signoff figure lo_ring.area_um2), 32.7 x 30.8 um; 997.3 um², 32.4 x 30.8 um, before MKI |
| fold | four stage cores in a 2 x 2 cluster of 5.4 um pitch; the bottom row is the top row's image through the x axis, and every core has its nfets toward the axis |
| core | pfets over nfets, columns a, l, m, b (1.2 um pitch), each pfet gate joined to its nfet gate in poly across a 1.1 um channel; the park devices sit over the latch pfets, 0.15 um higher than in the third drawing so that their gate contacts clear the 0.84 um latch pfets' gates (poly spacing). P is made of the a and l drain columns, bridged on local interconnect over each row and joined by a local interconnect strip across the channel. N is made the same way from m and b. The inverters' output columns carry no metal 1, and their rail columns carry it only at their vias |
| latch | two local-interconnect jumpers in the channel, P to m's gate and N to l's gate |
| links | each output leaves on metal 2 from its latch nfet's drain column and lands on the next stage's a or b gate pad, with metal 3 tracks between the rows. The 3 to 4 link is the 1 to 2 link turned through 180 degrees; the twist 4 to 1 crosses once. Link lengths, risers included, run from 4.0 um (P2, N2) to 8.0 um (N1, P3) |
| starving devices | MT (10 fingers of 5.6 um) in a row over each row of cores, from 0.45 um off the middle outward, drains on the TOP bar (metal 2); MB (10 fingers of 2.8 um) beside each core on the outer side, from 6.2 um off the middle outward, its gate bar where the 1.4 um fingers had it and its diffusion up past the core's nfets; its drains on a metal 2 bar across it, down by a via onto the end of the core's BOT column, its sources on a metal 2 strap to the outer p tap strip |
| bias | MPD (2 fingers of 5.6 um) west of MT1 and MPB (2 fingers of 5.6 um) west of MT4, on the same n tap and IDAC bars as the MTs. MPS (2 fingers of 5/0.5 um) 0.4 um west of MPB in the same row, well and n tap; its fingers are 5 um, not 5.6, so that its gate contacts, joined on metal 1, clear the row's IDAC bar by 0.33 um. MPB's drain (NX) runs on metal 2 to MPS's outer columns; MPS's middle column (NG) goes down on metal 3 to MB4's gate bar, landing between two of its columns. ENB reaches MPS's gate on metal 3: the line between MNU and MND (x = -16 um) is drawn on south past MKI and turns east under the IDAC bar. MPU east of MT2. MND (2 fingers of 2.8 um; its even columns NG, joined to the gates on top, the odd ones VSS on a bar under it) and MNU west of the west p tap strip, on metal 2 to a stub of MB1's gate bar |
| start kick | MKI, one finger of 12/4 um in each west corner, west of the p tap strip and 0.27 um off it, over MND and MNU (north) and under them (south), where the drawing without it left about 4.7 x 12.6 um empty on each side. Its gate head lies on the row's IDAC bar, drawn on west across the strip; both diffusion columns join on a metal 1 ENB bar on the side toward the axis. The north bar is on the ENB pin's metal 1; the south one comes up to it on metal 3, 1.3 um west of MND's VSS bar. The diffusion reaches 0.3 um further west than MNU, which is all the cell grew |
| taps and wells | an n tap row between each row's pfets and its MTs, a p tap row (local interconnect) on the axis, and p tap strips at both outer edges, as tall as the MBs; the west one runs on north and south beside MKI, to 0.45 um short of the IDAC bars. The nwell covers the cores (to 5.4 um off the middle) from their pfets up to the n tap row, and the rows of mirrors from the n tap row out: none over the MBs, whose diffusion now reaches above the cores' nwell edge |
| ENI | from the park gates up a metal 3 line over the TOP riser, along the row over the TOP bar, and down a metal 4 trunk 2.5 um east of MT2 (x = 9 um), which also takes MPU's gate |
| trunks | VDD (between MT1 and MPD) and IDAC (0.4 um east of MT2, x = 6.9 um, clear of MPU's drain via) cross from row to row on metal 4 |
| ports | VDD (metal 1, n tap row), VSS (metal 1, east strip), ENI (metal 4 trunk), ENB (metal 1, at MNU's gate, which also takes MKI's north bar), IDAC (metal 1, top bar), OUTP and OUTN (metal 3 on the 4 to 1 links) |

All fingers of one mirror have the same width and length, so each ratio holds at every corner: every mirror pfet in 5.6 um fingers, every mirror nfet in 2.8 um fingers, all at l = 0.35 um. In `layout/lo_ring.tcl` the S array holds one finger's size for the mirrors and F their counts; MB's count follows MT's, so a new count for both is one edit of F(mt), and the rows, the bias devices beside them, the p tap strips, the VDD, IDAC and ENI trunks and the VDD and ENI pins move with it. With an odd count the last column of each MT and MB is a drain: on the west the innermost, on the east the outermost; the TOP bar and MB's BOT bar reach it. Counts from 7 to 25 were built with the 9-finger script: 7 to 14, 16, 18, 21 and 25 pass Magic's DRC, and 7, 8, 9, 13, 18 and 25 also the match against a netlist sized to them; the KLayout deck ran on 9 alone. At 6 the match fails, TOP shorted to VDD: the VDD trunk's via stack lands on the TOP risers of cores 1 and 4.

## Extracted wiring

From `signoff extract signoff/lo_ring.toml lo_ring`, 2026-12-25. Each net is summed over its couplings. The fourth drawing's figures are from its own extraction, made again the same day before this change.

| net | fifth drawing | fourth drawing |
|---|---|---|
| P1, P2, P3, OUTP | 3.88, 3.47, 3.77, 3.87 fF | 3.85, 3.46, 3.74, 3.83 fF |
| N1, N2, N3, OUTN | 3.76, 3.43, 3.60, 3.81 fF | 3.74, 3.42, 3.59, 3.78 fF |
| TOP1 to TOP4 | 11.54, 11.85, 11.79, 11.55 fF | 12.46, 12.91, 12.82, 12.46 fF |
| BOT1 to BOT4 | 7.62, 8.09, 8.03, 7.80 fF | 8.38, 8.44, 8.38, 8.50 fF |
| IDAC | 27.4 fF | 35.1 fF |
| NG | 22.1 fF | 29.6 fF |
| wiring, all nets (lo_ring.wiring_fF) | 181.5 fF | 219.3 fF |
| devices in build/extracted/lo_ring.spice | 120 | 198 |

The 120 devices are the four cores' 40, MNU and MPU, 36 MT fingers, 36 MB fingers and two each of MPD, MPB and MND.

The stage outputs, whose cores and links are as they were, carry 0.01 to 0.04 fF more: some fringe that went to VDD now goes to VSS beside the cores, where the nwell ends (N2, N3 and P1, 0.03 to 0.05 fF moved), the via that brings BOT onto the end of the core's BOT column adds 0.02 fF to BOT on P1 and OUTP, and NG takes up to 0.015 fF. Six of the eight stay above the 3.5 fF aim, and the spread is 0.45 fF, against an aim of 0.3 fF.

What is on each output: 0.63 to 0.73 fF to VSS and 0.42 to 0.59 fF to VDD, mostly the fringe of local interconnect, poly and metal 1 over the substrate and the well (P1 the most to VDD, for its 1.5 um park device); 0.43 to 0.68 fF to the partner (latch jumpers, gates across the channel and, on 4 to 1, the crossing); 0.30 to 0.45 fF to BOT and 0.31 to 0.35 fF to TOP. P2 and N2 are lowest because the 2 to 3 link is the shortest.

TOP lost 0.9 to 1.05 fF, 0.65 to 0.82 fF of it to VDD: its metal 2 bar is 5.3 um long, not 11, and MT has half as many gate heads. BOT lost 0.35 to 0.77 fF: MB's gate bar is 6 um long, not 11.8, and its coupling to NG fell from 1.9 to 1.5 fF, while the metal 2 bar across MB adds coupling to the VSS columns under it (BOT2 and BOT3 +0.28 fF to VSS). IDAC lost 22% (5.1 fF to VDD): the rows' IDAC bars are 20.3 um long, not 31.8, and the gate heads are half as many. NG lost 25% (5.3 fF to VSS), with MB's gate bars half as long and half as many gate heads.

## The start kick's wiring

From the run below (build/h_kick/own/netlists/lo_ring.spice), each net summed over its couplings, against the same drawing without MKI (its own signoff run the same day):

| net | with MKI | without |
|---|---|---|
| IDAC | 37.7 fF (16.1 to VDD, 6.7 to VSS, 4.5 to ENB) | 30.3 fF |
| ENB | 11.6 fF (6.7 to VSS, 4.5 to IDAC, 0.4 to NG) | 0.34 fF |
| NG | 26.7 fF | 26.4 fF |
| stage outputs, TOP, BOT, ENI | unchanged to 0.01 fF | |
| wiring, all nets (lo_ring.wiring_fF) | 206.8 fF | 192.6 fF |

This is wiring alone; MKI's own gate capacitance, about 0.81 pF in inversion, is in its model. IDAC gains 7.4 fF: the metal 1 from the gate heads to the IDAC bar over the substrate and the gate heads' fringe to the diffusion columns. ENB's 11.6 fF is the two columns, the bars and the metal 3 between them.

## The power-down switch

From `signoff run signoff/lo_ring.toml -j 2` with MPS at l 0.75 (its netlists/lo_ring.spice), each net summed over its couplings, against the drawing with MPB at four fingers and no MPS (the table above):

| net | with MPS | before |
|---|---|---|
| NG | 23.8 fF | 26.7 fF |
| NX (MPB's drain to MPS) | 4.6 fF | |
| ENB | 15.1 fF | 11.6 fF |
| IDAC | 37.7 fF | 37.7 fF |
| wiring, all nets (lo_ring.wiring_fF) | 208.9 fF | 206.8 fF |

NG loses MPB's two drain columns and the short metal 2 bar; ENB gains the metal 3 run to MPS's gate, 12 um of it over the substrate beside MKI.

Macro power-down current at ff, 1.98 V, 85 C (`signoff sim signoff/watnap.toml pd --corner ff`): 0.288 uA with MPS at l 0.5 and 0.210 uA at l 0.75, against 4.905 uA with MPB at twice IDAC and no switch and 0.18 uA with MPB removed. The rest over the latter is MPS, which has VDD across it in power-down: an lvt pfet leaks about 15 nA/um there at l 0.5 and 200 nA/um at l 0.35.

## Status

With MPS at l 0.5: `signoff run signoff/lo_ring.toml -j 2`, 2026-12-25: SIGNOFF PASS. DRC passes (Magic full rules and KLayout), LVS passes (55 devices, 7 ports), pex passes. ring_reach is 1428.2, 1084.6 and 1620.9 MHz at tt, ss and ff (at least 960), at the DAC's code-63 current of 54.6 uA; without MPS it was 1452.7, 1109.3 and 1646.0 MHz, and with MPS at l 0.75 1420.0, 1076.5 and 1612.9 MHz. The switch's drop, 0.19 to 0.25 V at l 0.75 at ss, -40 C, takes that much of MPB's drain voltage, and at l 0.35 MPB loses current with it (11 to 15% at l 0.75), so the stages' NMOS rail is weaker. Four fingers of MPS at l 0.5, for half the drop, do not fit west of MPB (they ran into the ENB line and MKI's corner: DRC and LVS failed).

Start from power-down on the whole LO path, 40 samples with MPS at l 0.75 (`signoff sim -j 4 signoff/watnap.toml ring_start`): ff, -40 C 2.74 to 3.40 ns (ring_start_cold); tt and ss, 85 C 3.85 to 9.86 ns (ring_start_hot); both rows are met (at most 50 ns). Nominal at ss, -40 C (`signoff sim signoff/watnap.toml ring_start --corner ss --samples 0`): the bench fails, fewer than five full-swing periods in its 56 ns; the same deck with NG, NX and IDAC saved (scratch) shows the first full swing at the switch gate about 40 ns after EN, against 15.9 ns with MPB at twice IDAC. NG, charged by one IDAC at code 0 instead of two, is at 0.24 V 10 ns after EN and reaches 0.65 V about 38 ns after it.

The LO at the band with MPS at l 0.75 (`signoff sim -j 3 signoff/watnap.toml lo_trim --corner tt,ff --at temp=-40`): tt, -40 C band at code 31, 913.6 MHz, duty 50.2%, largest step 26.0 MHz (32 to 33, a 3u step above the carry), over lo_step's 20 MHz; ff, -40 C band at code 11, 914.6 MHz, step 16.7 MHz. Without MPS: tt code 27, 917.6 MHz, step 11.25 MHz, duty 50.7%; ff code 9, 918.5 MHz, step 18.1 MHz. At l 0.5 (`signoff sim -j 2 signoff/watnap.toml lo_trim --corner tt,ss --at temp=-40`): tt, -40 C band at code 30, 918.0 MHz, step 19.1 MHz (31 to 32), duty 50.4%; ss, -40 C band at code 50, 911.3 MHz, step 11.3 MHz, duty 47.6%, under lo_duty's 48% (48.3% without MPS). The whole circuit's figures are in the README.

Before MPS, with MPB at twice IDAC:


`signoff run signoff/lo_ring.toml -j 2 --out build/h_kick/own`, 2026-12-25, with MKI: SIGNOFF PASS. DRC passes (Magic full rules and KLayout). LVS passes, 54 devices and 7 ports, including the well check. pex passes. ring_reach is 1452.7, 1109.3 and 1646.0 MHz at tt, ss and ff (at least 960), at 55.5 uA sunk from IDAC, 5 x 55.5 = 278 uA a rail; the duty at OUTP is 46.7 to 46.9%. The same drawing without MKI gave 1452.6, 1109.3 and 1645.8 MHz (`--out build/h_kick/base`, the same day): the kick's 0.81 pF on IDAC, driven through the bench's 1 kohm on ENB, is settled long before the bench measures from 30 ns on, and the bench is unchanged. At ss with 85 C (`signoff sim -j 1 signoff/lo_ring.toml lo_ring_freq --corner ss --at temp=85 --out build/h_kick/ss85`) it is 1009.5 MHz, 5.2% over the limit.

Start from power-down on the whole LO path, extracted (lo_trim_dac, lo_ring, lo_buffer and mixer_core drawn, bias from its schematic), code 0, time from EN to the first full-swing period at the switch gate:

| pair | with MKI, nominal | without MKI, nominal | with MKI, 40 samples: least, mean, greatest |
|---|---|---|---|
| ff, -40 C (ring_start_cold) | 1.80 ns | 39.02 ns | 1.76, 1.85, 2.16 ns |
| ff, 85 C | 1.84 ns | 26.22 ns | |
| tt, -40 C | 2.86 ns | first low at 46.4 ns, too late for five periods | |
| tt, 85 C (ring_start_hot) | 2.57 ns | 35.27 ns | 2.48, 2.64, 3.08 ns |
| ss, -40 C | 15.88 ns | no full swing within 56 ns | |
| ss, 85 C (ring_start_hot) | 4.97 ns | first low at 43.5 ns, too late for five periods | 4.79, 5.13, 5.98 ns |

Nominal: `signoff sim -j 3 --samples 0 --out build/h_kick/rs signoff/watnap.toml ring_start --corner tt,ss,ff --at temp=-40,85`; 40 samples: `signoff sim -j 3 --out build/h_kick/rs40 signoff/watnap.toml ring_start`, both 2026-12-25; without MKI, the same nominal run on the drawing without it (`--out build/h_kick/rs_base`, a scratch configuration naming that GDS). Both rows are met (at most 50 ns). At ss, -40 C the start is NG's: IDAC is down to 0.92 V 3 ns after EN, but NG, charged through MPB, is at 0.37 V 5 ns after EN and 0.64 V 10 ns after it (scratch, the nominal run with IDAC, NG and ENB saved).

# lo_ring layout

The four-stage current-starved ring and its bias mirrors, drawn by `layout/lo_ring.tcl` in Magic from the kit's device generators. `make build/layout/lo_ring.gds` writes the GDS (never committed); `signoff run signoff/lo_ring.toml -j 2` checks DRC, LVS and extraction and runs benches/lo_ring_freq.sp at every corner. This third drawing carries the doubled starving mirrors (MT 64/0.5, MB 32/0.5, MPD 20/0.5, MPB 8/0.5, MND 4/0.5) and signs off.

![lo_ring layout](lo_ring_layout.png)

Picture: `klayout -b -r layout/render.py -rd gds=build/layout/lo_ring.gds -rd png=doc/lo_ring_layout.png`, 2026-12-25. North is up. Stages 1 (west) and 2 (east) are on the top row and 4 (west) and 3 (east) on the bottom row. The starving pfets are in the wide rows at the north and south, and the starving nfets at the west and east.

## Floorplan

| | |
|---|---|
| size | 1224.6 um² (signoff figure lo_ring.area_um2), 44.4 x 27.6 um |
| fold | four stage cores in a 2 x 2 cluster of 5.4 um pitch; the bottom row is the top row's image through the x axis, and every core has its nfets toward the axis |
| core | pfets over nfets, columns a, l, m, b (1.2 um pitch), each pfet gate joined to its nfet gate in poly across a 1.1 um channel; the park devices sit over the latch pfets. P is made of the a and l drain columns, bridged on local interconnect over each row and joined by a local interconnect strip across the channel. N is made the same way from m and b. The inverters' output columns carry no metal 1, and their rail columns carry it only at their vias |
| latch | two local-interconnect jumpers in the channel, P to m's gate and N to l's gate |
| links | each output leaves on metal 2 from its latch nfet's drain column and lands on the next stage's a or b gate pad, with metal 3 tracks between the rows. The 3 to 4 link is the 1 to 2 link turned through 180 degrees; the twist 4 to 1 crosses once. Link lengths, risers included, run from 4.0 um (P2, N2) to 8.0 um (N1, P3) |
| starving devices | MT (16 fingers of 4 um) in a row over each row of cores, from the middle outward, drains on the TOP bar (metal 2); MB (16 fingers of 2 um) beside each core on the outer side, joined to the core's BOT bar in metal 1 |
| bias | MPD (5 fingers of 4 um) west of MT1 and MPB (2 fingers of 4 um) west of MT4, on the same n tap and IDAC bars as the MTs; MPB's drain goes down to MB4's gate bar on metal 3. MPU east of MT2. MND (2 fingers of 2 um) and MNU west of the west p tap strip, on metal 2 to a stub of MB1's gate bar |
| taps | an n tap row between each row's pfets and its MTs, a p tap row (local interconnect) on the axis, and p tap strips at both outer edges |
| ENI | from the park gates up a metal 3 line over the TOP riser, along the row over the TOP bar, and down a metal 4 trunk at x = 9 um |
| ports | VDD (metal 1, n tap row), VSS (metal 1, east strip), ENI (metal 4 trunk), ENB (metal 1), IDAC (metal 1, top bar), OUTP and OUTN (metal 3 on the 4 to 1 links) |

All fingers of one mirror have the same width and length, so each ratio holds at every corner: every l = 0.5 um pfet in 4 um fingers, every l = 0.5 um nfet in 2 um fingers.

## Extracted wiring

From `signoff extract signoff/lo_ring.toml lo_ring`, 2026-12-25. Each net is summed over its couplings.

| net | this drawing | second drawing |
|---|---|---|
| P1, P2, P3, OUTP | 3.76, 3.37, 3.65, 3.75 fF | 4.27, 3.96, 4.73, 4.31 fF |
| N1, N2, N3, OUTN | 3.66, 3.33, 3.51, 3.69 fF | 4.38, 3.84, 4.08, 4.34 fF |
| TOP1 to TOP4 | 13.4 to 13.8 fF | 7.8 to 7.9 fF |
| BOT1 to BOT4 | 9.0 to 9.1 fF | 6.2 to 6.3 fF |
| IDAC | 46.2 fF | 23.7 fF |
| NG | 33.4 fF | 21.5 fF |

The stage outputs carry 0.5 to 1.1 fF less than in the second drawing, but five of the eight are still above the 3.5 fF aim, and the spread is 0.43 fF against an aim of 0.3 fF. The savings, measured one step at a time:

- inverter output columns, bridges and strips on local interconnect, latch nfet sources on local interconnect: 0.4 to 0.45 fF a node;
- P3 moved to the track that mirrors N1's, and the two 4 to 1 tracks 0.8 um apart: 0.35 fF on P3, 0.1 fF on OUTP and OUTN;
- ENI's metal 3 off the cores: 0.05 fF a node. The coupling that the second drawing gave to ENI's line moved to VSS once the line was gone; what is left on ENI (0.15 to 0.27 fF) is the park devices' gates and their vias.

What is left on each output: 1.9 fF of the core's own wiring, 0.76 fF of the next stage's gate pad and poly, and the link (0.65 fF for 2 to 3, about 1.1 fF for the others). Of the total, 0.64 to 0.7 fF goes to VSS and 0.43 to 0.61 fF to VDD, mostly the fringe of local interconnect, poly and metal 1 over the substrate and the well; P1 has the most to VDD because of its 1.5 um park device. The partner takes 0.42 to 0.66 fF (latch jumpers, gates across the channel and, on 4 to 1, the crossing), BOT 0.3 to 0.43 fF and TOP 0.25 to 0.29 fF. P2 and N2 are lowest because the 2 to 3 link is the shortest.

TOP, BOT, IDAC and NG grew with the mirrors: the TOP bar now runs 12 um over the n tap row (9.1 fF of TOP is to VDD), and IDAC and NG carry twice the gate bars.

## Status

`signoff run signoff/lo_ring.toml -j 2`, 2026-12-25: SIGNOFF PASS. DRC passes (Magic full rules and KLayout). LVS passes, including the well check. pex passes. ring_reach is 1616.5, 1236.5 and 1790.1 MHz at tt, ss and ff (at least 960), at 75 uA sunk from IDAC, 240 uA a rail; the duty at OUTP is 46.4 to 46.9%. At ss with 85 C (`signoff sim -j 2 signoff/lo_ring.toml lo_ring_freq --corner ss --at temp=85 --out build/h_lo_ring/ss85`) it is 1113.3 MHz.

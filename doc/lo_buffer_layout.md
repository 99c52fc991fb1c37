# lo_buffer layout

The LO buffer between the ring and the mixer core's final drivers: two chains of three inverters and the cross-coupled pair on the first stage's outputs, drawn by `layout/lo_buffer.tcl` in Magic from the kit's device generators. `make build/layout/lo_buffer.gds` writes the GDS (never committed); `signoff run signoff/lo_buffer.toml -j 2` checks DRC (Magic full rules and the kit's KLayout deck), LVS (netgen) and extracts capacitance, and runs the skew bench benches/lo_buffer_skew.sp on the extracted netlist.

![lo_buffer layout](lo_buffer_layout.png)

Picture: `make doc/lo_buffer_layout.png` (klayout -b -r layout/render.py on build/layout/lo_buffer.gds, kit layer colours), 2026-12-25. North is up: the PMOS row with the VDD rail above, the NMOS row with the VSS rail below; the P phase (INP to OUTN) west of the centre line, the N phase (INN to OUTP) east of it.

## Floorplan

| | |
|---|---|
| size | 24.82 x 9.77 um, 242.5 um² (signoff figure lo_buffer.area_um2) |
| symmetry | the N phase is the P phase's mirror image about the vertical centre line, devices included (the generator's cells placed flipped); the only wires that are not mirror images are the two first-stage crossings |
| columns, from the centre out | MPXH on the centre line; the cross-coupled pair (each side's nfet and pfet, whose outputs are that side's first-stage node); stage 0; stage 1; stage 2 |
| devices | stage 0: nfet_01v8 0.42/0.15, pfet_01v8 0.84/0.15, one finger; stage 1: 1.5/0.15 and 3.6/0.18 as 2 fingers; stage 2: 5/0.15 and 13/0.18 as 4 fingers; pair: nfet 0.42/0.15, pfet 0.42/0.18; MPXH: pfet 0.84/0.25 as 2 fingers of 0.42, so that its drain (VX) is the middle column, on the centre line |
| rows | the nfets' tap rings top-aligned, the pfets' bottom-aligned, 0.6 um apart (the nwell's spacing to the p taps); one nwell over the PMOS row |
| taps | every device in its own tap ring from the generator, its source columns joined to the ring in local interconnect; the rings strapped in metal 1 to the VSS rail (south) and VDD rail (north) |
| gates | a metal 1 riser at each column's centre joins the nfet's gate bar to the pfet's; a poly bar at the channel end joins the fingers |
| first-stage nodes | one metal 2 riser between the pair and stage 0 takes all four drains of that side; P1 runs on a metal 2 track to stage 1 and across the centre to the far side's pair, N1 on another; the two tracks lie 0.275 um below and above the middle of the gap between the rows |
| later stages | each stage's drains on metal 2 bars, joined by a riser at the column's outer side; P2 and N2 and the outputs on P1's track height |
| ports | INP, INN on metal 3 at the north edge above stage 0 (x = -4.85 and 4.85 um); OUTN, OUTP on metal 2 at the west and east edges; ENB on metal 2 at the north edge on the centre line; VDD (north) and VSS (south) on the metal 1 rails; each labelled in the top cell |

## Signoff

Run: `signoff run signoff/lo_buffer.toml -j 2`, 2026-12-25, SIGNOFF PASS (C-only extraction, no wire resistance).

| check | result |
|---|---|
| drc | no violation (Magic full rules and the kit's KLayout deck) |
| lvs | 17 devices (34 fingers) and 7 ports match |
| pex | 52.2 fF of wiring |
| area | 242.5 um² |
| spec lo_buffer_skew | 0.041 ps at tt (at most 2) |

## Skew bench

benches/lo_buffer_skew.sp drives INP and INN with complementary 0 to VDD ramps of 150 ps (120 ps 10-90%) at 915 MHz through 1 kohm each, holds ENB low, and loads each output with a final inverter of the mixer core (nfet_01v8 21/0.15, pfet_01v8_hvt 27/0.15, 4 fingers each, drains into 30 fF) and 6 fF of wire. Over periods 4 to 11 it measures each output's crossings of VDD/2. pair_rise_ps is OUTP rising less OUTN falling, pair_fall_ps is OUTP falling less OUTN rising, and pair_skew_ps is the larger of the two. Their mean, skew_ps, is the skew between the phases: the rise-fall offset that both chains share cancels in it. skew_abs_ps is the row's figure.

The pair skews are not what the drawing adds. Both chains have the same rise-fall offset, so they are 21 ps apart on the schematic at tt, where the phases are identical. Their mean is zero there.

Runs: `signoff sim signoff/lo_buffer.toml skew --corner tt,ss,ff -j 2`, extracted and with `--schematic`, 2026-12-25.

| figure | tt | ss | ff | tt schematic | ss schematic | ff schematic |
|---|---|---|---|---|---|---|
| skew_ps (row lo_buffer_skew, abs at most 2 at tt) | 0.041 | 0.239 | -0.010 | 0.0006 | -0.0001 | 0 |
| pair_rise_ps | 34.46 | 84.54 | 31.52 | 20.97 | 33.53 | 19.15 |
| pair_fall_ps | -34.38 | -84.07 | -31.54 | -20.97 | -33.53 | -19.15 |
| duty_pct (OUTP) | 46.84 | 42.31 | 47.10 | 48.08 | 46.93 | 48.25 |

The drawing adds 0.04 ps of skew between the phases at tt and 0.24 ps at ss. The wiring delays both rising outputs against the falling ones. The rise-fall offset grows from 21 to 34 ps at tt and from 34 to 85 ps at ss, and this bench's duty falls by 1.2% at tt and 4.6% at ss. All of that comes from the first-stage nodes (the extracted netlist of the ss run with some of its capacitors struck out, run by hand in ngspice). With only P1's and N1's wiring capacitors kept, the offset at ss is 91 ps and the skew 0.20 ps. With all but theirs, the offset is 24 ps, less than the schematic's 34 ps. The extracted devices alone, without the wiring, give the schematic's 33.5 ps to 0.03 ps.

## In the LO path

The overlap bench ran with lo_buffer's layout key added in a scratch copy of signoff/watnap.toml (build/h_lo_buffer/watnap_lb.toml): `signoff sim build/h_lo_buffer/watnap_lb.toml overlap --corner tt,ff -j 2 --samples 0`. It was compared with `signoff sim signoff/watnap.toml overlap --corner tt,ff -j 2 --samples 0`, 2026-12-25. The mixer core and lo_trim_dac were extracted in both runs, and the ring was its schematic.

| figure | tt, buffer drawn | tt, buffer schematic | ff, buffer drawn | ff, buffer schematic |
|---|---|---|---|---|
| overlap_ps | 0 | 0 | 0 | 0 |
| dead_ps | 38.48 | 41.60 | 21.57 | 28.34 |
| f_lo_mhz at the band code (20 at tt, 17 at ff) | 946.67 | 1004.5 | 970.22 | 1014.3 |
| duty_loa_pct, duty_lob_pct | 51.02, 51.45 | 51.63, 51.88 | 50.70, 50.92 | 51.36, 51.46 |

The ring's real outputs put the buffer's duty above 50%, and the drawn buffer still leaves 21.6 ps of dead time at ff. The LO is 5.8% slower at tt at the same code. The buffer's inputs carry 1.7 fF of wiring each, and the first stage's gates now see the drawn P1 and N1, so the trim codes need a new search.

## Wiring

Wiring capacitance of each net, summed over its couplings (build/extracted/lo_buffer.spice from `signoff extract signoff/lo_buffer.toml lo_buffer`, 2026-12-25), against the hand estimate in the script:

| net | extracted (fF) | estimate (fF) |
|---|---|---|
| P1, N1 | 5.42, 5.51 | 2.7 |
| P2, N2 | 5.57, 5.57 | 1.5 |
| OUTN, OUTP | 5.21, 5.21 | 1.6 |
| INP, INN | 1.74, 1.74 | 0.6 |
| VX | 1.28 | 0.5 |
| ENB | 1.53 | |
| VDD, VSS | 35.6, 30.1 | |

The estimate counted only the drawn wires, at about 0.1 fF/um. The extraction also holds the generator's own drain columns in local interconnect and metal 1 beside the source columns, and the gate contacts and poly bars. It also holds every crossing of a tap ring or a rail strap. P1 has 2.0 fF to VSS and 1.6 fF to VDD, and 0.87 fF to N1: the two crossing tracks run side by side for 5 um, and the far side's pair puts N1's gate beside P1's drain. The estimate's 0.3 fF for that coupling was too low. P1 and N1 differ by 0.09 fF in all: P1 has 0.25 fF more to VSS, and N1 has 0.11 fF more to VDD and 0.21 fF more to VX, whose bar lies nearer N1's track.

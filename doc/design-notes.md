# Design notes

Each entry is a failure met while designing, its cause and its fix. Figures name the bench and corner that showed them; runs marked scratch were private decks outside signoff.

## bias

**Power-down leakage of 240 nA from the bias block alone.** A pfet_01v8 at L = 0.15 um that is off with VDD across it leaks 57 nA/um at ff, 1.98 V, 85 C; at L = 0.18 um it leaks 1.4 nA/um and at L = 0.25 um 0.0045 nA/um (scratch, ff). nfet_01v8 at L = 0.15 um leaks 0.05 nA/um. Every PMOS that is off with VDD across it in power-down now has L = 0.25 um, and the bias and IF amplifier together leak 0.59 nA at ff, 85 C (scratch). The same rule binds every block: about 20 um of minimum-length off PMOS uses up the whole 1 uA row.

**The IBIAS pin sat 0.23 V below VDD at ss.** Body effect weakens the pass gate in series with the bias diode. Widening it to 8 um raised the headroom to 0.39 V at ss, 1.5 V, -40 C (scratch). That is still tight for a real PMOS source, and is listed as open in the review table; moving the gate switch under the diode's source would cure it.

**A PMOS source left 0.39 V of compliance at ss, 1.5 V, -40 C.** The enable switch sat between the IBIAS pin and the bias diode and carried its 20 uA; at ss its gate drive was VDD less the pin, and with body effect it dropped about 0.3 V, so a PMOS mirror source delivered 3.5% low. The diode now sits on the pin with nothing in series. The pin is the diode's V_GS alone: 0.80 V at tt, 0.82 V at ss, -40 C. A 10/1 um pfet_01v8 mirror of 20 uA sees 0.68 to 0.72 V of headroom at ss and delivers 1.9% low at -40 C (ibias, ss, -40 and 85 C); 1.00 to 1.03 V at tt, 1.20 to 1.23 V at ff. The hand estimate took the cold, slow threshold as 0.2 V up and put the pin near 1.0 V; at L = 1 um the slow model's threshold shift is small and the cold mobility offsets the cold threshold, so the pin rose only 20 mV. A 20 um switch under the diode's source, at full gate drive, gave the same headroom but raised the IF amplifier's current by 1.1 to 1.3% (ifamp with a scratch sheet, tt, ss, ff), because the mirrors' sources sit at VSS and the diode's does not.

**The LO stalled at ss behind a pass gate in the gate line.** The first cure kept a 2 um pass gate between the pin and NBIAS, carrying no DC current. At ss, 1.5 V, -40 C the pin sits at 0.82 V, near mid-rail, where neither half of a pass gate has overdrive (the nfet 0.68 V of V_GS against its body-raised threshold, the pfet 0.82 V of V_SG), so NBIAS and its 0.4 pF of mirror gates followed the pin through a resistance of the order of 100 kohm: at code 32 the ring crept from 258 MHz at 56 ns to 465 MHz at 150 ns against 825 MHz with the old bias (scratch, overlap deck at ss, 150 ns), and the wake bench failed with the frequency not settled after 2 us (wake, ss). With 8 um halves the ring reached only 697 MHz by 78 ns, and with a 4 um nfet_01v8_lvt beside a 4 um pfet 813 MHz by 75 ns (scratch, same deck). The gate line is now the diode's node itself, joined to the pin by a 1 x 1 um metal 1 tie, and the park device holds both at VSS in power-down, where the bench current is gated off. NBIAS sees the diode's 1/g_m as before: the IF amplifier's current and gain and the CMFB loop are as they were to the third digit (ifamp, cmfb, tt, ss, ff: 206.8, 203.0, 207.1 uA; 27.56, 27.88, 27.10 dB; 61.9, 71.9, 60.2 degrees), power-down current is 0.62 uA (pd, ff), and the ring runs at 827.6 MHz at code 32 at ss (overlap, ss, nominal).

**IF common mode took 336 to 526 ns to wake.** V_ICM was parked at VSS and its 10 uA source had to charge 4 pF of pair gates through the bias resistors. V_ICM now parks at VDD and a switch opens the replica's resistor in power-down, so the replica diode pulls the gates down fast: 155 to 192 ns (scratch, tt, ss, ff).

## if_amp

**The IF outputs collapsed to 0.1 V at ss.** A long pfet_01v8 needs 1.25 to 1.37 V of V_SG at ss, 1.5 V, -40 C, leaving the pair no headroom. The loads are pfet_01v8_lvt at L = 1 um, with the outputs parked at VDD in power-down so that the lvt devices see no voltage when off.

**The CMFB tail went into triode at ss.** With V_OCM at 0.73 V and the sense pair's V_GS at 0.65 V, the tail had 0.08 V. The sense pair is now a wide lvt pair (W = 20 um, L = 0.5 um), and a degeneration resistor that cost more drop was removed.

**Output common mode was off by -66 mV at ss and +87 mV at ff.** Mirror ratios spanned model bins (a W = 2 um unit gave 9.1 uA instead of 10 uA at ss), and the fixed unit ran at another V_DS. Every ratio is now a count of identical units (NMOS W = 4 um, L = 1 um; PMOS W = 4 um, L = 1 um), and the fixed unit is cascoded by a replica of the pair biased at V_ICM.

**Common-mode loop phase margin of 26 to 39 degrees.** The CMFB controlled all of the load current, and L = 2 um controlled loads put the load-gate pole at 17 MHz. Each side now has 15 fixed and 3 controlled load units at L = 1 um: 60 to 72 degrees (cmfb, tt, ss, ff).

**R_cm / r_out of 7.5 at ff.** r_out was 72 kohm with L = 1.5 um loads. With loads at L = 1 um and the pair at L = 0.35 um, r_out is 29 to 40 kohm against 540 kohm of sense resistance.

**The drawn LO path took the active power over 3 mW at tt (rf).** With the LO cells extracted the rf bench gave 3.087 mW at tt (CI on a clean clone of a1d9e9f), against 2.74 mW with the LO cells on their schematics. The supply split, from the same rf settling deck with a 0 V source in each block's supply pin (tt, 200 to 250 ns, scratch): ring 374 uA, buffer 555 uA, mixer core 482 uA, IF amplifier 207 uA, bias 77 uA and IBIAS 20 uA. The ring draws 23 IDAC (five a stage on each rail, IDAC in MPD and two in MPB), and with its drawn wiring it runs 27% slower at one code than its schematic (code 32 at tt: 977 and 972 MHz at -40 and 85 C in lo_trim, against 1342 MHz at 27 C on the schematic in `make lo-settle`), so the band needs more current. Most of the buffer's current charges the core's final drivers, and its cross-coupled pair, which pulls the phases to 50% against the ring's 40.8% duty at VDD/2, costs about 93 uA: without it the buffer drew 464 uA, and at three quarters of its width LOA's duty rose from 50.9 to 52.0% at tt (overlap deck, nominal, scratch), so the pair stays. The IF amplifier's tail is now 6 units of 20 uA instead of 9, with 9 fixed load units a side instead of 15: 151 uA at tt, gain at 10 MHz 25.9, 26.4 and 25.3 dB at tt, ss and ff (27.6, 27.9 and 27.1 dB before), phase margin 57.8 to 68.3 degrees (`signoff sim -j 3 signoff/watnap.toml ifamp` and `cmfb` on a copy of the tree with the new counts). 7 units gave 26.6 dB and 170 uA, which left too little of the power row. The NMOS branch of the ring is back to one IDAC (lo_ring, below).

**Common-mode loop phase margin of 18 to 39 degrees with no IF pin load (cmfb).** The output nodes carried the common-mode loop's only dominant pole, so the pin load was its whole compensation, and the cmfb bench loaded each output with 0.5 pF, the most that the pins allow, where it gave 57.8 to 68.3 degrees. With the pins' 15 fF of wiring alone the loop crossed at 93.6 to 101 MHz, where the LOAD mirror's pole (the loop's phase from SENSE to LOAD is -47 degrees at 40 MHz at ff) and the sense network add their phase: 24.3, 39.4 and 18.4 degrees at tt, ss and ff, and 21.9 to 37.1 degrees at the five crossings (cmfb at no load, 0.25 and 0.5 pF, `signoff sim` on commit de48e6b, each corner and crossing). A 50 mV step of V_OCM made the output common mode overshoot 54.6% at tt and 66.7% at ff with no load (scratch, bias and if_amp). Tried, each in scratch decks of bias and if_amp under the cmfb bench's loop at tt, ss, ff and the crossings: CMFB load units 2 or 1 um wide instead of 4, to raise the mirror's pole: 24.2 and 30.0 degrees at ff. The mirror at a ratio of 0.5 (4 diode units, 2 control units a side, 11 fixed): 56.6 degrees, but 14 to 17 dB of loop gain left the output common mode 68 mV above V_OCM at ff (26 mV before) with the CMFB pair near the end of its range; at a ratio of 1, 32.0 degrees. 0.52 pF from SENSE to VSS with C3 and C4 at 133 fF: 54.4 degrees, but SENSE, parked at VDD, then discharged through R3 and R4 so slowly that the IF common mode took 454 ns to wake at ss with 0.5 pF a pin (144 ns before). The lag from SENSE to V_OCM: V_OCM is a 55 kohm divider, and the capacitor opened a second path through the CMFB pair's reference input, in phase with the output (the return ratio's phase passed 180 degrees); to V_ICM: the IF common mode crept for 790 ns after EN. The fix is a lag in the common-mode loop alone, at SENSE, which the differential mode leaves still: C5 (206 fF) to VSS and C6 (295 fF) to VDD, with C3 and C4 down from 133 to 53 fF. By hand SENSE sees (C3 + C4) / 0.67 pF = 0.16 of the output common mode above 0.88 MHz, the zero of R3 with C3 is at 5.6 MHz, and the loop's 14 dB at 40 MHz with no load becomes -2 dB, so that it crosses near 32 MHz. In the CI run on a clean clone of 6aabf43 it crosses at 24.7 to 28.5 MHz with no load, a little lower because C3 and C4 now load the outputs' common mode through C5 and C6, and the phase margin is 71.6, 85.7 and 66.4 degrees with no load and 67.1, 76.2 and 59.4 degrees at 0.5 pF at tt, ss and ff; the worst is now the heaviest load, where the crossing (6.6 to 7.4 MHz) sits near the lag's zero and the lag costs about 30 degrees. At the five crossings the worst is 61.9 degrees, at fast, 1.5 V, 85 C with 0.5 pF (`signoff sim` cmfb on 6aabf43, the crossings of `make crossings`). The split between the rails is for the supply: V_OCM is VDD/2 from its divider, and with all of the lag on VSS the loop saw VDD's ripple at its reference input and not at SENSE, so the output common mode followed VDD at up to +9.3 dB above 3 MHz; with C6 / 0.67 pF = 0.44 of the ripple reaching SENSE, VDD reaches the output common mode at -4.5 dB at most from 0.1 to 100 MHz at tt and ff, with no load or 0.5 pF (against -5.5 dB at low frequency and a peak of +2.0 dB at ff with no load before; scratch AC deck). A step of V_OCM alone still shows the lag: it overshoots 230 to 378% and settles to 10% in 102 to 166 ns (scratch), but V_OCM moves only with VDD. The smaller C3 and C4 load the differential mode less: the IF amplifier gives 26.69, 27.22 and 26.04 dB at 10 MHz into 0.5 pF at tt, ss and ff (25.9, 26.4 and 25.3 dB before; ifamp) and the conversion gain is 16.7, 17.6 and 15.5 dB (rf), at the same 151 uA. The cost is at wake-up: SENSE holds 0.67 pF that R3 and R4 take from VDD to V_OCM, so the IF common mode falls to 0.12 to 0.21 V about 140 ns after EN and is within 20 mV of final 237.2, 288.1 and 268.9 ns after EN at tt, ss and ff at code 0 (158.2, 162.7 and 142.4 ns before). It now sets the wake-up at tt and ss: 237.2, 288.1 and 342.0 ns against the 1 us row (wake, CI on 6aabf43). In the same run the LO's settling after EN moved from 72.8, 76.1 and 70.5 ns to 76.2, 82.0 and 73.0 ns and the tap's at tt from 228.6 to 201.8 ns, with no change to the LO path or the tap; the coupling that moved them was not traced.

## lo_trim_dac, lo_ring, lo_buffer

**The first ring reached 821 MHz at code 63 at ss, 1.5 V, -40 C.** The first cut (starving devices 8/0.5 PMOS and 4/0.5 NMOS, DAC base 40 uA, stand-in bias and load) gave 821 MHz at ss, -40 C, code 63, and 702 and 680 MHz at ff, 1.98 V, code 0, at -40 and 85 C (scratch). Doubling the DAC current gave only 880 MHz, because at 1.5 V the starving devices' saturation voltage took the stages' headroom, not the current. Doubling the starving devices instead gave 1057 MHz. lvt NMOS in the starved rails added 10% at ss but pushed ff, 85 C, code 0 to 952 MHz, above the band, and pfet_01v8_lvt has no device below L = 0.35 um, so the ring stays standard-threshold. At ss the stages are short of headroom rather than starved (the frequency rises only as I^0.22), so the ss-to-ff ratio at code 0 is 0.73, not the 1.35 that a starved ring would give; only the six corner pairs bound the trim range.

**A 30 MHz step at the 31 to 32 carry.** Narrow bit devices gave less current for each um than the wide ones. Every DAC current is now built from equal 1 um fingers at L = 1 um, and the LSB bits are series stacks, widened by the 12% that a stack loses against 1/N.

**222 uA in power-down at ff, 85 C (pd, ff).** Parking P high and N low in every stage with the starving mirrors off still fed the stages through the latches, and the odd loop left one stage fighting its input. The park polarity now alternates from stage to stage, so that each parked stage agrees with its input, and stage 1's inverters sit behind enable switches that open the one remaining fight at the twist. The LO path and the core then drew 1.2 uA at ff, 85 C (scratch), most of it through minimum-length PMOS off with VDD across them. The park devices now have L = 0.25 um and the two larger buffer stages L = 0.18 um at 1.2 times the width, and the whole macro draws 0.62 uA (pd, ff). Making the buffer PMOS hvt instead also met the row (0.58 uA) but cut the LO duty at ss, -40 C to 39% (lo_trim, ss, -40 C), because their threshold is a larger part of 1.5 V.

**The ring lost 15% with 3 fF on its outputs.** The ring's nodes are about 8 fF, so a 30 um wire estimate on the ring outputs moved code 9 at tt from 919 to 780 MHz (scratch). The first trim benches simulated the ring without the top level's wiring and would have picked a code 140 MHz off; the DAC, ring and buffer now form the level lo_path in the top level, with its wiring, and the trim benches simulate that level. The buffer's first stage sits beside the ring, so its wire is taken as 10 um (1 fF).

**Duty cycle at the switch gates of 46% at VDD/2 (lo_trim, all corners).** The skewed final drivers narrow each gate pulse on purpose, so that the switches break before make; the gates' duty at VDD/2 cannot be 50% as well. The buffer output, where the LO's own duty is set, measures 50.4 to 50.7% (scratch, ss). lo_trim reports the duty at the buffer output.

**Both switch pairs conduct at once with the real LO: up to 52 ps at ff and 84 ps at tt in 40 mismatch samples (overlap).** The core bench drives the final inverters from an ideal complementary LO and shows no overlap; the overlap bench runs bias, lo_path (taken from the top level) and the core at code 32 and measures the time in each period with both gates above the switch threshold. In 40 fixed-seed samples, 13 overlap by more than 5 ps at ff (worst 51.8 ps, sample 23) and 25 at tt (worst 84.3 ps, the same draw) (overlap, ff; the same deck at tt). Even without mismatch tt overlaps 0.89 ps, against 0 ps (6.8 ps of dead time) at ff and 0 ps (39.8 ps) at ss (overlap, nominal). The cause is in the buffer, not the ring's skew: the two inverter chains are independent, and both carry the same duty error. In ff sample 23 the ring's outputs are 50.1 and 50.8% high at VDD/2, but both first-stage outputs are 45.0% high, so that LOA and LOB (45.5 and 45.3%) are both low for 9% of the period, and both gates are high then (scratch, sample 23 with the buffer's inner nodes saved). The ring's outputs are slow and asymmetric triangles at code 32, so the first inverter's trip point, away from the ring's crossing, turns the shape of the waveform into duty, and it does so equally in both chains. The duty spread at the buffer output is 2.1 to 2.5% (one sigma, 15 to 20 ps) against the final drivers' nominal 6.8 ps of dead time at ff and none at tt. A cross-coupled inverter pair between the first-stage outputs P1 and N1 (0.42/0.84 um, as the first stage) holds the chains complementary: ff sample 23 falls from 51.8 to 6.2 ps, and all 40 ff samples to at most 6.2 ps (1 over 5 ps) (scratch, overlap ff with the pair added to the buffer's netlist). A second, weaker pair between P2 and N2 (0.5/1.2 um) takes sample 23 to 0 ps with 2.3 ps of dead time, and with both pairs no sample of 40 overlaps at ff or at tt, with at least 2.3 ps of dead time at ff and 4.0 ps at tt (scratch, overlap ff and tt with both pairs added to the buffer's netlist). The pairs hold the phases complementary but do not centre the duty: the buffer output still spreads 2.1% (one sigma) about 50%, and the LO frequency is as before (1298 to 1397 MHz at ff against 1295 to 1394 MHz); lo_trim and lo_duty were not rerun with them. A pair twice as strong at P1/N1 latched the buffer and stopped the LO (scratch, sample 23). The merged buffer has one cross-coupled pair after its first stage (LO section below), and the overlap bench, started from the operating point, then finds at most 1.11 ps at ff and none at tt in 40 samples with the 48 um quad, and at most 1.3 ps at ff and none at tt (at least 9.9 ps of dead time) with the 36 um quad (overlap, ff and tt, 2026-12-25); gate_overlap is met.

**Wire loads took 6% from code 63 at ss, -40 C.** The ring's inner nodes had no wire load. With 0.6 fF on every stage output (6 um at 0.1 fF/um), 0.3 fF on every starved rail, 2.5 fF on each mirror gate line and 0.3 fF between buffer stages, the first landing's ring fell from 944.7 to 886.4 MHz at code 63 at ss, 1.5 V, -40 C (scratch, with the DAC and bias). Every ring and buffer attempt below carries these loads.

**A ring parked with P equal to N stayed in its common-mode state.** With every ring node parked high and the stages released together, all eight nodes fell to 0.32 V and stayed there at tt, 85 C and ss, 85 C (scratch): the state is symmetric, so nothing in a nominal run breaks it. The park device on P1 is 1.5 um wide against 0.42 um elsewhere, and the extra drain capacitance starts the ring at every corner. In power-down both starving mirrors are off, so the parked nodes meet no fight through the rails, and the enable switches of the first landing's stage 1 are gone. What holds P and N apart after EN is not the parked state itself, in which every node sits at VDD, but the release: when ENI rises, the park devices' gate overlap kicks each stage output above VDD, and the wider device on P1 kicks P1 about 85 mV further than N1 (2.14 against 2.06 V at ff, -40 C, code 0; scratch, the ring_start deck with the ring's nodes saved). The ring then waits for its starving bias: NBIAS rises in about 12 ns, the DAC pulls IDAC down over the next 10 ns, and NG follows through MPB and MND, so the first full-swing period at the switch gate comes 33.6 ns after EN at ff, -40 C, 33.3 ns at tt, 85 C and 37.4 ns at ss, 85 C (ring_start, schematic LO path, nominal). In 40 fixed-seed samples from power-down with no initial condition every sample started, from 32.5 to 36.6 ns at ff, -40 C, 32.5 to 36.6 ns at tt, 85 C and 36.3 to 40.2 ns at ss, 85 C, against the wake-up budget's 50 ns (`signoff sim -j 3 signoff/watnap.toml ring_start --corner ff --at temp=-40` and the same at tt and ss with `--at temp=85`, 2026-12-25, schematic LO cells): the kick is several times the stage devices' threshold mismatch, and the start is set by the bias, so no larger asymmetry was needed (review W2). The rows ring_start_cold and ring_start_hot hold it.

**Starving only the NMOS side put the LO duty at 24 to 42% (ring attempt 1).** lvt inverters with their PMOS straight from VDD and NMOS-side starving reached 877.9 MHz at code 63 at ss, -40 C, but the fast rising and slow falling ring edges met the buffer's first inverter off its trip point: the duty at the buffer output was 23.6 to 42.3% over the six corner and temperature pairs, and ss, 85 C and tt, -40 C did not oscillate at code 63 (scratch). The stages are starved on both rails again.

**A standard-threshold PMOS mirror took the DAC's compliance at ss, -40 C (ring attempt 2).** Both rails starved, lvt inverters four times the latch (4/0.35 and 2/0.15 um) and starving devices twice as wide gave a spread of only 1.19 between corners at a fixed current (scratch, 40 uA from an ideal source). With the real DAC the ring's pfet_01v8 diode needed 1.27 V of V_SG at ss, -40 C: IDAC sat at 0.23 V, the DAC left saturation, and the stages' PMOS starving devices ran in triode, which is what had narrowed the spread. The mirror is pfet_01v8_lvt, and IDAC sits at 0.70 V there.

**The ring is current-limited (ring attempt 3).** The final stage has lvt inverters (PMOS 4/0.35, NMOS 2/0.15 um) four times the latch, and starving devices of 32/0.5 um (pfet_01v8_lvt) and 16/0.5 um (nfet_01v8) that carry twice IDAC with about 0.15 V of saturation voltage at ss, 1.5 V. Frequency against IDAC from the sweep deck (`make ring-sweep`: benches/ring_sweep.sp under sweeps/lo_sweep.toml, code 0 with a bench current beside the DAC; attempt 3's figures, whose plot ring attempt 4's replaced):

| IDAC, ss, -40 C | f | IDAC, tt, 27 C | f |
|---|---|---|---|
| 22.4 uA | 530.2 MHz | 26.4 uA | 701.3 MHz |
| 32.4 uA | 650.5 MHz | 36.4 uA | 841.3 MHz |
| 42.4 uA | 771.4 MHz | 46.4 uA | 955.5 MHz |
| 52.4 uA | 890.6 MHz | 56.4 uA | 1063.3 MHz |
| 62.4 uA | 1001.5 MHz | 66.4 uA | 1168.9 MHz |
| 82.4 uA | 1169.0 MHz | 86.4 uA | 1358.7 MHz |
| 102.3 uA | 1282.9 MHz | 106.4 uA | 1506.3 MHz |

Between codes 55 and 63 the slope d ln f / d ln I is 0.58 at ss, 1.5 V, -40 C (66.0 uA and 1039.6 MHz to 72.3 uA and 1095.8 MHz) and 0.58 at tt (ring-sweep, ss and tt); the first landing's ring had 0.22. A truly starved stage would run faster at 1.5 V than at 1.98 V; this one still runs 1.52 times faster at ff, -40 C than at ss, -40 C at code 0 (806 against 530 MHz, scratch), because the lvt inverters' own delay and the mirror ratio at 1.98 V both favour ff. Starving devices at L = 0.35 um instead of 0.5 um raised that spread to 1.77, with the stage current at ff pulled up by channel-length modulation at 1.98 V (scratch). The hand estimate beside the ring, f = 2 IDAC / (8 C dV) with 20 fF a node and 0.6 V of swing to the next stage's trip, gives 0.88 GHz at tt, code 19 (IDAC 42 uA); lo_trim puts 915 MHz at codes 17 and 22 at -40 and 85 C, so the estimate is about 4% low, mostly from taking the whole gate area at full oxide capacitance.

**LO duty of 46 to 54% from slow ring edges.** A current-limited ring edge takes about 100 ps, and the buffer's first inverter, whose trip point moves with the corner, turned that into a duty of 45.2 to 59.5% at the buffer output (scratch, ideal current). A cross-coupled inverter pair on the first buffer stage's outputs makes both phases switch together at the crossing of P and N, which the ring's symmetry places half a period apart: 47.6 to 52.7% over all pairs at codes 0 and 63 (scratch). The pair's supply has a header that opens in power-down, where the parked ring holds both buffer inputs high and the pair would fight the first stage; the macro then draws 0.20 uA (pd, ff).

**Two mismatch samples never reached the switch gate.** With the cross-coupled pair at 0.42/0.84 um, samples 13 and 32 of lo_max at ss, -40 C ran the ring but left the buffer's first stage latched, so the gate never toggled: the pair's PMOS held against the first stage's 0.42 um NMOS, whose gate sees a ring swing that stops short of VDD at 1.5 V. The pair's PMOS is now 0.42 um, and both samples run at 1088.6 and 1075.3 MHz (scratch, seeds 13 and 32). Note that the duty under mismatch is loose: six samples at ss, -40 C, code 63 read 32.8 to 47.0% at the buffer output (scratch), because the ring's own swing crosses VDD/2 at 42% and any mismatch between its halves reaches the buffer through slow edges. lo_duty holds the nominal duty only.

**DAC bits at L = 7 um held the ring off for 57 ns.** Bits built from a unit large enough for the carry to match loaded NBIAS with 2.9 pF, which the bench's 20 uA charged in 45 ns, and the ring started at 57 ns (scratch, tt, -40 C, code 32). The unit is now 1.43/3 um (about 0.85 pF on NBIAS in all), and the ring runs from about 40 ns at ss, -40 C, code 0. lo_trim now runs 100 ns and measures over the last 40 ns: its 70 ns run with a 35 ns window took in that start at ss, code 0 and would have counted the code as not oscillating (0 MHz), which the code 0 row would then have passed.

**Code 63 spread 4% in mismatch at ss, -40 C.** With IDAC = 26.4 uA + code x 0.68 uA at tt, code 63 reached 1039 MHz at ss, -40 C, but 11 mismatch samples (lo_max, ss, -40 C, stopped early) ranged from 959 to 1110 MHz, a sigma of about 45 MHz. Mirror devices of twice the area moved the samples no closer together (scratch, six samples), so the spread comes from the stages themselves, whose lvt devices still set part of each delay. The LSB is now 0.80 uA at tt (unit 1.6/3 um), which lifts code 63 by about 7% at ss and keeps the fast corners' step under 20 MHz. All 40 samples then reach 1021.2 to 1163.8 MHz at -40 C (sigma 38.7 MHz) and 1001.2 to 1063.7 MHz at 85 C (sigma 15.8 MHz) (lo_max, ss, 1.5 V, run with the cross-coupled pair at 0.42/0.42 um and the last buffer PMOS at 12 um, which do not load the ring). lo_max now runs 80 ns and counts 20 periods from 50 ns, because the ring starts at about 40 ns.

**The trim range at all six pairs.** The hand sizing of the DAC (5 uA/um at L = 1 um, so a 30 uA base and a 0.67 uA LSB) came out at a 26.4 uA base and a 0.81 uA LSB at tt (dac_carry, 25.0 to 27.9 uA and 0.79 to 0.85 uA over 40 samples): the 1 um base fingers run 12% under the 4 um bias diode, and the 3 um long unit gives more than 1/L of the 1 um device. The span was 2.9. Since ring attempt 4 (below) the base is 5 fingers of 0.95 um and the unit 1.36/3 um: 19.8 to 22.1 uA and 0.65 to 0.71 uA at tt (dac_carry, 40 samples), a span of about 3.0. lo_trim at its 100 ns run, with the ring of attempt 4 (`signoff sim -j 2 signoff/watnap.toml lo_trim --corner X`, 2026-12-25):

| Pair | code 0 | code 32 | code 63 | best code | f at best | largest step | duty |
|---|---|---|---|---|---|---|---|
| ss, 1.5 V, -40 C | 597.3 MHz | 894.4 MHz | 1078.2 MHz | 35 | 917.2 MHz | 8.7 MHz | 49.4% |
| ss, 1.5 V, 85 C | 604.2 MHz | 848.4 MHz | 985.0 MHz | 45 | 915.3 MHz | 6.8 MHz | 51.3% |
| tt, 1.8 V, -40 C | 744.0 MHz | 1120.2 MHz | 1355.8 MHz | 12 | 909.5 MHz | 14.4 MHz | 51.3% |
| tt, 1.8 V, 85 C | 709.6 MHz | 1001.0 MHz | 1200.4 MHz | 21 | 918.1 MHz | 11.4 MHz | 51.4% |
| ff, 1.98 V, -40 C | 848.1 MHz | 1244.9 MHz | 1510.6 MHz | 4 | 911.1 MHz | 16.9 MHz | 50.6% |
| ff, 1.98 V, 85 C | 776.0 MHz | 1085.6 MHz | 1310.9 MHz | 13 | 921.4 MHz | 12.9 MHz | 51.3% |

Each bench run took 3.2 to 3.5 minutes a temperature against its 20-minute limit. The step near the band is 7 to 14 MHz at ss and tt but 13 to 17 MHz at ff, above the 10 MHz aimed at, because the ff ring still gains more for each uA; the best code at tt is 12 to 21, below mid code, for the same reason. The margins that bound the range are code 0 at ff, -40 C (31.9 MHz under 880) and code 63 at ss, 85 C (25.0 MHz over 960); attempt 3 had 74 and 73 MHz.

The DAC's carry from code 31 to 32 is 0.42 to 1.27 LSB in 40 mismatch samples at tt (dac_carry; 0.43 to 1.26 LSB with attempt 3's 1.6 um unit).

**Active power of 3.04 mW at tt, over the 3 mW row (rf, tt).** The current-limited ring at the best code (20 at tt) runs its stages at twice IDAC, 85 uA each, and its mirrors take 1.5 IDAC more: about 405 uA against the first landing's 336 uA at its code 13 and the budget's 250 uA for the DAC and ring. The rf bench read 3.039 mW, of which 36 uW is the bench's bias current counted twice (review V5), so the circuit itself draws about 3.00 mW. Not mended here: the levers are less capacitance a node (inverters at 3/0.35 and 1.5/0.15 um need about 15% less current for the same frequency, scratch sweeps) or an NMOS mirror branch of IDAC/4, and each needs the trim range and mismatch runs again; ring attempt 4 below takes both.

**Ring and DAC drew 361 uA at the tt best code (ring attempt 4).** The current-limited ring of attempt 3 at its tt best code (20, 913.7 MHz) drew 361.4 uA from its supply with the DAC (scratch: lo_path's DAC and ring on their own supply at tt, 1.8 V, 27 C, supply averaged from 60 to 100 ns), against the hand figure of 9.5 IDAC = 405 uA: the stages average less than twice IDAC, because the starving devices leave saturation during the swing. The inverters are now 3/0.35 and 1.5/0.15 um (3.6 times the latch), which takes a node from about 2.06 to 1.63 um2 of gate, and the NMOS mirror branch carries IDAC/4 into a 2 um diode (1:8 to each stage) instead of IDAC/2 into a 4 um one. The hand figure was 17 fF a node, 36 uA of IDAC for 0.88 GHz and 9.25 IDAC = 333 uA; the ring reaches 915.4 MHz at code 16 with about 32 uA (from dac_carry's base and LSB) and the ring and DAC draw 274.0 uA there (the same scratch deck), 8.6 IDAC: 87 uA, 24%, less than attempt 3 at the same frequency, about 157 uW at 1.8 V. The estimate of the node's C dV is about 15% high, as before from taking the whole gate area at full oxide capacitance; the mirror shortfall is the same as in attempt 3. Not run here: the rf bench, so active power with this ring is not measured.

The smaller inverters also narrowed the ring's span: at a fixed IDAC the ring gains most where the current is low, and less at ss, 1.5 V, where the inverters' own delay still counts. With the DAC base and unit both scaled to 0.85 (5 fingers of 1 um, a 1.36/3 um unit) code 0 at ff, 1.98 V, -40 C came to 878.2 MHz, 1.8 MHz under its 880 MHz row, while code 63 at ss, 1.5 V, 85 C stood 30 MHz over 960 at 990.4 MHz (lo_trim, ff and ss; 40 lo_max samples at ss, 961.9 to 1103.6 MHz, sigma 17.4 and 9.3 MHz at -40 and 85 C). The base fingers are now 0.95 um wide: the base is 19.8 to 22.1 uA at tt (dac_carry, 40 samples, against 20.8 to 23.2 uA with 1 um fingers), code 0 at ff, -40 C is 848.1 MHz and code 63 at ss, 85 C 985.0 MHz. The step near the band is unchanged, since the unit is. All 40 lo_max samples reach 1023.0 to 1099.2 MHz at -40 C and 956.1 to 995.9 MHz at 85 C (sigma 17.5 and 9.4 MHz) (lo_max, ss, 1.5 V, `signoff sim -j 4 signoff/watnap.toml lo_max --corner ss`). The sweep deck (`make ring-sweep`, 2026-12-25, plotted in lo_ring_sweep.png) gives, against attempt 3's table above:

| IDAC, ss, -40 C | f | IDAC, tt, 27 C | f |
|---|---|---|---|
| 18.1 uA | 597.1 MHz | 21.0 uA | 734.4 MHz |
| 28.1 uA | 761.6 MHz | 31.0 uA | 902.7 MHz |
| 38.1 uA | 885.8 MHz | 41.0 uA | 1034.5 MHz |
| 48.1 uA | 987.1 MHz | 51.0 uA | 1144.9 MHz |
| 58.1 uA | 1070.9 MHz | 61.0 uA | 1241.5 MHz |
| 78.1 uA | 1199.0 MHz | 81.0 uA | 1402.2 MHz |
| 98.0 uA | 1289.6 MHz | 101.0 uA | 1527.7 MHz |

At tt the ring reaches 902.7 MHz at 31.0 uA, where attempt 3 needed about 41.5 uA (interpolated): 25% less, against the 15% of the scratch sweeps that proposed the sizes. Between codes 55 and 63 d ln f / d ln I is now 0.42 at ss, -40 C and 0.44 at tt (0.58 for attempt 3): the ring tops out sooner, which is the narrower span above. The mismatch spread of code 63 at ss halved against attempt 3 (sigma 17.4 against 38.7 MHz at -40 C): the stages are more current-limited, and the DAC and mirrors, common to all four stages, set more of the frequency.

## LO layout

**The first drawn ring ran at half its schematic's frequency (lo_ring_freq, tt).** Drawn at the landed sizes in a straight-line fold with every link padded to 17.8 um, each stage output carried 7.7 to 8.1 fF of wiring against the schematic's 0.6 fF estimate, and the ring alone ran at 686 MHz at tt with 60 uA from IDAC against 1290 MHz on the schematic. With its capacitors stripped the same extracted netlist ran at 1138 MHz, so the wiring cost 40% and the drawn devices 12% (their junctions and the corner models' finger-width bins; `signoff sim` of the stripped netlist, scratch). The ring is current-limited, so every femtofarad on a stage output costs about 6% at ss: the schematic with capacitors added on all eight outputs ran at 1125, 958, 833 and 660 MHz at ss, -40 C, 60 uA for 0, 2, 4 and 8 fF (scratch). Narrower inverters (2/0.35 and 1/0.15) were slower (785 against 833 MHz with 4 fF) and wider ones no faster; a 0.42 um latch pmos gained 7 to 9%.

**The compact second drawing still missed 960 MHz at ss (lo_ring_freq, ss).** With the four stage cores in a 2 x 2 fold and the starving devices outside, the outputs carried 3.8 to 4.7 fF, and the ring reached 884 MHz at ss, -40 C and 849 MHz at ss, 85 C with 75 uA (row ring_reach, at least 960). At ss, 1.5 V the stages were limited by their starving mirrors leaving saturation, not by the current: the same current through mirrors of twice the width, drawn finger by finger as the layout has them, gave 1063 against 929 MHz at -40 C and 998 against 883 MHz at 85 C (scratch, schematic with 4 fF an output).

**With doubled mirrors the ring did not start in the LO path (lo_trim, five of six pairs).** The third drawing (mirrors at twice the width, l 0.5 um, 3.2 x IDAC a rail, 3.3 to 3.8 fF an output) ran at 1236 MHz at ss alone, but from power-down every stage settled in the ring's common-mode state (P1 = N1 = 0.27 V and P4 = N4 = 1.29 V at tt): NG, with twice the gate load and 0.4 IDAC to charge it, rose only 40 to 60 ns after EN, and a 0.42 um latch pmos does not hold P and N apart while the stages creep out of their parked state. The mirrors are now at l 0.35 um (half the gate area for the same ratio), the NMOS branch carries a full IDAC and the latch pmos is back at 0.84 um: the first full-swing period then comes 31.4, 29.8 and 36.4 ns after EN at ff, -40 C, tt, 85 C and ss, 85 C (ring_start, nominal, on the extracted ring with the netlist edited to these sizes, scratch). With a 0.42 um latch pmos 2 of 40 samples at ff, -40 C started and fell back into the common-mode state after two periods; 0.63 and 0.84 um started in all 40 (ring_start, ff, -40 C, the same edited netlists). 0.63 um was 10% faster at ff, -40 C but only 4% at ss, 85 C, which widens the span that the DAC must cover, so 0.84 um stays.

**The drawn ring needs a wider trim span than a linear DAC gives with 20 MHz steps.** At one starving current the drawn ring runs 1.5 to 1.65 times faster at ff than at ss, 85 C, and the DAC's own current moves with the corner, since its units (1.36/3 um) and base do not share the bias diode's geometry (4/1 um): code 0 gives 10.4, 12.7 and 14.7 uA and code 63 50.2, 55.5 and 59.9 uA at ss, tt and ff with a three-finger base (lo_trim_dac, 40 samples each). Code 63 must clear 960 MHz at ss, 85 C while code 0 stays under 880 MHz at ff, 85 C, which took a base of two fingers of 0.95/1.25 um and 4.5 x IDAC a rail: at base 2 of 0.95/1 um, code 0 ran at 906 MHz at ff, 85 C and code 63 at 994 MHz at ss, 85 C (lo_trim and lo_max, scratch netlists). The LSB is then about 6% of the current at the band at ff, -40 C, and the steps there come to 20 to 27 MHz against lo_step's 20 MHz; a roughly geometric DAC, or a DAC that mirrors its units from a diode of their own geometry, would hold the steps near 15 MHz.

**The drawn DAC's currents differ from its schematic at ss and ff (lo_trim_dac).** Without mismatch the carry step is 0.835 LSB drawn against 1.179 LSB on the schematic at ss, and code 0 gives 17.20 against 18.06 uA at ss and 24.38 against 23.46 uA at ff; at tt they agree within 0.3%. The schematic writes M0 and bits 3 to 5 as single devices of several fingers' total width, which the kit's models bin by that width; the layout draws separate unit devices, and a copy of the netlist with every finger split reproduces the drawn figures (0.8353 LSB and 17.18 uA at ss, scratch). The extracted netlist is what is signed off.

**The drawn LO path simulated 3.4 times slower than its schematic.** A 40 ns run of bias, lo_path and core took 34 s with the extracted DAC, ring and buffer against 10 s on the schematic (tt, scratch): the extraction writes every finger as a device, 366 BSIM devices against 121, and the ring's mirrors in fingers of 2.8 and 1.4 um made 144 of them. The mirrors are drawn in fingers of 5.6 and 2.8 um, half as many, and lo_trim and lo_max start from the operating point with the ring kicked instead of from power-down, as the model's search and the overlap bench do; the start from power-down is ring_start's.

**The drawn buffer's first-stage wiring shifts its duty (lo_buffer_skew).** P1 and N1 carry 5.4 fF each, and in the buffer's own bench, driven by ideal 120 ps edges, the duty of OUTP falls from 48.1 to 46.8% at tt and from 46.9 to 42.3% at ss, with the phases' skew at 0.04 ps. In the LO path, where the cross-coupled pair makes both phases switch at the ring's crossing, LOA is about 51% high (overlap, nominal, tt and ff, scratch), and lo_duty holds it.

**With the drawn wiring the buffer's first stage did not swing at ss, -40 C, and code 63 missed 960 MHz at ss, 85 C (lo_trim).** On the drawn LO path P1 and N1 (5.4 fF of wiring and a fan-out of 9) swung only to 1.28 V at ss, -40 C, and LOA's duty came to 44%. Stage 0 and the cross-coupled pair are now twice the first drawing's width (0.84/1.68 and 0.84/0.84 um), and the duty is 48.25 to 50.97% at the six pairs. The drawn ring at 4.5 x IDAC a rail left code 63 at 950 MHz at ss, 85 C; at 5 x IDAC (ten mirror fingers a stage) it is 967.6 MHz, with the steps near the band at 31.9 MHz at ff, -40 C, 25.4 MHz at ff, 85 C and 20.1 MHz at tt, -40 C (lo_trim at the six pairs on a1e35bd).

**A segmented DAC for the steps, and the ways its drawing failed (dac_carry, lo_trim).** The band lies near code 7 at ff and near code 50 at ss, so the DAC now gives I = I_base + u m + b5 (M + u m) with m = code[4:0]: a step of u below code 32 and 2u above, from a second copy of bits 0 to 4 switched by T_k and T5 in series. Stacks of the unit for bits 0 and 1 doubled the gate on NBIAS (179 um2), which then rose 11 ns later after EN, so bits 0 and 1 are narrow devices. A 0.985/3.1 um unit left code 63 at ss 3.1% under the linear DAC's. Magic rounds widths to 0.01 um, so a 1.065 um unit was drawn as 1.07 um, and LVS, with its 1% tolerance, did not see it: the unit is 1.06 um. Bits sized for u at tt made the steps too large at ff, where the narrow devices run about 5% high against the unit; they are sized for even steps at ff, where the band lies in the lower half. With the 1.06/3.38 um unit the steps near the band were 21.8 MHz at ff, -40 C, 16.7 MHz at ff, 85 C and at most 12.4 MHz elsewhere, and the lowest of 40 lo_max samples at ss, 85 C was 947.2 MHz (sigma 7.1 MHz), 9 MHz under the 956 MHz aimed at (lo_trim at the six pairs and lo_max, scratch, on the tree of 2c56f33 with l 3.38 um). At l 3.28 um every bit carries 3% more: code 63 at ss, 85 C is 969.6 MHz and the lowest lo_max sample 953.7 MHz (sigma 7.0 MHz), and the steps are 22.2, 17.0, 14.5, 11.8, 11.6 and 8.0 MHz at ff -40 C, ff 85 C, tt -40 C, tt 85 C, ss -40 C and ss 85 C, at best codes 7, 5, 21, 20, 48 and 51 (`signoff sim -j 5 signoff/watnap.toml lo_trim --corner tt,ss,ff --at temp=-40,85` and `signoff sim -j 4 signoff/watnap.toml lo_max` on 2c56f33).

**The segmented DAC with equal copies still stepped 22.2 MHz at ff, -40 C (lo_step), so copy B now has twice copy A's weight.** The step at the band is u / I_band, and I_band is set by the ring (about 11.9 uA at ff, -40 C, code 7, where u was 4.2% of it), so only a smaller u helps, and the upper half must then carry more to keep code 63's reach at ss, 85 C. The DAC gives I = I_base + u m + b5 (M + 2u m): steps of u below code 32 and 3u above, u at 0.8 of the former (0.375, 0.333 and 0.411 uA at tt, ss and ff against 0.374, 0.344 and 0.400 aimed at), M = 33u, and code 63 at I_base + 126u (54.6, 48.3 and 60.3 uA). The unit is 0.86/3.28 um and 30 of them sit in a 6 x 7 array (1338.6 um2, NBIAS's gate 95.7 um2 against 93.8). One 0.42/3.28 um device for 2u carried 0.54 of the unit at ff (the narrow-width effect, with no narrower device to draw), so bit 1 of copy A and bit 0 of copy B are 0.42/3.54 um. Copy B's bit 4 (8 units, 12 uA at tt) through one series switch pair left its units at 0.457 V at ss, 1.5 V, -40 C, code 63, so it has two pairs in parallel (0.503 V against a saturation voltage of 0.169 V). The drawing first broke poly spacing where the outer rows' dummies meet their gate bars, and the NBIAS trunk's via enclosure; the bars were lowered and the trunk extended (`signoff run signoff/lo_trim_dac.toml -j 3`, 2026-12-25: SIGNOFF PASS, carry 0.69 to 1.57 LSB over 120 samples). On the LO path the step at ff, -40 C is 18.1 MHz at code 9, code 63 at ss, 85 C 979.6 MHz and code 0 at ff, 85 C 820.8 MHz (`signoff sim -j 3 signoff/watnap.toml lo_trim --corner ff,ss --at temp=-40,85 --samples 0`). The 10 MHz step aimed at is out of reach of six bits: the ring runs about 1.6 times faster at ff than at ss, 85 C at one current and the DAC's own current moves by about 20% between them, so codes 0 to 63 must span a current ratio of about 7 (8.4 to 60 uA at ff, 6.2 to 48 uA at ss). A geometric DAC over that ratio steps 3.1% of current a code, and with d ln f / d ln I of 0.5 to 0.6 near the band that is 1.6 to 1.9% of frequency, 15 to 17 MHz at 915 MHz; 10 MHz takes about 7 bits.

**The LO on the drawn path against the schematic LO (lo_trim, six pairs).** On the schematics with estimated wiring (CI on a clean clone of 71fbb4b) code 0 ran at 744.0, 709.6, 597.3, 604.2, 848.1 and 776.0 MHz and code 63 at 1356.0, 1200.4, 1078.1, 985.0, 1510.7 and 1310.9 MHz at tt -40 C, tt 85 C, ss -40 C, ss 85 C, ff -40 C and ff 85 C, with best codes 12, 21, 35, 45, 4 and 13 and steps of 6.8 to 16.9 MHz. On the drawn path (CI on a clean clone of 3c315f6) code 0 runs at 536.7, 631.0, 346.4, 455.7, 728.3 and 808.4 MHz and code 63 at 1463.3, 1335.8, 1027.5, 972.2, 1809.4 and 1626.1 MHz, with the largest steps 19.1, 14.6, 11.3, 7.7, 16.9 and 13.3 MHz. The ratio of code 63 to code 0 grew from 1.6 to 1.8 to 2.0 to 3.0 because the DAC's current span grew from 2.75 to 7.4 (a base of 7.4 uA against 21 uA at tt), which the drawn ring's wider spread over the corners needs; the ring itself, with its wiring of 3.3 to 3.9 fF an output against the estimate of 0.6 fF, runs about 27% slower at one code than its schematic, and it carries 5 IDAC a rail against 4.5 to make up for it. The best code at tt sits at 27 to 30, against 12 and 21, within 16 codes of mid code as aimed.

**The drawn ring started too late from power-down (ring_start, tt, ss and ff).** From EN the start was a chain: NBIAS rose on its mirror gates over 15 to 20 ns, then the DAC's code-0 current (about 6 uA at ss) pulled IDAC down from VDD, where MPU parks it, by 0.4 to 0.6 V across 0.6 pF of starving-mirror gates, and only then did MPB raise NG. On the drawn ring with MPB and MND at four fingers the first low of the switch gate came 39.0, 26.2, 46.4, 35.3 and 43.5 ns after EN at ff -40 C, ff 85 C, tt -40 C, tt 85 C and ss 85 C, too late for five full periods by 56 ns at tt -40 C and ss 85 C, and at ss -40 C there was no full swing at all (ring_start, nominal, on the drawing without MKI, scratch). MKI, an nfet_01v8 of 96 um2 (two fingers of 12/4 um) with its gate on IDAC and source and drain on ENB, now kicks IDAC: ENB falls by VDD at EN and, once the channel inverts, takes 8.4 fF/um2 x 96 um2 = 0.81 pF of charge against IDAC's 0.6 pF, so IDAC drops to 0.92 V within 3 ns at ss, -40 C (from 1.5 V) and the stages run before NBIAS and the DAC have settled. In operation it is 0.81 pF more from IDAC to VSS. The first full-swing period now comes 1.80, 1.84, 2.86, 2.57, 15.88 and 4.97 ns after EN at ff -40 C, ff 85 C, tt -40 C, tt 85 C, ss -40 C and ss 85 C (`signoff sim -j 3 --samples 0 signoff/watnap.toml ring_start --corner tt,ss,ff --at temp=-40,85`, with the 1.06/3.38 um DAC unit), and at most 2.16, 3.08 and 5.98 ns over 40 samples at ff -40 C, tt 85 C and ss 85 C (`signoff sim -j 3 signoff/watnap.toml ring_start`, the same tree). ss, -40 C is left to NG, which MPB charges: 0.37 V 5 ns after EN and 0.64 V 10 ns after it. The fingers are short because the kick has to pass through the inversion layer from the diffusion to the middle of the gate; the kit's models are quasi-static and do not see it. With BSIM4's transient NQS model switched on for MKI alone (trnqsmod = 1, scratch, ss -40 C), the same area at l 4 started in 5.8 ns and at l 20 in 7.6 ns, against 15.7 and 16.0 ns quasi-static: the quasi-static figures that ring_start reports are the slower ones.

**The ring's NMOS branch leaked 4.7 uA in power-down (pd, ff).** With the LO path drawn the macro drew 4.91 uA with EN low at ff, 1.98 V, 85 C (CI on a clean clone of a1d9e9f; 0.18 uA before), against the 1 uA row. A 0 V source in each block's supply pin put 4.73 uA in the ring, and deleting devices from a copy of the extracted netlist found MPB: IDAC is parked at VDD and NG at VSS, so the NMOS branch's lvt pfet (22.4/0.35 um) had VDD across it at a V_SG of 0, about 210 nA/um at ff, 85 C (4.91 uA with it, 0.18 uA without; scratch). An lvt pfet of 11.2 um leaks 2.27 uA there at l 0.35, 0.17 uA at l 0.5 and 0.04 uA at l 0.7 (scratch op), so a longer MPB alone would have put the NMOS branch off MPD's ratio at the corners. MPB is back to one IDAC (11.2 um, MND 5.6 um), which also saves one IDAC of active power, and MPS, an lvt pfet with its gate on ENB, sits between MPB's drain and NG: in power-down MPB's drain floats to VDD and MPS takes the voltage. An nfet switch from ENI was tried first: with its source on NG, 0.85 V at ss, 1.5 V, -40 C, it has 0.65 V of V_GS against a body-biased threshold near 0.8 V, and 2 to 4 um passed only 2 to 3% of IDAC (scratch op). At two 5/0.75 um fingers the macro drew 0.21 uA at ff (`signoff sim signoff/watnap.toml pd --corner ff`) and the ring started within 3.4 ns of EN at ff, -40 C and 9.9 ns at ss, 85 C in 40 samples (`signoff sim -j 4 signoff/watnap.toml ring_start`), against 2.2 and 5.9 ns with twice the branch current, but MPS dropped 0.19 to 0.25 V at ss, -40 C, and MPB at l 0.35 lost 11 to 15% of its current with its drain voltage: the tt, -40 C band moved from code 27 to 31, beside the DAC's carry, and the 32 to 33 step (3u) of 26.0 MHz fell inside 880 to 960 MHz (lo_trim, tt and ff, -40 C). At l 0.5 the drop should be about two thirds as large (scaled from l 0.75, not measured) and power-down is 0.29 uA: the tt, -40 C band is at code 30 with a largest step of 19.1 MHz, but at ss, -40 C the duty is 47.6%, under lo_duty's 48% (48.3% before; `signoff sim -j 2 signoff/watnap.toml lo_trim --corner tt,ss --at temp=-40`). Four fingers at l 0.5 do not fit beside MPB in the drawing as it stands. In the CI run on a clean clone of 3c315f6 the lowest of 40 lo_max samples at ss, 1.5 V, 85 C is 954.2 MHz (962.8 MHz before MPS), 2 MHz under the 956 MHz aimed at, and active power is 2.93 mW at tt. A switch that leaves MPB its drain voltage, for example in a row of its own beside MND with room for four fingers or more, is the next step, and the ss, -40 C start (about 40 ns at code 0, NG charged by one IDAC) wants a kick on NG like MKI's on IDAC.

## mixer_core, if_load

**Slow rising edges at the switch gates.** The first final inverters (16 um each) gave a 75 ps rise at tt and 125 ps at ss (core, scratch). Both devices were widened.

**3.4 ps of overlap at ff.** With a 24 um NMOS against a 20 um pfet_01v8 the phases crossed at 0.79 V, above the 0.72 V at which the switches turn on at ff; the PMOS-to-NMOS strength ratio rises at ff, 85 C. A stronger NMOS (28 um) against the hvt PMOS holds the crossing at 0.56 V at ff, with no overlap at any corner (core, tt, ss, ff).

**946 nA of power-down leakage from the final inverters.** A 24 um pfet_01v8 at L = 0.15 um, off with VDD across it, leaks that much at ff, 85 C. The final inverters' PMOS are pfet_01v8_hvt, and the core leaks 0.16 to 0.42 nA in its three parked LO states (scratch, ff).

**S11 of -6.8 dB at ss without C_L.** Without the IF capacitor the input resistance tends to 2 r_on + R_L: 188 - j30 ohm at tt (S11 -9.9 dB) and 259 - j46 ohm at ss (S11 -6.8 dB, over the row). With 10 pF it is 94.5 - j9.9 ohm at tt and 152 - j18 ohm at ss (-24.8 and -13.3 dB) (scratch, core deck with C_L removed). S11 at ss improves little above 5 pF, so C_L is 10 pF, twice the knee.

**r_on against the hand estimate.** The estimate took the threshold shift as the main corner effect and gave 22, 33 and 16 ohm at tt, ss and ff. The DC on-resistance at V_S = 0.25 V is 20.4, 23.3 and 19.9 ohm (scratch): in the model the cold mobility at ss offsets the 1.5 V supply, and the hot mobility at ff cancels the 1.98 V gain. The transducer gain is -5.24, -5.19 and -5.31 dB at tt, ss and ff (core), above the block-LO formula with these r_on (-5.41, -5.59, -5.39 dB), because the break-before-make dead time lifts it slightly.

**Active power of 3.27 mW at tt with the 48 um quad (rf, tt).** With the merged LO ring and buffer the whole circuit drew 3.271 mW against the 3 mW row; the four final LO inverters alone drew 0.634 mA (core, tt, extracted), and the transducer gain had 4 dB of margin (-4.98 dB against -9). The switches are now 36 um (4.5 um fingers, nf 8) and the final inverters 21/27 um, the same factor, so the edges are unchanged: rise 58.95 against 59.16 ps, fall 22.04 against 22.93 ps, crossing 0.411 against 0.413 V at tt. The hand estimate, C V^2 f on a gate net of 0.11 pF instead of 0.15 pF, was 0.22 mW; the core's current fell from 0.634 to 0.490 mA at tt (0.26 mW; 0.505 to 0.390 mA at ss, 0.726 to 0.560 mA at ff), more than the estimate, because the drivers' own drains and crowbar current shrink with them (`signoff sim -j 2 signoff/watnap.toml core --corner tt,ss,ff`, 2026-12-25). The whole circuit draws 2.887 mW at tt (`signoff sim -j 1 --out build/signoff/watnap.sim.rf_tt signoff/watnap.toml rf --corner tt`, 2026-12-25). The cost is in r_on (about 27 ohm against 20 at tt): transducer gain -5.321 dB at tt and -5.439 dB at ss (rf), core gain -5.378, -5.526, -5.424 dB at tt, ss, ff (core), and S11 at ss -10.94 dB against the s11_slow row's -10 dB (`signoff sim -j 1 signoff/watnap.toml rf --corner ss`, 2026-12-25; -15.1 dB before), since the input resistance at ss rises to 187 ohm (core, ss). R_L was left at 144 ohm: the rows are met, and R_L = R_S + 2 r_on would raise it to about 154 ohm, which lifts the input resistance further at ss, where S11 has the least margin. Lowering R_L does little there: 130 ohm (res_high_po strips 7.9 um long instead of 8.9 um) gave S11 -10.49 dB and GT -5.60 dB at ss, 181.6 ohm of input resistance, and -25.2 dB, -5.41 dB at tt (scratch, `signoff sim -j 2 --out build/scratch_rl signoff/watnap.toml core --corner ss,tt` with the sheet edited and restored): at ss the switches' r_on, not R_L, sets the input resistance. No overlap at any corner (core), and 1.3 ps at most in 40 samples at ff (`signoff sim -j 2 signoff/watnap.toml overlap --corner ff`, 2026-12-25; row gate_overlap, at most 5 ps), and none in 40 samples at tt, with at least 9.9 ps of dead time (`signoff sim -j 2 --out build/signoff/watnap.sim.overlap_tt signoff/watnap.toml overlap --corner tt`, 2026-12-25), on the merged buffer with its cross-coupled pairs; the row gate_overlap left signoff/pending.

## mixer_core layout

**The gate nets carried 34 fF of wiring against a hand estimate of 17 fF.** The estimate took every gate wire at 0.1 fF/um over field. The first drawing ran all six gate trunks the full 10.5 um, side by side in pairs, and gave each final driver a 2.9 um tall metal 2 output bar over its own source columns; with the gate poly bars at both ends of every unit (about 230 um of poly edge a phase) and the drivers' drain columns beside their source columns, the extraction gave 33.8 fF on each phase, 4.5 fF of it GA-GB coupling, which the opposite swing doubles (signoff extract signoff/mixer_core.toml mixer_core). The core drew 0.649 mA against 0.513 mA on the schematic (core, tt), and the whole circuit's active power came to 2.990 mW against the 3 mW row and 2.685 mW on the schematic (rf, tt, extracted and --schematic). Each trunk now stops at its farthest stub, the two phases' trunk lengths matched channel by channel, and the output bars are 1 um tall: 30.9 and 30.6 fF, 3.5 fF of it coupling, and 0.634 mA (core, tt); active power is 2.961 mW (rf, tt, extracted). The gate poly bars at both ends stay, since a gate fed from one end has four times the RC: feeding each unit from one end only would take another 3.3 fF a phase, about 28 uW (a scratch extraction of that variant).

**A failed layout script still ended with status 0.** Magic in batch reports a Tcl error, abandons the script and quits normally, which would leave an old GDS for sign-off. `make layout` removes the GDS first and requires the script's closing "wrote" line in its log.

## lo_prescaler, search_supply

The prescaler divides LOA by 8 in three TSPC toggle stages, each clocked by the previous stage's output, on the search's switched rail (VDDS). It is clocked through a 0.42/0.84 um inverter on LOA, matched by a dummy inverter on LOB that drives the same gate area, so the two phases keep equal loads. search_supply holds the pfet_01v8_hvt header (200 um, 20 fingers), the NAND of EN and CAL that drives it, a discharge device and a 2 pF MOS decap on the rail, and the rail reset. The reset is an RC charged from the rail through a 0.42/2 um pfet and followed by two inverters. It also holds the isolation gates on VDD that give CODE[5:0] and CAL_DONE (the logic's outputs ANDed with EN and CAL) and the code mux, which computes d = code + !sel . trim. Every PMOS on VDD in it is hvt. The logic itself is not simulated: spice/watnap.spice gives the unpowered logic as 1.95 Mohm of rail leakage (about 1 uA at 1.95 V, the kit's fast Liberty estimate for some 40 flip-flops and 130 gates) and the gate load of its inputs. search_supply clamps the logic's output nets low while the header is off.

**Hand calculation against the runs.** A 10 um pfet_01v8_hvt passes 32 uA at 20 mV at ss, -40 C (6.3 kohm um, the worst of ss and tt, both ends) and leaks 5.6 pA/um off at ff, 1.98 V, 85 C (scratch, one device). A 0.15 um pfet_01v8 leaks 44 nA/um there, so no such device sits on VDD. For 200 um this gives 31 ohm on and 1.1 nA off. The logic's average current was estimated at 150 uA: about 0.9 pC a REFCLK edge at 32 MHz, a 12-bit counter at LO/8 up to 190 MHz, and 60 uA for the prescaler. The lo_prescaler bench loads the rail with that 150 uA as 12 kohm. There the header drops 4.8 to 5.8 mV on average and 8.5 to 11.9 mV at peak at the six pairs, against 5 to 7 mV by hand. In power-down the macro draws 0.1791 uA at ff, 1.98 V, 85 C, against 0.1772 uA without the search (pd, ff, before and after), so the header, clamps and mux add 1.9 nA. The rail sits at 7 uV there, held by the discharge device, so the header has the whole supply across it. The rail reset was estimated at about 1 uA into 0.13 pF, so some 100 ns after the rail, but that took 0.8 V of overdrive where the pfet has 1.35 V at tt. The pfet passes 5 to 15 uA, and rst_n rises 7.5 to 29.7 ns after CAL, while the rail is within 5% of VDD 0.6 to 1.3 ns after CAL (lo_prescaler, six pairs). That is still ten times the rail's rise. The logic's own synchroniser adds its REFCLK edges after that.

**The logic draws more than the header was sized for.** The header was sized for 150 uA of logic current, from the review's 40 flip-flops and 130 gates. The routed search has about 150 flip-flops in 662 cells, and the flow's vectorless power estimate (logic_flow's final report, 2026-12-25) is 0.32 mW at the slow view (about 0.23 mA at 1.40 V) and 0.86 mW at the fast view (about 0.44 mA at 1.95 V). Through the header's 31 ohm at ss, -40 C that is about 7 mV of average drop, about 0.5% of the rail, against the 4.8 to 5.8 mV that the lo_prescaler bench measures with 150 uA standing in. The header was left as drawn; no bench runs the routed logic's current through it.

**CAL falling (scratch).** search_supply was run alone with EN high, CAL high from 1 to 60 ns, the logic's outputs at 63 through 2 kohm and TRIM at 21. While CAL was high the DAC bits, CODE and CAL_DONE were at VDD. After CAL fell at 60 ns, the header's gate passed half the supply 4.5 ns later at ss and 2.0 ns later at ff, through the NAND's 1 um hvt pull-ups into the header's 0.35 pF. rst_n was below 0.1 V 7.3 and 3.4 ns after CAL, CODE 10.4 and 5.2 ns after it, and the rail 23.6 ns after it. The DAC bits were back at TRIM's 21 (a scratch deck under `signoff sim`, ss and ff). The logic is therefore held in reset before its rail falls.

**The prescaler at code 63 (lo_prescaler).** At all six pairs every output period held exactly eight LO periods (missed_edges 0), over 5 to 7 output periods in the 25 to 70 ns window. The LO ran at 1356 / 1201 MHz at tt (-40 / 85 C), 1078 / 985 MHz at ss and 1511 / 1312 MHz at ff, which agrees with lo_trim's code 63 to 0.1%, and the outputs at 169.5 / 150.1, 134.8 / 123.2 and 188.9 / 163.9 MHz (`signoff sim signoff/watnap.toml lo_prescaler --corner tt`, and likewise ss and ff, 2026-12-25). At the crossings, fast at 1.5 V (-40 C: 1288 MHz; 85 C: 1157 MHz), slow at 1.5 V and 85 C, and both passives crossings, no edge was missed either (`signoff sim signoff/watnap.toml lo_prescaler --corner ff --at vdd=1.5 --at temp=-40 -j 1`, and the others alike; `signoff sim crossings/passives.toml lo_prescaler --corner ss_rc_low`, and ff_rc_high; 2026-12-25). doc/crossings.md was not written again. Alone, driven by a 60 ps edged clock through 50 ohm into 90 fF, the prescaler divides correctly up to 2.0 GHz at ss, -40 C (it fails at 2.5 GHz), up to at least 2.5 GHz at ss, 85 C and up to at least 3.5 GHz at ff, -40 C (scratch decks, 40 ns, 1.5 to 3.5 GHz). That is 1.85 times the highest LO at ss, -40 C.

**The ring settles within about 25 ns of a code step.** In the lo_prescaler bench the mux steps the DAC from code 0 to 63 about 2.5 ns after CAL, in a ring that is already running. At ss the ring is within 0.1% of its final frequency 25 ns later at -40 C and 30 ns later at 85 C, with a 12% overshoot at -40 C (1209 MHz 3 ns after the step). The bench counts from 25 ns on. The search's 1 us wait (review S4) covers this step many times over.

**The tap barely moves the LO (scratch).** The overlap bench's deck was run with the prescaler added on LOA and LOB, its rail held off through 1 kohm and then on through 31 ohm, beside the deck as committed, at tt, ss and ff (schematic core). f_LO at code 32 was the same to 0.1 MHz in all three (1058.0, 895.86 and 1088.6 MHz), overlap stayed 0, and the dead time moved by at most 0.9 ps (33.6, 94.0 and 20.0 ps). The duty of LOA and LOB moved by at most 0.06%. lo_trim, lo_max and overlap keep the lo_path level without the tap.

**The whole circuit with the search's blocks in place.** With CAL held low through 100 ohm, REFCLK running and CODE and CAL_DONE loaded by 0.5 pF each, the rf bench at tt (core extracted) gives GT -5.299 dB, S11 -19.34 dB, conversion gain 17.69 dB and 2.736 mW at code 16 and 918.53 MHz. The CI figures without the search's blocks are -5.30 dB, -19.4 dB, 17.7 dB and 2.73 mW at the same code and frequency (`signoff sim signoff/watnap.toml rf --corner tt`, 2026-12-25). The LO's two 0.42/0.84 um taps cost about 4 fF x (1.8 V)^2 x 918 MHz = 12 uW. Wake-up takes 231.8, 147.3 and 378.5 ns at tt, ss and ff (code 63: 186.5, 133.2 and 268.0 ns), against 230.5, 147.4 and 385.0 ns (188.9, 134.2 and 267.3 ns) in CI without them (`signoff sim signoff/watnap.toml wake --corner tt`, and ss and ff, 2026-12-25). The tap's settling time, which sets both figures, is read against the record's last 200 ns.

**ngspice stopped at a REFCLK edge in the wake bench.** With REFCLK as a 0.5 ns edged clock through 100 ohm, the wake run at tt stopped with "timestep too small" at 95.75 ns, a REFCLK edge just before EN rises. The reported node was the trim source's branch, at whichever edge fell in the 90 to 100 ns span, and it stopped there even with the trim pins behind 1 kohm. A 5 ps step limit avoided the stop but would make the 2 us runs about four times longer. The cause inside the solver was not found. With 1 ns edges, which is what a radio's buffered 32 MHz reference gives, the run goes through. 20 fF of wire on the REFCLK pin alone did not help, but the top level now carries it as the pin's wiring. Every bench now drives REFCLK with 1 ns edges.

## Benches

**The IF of the rf run left its window at ff (rf, ff).** The trim search reads each code from a 70 ns run of lo_path that starts from power-down; at ff, code 5 read 921.9 MHz there but settled at 920.4 MHz in the whole circuit started from its operating point, so the IF came out at 11.54 MHz and the run failed its 10 +/- 1 MHz window. The rf bench now measures the chosen code's LO in a short whole-circuit run (150 to 250 ns) and places the RF tone 10 MHz above that: the IF is 10.00 MHz at ff.

**Active power counted the bench's bias current twice (review V5).** The rf bench's IBIAS source hangs from its vdd source, so i(vdd) already carries the 20 uA, and the bench added 20 uA again: 36 uW too much at tt. Power is now vdd times the mean of i(vdd) (measure.average_power), and tests/test_power.py runs the rf bench's own supplies into known loads, where 1.836 mW must come out, not 1.872.

**The overlap figure moved by 8% with the window's position.** The first overlap measure divided the overlap found in the window by the window's length in periods; in 8 ns at 1.35 GHz (10.8 periods) one hand-over counted or cut off at an edge is a tenth of the figure, and ff sample 23, settled to four digits of duty, read 50.0 to 54.0 ps as the window moved from 32 to 130 ns (scratch, a 150 ns record). The bench now counts over whole periods, from the first to the last rising crossing of gate A: 51.82 ps over 32 to 40 ns and 51.90 to 51.94 ps over later windows (same record), and a known-answer test cuts the window inside an overlap at both ends. The core bench's measure has the same form, but over its 400 ns (366 periods) the error is under 0.3%.

**Run lengths of the overlap and wake benches.** The overlap bench first ran to 45 ns and measured 30 to 45 ns; the ring is within 0.1% of its final frequency from 33 ns at ff (scratch, a record from 0 ns), and the duty of ff sample 23 is the same to four digits from 40 to 150 ns (scratch). The bench runs to 40 ns and measures 32 to 40 ns (about ten periods): 15 to 17 s a sample, about 11 CPU-minutes for the 40 samples at ff. At ss the ring needs about 17 ns from EN to run at 825 MHz (scratch, ss), inside the same window. The wake bench now runs two 2 us transients, code 0 and code 63, in one deck: 5.5, 6.5 and 6.5 minutes at ss, tt and ff against its 30. Cutting the record to 1.5 us would move the tap's settling time by 10 ns at ff and to 1.2 us by 37 ns (the same waveforms cut short, tt, ss, ff), always earlier, because the tap's final value is read from the record's last 200 ns; the record stays at 2 us.

**The rf bench is the longest serial path of CI.** In the CI run on a clean clone of 23415f4 (2026-12-25: 1205 s wall on 8 cores, 114 CPU-minutes for both configurations), during which `make crossings` ran two more simulations on the same machine, the rf bench took 651, 694 and 668 s at tt, ss and ff, over half of its 20-minute limit (600 s). In the CI run on a clean clone of a59aff0 with nothing else running (937 s wall, 105 CPU-minutes) it took 504, 500 and 513 s, under half; on an idle core it took 6.1 minutes at tt (`make rf`, before the core was drawn). Its time is one serial path: a trim search of about eight short lo_path runs, a 250 ns settling run and the 700 ns whole-circuit run. In the first of those CI runs the other benches stayed under half their limits: lo_trim 5.3 to 6.5 minutes a temperature (limit 20), wake 7.2 to 7.5 minutes (limit 30), core about 1 minute, lo_max and overlap under 35 s a sample. The margin is thin on a loaded or slower machine: the search could start from the code that the same corner's lo_trim run found, or the long run could be shortened once a comparison with the 700 ns run shows that its figures do not move. With the frequency search's blocks in the top level (150 more transistors: the header, rail reset, output gates and code mux of search_supply, and the prescaler), every whole-circuit transient became about 1.85 times slower: a 150 ns run of the rf deck took 42.7 s before and 78.8 s after on an idle core, 71.8 s of it without the prescaler (scratch, 2026-12-25). In the CI run on a clean clone of 18758d3 (1486 s wall) the rf bench took 843, 852 and 839 s at tt, ss and ff, and wake 754, 750 and 738 s against its 30 minutes. The 700 ns run alone took 365 s on an idle core, with or without REFCLK running. rf's limit is now 30 minutes, so that the bench stays under half of it; in the CI run on a clean clone of b9d6505 (1265 s wall) it took 688, 682 and 688 s. The two shortenings above are still open.

**Crossings.** `make crossings` (doc/crossings.md) ran each block's shortest bench at slow, 1.5 V, 85 C; fast, 1.5 V, 85 C; fast, 1.5 V, -40 C; slow with resistors and capacitors low; and fast with them high. The runs of 2026-12-25 at commit 23415f4 gave the ibias, lo_trim, ifamp and cmfb entries; pd (now with the search's header and clamps), core (now with the row core_s11) and the new lo_prescaler bench were run again at commit d34a51e, and the table was written from both (`crossings/run.py --reuse`). Every row that those benches carry is met there, and every block works. The first run of the table read the power-down current at fast, 1.5 V, -40 C (0.18 nA) as a figure without its prefix; the pd bench now declares the figure as printed. Closest to a limit: the core's S11 at slow, 1.5 V, 85 C is -10.1 dB against the -8 dB of row core_s11, and the LO duty at slow, 85 C is 51.8%.

**lo_trim passed a ring that stalls at code 0 (review W1).** The trim search counts a code that does not oscillate as 0 MHz, so that the bisection can step past it, and lo_trim printed that 0 MHz as f_min_mhz, which meets lo_code0_below_band's maximum of 880 MHz: a ring stalled at code 0, the case of review R5 at ff, -40 C, would have passed. The 0 MHz rule now stays inside the search. lo_trim measures codes 0 and 63 first and takes them through watnap.trim.range_ends, which fails the bench when either end does not oscillate or was not measured (tests/test_trim.py: a dead code 0 after a search, a dead code 63, an end never measured).

**`make deps` stopped on a distribution's python3 (review W5).** pip refuses to install into a python3 that Debian manages (externally managed environment), so on a fresh machine with that python3 first on PATH neither `make rf` nor `make test` got past set-up. `make deps` now builds a virtual environment in build/venv and installs requirements.txt there, the Makefile puts build/venv/bin first on PATH for every recipe, and .ci/run does the same after `make deps`, so that signoff's command benches and post scripts run the same python. .ci/run installs python3-venv where the system's python3 has no venv module.

## Block-LO model

**The first model run put its IF at 8.07 MHz (model, tt).** The bench first chose its code with lo_trim's runs, which start lo_path from power-down: code 16 read 916.58 MHz there, but the long run, started from its operating point, ran at 918.51 MHz, and the transistors' fit refused an IF outside 9 to 11 MHz. The search now runs 60 ns of the long run's own circuit from its operating point at each code and measures 36 to 60 ns: code 16 reads 918.52 MHz, and the long run's IF is 10.004 MHz at tt, 10.002 at ss and 10.004 at ff. Each search run takes about 14 s at tt against about 25 s for lo_trim's 100 ns runs, and the long run was cut from 400 to 270 ns (fit 120 to 270 ns): on the 400 ns record of the first run the transistors' GT moved by under 0.002 dB between fit windows of 200 to 400, 200 to 350 and 250 to 400 ns.

**Model agreement, three treatments (model, tt, ss, ff, 2026-12-25).** The row model_agreement allows 1.5 dB and the design review (R8) aims at 0.5 dB. All three treatments were computed from the same runs, against the transistors' GT of -5.294, -5.443 and -5.333 dB at tt, ss and ff:

| Treatment | tt | ss | ff |
|---|---|---|---|
| 1. static, equation 19 with r_on at a gate at VDD | 0.288 dB | 0.339 dB | 0.210 dB |
| 2. held IF, equation 18 over the recorded gates and g(V_G) | 0.066 dB | 0.037 dB | 0.073 dB |
| 3. equation 11 solved in time with the measured C_L (model.gt_error_db) | 0.063 dB | 0.032 dB | 0.070 dB |

The plan expected the static model about 1 dB above the transistors (1.5 dB at ss). It reads 0.2 to 0.34 dB below them, because the final drivers are skewed for break before make: each switch is off for part of its half period, and with C_L holding the IF the average Thevenin conductance loses more than the converted signal does, so the dead time raises the gain. The parasitics that the plan's allowance was for cost less than it assumed. The bench reports treatment 3, which also gives the input resistance.

**Equation 27 read the input resistance 45 to 60% high (model, tt, ss, ff).** With the held conversion gain, equation 27 gives 189, 268 and 165 ohm at tt, ss and ff (S11 -10.2, -6.8 and -12.2 dB), against 118.6, 181.3 and 104.7 ohm on the transistors. The equation is derived with the RF exactly at the LO and in phase with it, where the IF is a DC level and both halves of its re-conversion land on the RF; with a 10 MHz IF the image takes half. The model takes the input impedance from the port current of equation 25 in the time solution instead: 120.1, 185.0 and 105.9 ohm (S11 -20.0, -10.4 and -26.1 dB against -19.4, -10.4 and -23.9 dB). Equation 27 stays in the package for the paper's own case and its Table I.

**The planted model fault needed more than a missing multiplier.** The fault leaves C_L, which the model reads from if_load, far too small. With the capacitor placed as one 25 x 25 um cell instead of eight (1.3 pF), the core bench's S11 at ss moved only from -10.08 to -8.59 dB (core, ss, patched copy), inside the -8 dB limit. With both dimensions typed as 2.5 um (about 0.1 pF) it reads -6.15 dB at ss (input 276.5 - j65.2 ohm) and -9.63 dB at tt (core, ss and tt, patched copy), so the row core_s11 (at most -8 dB on the core bench, the specification's S11 limit on the extracted core and its load) fails at ss. The clean core reads -24.06, -10.08 and -24.18 dB at tt, ss and ff (core, 2026-12-25). On the patched copy the model bench reads C_L as 0.126 and 0.150 pF at tt and ss; the model's GT moves from -5.232 to -5.707 dB at tt and from -5.411 to -6.388 dB at ss, and its S11 from -20.0 to -8.3 dB and from -10.4 to -5.9 dB, still within 0.13 dB of the transistors' GT (-5.707 and -6.262 dB). Equation 18, which holds the IF over an LO period, reads -5.217 and -5.388 dB there, 0.5 and 0.9 dB high (model, tt and ss, patched copy, `signoff sim -j 2 signoff/watnap.toml model --corner tt,ss`).

## Noise

**The double-sideband noise figure is about 27 dB against the stretch row's 12 dB (noise, signoff sim at tt, ss and ff on 2026-12-25, scratch configuration with the noise bench).** The quad alone, with its time-varying Thevenin conductance from the gate records and the switches' own .noise, estimates 1.9, 2.0 and 1.8 dB at tt, ss and ff, near the ideal block LO's pi^2/8 (0.9 dB) plus its switch resistance. The IF chain sets the rest: if_amp and the load, driven through the quad's Thevenin resistance of 166 to 218 ohm, refer 26 to 34 nV/sqrt(Hz) to the source EMF, against the 1.3 nV/sqrt(Hz) of a 100 ohm source. The input pair makes about 70% of the output noise power (.noise, tt: its thermal and flicker noise are about equal at 10 MHz), the pair's gate bias resistors about 20%, and the load resistor under 1%. With a gain of about -5 dB ahead of it, the amplifier would need an input noise near 2 nV/sqrt(Hz) for 12 dB, some thirty times less noise power, which takes roughly thirty times the pair's transconductance and several mA; active power is 2.73 mW of the 3 mW row at tt. Without an LNA, which the specification leaves out on purpose, the stretch row is out of reach; the row is printed and gates nothing.

**The jitter estimate is a lower bound.** The noise bench takes the LO's period jitter from .noise of the starving current alone: bias and lo_trim_dac driving the ring's diode held at its running voltage, scaled by the ring's own d ln f / d ln I from two codes (0.47 at tt). It gives 1.8 to 2.0 ps (noise, tt, ss, ff). The ring's stage and latch devices are not in it, because the ring has no operating point to run .noise about. Jitter moves only the wanted signal in this estimate, since the switched source noise stays white whatever the edges do; ten times the estimate would take 0.05 dB from the wanted signal.

**The on-state switch makes less noise than its resistance.** .noise of one conducting switch in the extracted core gives a noise resistance 0.76 to 0.81 times its 22 to 27 ohm (noise, tt, ss, ff). The kit's model computes channel noise from the inversion charge and treats the part of the source and drain resistance that it folds into the channel as silent. The estimate uses the measured ratio; taking it as 1 would move the quad's part by about 0.1 dB and the total by less than 0.01 dB.

## freq_search

**The LO settles after a trim step within 25 ns, against a hand estimate of 20 to 50 ns.** The estimate took the DAC's mirror gate and the nbias line (a few hundred fF) through about 10 kohm, a time constant of a few ns. The lo_settle sweep (`make lo-settle`, 2026-12-25, schematic) steps the code from 32 to 16 and from 16 to 48 in a running ring: the frequency is within 0.1% 18.5 to 24.5 ns after the step at ss, tt and ff, with fitted time constants of 4.0 to 7.0 ns, slowest at ff on the downward step; on that step it first falls 6 to 9 MHz past its final value at 10 ns. The search waits 1.25 us, and the logic bench's ring model takes 8 ns; the bench passes up to a model time constant of 300 ns and fails from 1 us (scratch runs of the same bench). doc/freq_search.md has the table.

**The first flow run missed timing by 4.7 ns at the slow corner (logic_flow).** At ss, 1.40 V, -40 C a flip-flop takes 1.5 ns from clock to Q and 0.75 ns of setup, so lo_div at 200 MHz leaves about 2.7 ns for logic. The LO-domain counter's 12-bit carry ran through eleven half-adder cells in 9.8 ns (setup slack -4.68 ns), and in the REFCLK domain one cycle held the Gray-to-binary chain, the subtraction and the whole decision, 36 ns against 31.25 ns (-3.79 ns). The REFCLK side now has a cycle each for the binary conversion, the subtraction and the decision. The counter went through three forms: predicted carries into one wide AND of the low bits (-0.79 ns, the AND synthesised as a chain of four gates); 3-bit groups with registered wrap flags (+0.06 ns, each bit's step synthesised as a half adder and an enable multiplexer, 2.6 ns); and every bit's flip registered a cycle early, which first gave -0.17 ns because Yosys put a half-adder cell ahead of the AND and ABC, given REFCLK's 31.25 ns as its target, chained the rest behind that fixed box. With no adder cells (ADDER_MAP_FILE empty) and the group-0 flag registered too, setup slack is +0.99 ns at the slow corner, and the worst slack is hold, +0.14 ns (logic_flow, 2026-12-25).

**The bench's counter check fired once in 96 curves (logic_sim).** The check compares the LO-domain count at every falling lo_div edge with its last value plus one. When a curve ended, the ring model's pending half period expired with enable already low, toggled lo_div high and set it low again at the same instant; the design counted the zero-width pulse and the checker, running in the same time step, saw the old count. The model now toggles only while enabled.

**Icarus 13 gives $isunknown of a concatenation as 1 for known values.** The reset test's first version counted 4 unknown outputs while printing code 100000 and done 0; `$isunknown({code, done})` returns 1 there, and `$isunknown(code)` alone does not. The reset test tests the XOR reduction against X instead.

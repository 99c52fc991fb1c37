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

## lo_trim_dac, lo_ring, lo_buffer

**The first ring reached 821 MHz at code 63 at ss, 1.5 V, -40 C.** The first cut (starving devices 8/0.5 PMOS and 4/0.5 NMOS, DAC base 40 uA, stand-in bias and load) gave 821 MHz at ss, -40 C, code 63, and 702 and 680 MHz at ff, 1.98 V, code 0, at -40 and 85 C (scratch). Doubling the DAC current gave only 880 MHz, because at 1.5 V the starving devices' saturation voltage took the stages' headroom, not the current. Doubling the starving devices instead gave 1057 MHz. lvt NMOS in the starved rails added 10% at ss but pushed ff, 85 C, code 0 to 952 MHz, above the band, and pfet_01v8_lvt has no device below L = 0.35 um, so the ring stays standard-threshold. At ss the stages are short of headroom rather than starved (the frequency rises only as I^0.22), so the ss-to-ff ratio at code 0 is 0.73, not the 1.35 that a starved ring would give; only the six corner pairs bound the trim range.

**A 30 MHz step at the 31 to 32 carry.** Narrow bit devices gave less current for each um than the wide ones. Every DAC current is now built from equal 1 um fingers at L = 1 um, and the LSB bits are series stacks, widened by the 12% that a stack loses against 1/N.

**222 uA in power-down at ff, 85 C (pd, ff).** Parking P high and N low in every stage with the starving mirrors off still fed the stages through the latches, and the odd loop left one stage fighting its input. The park polarity now alternates from stage to stage, so that each parked stage agrees with its input, and stage 1's inverters sit behind enable switches that open the one remaining fight at the twist. The LO path and the core then drew 1.2 uA at ff, 85 C (scratch), most of it through minimum-length PMOS off with VDD across them. The park devices now have L = 0.25 um and the two larger buffer stages L = 0.18 um at 1.2 times the width, and the whole macro draws 0.62 uA (pd, ff). Making the buffer PMOS hvt instead also met the row (0.58 uA) but cut the LO duty at ss, -40 C to 39% (lo_trim, ss, -40 C), because their threshold is a larger part of 1.5 V.

**The ring lost 15% with 3 fF on its outputs.** The ring's nodes are about 8 fF, so a 30 um wire estimate on the ring outputs moved code 9 at tt from 919 to 780 MHz (scratch). The first trim benches simulated the ring without the top level's wiring and would have picked a code 140 MHz off; the DAC, ring and buffer now form the level lo_path in the top level, with its wiring, and the trim benches simulate that level. The buffer's first stage sits beside the ring, so its wire is taken as 10 um (1 fF).

**Duty cycle at the switch gates of 46% at VDD/2 (lo_trim, all corners).** The skewed final drivers narrow each gate pulse on purpose, so that the switches break before make; the gates' duty at VDD/2 cannot be 50% as well. The buffer output, where the LO's own duty is set, measures 50.4 to 50.7% (scratch, ss). lo_trim reports the duty at the buffer output.

**Both switch pairs conduct at once with the real LO: up to 52 ps at ff and 84 ps at tt in 40 mismatch samples (overlap).** The core bench drives the final inverters from an ideal complementary LO and shows no overlap; the overlap bench runs bias, lo_path (taken from the top level) and the core at code 32 and measures the time in each period with both gates above the switch threshold. In 40 fixed-seed samples, 13 overlap by more than 5 ps at ff (worst 51.8 ps, sample 23) and 25 at tt (worst 84.3 ps, the same draw) (overlap, ff; the same deck at tt). Even without mismatch tt overlaps 0.89 ps, against 0 ps (6.8 ps of dead time) at ff and 0 ps (39.8 ps) at ss (overlap, nominal). The cause is in the buffer, not the ring's skew: the two inverter chains are independent, and both carry the same duty error. In ff sample 23 the ring's outputs are 50.1 and 50.8% high at VDD/2, but both first-stage outputs are 45.0% high, so that LOA and LOB (45.5 and 45.3%) are both low for 9% of the period, and both gates are high then (scratch, sample 23 with the buffer's inner nodes saved). The ring's outputs are slow and asymmetric triangles at code 32, so the first inverter's trip point, away from the ring's crossing, turns the shape of the waveform into duty, and it does so equally in both chains. The duty spread at the buffer output is 2.1 to 2.5% (one sigma, 15 to 20 ps) against the final drivers' nominal 6.8 ps of dead time at ff and none at tt. A cross-coupled inverter pair between the first-stage outputs P1 and N1 (0.42/0.84 um, as the first stage) holds the chains complementary: ff sample 23 falls from 51.8 to 6.2 ps, and all 40 ff samples to at most 6.2 ps (1 over 5 ps) (scratch, overlap ff with the pair added to the buffer's netlist). A second, weaker pair between P2 and N2 (0.5/1.2 um) takes sample 23 to 0 ps with 2.3 ps of dead time, and with both pairs no sample of 40 overlaps at ff or at tt, with at least 2.3 ps of dead time at ff and 4.0 ps at tt (scratch, overlap ff and tt with both pairs added to the buffer's netlist). The pairs hold the phases complementary but do not centre the duty: the buffer output still spreads 2.1% (one sigma) about 50%, and the LO frequency is as before (1298 to 1397 MHz at ff against 1295 to 1394 MHz); lo_trim and lo_duty were not rerun with them. A pair twice as strong at P1/N1 latched the buffer and stopped the LO (scratch, sample 23). The buffer is the LO path's sheet, changed on its own branch; the row gate_overlap stays in signoff/pending until it is mended there, and the overlap bench takes the LO path from the top level, so it judges whatever buffer is merged.

## mixer_core, if_load

**Slow rising edges at the switch gates.** The first final inverters (16 um each) gave a 75 ps rise at tt and 125 ps at ss (core, scratch). Both devices were widened.

**3.4 ps of overlap at ff.** With a 24 um NMOS against a 20 um pfet_01v8 the phases crossed at 0.79 V, above the 0.72 V at which the switches turn on at ff; the PMOS-to-NMOS strength ratio rises at ff, 85 C. A stronger NMOS (28 um) against the hvt PMOS holds the crossing at 0.56 V at ff, with no overlap at any corner (core, tt, ss, ff).

**946 nA of power-down leakage from the final inverters.** A 24 um pfet_01v8 at L = 0.15 um, off with VDD across it, leaks that much at ff, 85 C. The final inverters' PMOS are pfet_01v8_hvt, and the core leaks 0.16 to 0.42 nA in its three parked LO states (scratch, ff).

**S11 of -6.8 dB at ss without C_L.** Without the IF capacitor the input resistance tends to 2 r_on + R_L: 188 - j30 ohm at tt (S11 -9.9 dB) and 259 - j46 ohm at ss (S11 -6.8 dB, over the row). With 10 pF it is 94.5 - j9.9 ohm at tt and 152 - j18 ohm at ss (-24.8 and -13.3 dB) (scratch, core deck with C_L removed). S11 at ss improves little above 5 pF, so C_L is 10 pF, twice the knee.

**r_on against the hand estimate.** The estimate took the threshold shift as the main corner effect and gave 22, 33 and 16 ohm at tt, ss and ff. The DC on-resistance at V_S = 0.25 V is 20.4, 23.3 and 19.9 ohm (scratch): in the model the cold mobility at ss offsets the 1.5 V supply, and the hot mobility at ff cancels the 1.98 V gain. The transducer gain is -5.24, -5.19 and -5.31 dB at tt, ss and ff (core), above the block-LO formula with these r_on (-5.41, -5.59, -5.39 dB), because the break-before-make dead time lifts it slightly.

## mixer_core layout

**The gate nets carried 34 fF of wiring against a hand estimate of 17 fF.** The estimate took every gate wire at 0.1 fF/um over field. The first drawing ran all six gate trunks the full 10.5 um, side by side in pairs, and gave each final driver a 2.9 um tall metal 2 output bar over its own source columns; with the gate poly bars at both ends of every unit (about 230 um of poly edge a phase) and the drivers' drain columns beside their source columns, the extraction gave 33.8 fF on each phase, 4.5 fF of it GA-GB coupling, which the opposite swing doubles (signoff extract signoff/mixer_core.toml mixer_core). The core drew 0.649 mA against 0.513 mA on the schematic (core, tt), and the whole circuit's active power came to 2.990 mW against the 3 mW row and 2.685 mW on the schematic (rf, tt, extracted and --schematic). Each trunk now stops at its farthest stub, the two phases' trunk lengths matched channel by channel, and the output bars are 1 um tall: 30.9 and 30.6 fF, 3.5 fF of it coupling, and 0.634 mA (core, tt); active power is 2.961 mW (rf, tt, extracted). The gate poly bars at both ends stay, since a gate fed from one end has four times the RC: feeding each unit from one end only would take another 3.3 fF a phase, about 28 uW (a scratch extraction of that variant).

**A failed layout script still ended with status 0.** Magic in batch reports a Tcl error, abandons the script and quits normally, which would leave an old GDS for sign-off. `make layout` removes the GDS first and requires the script's closing "wrote" line in its log.

## Benches

**The IF of the rf run left its window at ff (rf, ff).** The trim search reads each code from a 70 ns run of lo_path that starts from power-down; at ff, code 5 read 921.9 MHz there but settled at 920.4 MHz in the whole circuit started from its operating point, so the IF came out at 11.54 MHz and the run failed its 10 +/- 1 MHz window. The rf bench now measures the chosen code's LO in a short whole-circuit run (150 to 250 ns) and places the RF tone 10 MHz above that: the IF is 10.00 MHz at ff.

**Active power counted the bench's bias current twice (review V5).** The rf bench's IBIAS source hangs from its vdd source, so i(vdd) already carries the 20 uA, and the bench added 20 uA again: 36 uW too much at tt. Power is now vdd times the mean of i(vdd) (measure.average_power), and tests/test_power.py runs the rf bench's own supplies into known loads, where 1.836 mW must come out, not 1.872.

**The overlap figure moved by 8% with the window's position.** The first overlap measure divided the overlap found in the window by the window's length in periods; in 8 ns at 1.35 GHz (10.8 periods) one hand-over counted or cut off at an edge is a tenth of the figure, and ff sample 23, settled to four digits of duty, read 50.0 to 54.0 ps as the window moved from 32 to 130 ns (scratch, a 150 ns record). The bench now counts over whole periods, from the first to the last rising crossing of gate A: 51.82 ps over 32 to 40 ns and 51.90 to 51.94 ps over later windows (same record), and a known-answer test cuts the window inside an overlap at both ends. The core bench's measure has the same form, but over its 400 ns (366 periods) the error is under 0.3%.

**Run lengths of the overlap and wake benches.** The overlap bench first ran to 45 ns and measured 30 to 45 ns; the ring is within 0.1% of its final frequency from 33 ns at ff (scratch, a record from 0 ns), and the duty of ff sample 23 is the same to four digits from 40 to 150 ns (scratch). The bench runs to 40 ns and measures 32 to 40 ns (about ten periods): 15 to 17 s a sample, about 11 CPU-minutes for the 40 samples at ff. At ss the ring needs about 17 ns from EN to run at 825 MHz (scratch, ss), inside the same window. The wake bench now runs two 2 us transients, code 0 and code 63, in one deck: 5.5, 6.5 and 6.5 minutes at ss, tt and ff against its 30. Cutting the record to 1.5 us would move the tap's settling time by 10 ns at ff and to 1.2 us by 37 ns (the same waveforms cut short, tt, ss, ff), always earlier, because the tap's final value is read from the record's last 200 ns; the record stays at 2 us.

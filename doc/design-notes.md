# Design notes

Each entry is a failure met while designing, its cause and its fix. Figures name the bench and corner that showed them; runs marked scratch were private decks outside signoff.

## bias

**Power-down leakage of 240 nA from the bias block alone.** A pfet_01v8 at L = 0.15 um that is off with VDD across it leaks 57 nA/um at ff, 1.98 V, 85 C; at L = 0.18 um it leaks 1.4 nA/um and at L = 0.25 um 0.0045 nA/um (scratch, ff). nfet_01v8 at L = 0.15 um leaks 0.05 nA/um. Every PMOS that is off with VDD across it in power-down now has L = 0.25 um, and the bias and IF amplifier together leak 0.59 nA at ff, 85 C (scratch). The same rule binds every block: about 20 um of minimum-length off PMOS uses up the whole 1 uA row.

**The IBIAS pin sat 0.23 V below VDD at ss.** Body effect weakens the pass gate in series with the bias diode. Widening it to 8 um raised the headroom to 0.39 V at ss, 1.5 V, -40 C (scratch). That is still tight for a real PMOS source, and is listed as open in the review table; moving the gate switch under the diode's source would cure it.

**IF common mode took 336 to 526 ns to wake.** V_ICM was parked at VSS and its 10 uA source had to charge 4 pF of pair gates through the bias resistors. V_ICM now parks at VDD and a switch opens the replica's resistor in power-down, so the replica diode pulls the gates down fast: 155 to 192 ns (scratch, tt, ss, ff).

## if_amp

**The IF outputs collapsed to 0.1 V at ss.** A long pfet_01v8 needs 1.25 to 1.37 V of V_SG at ss, 1.5 V, -40 C, leaving the pair no headroom. The loads are pfet_01v8_lvt at L = 1 um, with the outputs parked at VDD in power-down so that the lvt devices see no voltage when off.

**The CMFB tail went into triode at ss.** With V_OCM at 0.73 V and the sense pair's V_GS at 0.65 V, the tail had 0.08 V. The sense pair is now a wide lvt pair (W = 20 um, L = 0.5 um), and a degeneration resistor that cost more drop was removed.

**Output common mode was off by -66 mV at ss and +87 mV at ff.** Mirror ratios spanned model bins (a W = 2 um unit gave 9.1 uA instead of 10 uA at ss), and the fixed unit ran at another V_DS. Every ratio is now a count of identical units (NMOS W = 4 um, L = 1 um; PMOS W = 4 um, L = 1 um), and the fixed unit is cascoded by a replica of the pair biased at V_ICM.

**Common-mode loop phase margin of 26 to 39 degrees.** The CMFB controlled all of the load current, and L = 2 um controlled loads put the load-gate pole at 17 MHz. Each side now has 15 fixed and 3 controlled load units at L = 1 um: 60 to 72 degrees (cmfb, tt, ss, ff).

**R_cm / r_out of 7.5 at ff.** r_out was 72 kohm with L = 1.5 um loads. With loads at L = 1 um and the pair at L = 0.35 um, r_out is 29 to 40 kohm against 540 kohm of sense resistance.

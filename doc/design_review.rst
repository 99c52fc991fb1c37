Design review
=============

The plan was reviewed before any circuit was drawn, by reading the requirements and the plan side by side and working concrete cases through it by hand. A second reading of the plan added the cases S1 to S4 for the frequency search, whose logic is now built (rtl/freq_search.sv, doc/freq_search.md). Each finding below names the run or test that closes it. Figures come from ``signoff run`` in CI at commit 469d6f9, or from ``signoff sim``, on the schematics, at the corner named, unless marked scratch (a private deck run once outside signoff). R7, R8 and S1 to S4 were closed on the ``signoff sim`` runs that they name; the CI run on a clean clone of commit 18758d3 (2026-12-25, SIGNOFF PASS for both configurations) gave the same figures for their rows: powerdown_current 0.179 uA at ff, model_agreement 0.063, 0.032 and 0.070 dB at tt, ss and ff, lo_prescaler 0 at all six pairs, logic_bench and logic_reset 0, and the logic fault caught.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Closed by
   * - R1
     - Conversion gain at tt came to 8.9 dB against the 10 dB row, and the planned 20 dB amplifier with a 30 MHz pole into 0.6 pF needed a weak-inversion gm/I_D.
     - high
     - No bandwidth target; dominant pole at the output, DC gain of at least 30 dB, at least 24 dB at 10 MHz at tt and 21 dB at ss and ff, tail of about 170 uA.
     - ifamp bench at every corner (rows if_amp_gain_tt, if_amp_gain, if_amp_dc_gain): 27.6 dB at 10 MHz and 33.2 dB DC at tt. rf.conv_gain_db 17.8 dB at tt against 11.5 dB (row conv_gain_margin_tt), 18.6 and 16.8 dB at ss and ff.
   * - R2
     - The rf fit used the IF planned from the search's f_LO, while the free-running ring of the long run sits about 0.1% away; a fit 1 MHz off reads 2.4 dB low.
     - high
     - f_LO is measured from the switch-gate crossings inside the fit window, and the fit runs at f_RF, the IF, the image, f_LO and DC; the run fails outside 10 +/- 1 MHz.
     - tests/test_measure.py: the IF 1 MHz off nominal is recovered within 0.05 dB, a fit at the nominal IF reads over 1 dB low, an IF of 13 MHz fails. The search's short runs read the ring up to 0.17% away from where it settles in the whole circuit (ff: 921.9 against 920.4 MHz), which put the IF at 11.5 MHz; the rf bench now places the tone from a short whole-circuit run, and the IF is 10.00 MHz at every corner (rf). The rf and core transducer gains differ by 0.07 dB at tt (-5.17 against -5.24 dB); halving the core bench's time step moves its gain by 0.001 dB (scratch).
   * - R3
     - The trim range was checked only at its easy ends, and a linear DAC with a span of 2.2 has a first step of 1.9%.
     - high
     - Code 0 below 880 MHz and code 63 above 960 MHz at all six corner and temperature pairs; DAC span at least 2.6; adjacent codes at most 20 MHz apart inside 880 to 960 MHz.
     - lo_trim at tt, ss and ff, -40 and 85 C (rows lo_code0_below_band, lo_code63_above_band, lo_step). The DAC span is 2.75. Open: code 63 reaches 944.7 MHz at ss, -40 C, under 960 MHz, and the largest step is 20.08 MHz at ff, 85 C; both listed in signoff/pending. Both met since: see V2 and V7 below.
   * - R4
     - A four-stage starved ring may not reach the band at ss, 1.5 V, -40 C.
     - high
     - Four stages kept; minimum-length inverters, wider starving devices, DAC span of at least 2.6; lo_trim at ss -40 C code 63 and ff code 0 was the first run.
     - First run: 821 MHz at ss, -40 C, code 63; after the changes in the design notes 975 MHz without the top level's wiring (scratch) and 944.7 MHz with it (lo_trim, ss, -40 C). lo_max: 6 of 40 samples under 928 MHz at ss, -40 C (lowest 919.7 MHz); open, listed in signoff/pending. Met since: see V2 below.
   * - R5
     - An unstarved latch stalls the ring at ff, -40 C, code 0, and is too weak at ss, 85 C, code 63.
     - medium
     - The latch runs on its stage's starved rails, so its strength tracks the code; a code that does not oscillate counts as 0 MHz in the search. In power-down every ring node is parked at VDD. At EN a start kick (MKI, a 96 um2 nfet whose gate is IDAC and whose source and drain are ENB) pulls IDAC down at once, and the wider park device on P1 breaks the symmetry between P and N (review W2, below).
     - lo_trim at ff, -40 C (code 0 at 770.4 MHz) and ss, 85 C (code 63 at 1076.7 MHz) oscillates. The LO duty is measured at the buffer output (lo_duty); the wake deck shows the ring running 56 ns after EN at tt.
   * - R6
     - The centre tap settled through 25 kohm, 3.5 us to 20 mV at ss, -40 C.
     - high
     - A 40 uA NMOS source follower of about 1.1 kohm drives the tap and parks it at VSS; the benches carry 22 pF coupling capacitors a pin, discharged at EN.
     - wake: t_tap_ns 290, t_ifcm_ns 133 and t_freq_ns 56 at tt; t_wake_ns 290, 129 and 576 at tt, ss and ff against 1000. The follower's output resistance is 1.11 kohm at tt (scratch).
   * - R7
     - The search logic's leakage alone uses the power-down row, and the pd deck cannot see it.
     - high
     - The search and prescaler sit behind a pfet_01v8_hvt header that EN and CAL open; the code leaves on CODE[5:0].
     - pd with the header, clamps and code mux at transistor level, EN and CAL low: 0.179 uA at ff, 1.98 V, 85 C against 0.177 uA without them. The 200 um hvt header leaks about 1.1 nA, and the rail is held at 7 uV (``signoff sim signoff/watnap.toml pd --corner ff``, row powerdown_current).
   * - R8
     - A model with static r_on disagrees with the transistors by the row's whole 1.5 dB.
     - medium
     - The model integrates g_T(t) from the simulated gate waveform and g(V_G), and m'(t).
     - Model bench at tt, ss and ff, extracted core (row model_agreement, ``signoff sim signoff/watnap.toml model``, 2026-12-25): model.gt_error_db 0.063, 0.032 and 0.070 dB. Static r_on alone (equation 19) reads 0.29, 0.34 and 0.21 dB below the transistors in the same runs, not 1 to 1.5 dB above, because the final drivers' dead time raises the gain. tests/test_model.py: the paper's Table I at 1/g_max = 9.47 ohm, the 4/pi^2 limit, and the time-varying gain converging to equation 19 as the gate edges shorten to 2 ps.
   * - R9
     - S11 at ss rested on an optional C_L; without it R_in tends to 2 r_on + R_L.
     - high
     - C_L is part of if_load, a 10 pF differential MIM chosen on the S11 bench.
     - Core deck with C_L removed and in place: at tt 188 - j30 ohm (S11 -9.9 dB) against 94.5 - j9.9 ohm (-24.8 dB); at ss 259 - j46 ohm (-6.8 dB) against 152 - j18 ohm (-13.3 dB) (scratch). Row s11_slow holds rf.s11_db at ss to -10 dB. Row core_s11 holds the core bench's S11 (extracted core with its load) to -8 dB at every corner: -24.06, -10.08 and -24.18 dB at tt, ss and ff (core, 2026-12-25); the planted fault if_load_cap (C_L typed at 2.5 um for 25 um) fails it at ss with -6.15 dB.
   * - R10
     - The LO phases overlap at the switches, because complementary phases cross at VDD/2 while the switches conduct above V_MCM + V_th.
     - medium
     - The final LO inverters are skewed, falling edge first, so that the phases cross below V_MCM + V_th.
     - core.overlap_ps is 0 at tt, ss and ff, the phases crossing at 0.44, 0.14 and 0.56 V against switch-on levels of 0.81, 0.91 and 0.72 V (row core_overlap). A skew of more than 10 ps between LOA and LOB at ff brings overlap back: 13.5 ps of overlap at 20 ps of skew (scratch), so the drawn buffer must keep its two phases matched.
   * - S1
     - A plain SAR search returns the code below 915 MHz: with codes 30, 31 and 32 at 897, 916 and 935 MHz it reports 30, out of band, though 31 is almost exact.
     - high
     - The search compares the last code with the next one up and reports the nearer; the logic bench checks its result against an exhaustive nearest-code search.
     - The benches' own search (watnap/trim.py) does this, and tests/test_trim.py holds the case (code 31 is returned). rtl/freq_search.sv counts the last bisection code and the next one up and reports the nearer; the logic_sim bench checks it on 96 ring curves against an exhaustive nearest-code search, within the count's 2 MHz: 0 failures (row logic_bench, ``signoff sim signoff/watnap.toml logic_sim``). The planted fault that reports the bisection's code without the comparison fails 20 of them (``signoff run signoff/watnap.toml --only faults``).
   * - S2
     - The search logic has no valid reset after its switched rail comes up, and its outputs float while the header is off.
     - high
     - CAL_DONE and CODE are clamped low from the unswitched supply while the header is off; reset is held until the rail is up and several REFCLK edges have passed.
     - CODE and CAL_DONE come from AND gates on VDD with EN and CAL, and the logic's output nets are clamped low. In power-down they sit at most 0.04 uV above VSS (pd, ff). rst_n is held low until 7.5 to 30 ns after CAL, by which time the rail has been within 5% of VDD since 0.6 to 1.3 ns after CAL (lo_prescaler, six pairs). freq_search then holds its reset for four REFCLK edges after rst_n rises (two lo_div edges in the LO domain); its reset test starts with every flip-flop, rst_n and lo_div unknown and finds 0 unknown outputs in three cases (row logic_reset, logic_sim).
   * - S3
     - No bench runs the transistor-level prescaler, which could drop edges at the highest frequency the search tries, on its rail below the header.
     - high
     - A bench and row at every corner and both temperature ends: ring, buffer, header and prescaler at the highest frequency, exactly one output cycle for eight LO cycles.
     - The lo_prescaler bench and row run bias, lo_path, the mixer core, the header opened by EN and CAL, and the code mux set to 63 by stand-ins for the logic. missed_edges is 0 at all six pairs, with LO at 985 to 1511 MHz (``signoff sim signoff/watnap.toml lo_prescaler``, tt, ss and ff). It is also 0 at the crossings. Driven alone, the prescaler divides up to 2.0 GHz at ss, -40 C (scratch).
   * - S4
     - The search counts right after each trim step, while the starving bias settles; a decaying error can reject the right code.
     - medium
     - Wait at least 1 us after enable and after every code change before counting; the logic bench's ring model settles as slowly as the simulated ring.
     - freq_search waits 40 REFCLK cycles (1.25 us) after reset and after every code change, and the logic bench checks the start of every count. ``make lo-settle`` steps the code from 32 to 16 and from 16 to 48 in a running ring: within 0.1% 18.5 to 24.5 ns after the step at ss, tt and ff, time constants 4.0 to 7.0 ns, on the schematics before the LO path was drawn (doc/freq_search.md; not repeated on the drawn cells). The bench's ring model takes 8 ns; it passes up to 300 ns and fails from 1 us (scratch runs of the same bench).

The IBIAS compliance that stood open here is review row V3 below.

Review of the first landing
---------------------------

The first landing (CI at commit 469d6f9) was reviewed by reading its benches, schematics and CI figures against the requirements. Figures below come from the CI run on a clean clone of commit 23415f4 (2026-12-25; the mixer core extracted, the other blocks from their schematics) unless a ``signoff sim`` run or scratch is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Closed by
   * - V1
     - The ring's inner nodes carried no wire load; a few tenths of a fF a node could take code 63 at ss, -40 C several percent lower.
     - high
     - Estimated wire capacitors on every ring and buffer node, in the generated sheets, with their lengths: 0.6 fF a stage output, 0.3 fF a starved rail, 2.5 fF a mirror gate line, 0.3 fF between buffer stages.
     - With the loads alone the first ring's code 63 at ss, -40 C fell from 944.7 to 886.4 MHz (scratch); the ring was then redesigned with them in place (V2). lo_trim at all six pairs carries them.
   * - V2
     - The ring was limited by threshold and headroom, not by its starving current: f grew as I^0.22 at ss, -40 C.
     - high
     - Both rails starved through lvt mirrors, lvt inverters four times the latch, starving devices of 32/0.5 and 16/0.5 um at twice IDAC; then smaller inverters (3/0.35 and 1.5/0.15 um) and an NMOS mirror branch of IDAC/4 for active power (four recorded attempts in the design notes).
     - ``make ring-sweep``: d ln f / d ln I at code 63 is 0.58 at ss, 1.5 V, -40 C and at tt with the third ring, and 0.42 at ss and 0.44 at tt with the fourth, against 0.22 before; tables and plot in the design notes. CI: lo_trim meets lo_code0_below_band, lo_code63_above_band, lo_step and lo_duty at all six pairs, and lo_max meets lo_reach_mismatch (lowest of 40 samples 1023.0 MHz at -40 C and 956.2 MHz at 85 C, ss, 1.5 V).
   * - V3
     - The IBIAS pin left a real current source 0.39 V at ss, 1.5 V, -40 C, and every bench fed it from an ideal source.
     - high
     - The enable switch left the bias diode's path: the diode sits on the pin, the mirrors' gate line is tied to it, and the bench current is gated off in power-down.
     - ibias bench (a 10/1 um pfet_01v8 mirror feeds the pin), row ibias_headroom, CI: 0.68 and 0.72 V at ss, -40 and 85 C, 1.00 and 1.03 V at tt, 1.20 and 1.23 V at ff; the delivered current is within 1.9% of 20 uA (signoff sim, ss).
   * - V4
     - Break-before-make was shown only with an ideal complementary LO; the skew between the ring's halves under mismatch was not measured.
     - high
     - A cross-coupled pair after the buffer's first stage makes both phases switch at the crossing of the ring's outputs; rf and lo_max save GB as well as GA.
     - overlap bench (bias, the top level's LO path and the extracted core, 40 samples), row gate_overlap at ff, CI: 0 ps in all 40 samples, with 3.4 to 10.2 ps of dead time. Before the pair: 13 of 40 samples over 5 ps at ff, worst 51.8 ps, and 25 of 40 at tt, worst 84.3 ps. At tt the design with the 36 um quad has no overlap in 40 samples either, with at least 9.9 ps of dead time (signoff sim, tt, not a row).
   * - V5
     - Active power counted the bench's bias current twice (36 uW at tt).
     - medium
     - Power is vdd times the mean of i(vdd), which already carries IBIAS (measure.average_power).
     - tests/test_power.py: the rf bench's own supplies into known loads give 1.836 mW, not 1.872 mW.
   * - V6
     - Wake-up was measured at code 0 only.
     - medium
     - The wake deck runs code 0 and code 63 and reports the worse.
     - wake, row wake_up, CI: 230.5, 147.4 and 385.0 ns at tt, ss and ff, code 0 the worse at each (code 63: 188.9, 134.2 and 267.3 ns).
   * - V7
     - Near the band one code was 15 to 18 MHz at tt and ff, and at tt, 85 C a single code lay in band.
     - medium
     - The current-limited ring and a DAC of base about 21 uA and LSB about 0.68 uA at tt (dac_carry, 40 samples).
     - lo_trim, CI: the largest step inside 880 to 960 MHz is 6.8 to 16.9 MHz over the six pairs (row lo_step, 20 MHz): 6.8 and 8.7 MHz at ss, 11.4 and 14.4 MHz at tt, 12.9 and 16.9 MHz at ff, above the 10 MHz aimed at except at ss. The best code at tt is 12 and 21, below mid code.

Review of the second landing
----------------------------

The second landing (CI at commit 71fbb4b, only the mixer core drawn) was reviewed by reading the netlists, benches, CI figures and the rf records against the requirements. W1, W2, W3 and W5 are closed here, with the LO path drawn; W4 (the IF amplifier's noise) and W6 and W7 (the RF port in power-down, LO leakage under mismatch) stand open for later work. Figures come from the CI run on a clean clone of commit 3c315f6 (2026-12-25, the mixer core and the three LO cells extracted) unless a ``signoff sim`` run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Closed by
   * - W1
     - lo_trim recorded a code that does not oscillate as 0 MHz and printed f_min_mhz = 0, which met lo_code0_below_band.
     - high
     - The 0 MHz rule stays inside the trim search; the bench fails when code 0 or code 63 does not oscillate (watnap.trim.range_ends).
     - tests/test_trim.py: a dead code 0, a dead code 63 and an unmeasured end each fail, and a running ring returns its ends. lo_trim at the six pairs, CI: code 0 at 346.4 to 808.4 MHz, code 63 at 972.2 to 1809.4 MHz, every one oscillating.
   * - W2
     - The ring's start from power-down rested on about 1 fF of asymmetry, of the order of the stage devices' mismatch.
     - high
     - 40 fixed-seed samples from power-down at code 0, with no .ic, in the rows ring_start_cold (ff, -40 C) and ring_start_hot (tt and ss, 85 C), at most 50 ns from the wake-up budget. The drawn ring started 26 to 46 ns after EN, or not at once at ss, -40 C, so a deterministic start kick was added: MKI, 0.81 pF of gate between IDAC and ENB, pulls IDAC down when ENB falls (design notes, LO layout).
     - ring_start, CI: 2.63 to 3.18 ns at ff, -40 C and 3.66 to 9.71 ns at tt and ss, 85 C over 40 samples each. The datasheet and R5 no longer say that power-down holds P and N apart.
   * - W3
     - The overlap bench ran at code 32, held the switch terminals with an ideal source and found the threshold with a 48 um device.
     - high
     - Each corner at its band code (48, 26 and 6 at ss, tt and ff), the quad on its IF load and the 100 ohm source through 22 pF a pin, the threshold from a 36 um device; gate_overlap at tt, ss and ff with 40 samples.
     - overlap, CI: no overlap in any of the 120 samples (gate_overlap 0 ps), with at least 21.7, 30.1 and 17.6 ps of dead time at tt, ss and ff, the gates crossing at 0.17 to 0.64 V. The row's reason quotes the crossing that the bench now reports.
   * - W5
     - make deps failed on a Python that the distribution manages.
     - medium
     - make deps builds a virtual environment under build/venv, and every make step and CI's benches run its python.
     - .ci/run on a clean clone with an empty HOME and /usr/bin/python3 first on PATH (the run above): make deps built build/venv and every check ran.

Found after the third landing
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Closed by
   * - Y1
     - With no IF pin load the common-mode loop had 18 to 39 degrees.
     - high
     - A common-mode lag at SENSE, split between the rails.
     - cmfb at 0, 0.25 and 0.5 pF a pin, CI on 6aabf43: at least 59.4 degrees.

# freq_search: the start-up frequency search

`rtl/freq_search.sv` finds the trim code that puts the LO nearest 915 MHz, by counting the prescaled LO against the radio's 32 MHz reference clock. It sits on the switched rail behind the header that EN and CAL open: it searches once after each reset, then holds CODE and CAL_DONE until the rail goes down. The radio stores CODE and drives it back on TRIM.

## Interface

| Port | Direction | Function |
|---|---|---|
| clk | input | REFCLK, 32 MHz, from the radio |
| rst_n | input | asynchronous, low until the switched rail is up (from the rail detector); released into each clock domain through its own synchroniser, four REFCLK edges and two lo_div edges |
| lo_div | input | LO / 8 from the transistor-level prescaler, 75 to 189 MHz over the six trim curves (codes 0 to 63), asynchronous to clk |
| code[5:0] | output | trim code to the DAC through the code mux during the search, then the result, also on the CODE pins; 32 in reset |
| done | output | CAL_DONE, high from the end of the search until reset |

## How it searches

1. **Count.** A free-running 12-bit counter runs in the lo_div domain; its Gray copy crosses into clk through two flip-flops a bit, is turned back to binary in a third, and the count of a window is the difference of two samples taken `WINDOW` REFCLK cycles apart. A Gray word changes one bit an edge, so a sample taken during a change reads the old or the new count. Each count is within one count of f_LO x 1 us.
2. **Wait.** Every count starts `WAIT` = 40 REFCLK cycles (1.25 us) after the code changes, and after reset (review S4).
3. **Bisect.** From code 32, bit 5 to bit 0: a trial code that counts at most 915 keeps its bit (a higher code is a higher frequency).
4. **Compare.** The last kept code r and r + 1 are counted, and the nearer to 915 MHz is reported, a tie to r (review S1). With no bit kept, r = 0 is counted first; with every bit kept, 63 is reported.

Each count takes 9.28 us (the wait, the window and a cycle to decide). Seven counts bring CAL_DONE 65 us after reset; eight when no bit is kept (74 us) and six when every bit is (56 us), in the bench.

**Window.** `WINDOW` = 256 REFCLK cycles = 8 us holds f_LO / 8 x 8 us = f_LO x 1 us edges of lo_div: the count reads the LO in MHz, and 915 MHz is the count 915. One count is 1 MHz of LO. The decision between two adjacent codes compares two counts, each within one count, so it can go the wrong way only when their distances from 915 MHz differ by less than 2 MHz, and then it costs less than 2 MHz. Near the band the steps are 5.5 to 19.1 MHz (lo_trim in CI at 3c315f6; the lo_step row allows 20 MHz), so the reported LO lies within half a step plus 2 MHz of 915 MHz: at most 12 MHz for a 20 MHz step, inside 902 to 928 MHz. A 128-cycle window (2 MHz a count) would allow 14 MHz, outside the band at a 20 MHz step. Steps above 2 MHz also keep the bisection consistent: at most one code lies within one count of 915 MHz, so the best code is always r or r + 1.

**Timing.** The LO-domain counter keeps each bit's flip in a register set a cycle early (one AND of at most five flags and bits), so every path in that domain is at most two gates; the REFCLK domain has a cycle each for the Gray-to-binary chain, the subtraction and the decision. The flow's Liberty corners are ss at 1.40 V and -40 C (the slowest ss view at or below the 1.5 V rail less its header's drop) and ff at 1.95 V and 100 C, with lo_div timed at 200 MHz against its 189 MHz maximum.

## Results

| Figure | Value | Run |
|---|---|---|
| Failed checks in the bench (row logic_bench, at most 0) | 0 of 96 curves, 6 within the quantisation (listed in the log) | logic_sim |
| Unknown outputs after reset (row logic_reset, at most 0) | 0 in 7136 samples, three cases | logic_sim |
| Worst setup or hold slack, slow corner (row logic_slack_slow, at least 0) | 0.145 ns (hold; setup 0.987 ns) | logic_flow |
| Worst setup or hold slack, fast corner (row logic_slack_fast, at least 0) | 0.157 ns (hold; setup 4.372 ns) | logic_flow |
| Violations after detailed routing (row logic_route, at most 0) | 0 | logic_flow |
| Cells | 662 logic cells, 1984 with taps and fill | logic_flow |
| Area | 14491 um2 of die (about 120 x 120 um), 13453 um2 of cells with fill | logic_flow |
| Leakage at the fast Liberty corner (ff, 1.95 V, 100 C), every cell | 8.07 uW, 4.14 uA from 1.95 V | logic_flow |
| Arrival spread of the 12 Gray bits at the synchroniser, slow corner | 0.160 ns against 5.3 ns of lo_div | logic_flow |
| Planted fault (no comparison with the next code up) | caught: 20 failed curves, logic_bench 20 against at most 0 | `signoff run signoff/watnap.toml --only faults` at commit 9449423, 2026-12-25: PASS, 2 of 2 items, 204 s |

logic_sim and logic_flow figures: `signoff sim signoff/watnap.toml logic_sim --out build/logic` and `signoff sim signoff/watnap.toml logic_flow --out build/logic` (`make logic`), 2026-12-25, at commit 9449423 (the same figures as at 3b91c63, which differs only in comments). logic_sim takes about 30 s of one core; logic_flow about 3 minutes of wall time and 3.5 CPU-minutes (NUM_CORES 2, OR_SEED 42).

The leakage is the logic's own on its rail: with the header off, the header's off current sets what it draws from VDD.

![freq_search layout](freq_search_layout.png)

The routed block, rendered from build/flow/results/sky130hd/freq_search/base/6_final.gds of the logic_flow run above (`make logic-png`).

## The bench

`tb/freq_search_tb.sv` runs the RTL against `tb/ring_model.sv` for every curve of `tests/cases/ring_curves.txt`: the six corner and temperature pairs that lo_trim measured on the drawn LO path with the DAC at its present segments and the ring's NMOS branch at twice IDAC (`signoff sim -j 5 signoff/watnap.toml lo_trim --corner tt,ss,ff --at temp=-40,85` at commit 1a76b17, read by `tests/cases/make_ring_curves.py`; `make ring-curves` rewrites it from a new run, and was not rerun after the power-down switch moved the bands by one to three codes), interpolated linearly between measured codes, and 90 seeded copies scaled or shifted so that the code nearest 915 MHz falls at 42 different codes, 0 and 63 included, and beyond both ends. Each result must lie no more than 2 MHz (the quantisation above) farther from 915 MHz than the code that an exhaustive search over the curve finds, a tie to the lower code; results within that margin that differ from it are listed as near codes. The bench also checks that the search ends within 100 us, that CODE and CAL_DONE then hold for 50 us, that every count starts at least 1 us after a code change and after reset, and that the LO-domain counter steps by one on every lo_div edge.

The ring model moves to each new code's frequency as a first-order exponential with a time constant of 8 ns: the slowest fitted figure of the settling sweep, 7.02 ns at ff, rounded up. With it the model reaches 0.1% 40 ns after the 32-to-16 step at ff, where the simulated ring took 24.5 ns. The bench still passes with a time constant of 300 ns, and fails 2 curves at 1 us and 18 at 2 us (scratch runs of the same bench with `+tau_ns`), so the 1.25 us wait has a margin of about a hundred against the ring.

`tb/freq_search_reset_tb.sv` starts with every flip-flop, rst_n and lo_div unknown, and samples CODE and CAL_DONE 1 ns after every REFCLK edge and every change of rst_n from the first fall of rst_n on: (a) the ring running before release, (b) lo_div unknown through reset and starting 200 ns after release, (c) reset in the middle of a search.

## Settling of the LO after a trim step

`make lo-settle` (sweeps/lo_settle.toml, deck benches/lo_settle.sp) runs bias from its schematic and the DAC, ring, buffer and mixer core from their extracted netlists (before they were drawn, from their schematics), steps the trim word from 32 to 16 at 500 ns and from 16 to 48 at 1100 ns (each bit through 1 kohm, 100 ps edges), and reads each period at the switch gate.

| Corner | Code 32 (MHz) | Code 16 | Code 48 | 32 to 16: to 1%, to 0.1%, tau | 16 to 48: to 1%, to 0.1%, tau |
|---|---|---|---|---|---|
| ss, 1.5 V, -40 C | 895.7 | 768.0 | 998.6 | 8.4 ns, 20.1 ns, 6.07 ns | 9.6 ns, 18.5 ns, 4.02 ns |
| tt, 1.8 V, 27 C | 1058.6 | 918.9 | 1175.2 | 10.7 ns, 22.8 ns, 6.86 ns | 11.3 ns, 20.7 ns, 6.07 ns |
| ff, 1.98 V, 85 C | 1088.9 | 949.5 | 1209.7 | 11.8 ns, 24.5 ns, 7.02 ns | 12.6 ns, 23.3 ns, 5.02 ns |

`signoff sim -j 2 sweeps/lo_settle.toml lo_settle --corner ss,tt --out build/lo_settle` and `signoff sim sweeps/lo_settle.toml lo_settle --corner ff --out build/lo_settle_ff`, 2026-12-25, on the schematics before the LO path was drawn; the sweep was not repeated on the drawn cells, whose IDAC node now carries MKI's 0.81 pF as well. The time constant is fitted to the error between 20% of the step and 0.05% of the frequency.

![LO settling after a trim step](lo_settle.png)

Each period's distance from the final frequency after the two steps, from the same runs (`python3 doc/plots/lo_settle.py`, 2026-12-25). On the downward step the frequency falls past its final value within 5 ns, lies 6 to 9 MHz below it at 10 ns, and then rises to it with the fitted time constant; on the upward step it approaches from below throughout. After about 60 ns the periods scatter by 0.01 MHz, the sweep's own resolution at a 4 ps step.

# Watnap: 915 MHz wake-up receiver front end

Watnap is a hard macro on SKY130 that converts a 915 MHz signal from a 100 ohm differential port to a differential IF near 10 MHz. It has no LNA: the RF port drives a passive double-balanced NMOS quad directly, and the quad is switched by a 50% block LO from a trimmed current-starved ring oscillator. The quad works into a shunt res_high_po load whose centre tap holds the switches at about 0.25 V, and an AC-coupled IF amplifier drives the IF pins. The macro is meant to be strobed: EN wakes it in under 0.4 us, and with EN low it draws 0.288 uA at the fast corner, 1.98 V and 85 C. A frequency search, run with CAL against the radio's reference clock, finds the trim code nearest 915 MHz at the supply and temperature of the moment; CAL is run again whenever either has moved since.

Every figure in this datasheet comes from simulation, on the schematics of the blocks and the extracted netlist of the drawn mixer core, or from the block-LO model where so marked. Nothing has been measured on silicon.

## Block diagram

```
 RFP/RFN ──► mixer_core ──► if_load ──► if_amp ──► IFP/IFN
 (100 ohm)   quad + final    R_L, C_L,   AC-coupled pair,
             LO drivers      tap         PMOS loads, CMFB
                 ▲            ▲
             lo_buffer        └── V_MCM follower ◄──┐
                 ▲                                   │
 TRIM[5:0] ► code mux ► lo_trim_dac ► lo_ring        │
                 ▲                                   │
 IBIAS, EN ─► bias ──────────────────────────────────┘

 LOA ──► lo_prescaler ──► freq_search ──► code mux, CODE[5:0], CAL_DONE
         (LO/8)           ▲ REFCLK
 EN, CAL ──► search_supply: hvt header (switched rail), rail reset, output clamps
```

| Block | Function |
|---|---|
| mixer_core | four nfet_01v8_lvt switches of 36 um and their final LO inverters, skewed so that each phase turns off before the other turns on; drawn in Magic |
| if_load | R_L of about 144 ohm differential in res_high_po, split at a centre tap that sets the switch common mode, and C_L of about 10 pF |
| if_amp | MIM-coupled NMOS pair with PMOS loads and a common-mode loop compensated at its sense node, about 26 to 27 dB at 10 MHz into 0.5 pF a side |
| lo_ring, lo_trim_dac | four pseudo-differential current-starved stages with cross-coupled latches; a six-bit current DAC sets the starving current |
| lo_buffer | one inverter chain a phase with a cross-coupled pair that centres the phases |
| bias | mirrors IBIAS, makes V_MCM through a source follower and every other bias, and parks every node in power-down |
| lo_prescaler, freq_search, search_supply | divide-by-8 at transistor level, the search logic (SystemVerilog, 662 cells of sky130_fd_sc_hd), and the hvt header, rail reset, output gates and code mux of their switched rail |

## Pins

| Pin | SPICE pins | Direction | Function |
|---|---|---|---|
| VDD, VSS | VDD, VSS | supply | 1.5 to 1.98 V |
| RFP, RFN | RFP, RFN | input | 100 ohm differential RF. DC sits at V_MCM, so drive through coupling capacitors of at most 22 pF a pin or from a floating balun winding |
| EN | EN | input | CMOS enable, high is active |
| IBIAS | IBIAS | input | 20 uA sunk into the pin from a source tied to VDD (at least 0.5 V of compliance below VDD is left to it); gate it off in power-down |
| TRIM[5:0] | T5 to T0 | input | static binary trim word; a higher code is a higher LO frequency; ignored while EN and CAL are both high |
| IFP, IFN | IFP, IFN | output | differential IF, common mode VDD/2, each loaded by up to 0.5 pF |
| REFCLK | REFCLK | input | the radio's 32 MHz reference clock, CMOS levels; it reaches only the search logic |
| CAL | CAL | input | high together with EN to run a frequency search; low while receiving |
| CAL_DONE | CAL_DONE | output | high once the search has finished; low while EN or CAL is low; up to 0.5 pF |
| CODE[5:0] | CODE5 to CODE0 | output | the search's result; low while EN or CAL is low; up to 0.5 pF each |

The SPICE subcircuit `watnap` in spice/watnap.spice takes its pins in the order VDD VSS EN IBIAS T0 to T5 RFP RFN IFP IFN REFCLK CAL CAL_DONE CODE0 to CODE5.

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.5 to 1.98 V |
| Temperature | -40 to 85 C |
| Bias current into IBIAS | 20 uA from a current source tied to VDD |
| RF source | 100 ohm differential, coupled through at most 22 pF a pin |
| RF frequency | 902 to 928 MHz, with the LO at the best trim code and the IF at 10 MHz |
| IF load | 0 to 0.5 pF a pin |
| REFCLK | 32 MHz, needed only while CAL is high |

The corners of the tables below are tt (typical devices, 1.8 V, 27 C), ss (slow devices, high resistors and capacitors, 1.5 V, -40 C) and ff (fast devices, low resistors and capacitors, 1.98 V, 85 C). The trim and IBIAS figures are given at both temperature ends of each process corner.

## Characteristics

Every figure in this section comes from one CI run (`.ci/run`, that is `signoff run` on every configuration in signoff/) on a clean clone of commit 6aabf43, 2026-12-26. The mixer core and the LO path (lo_trim_dac, lo_ring, lo_buffer) are drawn, and every bench that holds them simulates their extracted netlists; the Netlist column says which blocks were extracted and which ran from their schematics; model marks the block-LO model. Gain, S11 and the model's agreement are at the best trim code with the IF at 10 MHz. Where a row is judged at both temperature ends, the two figures are given as -40 C / 85 C.

### Specification

| Row | Bench | Netlist | Limit | tt | ss | ff |
|---|---|---|---|---|---|---|
| Transducer gain, 100 ohm source to the IF load (dB) | rf | core and LO extracted | at least -9 | -5.34 | -5.43 | -5.37 |
| Transducer gain, stretch (dB) | rf | core and LO extracted | at least -7 | -5.34 | -5.43 | -5.37 |
| S11 against 100 ohm (dB) | rf | core and LO extracted | at most -8 | -21.1 | -12.5 | -24.5 |
| LO at the best code (MHz) | lo_trim | core and LO extracted | 902 to 928 | 918.0 / 912.1 | 911.3 / 916.2 | 911.5 / 908.9 |
| LO at code 63, 40 mismatch samples, lowest (MHz) | lo_max | core and LO extracted | at least 928 | | 980.8 / 954.2 | |
| Wake-up from EN, worse of codes 0 and 63 (ns) | wake | core and LO extracted | at most 1000 | 237.2 | 288.1 | 342.0 |
| Power-down current (uA) | pd | LO extracted | at most 1 at ff | | | 0.288 |
| Active power (mW) | rf | core and LO extracted | at most 3 at tt | 2.93 | 1.99 | 3.72 |
| Model transducer gain against the transistors (dB) | model | model, core and LO extracted | at most 1.5 | 0.065 | 0.037 | 0.067 |
| Double-sideband noise figure, estimate, stretch (dB) | noise | model and .noise | at most 12 | 27.1 | 26.6 | 28.2 |
| Conversion gain, EMF to IF output (dB) | rf | core and LO extracted | at least 10 at tt, 6 elsewhere | 16.7 | 17.6 | 15.5 |
| Common-mode loop phase margin, worst of 0, 0.25 and 0.5 pF a pin (degrees) | cmfb | schematic | at least 45 | 67.1 | 76.2 | 59.4 |
| Search bench failures; unknown outputs after reset | logic_sim | RTL | 0; 0 | 0; 0 | | |
| Worst slack at the slow and fast Liberty corners (ns); route violations | logic_flow | routed | at least 0; 0 | 0.144, 0.157; 0 | | |

### Design rows

| Row | Bench | Netlist | Limit | tt | ss | ff |
|---|---|---|---|---|---|---|
| Mixer core alone, bench LO, transducer gain (dB) | core (mixer_core) | extracted | at least -9 | -5.38 | -5.53 | -5.42 |
| Mixer core alone, S11 (dB) | core | extracted | at most -8 | -24.1 | -10.1 | -24.2 |
| Both switch pairs conducting, bench LO (ps) | core | extracted | at most 5 | 0 | 0 | 0 |
| Both switch gates above threshold, real LO at the band code, 40 samples (ps) | overlap | core and LO extracted | at most 5 | 0 | 0 | 0 |
| Time from EN to the first full-swing LO period, code 0, 40 samples, greatest (ns) | ring_start | core and LO extracted | at most 50 | 85 C: 4.50 | 85 C: 9.71 | -40 C: 3.18 |
| S11 at ss, with 2 dB of margin (dB) | rf | core and LO extracted | at most -10 | | -12.5 | |
| Conversion gain at tt, with margin (dB) | rf | core and LO extracted | at least 11.5 | 16.7 | | |
| LO at code 0 (MHz) | lo_trim | core and LO extracted | at most 880 | 537 / 631 | 346 / 456 | 728 / 808 |
| LO at code 63 (MHz) | lo_trim | core and LO extracted | at least 960 | 1463 / 1336 | 1028 / 972 | 1809 / 1626 |
| LO at mid code 32, reported (MHz) | lo_trim | core and LO extracted | | 947 / 957 | 648 / 714 | 1207 / 1170 |
| Largest step between codes in 880 to 960 MHz (MHz) | lo_trim | core and LO extracted | at most 20 | 19.1 / 14.6 | 11.3 / 7.7 | 16.9 / 13.3 |
| LO duty at the buffer (%) | lo_trim | core and LO extracted | 48 to 52 | 50.4 / 50.8 | **47.6** / 49.8 | 50.2 / 50.9 |
| DAC step from code 31 to 32, 40 samples (LSB: the span over 63, 2u) | dac_carry | DAC extracted | 0.1 to 2 | 0.58 to 1.34 | | |
| Prescaler output periods not exactly 8 LO periods, code 63 | lo_prescaler | core and LO extracted | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| IBIAS headroom below VDD (V) | ibias | schematic | at least 0.5 | 1.00 / 1.03 | 0.68 / 0.72 | 1.20 / 1.23 |
| IF amplifier gain at 10 MHz into 0.5 pF (dB) | ifamp | schematic | at least 24 at tt, 21 elsewhere | 26.7 | 27.2 | 26.0 |
| IF amplifier low-frequency gain (dB) | ifamp | schematic | at least 30 | 33.4 | 32.9 | 33.4 |

The LO duty at ss, -40 C (bold) misses its row and stands in signoff/pending; the design notes give the cause. Active power at ss and ff is given for reference; the specification sets it at tt alone. The common-mode loop is run with no load, 0.25 pF and 0.5 pF on each IF pin, each beside the pin's 15 fF of wiring, and its row gives the worst; at every corner that is 0.5 pF, and with no load the margin is 71.6, 85.7 and 66.4 degrees. The prescaler divides code 63's LO of 972 to 1809 MHz down to a frequency eight times lower. Four planted faults, each a patch that signoff applies to a copy, were caught in the same run: a dropped digit in an IF coupling capacitor (if_amp_gain), C_L of the IF load at a hundredth of its value (core_s11), one switch's gate on the wrong phase in the layout (LVS), and the search without its comparison with the next code up (logic_bench).

### Other figures

| Figure | Bench | tt | ss | ff |
|---|---|---|---|---|
| Best trim code, LO in the whole circuit (MHz) | rf | 27, 911.7 | 50, 911.3 | 7, 908.4 |
| R_L, differential (ohm) | rf | 144.2 | 159.5 | 127.2 |
| C_L, differential (pF) | model | 10.1 | 11.4 | 8.9 |
| Switch on-resistance, gate at VDD (ohm) | model | 23.3 | 26.7 | 22.3 |
| Switch common mode V_MCM (V) | model | 0.252 | 0.224 | 0.256 |
| Input impedance, transistors (ohm) | model | 112.7 - j13.2 | 157.9 - j20.9 | 100.7 - j11.7 |
| Wake-up at code 0: tap, IF common mode, LO (ns) | wake | 201.8, 237.2, 76.2 | 148.5, 288.1, 82.0 | 342.0, 268.9, 73.0 |
| Search rail within 5% of VDD after CAL; rail reset released (ns), -40 C / 85 C | lo_prescaler | 0.72, 11.2 / 0.80, 13.8 | 1.27, 29.7 / 1.27, 28.1 | 0.58, 7.5 / 0.64, 9.6 |
| LO period jitter, estimate (fs) | noise | 1834 | 2845 | 1405 |

## Gain and match

![Transducer gain and S11 over the corners](gain_s11.png)

The transducer gain is nearly flat over the corners because the switch conductance and R_L move together: R_L follows the output-match condition of the block LO, R_L = R_S + 2 r_on. S11 is worst at ss, where r_on is largest and V_MCM lowest. The model carries both figures away from the tested point: against RF frequency the gain moves by 0.05 dB from 850 to 980 MHz, and against IF it falls by 0.6 to 1.5 dB at 100 MHz (1.0 dB at tt), where C_L and the output conductance set a pole (doc/model_records.md, `make model-records`).

## Trim and the frequency search

![LO frequency against trim code at the six corner and temperature pairs](trim_curve.png)

The LO frequency rises monotonically with the trim code. At every process corner and both temperature ends, code 0 lies below 880 MHz and code 63 above 960 MHz, and adjacent codes near the band are at most 19.1 MHz apart, so that some code lies in 902 to 928 MHz. The DAC is segmented: a step of u below code 32 and of 3u above it, with the base current at code 0 (doc/lo_trim_dac_layout.md), since the band lies near code 10 at ff and near code 50 at ss.

To find the code, raise EN and then CAL with REFCLK running. The header opens the search's rail within 1.3 ns, the rail reset releases the logic 7.5 to 30 ns after CAL, and the logic holds its own reset for four REFCLK edges more. It bisects the trim word from code 32 and then compares the last code below 915 MHz with the next one up, counting the prescaled LO for 8 us after a wait of 1.25 us at each code, so that the starving bias has settled (on the schematics it settled to 0.1% within 25 ns of a code step; `make lo-settle` now runs the drawn cells and was not rerun since they were drawn). CAL_DONE rises 56 to 74 us after CAL, with CODE holding the code whose LO is nearest 915 MHz; where two codes lie within 2 MHz of the same distance from 915 MHz, the count's resolution, either may be reported. Store CODE while CAL_DONE is high, drop CAL, and drive the code on TRIM; CODE and CAL_DONE fall about 10 ns after CAL (at ss, the slowest case). The search's details are in doc/freq_search.md.

The stored code holds the LO near 915 MHz only at the supply and temperature at which the search ran: at a fixed code the ring's frequency follows both. Run CAL again whenever the supply or the temperature has moved since the last search. Over the temperature range a code found at one end and held at the other moves the LO by up to 46 MHz, several times the 10 MHz IF: code 7, the best at ff and 85 C, runs at 863.1 MHz at -40 C (lo_trim in the CI run on 6aabf43; 'about' marks a frequency read between the two nearest codes that lo_trim measured at that temperature):

| Corner | Best code at -40 C: LO there, and at 85 C (MHz) | Best code at 85 C: LO there, and at -40 C (MHz) |
|---|---|---|
| tt | 30: 918.0, about 935 | 27: 912.1, 888.3 |
| ss | 50: 911.3, about 902 | 52: 916.2, about 931 |
| ff | 10: 911.5, about 946 | 7: 908.9, 863.1 |

## Wake-up and power-down

![Wake-up from EN at tt](wake.png)

With EN low, the IBIAS current gated off and CAL low, every node is parked at a rail: the switch common mode at VSS, the IF outputs at VDD, every ring node at VDD. When EN and IBIAS rise, the bias settles first, the LO is within 1% of its frequency 73.0 to 82.0 ns after EN at code 0 and 45.8 to 46.8 ns at code 63, and the follower charges the tap and both 22 pF coupling capacitors. The macro is awake when the LO is within 1% of its settled frequency and the IF common mode within 20 mV of its final value; the figure is the later of the two, at the worse of codes 0 and 63. At tt and ss the IF common mode settles last and sets the figure: the common-mode loop's sense node carries 0.67 pF of compensation, parked at VDD with the outputs, which the 270 kohm of sense resistance takes to V_OCM, so the IF outputs dip to 0.12 to 0.21 V about 140 ns after EN before they settle. At ff the switch common mode, which charges the coupling capacitors through the follower, settles last.

| Corner | Wake-up, code 0 / code 63 (ns) | Power-down current (uA) |
|---|---|---|
| tt | 237.2 / 235.4 | |
| ss | 288.1 / 286.7 | |
| ff | 342.0 / 266.7 | 0.288 |

The power-down current is the supply current with EN, CAL and IBIAS low, taken from a transient, at ff, 1.98 V, 85 C. Off-state leakage of the 1.8 V devices sets it. A 0.15 um pfet_01v8 that is off with VDD across it leaks about 44 nA/um at that corner, so the wide PMOS devices that are, the final LO drivers and the gates of the search rail on VDD, are pfet_01v8_hvt. The search logic sits on its own rail behind a 200 um pfet_01v8_hvt header, so its 4.1 uA of leakage at the fast Liberty corner never reaches VDD: the header adds 1.9 nA, and the rail rests at 7 uV. CAL_DONE and CODE are held low by gates on VDD while the header is off.

## The block-LO model

The model in `model/` is the block-LO analysis of "Analytical passive mixer power gain models" (Lont et al., ISCAS 2010) with a time-varying switch conductance: g(V_G) from a DC sweep of a switch, applied to the gate waveforms recorded at the switches, gives g_T(t) and m'(t), and R_L and C_L come from the IF load at the same corner. It gives the transducer and available gain, the conversion gain, the input impedance (by solving the IF node in time, since equation 27 of the paper assumes a zero IF) and the output impedance. doc/model.md lists every function beside its equation and shows how to load a corner's parameters from a run of the model bench:

```python
import math

from model import load_parameters, blocklo

parameters = load_parameters("build/signoff/watnap/spec/model/tt")
switching = parameters.switching()
solved = blocklo.if_response(switching, parameters.r_source, parameters.r_load,
                             parameters.c_load, parameters.f_if)
gain_db = 10 * math.log10(blocklo.transducer_gain(solved["conversion_gain"],
                                                  parameters.r_source, parameters.r_load))
```

![Model against transistors](model.png)

At each corner the model bench runs its own trim search, one transient of the bias, LO path, extracted core and IF load with the 100 ohm source, the switch's DC sweep and an AC run of the load; the transistors' gain comes from the same transient as the gate records. The model reads the transistors' transducer gain within 0.07 dB at every corner (row model_agreement allows 1.5 dB), and S11 within 0.6 dB at tt and ss and 2.2 dB at ff, where both are below -23 dB. The static block-LO equations with the switch's on-resistance alone read 0.2 to 0.35 dB low, because the final drivers' break-before-make dead time raises the gain.

## Noise

ngspice has no periodic noise analysis, so the noise figure is an estimate, made by the bench noise at each corner. The quad's own noise comes from the model: the source's noise, switched by the block LO, arrives at the IF whole, folded from every odd harmonic, and the conducting switches add their own, scaled by the noise-to-resistance ratio that .noise of one switch in the extracted core gives (0.76 to 0.81). The IF load and amplifier are run in .noise behind the quad's average Thevenin resistance, and the load's resistor noise is checked to be present. The LO's period jitter, from .noise of the ring's starving current, is 1834 fs at tt and takes under 0.001 dB of the wanted signal; the ring's own stage devices are not in that estimate. The quad alone estimates about 2 dB; the IF amplifier's input pair and its gate bias resistors set the rest.

| Figure | tt | ss | ff |
|---|---|---|---|
| Quad's average Thevenin resistance (ohm) | 169.6 | 193.3 | 164.0 |
| Switch noise resistance over on-resistance | 0.785 | 0.813 | 0.763 |
| IF chain's noise referred to the source EMF (nV/sqrt(Hz)) | 29.5 | 25.8 | 35.9 |
| Noise figure of the quad alone, DSB (dB) | 1.89 | 2.02 | 1.84 |
| Noise figure, DSB (dB) | 27.1 | 26.6 | 28.2 |

The stretch row of 12 dB is not met. The IF amplifier's tail now runs at 120 uA instead of 180 uA, so that the drawn LO path fits the 3 mW row. With no LNA the IF amplifier's noise, about 13 nV/sqrt(Hz) at its input, follows a passive gain of about -5 dB, and it would have to fall to about 2 nV/sqrt(Hz), some thirty times less noise power and so roughly thirty times the input pair's transconductance, several mA, to reach 12 dB; the macro has 0.07 mW left of its 3 mW at tt.

## Layout

![The drawn mixer core](mixer_core_layout.png) ![The drawn ring](lo_ring_layout.png)

![The drawn trim DAC](lo_trim_dac_layout.png) ![The drawn LO buffer](lo_buffer_layout.png)

Four cells are drawn in Magic, each clean in DRC (Magic and the kit's KLayout deck) and in LVS (netgen), and every bench that holds them simulates their extracted netlists, capacitance only. The mixer core is 19.07 x 37.37 um: the four switches in a cross-quad with the two phases' final drivers mirrored north and south, inside a guard ring (doc/mixer_core_layout.md). The ring (1006.5 um²) has its four stages in a 2 x 2 fold, so that every stage drives the same wiring, with the starving mirrors beside them on common gate lines (doc/lo_ring_layout.md). The trim DAC (1338.6 um²) is a 6 x 7 array of one unit current source, common-centroid inside a ring of dummies (doc/lo_trim_dac_layout.md). The LO buffer (242.5 um²) draws its two phases as mirror images about the cross-coupled pair (doc/lo_buffer_layout.md). Wiring between the blocks, and the bias, IF load, IF amplifier, prescaler and search supply, are schematics with estimated wire loads until the macro is assembled. The search logic is routed by the kit's stock OpenROAD flow on sky130hd (about 120 x 120 um, doc/freq_search.md).

## Using the macro in a schematic

xschem/watnap.sym is the macro's symbol, with the pins above. It netlists an instance of `watnap` and an `.include` of build/netlist/watnap_macro.spice, which `make macro` writes: the leaf netlists and the top level in one file. The four drawn cells in that file are their schematics, which carry no wiring; `signoff extract signoff/CELL.toml CELL` writes a drawn cell's extracted netlist, which the benches use. The LO runs some 30% faster on the schematics than on the extracted cells, so a simulation of the macro from that file places the band at lower codes than the figures above. The search logic has no transistor view in SPICE: its subcircuit there is its load while its rail is off (its leakage and its input pins), which is all that a simulation with CAL low needs.

## Not met

Every binding row of the specification is met at every corner. watnap ends SIGNOFF OPEN and the four drawn cells SIGNOFF PASS. Two rows are not met, and both stand in signoff/pending:

| Row | Limit | Best figure | Reason |
|---|---|---|---|
| LO duty at the buffer, a row of the design review | 48 to 52% | 47.65% at ss, -40 C (48.25% before the power-down fix) | the ring's NMOS branch runs through MPS, the switch that keeps it from leaking 4.7 uA in power-down, and its drop weakens the NMOS starving rail at 1.5 V (doc/design-notes.md, LO layout) |
| Double-sideband noise figure, an estimate from the model and .noise | at most 12 dB | 26.6 dB | the IF amplifier's input noise after a passive mixer with no LNA; see Noise above |

Stretch rows are printed and gate nothing. The other stretch row, an extracted transducer gain of at least -7 dB, is met with -5.43 dB at worst.

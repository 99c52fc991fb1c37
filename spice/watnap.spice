* watnap top level, hand-written: the leaf cells and their estimated wiring
* wiring is taken at about 0.1 fF/um of metal 2 to 4 over field

* trim DAC, ring and buffer up to the final LO drivers; the trim benches
* simulate this same level, so that the ring sees the wiring that it has here
.subckt lo_path VDD VSS ENI ENB NBIAS T0 T1 T2 T3 T4 T5 LOA LOB
xdac VDD VSS ENI ENB NBIAS T0 T1 T2 T3 T4 T5 idac lo_trim_dac
xring VDD VSS ENI ENB idac ring_p ring_n lo_ring
xbuffer VDD VSS ENB ring_p ring_n LOA LOB lo_buffer
* ring to the buffer's first stage beside it, 10 um a phase
cwire_ring_p ring_p VSS 1f
cwire_ring_n ring_n VSS 1f
* buffer to the final drivers, 60 um a phase
cwire_lo_a LOA VSS 6f
cwire_lo_b LOB VSS 6f
* dac to ring, 100 um
cwire_idac idac VSS 10f
.ends lo_path

* the frequency search's logic while its rail is off, which is every bench with
* cal low: not simulated, only its load. rleak is the routed cells' leakage, 4.14 ua
* at 1.95 v (the 662 cells of logic_flow's netlist at the kit's fast liberty, ff,
* 100 c), the caps are its input pins' gate load, and its outputs drive nothing,
* so the clamps in search_supply hold them
.subckt freq_search_unpowered VDDS VSS REFCLK RSTN LODIV CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE
rleak VDDS VSS 471k
cin_refclk REFCLK VSS 5f
cin_rstn RSTN VSS 5f
cin_lodiv LODIV VSS 2f
.ends freq_search_unpowered

.subckt watnap VDD VSS EN IBIAS T0 T1 T2 T3 T4 T5 RFP RFN IFP IFN
+ REFCLK CAL CAL_DONE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
xbias VDD VSS EN IBIAS eni enb nbias vmcm vicm vocm bias
xlo VDD VSS eni enb nbias dac0 dac1 dac2 dac3 dac4 dac5 lo_a lo_b lo_path

* frequency search on its switched rail: header, reset, clamps and code mux,
* the prescaler on lo_a, and the logic itself, unpowered
xsupply VDD VSS EN CAL T0 T1 T2 T3 T4 T5 search0 search1 search2 search3 search4 search5
+ search_done vdds rst_n dac0 dac1 dac2 dac3 dac4 dac5 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ CAL_DONE search_supply
xpresc vdds VSS lo_a lo_b lo_div lo_prescaler
xlogic vdds VSS REFCLK rst_n lo_div search0 search1 search2 search3 search4 search5 search_done
+ freq_search_unpowered
xcore VDD VSS lo_a lo_b RFP RFN mix_p mix_n mixer_core
xload VSS mix_p mix_n vmcm if_load
xamp VDD VSS eni enb nbias vicm vocm mix_p mix_n IFP IFN if_amp

* rf pins to the quad, 100 um of wide metal a side
cwire_rfp RFP VSS 20f
cwire_rfn RFN VSS 20f
* quad to load and amplifier, 80 um a side
cwire_mix_p mix_p VSS 10f
cwire_mix_n mix_n VSS 10f
* bias nets across the macro, 300 um each
cwire_nbias nbias VSS 30f
cwire_vmcm vmcm VSS 30f
cwire_vicm vicm VSS 30f
cwire_vocm vocm VSS 30f
cwire_eni eni VSS 30f
cwire_enb enb VSS 30f
* outputs to the macro edge
cwire_ifp IFP VSS 15f
cwire_ifn IFN VSS 15f
* search: prescaler to logic 100 um, code to the dac 150 um a bit, pins 50 um
cwire_lo_div lo_div VSS 10f
* refclk pin to the logic, 200 um
cwire_refclk REFCLK VSS 20f
cwire_dac0 dac0 VSS 15f
cwire_dac1 dac1 VSS 15f
cwire_dac2 dac2 VSS 15f
cwire_dac3 dac3 VSS 15f
cwire_dac4 dac4 VSS 15f
cwire_dac5 dac5 VSS 15f
cwire_code0 CODE0 VSS 5f
cwire_code1 CODE1 VSS 5f
cwire_code2 CODE2 VSS 5f
cwire_code3 CODE3 VSS 5f
cwire_code4 CODE4 VSS 5f
cwire_code5 CODE5 VSS 5f
cwire_cal_done CAL_DONE VSS 5f
.ends watnap

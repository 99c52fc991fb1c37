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

.subckt watnap VDD VSS EN IBIAS T0 T1 T2 T3 T4 T5 RFP RFN IFP IFN
xbias VDD VSS EN IBIAS eni enb nbias vmcm vicm vocm bias
xlo VDD VSS eni enb nbias T0 T1 T2 T3 T4 T5 lo_a lo_b lo_path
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
.ends watnap

overlap: break-before-make at the real switch gates, bias, lo path and mixer core
* the lo path is the top level's own (lo_path in spice/watnap.spice, with its
* wiring), so that this bench follows every change to the ring, dac and buffer
* code 32: mid code, where the reworked lo path puts the band; at ff it runs
* the ring fast and its edges are shortest against the final drivers' margin
* hand calculation, ff: the final drivers cross at 0.56 v against a 0.72 v
* switch threshold with an ideal lo (core bench), and a gate edge moves
* about 45 mv/ps, so the nominal margin is some 4 ps of dead time a hand-over;
* any skew or duty error between loa and lob over about 4 ps shows as overlap
* first runs: 6.8 ps of dead time at ff, 39.8 ps at ss, but 0.7 ps of overlap
* at tt, where loa and lob are 47.7 and 48.0% high and so both low at once;
* in mismatch the buffer's duty spreads 2.1% (15 ps) and 13 of 40 ff samples
* overlap (doc/design-notes.md, lo_buffer)
.include spice/watnap.spice

VDD VDD 0 {vdd}
* enabled from the operating point, so that the bias and the dac's gate line
* are settled from the start; the ring is kicked off from unequal phases
VEN EN 0 {vdd}
IIB VDD IBIAS 20u
XBIAS VDD 0 EN IBIAS ENI ENB NBIAS VMCM VICM VOCM bias
* code 32 through 1 kohm a bit
RT0 0 T0 1k
RT1 0 T1 1k
RT2 0 T2 1k
RT3 0 T3 1k
RT4 0 T4 1k
RT5 VDD T5 1k
XLO VDD 0 ENI ENB NBIAS T0 T1 T2 T3 T4 T5 LOA LOB lo_path
* rf and if terminals at the switch common mode, through an ideal buffer:
* in the macro they sit on c_l and the rf coupling capacitors, and the bare
* follower node swings from -0.12 to 0.40 v with the gate kickback at ff
EMCM SW 0 VMCM 0 1
XMIXER VDD 0 LOA LOB SW SW SW SW mixer_core

* switch threshold replica: 100 na x w/l, source at v_mcm
XVTH GTH GTH SW 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=48 nf=8
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W'
IVTH VDD GTH 32u

.ic v(xlo.ring_p)=0 v(xlo.ring_n)={vdd}
* started from the operating point the ring's period settles within 1e-6
* by 8 ns at ff and within 0.01% by 22 ns at ss (scratch, 40 ns records of
* one sample each); the window 22 to 30 ns holds seven to nine lo periods
.save v(xmixer.ga) v(xmixer.gb) v(gth) v(loa) v(lob) v(xlo.ring_p) v(xlo.ring_n)
.control
set num_threads=1
tran 2p 30n 22n 2p
set wr_singlescale
wrdata overlap.txt v(xmixer.ga) v(xmixer.gb) v(gth) v(loa) v(lob) v(xlo.ring_p) v(xlo.ring_n)
.endc
.end

overlap: break-before-make at the real switch gates, bias, lo path, mixer core and its if load
* the lo path is the top level's own (lo_path in spice/watnap.spice, with its
* wiring), so that this bench follows every change to the ring, dac and buffer
* each corner runs at its own band code, the best code that lo_trim finds
* there (tt 1.8 v, ss 1.5 v, ff 1.98 v), since the gate edges and the
* buffer's duty follow the ring's frequency
* hand calculation, ff: the final drivers cross at 0.56 v against a 0.72 v
* switch threshold with an ideal lo (core bench), and a gate edge moves
* about 45 mv/ps, so the nominal margin is some 4 ps of dead time a hand-over;
* any skew or duty error between loa and lob over about 4 ps shows as overlap
.include spice/watnap.spice

.param code = {vdd < 1.65 ? 48 : (vdd < 1.9 ? 26 : 6)}
.param bit0 = {floor(code) - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param bit5 = {floor(code / 32) - 2 * floor(code / 64)}

VDD VDD 0 {vdd}
* enabled from the operating point, so that the bias, the tap and the dac's
* gate line are settled from the start; the ring is kicked off from unequal phases
VEN EN 0 {vdd}
IIB VDD IBIAS 20u
XBIAS VDD 0 EN IBIAS ENI ENB NBIAS VMCM VICM VOCM bias
* trim word through 1 kohm a bit
VT0 TS0 0 {vdd * bit0}
VT1 TS1 0 {vdd * bit1}
VT2 TS2 0 {vdd * bit2}
VT3 TS3 0 {vdd * bit3}
VT4 TS4 0 {vdd * bit4}
VT5 TS5 0 {vdd * bit5}
RT0 TS0 T0 1k
RT1 TS1 T1 1k
RT2 TS2 T2 1k
RT3 TS3 T3 1k
RT4 TS4 T4 1k
RT5 TS5 T5 1k
XLO VDD 0 ENI ENB NBIAS T0 T1 T2 T3 T4 T5 LOA LOB lo_path

* the 100 ohm source through the board's coupling capacitors, no tone
RSP SRCP 0 50
RSN SRCN 0 50
CCP SRCP RFP 22p
CCN SRCN RFN 22p
XMIXER VDD 0 LOA LOB RFP RFN MIXP MIXN mixer_core
XLOAD 0 MIXP MIXN VMCM if_load
* if amplifier's input, next stage estimate
CIFP MIXP 0 0.3p
CIFN MIXN 0 0.3p

* switch threshold replica: a switch's size (36 um, nf 8) at 100 na x w/l,
* source on the tap
XVTH GTH GTH VMCM 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=8
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W'
IVTH VDD GTH 24u

.ic v(xlo.ring_p)=0 v(xlo.ring_n)={vdd}
* started from the operating point the ring's period settles within 1e-6
* by 8 ns at ff and within 0.01% by 22 ns at ss (scratch, 40 ns records of
* one sample each); the window 22 to 30 ns holds seven to nine lo periods
.meas tran band_code param='code'
.save v(xmixer.ga) v(xmixer.gb) v(gth) v(loa) v(lob) v(xlo.ring_p) v(xlo.ring_n)
.control
set num_threads=1
tran 2p 30n 22n 2p
set wr_singlescale
wrdata overlap.txt v(xmixer.ga) v(xmixer.gb) v(gth) v(loa) v(lob) v(xlo.ring_p) v(xlo.ring_n)
.endc
.end

watnap lo settling after a trim step in a running ring
* the ring subset of lo_trim (bias, dac, ring, buffer, mixer core as the
* load) with its trim word stepped as the search steps it: code 32 from
* enable (the search's first trial), 32 to 16 at 500 ns (the largest
* downward bisection step, the dac's bit 5 off and bit 4 on), 16 to 48 at
* 1100 ns (32 codes up, more than any step the search makes). Each bit
* comes from a cmos register through 1 kohm with a 100 ps edge, as in
* lo_trim. The post script reads the switch gate's period by period.
* Hand estimate: the dac output (idac) sees about 10 fF of wire plus the
* ring's mirror gates (a few tens of fF) and is driven by tens of uA, so
* its own slew is under a nanosecond; the slow part is the nbias line and
* the mirror's gate node inside the dac, a few hundred fF through a node
* resistance of 1/gm (about 10 kohm at 20 uA): tau of a few ns, so the
* frequency should settle to 0.1% within 20 to 50 ns, far inside 1 us.

.include spice/watnap.spice

VDD VDD 0 {vdd}
VEN EN 0 PWL(0 0 0.5n 0 0.6n {vdd})
IIB VDD IBIAS PWL(0 0 0.5n 0 0.6n 20u)
XBIAS VDD 0 EN IBIAS ENI ENB NBIAS VMCM VICM VOCM bias
* code 32: bit 5 only; 16: bit 4 only; 48: bits 5 and 4
VT0 TS0 0 0
VT1 TS1 0 0
VT2 TS2 0 0
VT3 TS3 0 0
VT4 TS4 0 PWL(0 0 500n 0 500.1n {vdd})
VT5 TS5 0 PWL(0 {vdd} 500n {vdd} 500.1n 0 1100n 0 1100.1n {vdd})
RT0 TS0 T0 1k
RT1 TS1 T1 1k
RT2 TS2 T2 1k
RT3 TS3 T3 1k
RT4 TS4 T4 1k
RT5 TS5 T5 1k
XLO VDD 0 ENI ENB NBIAS T0 T1 T2 T3 T4 T5 LOA LOB lo_path
* rf and if terminals at the switch common mode
XMIXER VDD 0 LOA LOB VMCM VMCM VMCM VMCM mixer_core
.save v(xmixer.ga)
.control
set num_threads=1
tran 4p 1700n 0 4p
wrdata lo_settle.txt v(xmixer.ga)
let settle_points = length(time)
echo settle_points = $&settle_points
.endc
.end

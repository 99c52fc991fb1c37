lo_prescaler: ring at code 63 into the divide-by-8 on the search's switched rail
* bias, lo path and mixer core as the lo's load, the header opened by en and
* cal, and the code mux set to 63 by stand-ins for the logic's outputs; the
* trim pins are held at 0, so code 63 reaches the dac only through the mux
* hand calculation: code 63 runs the ring at 985 to 1511 mhz over the six
* corner pairs (lo_trim), so the prescaler gives 123 to 189 mhz; the rail
* carries the prescaler's 60 ua and the logic's 150 ua through 31 ohm at ss,
* -40 c, about 7 mv of drop
.include spice/watnap.spice

VDD VDD 0 {vdd}
* en and cal from the radio's cmos outputs through 100 ohm: the receiver is
* on from the operating point, as the radio enables it before a search, and
* cal rises at 0.5 ns with a 100 ps edge; the ring is kicked from unequal phases
VEN ENS 0 {vdd}
REN ENS EN 100
VCAL CALS 0 PWL(0 0 0.5n 0 0.6n {vdd})
RCAL CALS CAL 100
IIB VDD IBIAS 20u
XBIAS VDD 0 EN IBIAS ENI ENB NBIAS VMCM VICM VOCM bias
RT0 0 T0 1k
RT1 0 T1 1k
RT2 0 T2 1k
RT3 0 T3 1k
RT4 0 T4 1k
RT5 0 T5 1k

* the logic's outputs: code 63 once its rail is up, done low, through 2 kohm
* each (a sky130hd buf_1 at ss); its average current of about 150 ua as 12
* kohm on the rail, beside its leakage
VSRC SRC 0 PWL(0 0 2n 0 2.2n {vdd})
RS0 SRC S0 2k
RS1 SRC S1 2k
RS2 SRC S2 2k
RS3 SRC S3 2k
RS4 SRC S4 2k
RS5 SRC S5 2k
RSD 0 SDONE 2k
RLOGIC VDDS 0 12k
RLEAK VDDS 0 1.95meg
CLODIV LODIV 0 2f
XSUP VDD 0 EN CAL T0 T1 T2 T3 T4 T5 S0 S1 S2 S3 S4 S5 SDONE VDDS RSTN
+ D0 D1 D2 D3 D4 D5 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CAL_DONE search_supply
CC0 CODE0 0 0.5p
CC1 CODE1 0 0.5p
CC2 CODE2 0 0.5p
CC3 CODE3 0 0.5p
CC4 CODE4 0 0.5p
CC5 CODE5 0 0.5p
CCD CAL_DONE 0 0.5p

XLO VDD 0 ENI ENB NBIAS D0 D1 D2 D3 D4 D5 LOA LOB lo_path
* rf and if terminals at the switch common mode, as in lo_trim
XMIXER VDD 0 LOA LOB VMCM VMCM VMCM VMCM mixer_core
XPRESC VDDS 0 LOA LOB LODIV lo_prescaler
* the top level's wire from the prescaler to the logic
CWIRE LODIV 0 10f

.ic v(xlo.ring_p)=0 v(xlo.ring_n)={vdd}
.save v(loa) v(lodiv) v(vdds) v(rstn) v(vdd) v(cal) v(d5) v(code5)
.control
set num_threads=1
tran 5p 70n 0 5p
let drop = v(vdd) - v(vdds)
let drop_max = -1
meas tran drop_avg avg drop from=25n to=70n
meas tran drop_max max drop from=25n to=70n
if drop_max < 0
  echo lo_prescaler: no header drop measured
  quit 1
end
let header_drop_mv = drop_avg * 1000
let header_drop_peak_mv = drop_max * 1000
echo header_drop_mv = $&header_drop_mv
echo header_drop_peak_mv = $&header_drop_peak_mv
set wr_singlescale
wrdata lo_prescaler.txt v(loa) v(lodiv) v(vdds) v(rstn) v(cal) v(d5) v(code5)
.endc
.end

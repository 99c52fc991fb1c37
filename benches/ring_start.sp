ring_start: the lo from power-down to its first full-swing period at the switch gate, code 0
* bias, lo path and mixer core from the power-down operating point, no
* initial condition: only the drawn circuit and its mismatch decide which way
* the parked ring falls; code 0 has the weakest starved inverters against
* their latches (ff, -40 c) and the slowest growth (tt and ss, 85 c)
.include spice/watnap.spice

VDD VDD 0 {vdd}
VEN EN 0 PWL(0 0 2n 0 2.1n {vdd})
IIB VDD IBIAS PWL(0 0 2n 0 2.1n 20u)
XBIAS VDD 0 EN IBIAS ENI ENB NBIAS VMCM VICM VOCM bias
* code 0 through 1 kohm a bit
RT0 0 T0 1k
RT1 0 T1 1k
RT2 0 T2 1k
RT3 0 T3 1k
RT4 0 T4 1k
RT5 0 T5 1k
XLO VDD 0 ENI ENB NBIAS T0 T1 T2 T3 T4 T5 LOA LOB lo_path
* rf and if terminals at the switch common mode
XMIXER VDD 0 LOA LOB VMCM VMCM VMCM VMCM mixer_core
.save v(xmixer.ga)
.control
set num_threads=1
tran 10p 56n 0 10p
set wr_singlescale
wrdata ring_start.txt v(xmixer.ga)
.endc
.end

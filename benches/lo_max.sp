lo_max: ring at code 63 through buffer and mixer core, frequency at the switch gate
.include spice/watnap.spice

VDD VDD 0 {vdd}
VHALF HALF 0 {vdd/2}
* enabled from the operating point and the ring kicked from unequal phases;
* the start from power-down is ring_start's
VEN EN 0 {vdd}
IIB VDD IBIAS 20u
XBIAS VDD 0 EN IBIAS ENI ENB NBIAS VMCM VICM VOCM bias
* code 63 through 1 kohm a bit
RT0 VDD T0 1k
RT1 VDD T1 1k
RT2 VDD T2 1k
RT3 VDD T3 1k
RT4 VDD T4 1k
RT5 VDD T5 1k
XLO VDD 0 ENI ENB NBIAS T0 T1 T2 T3 T4 T5 LOA LOB lo_path
* rf and if terminals at the switch common mode
XMIXER VDD 0 LOA LOB VMCM VMCM VMCM VMCM mixer_core
.ic v(xlo.ring_p)=0 v(xlo.ring_n)={vdd}
.save v(xmixer.ga) v(xmixer.gb) v(half)
.control
set num_threads=1
tran 4p 45n 0 4p
let half = v(half)[0]
let t1 = -1
let t2 = -1
let t3 = -1
meas tran t1 when v(xmixer.ga)=$&half rise=1 td=20n
meas tran t2 when v(xmixer.ga)=$&half rise=11 td=20n
meas tran t3 when v(xmixer.ga)=$&half rise=21 td=20n
* no figure unless twenty steady periods were found
if t1 > 0 & t2 > t1 & t3 > t2
  let early = t2 - t1
  let late = t3 - t2
  if abs(early - late) < 0.01 * late
    let f_max_mhz = 20 / (t3 - t1) / 1e6
    echo f_max_mhz = $&f_max_mhz
  else
    echo lo_max: period drifts in the window
    quit 1
  end
else
  echo lo_max: no steady oscillation at the switch gate
  quit 1
end
.endc
.end

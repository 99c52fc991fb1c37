watnap wake-up from EN
* EN and the bench bias current rise at 100 ns, code 0, RF coupling capacitors
* discharged by the power-down state; the post script reads the waveforms

.include spice/watnap.spice

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 100n 0 101n {vdd})
ibias vdd ibias pwl(0 0 100n 0 101n 20u)
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
rsp srcp 0 50
rsn srcn 0 50
ccp srcp rfp 22p
ccn srcn rfn 22p
cifp ifp 0 0.5p
cifn ifn 0 0.5p
xdut vdd 0 en ibias t0 t1 t2 t3 t4 t5 rfp rfn ifp ifn watnap

.save v(ifp) v(ifn) v(xdut.vmcm) v(xdut.xcore.ga)
.tran 5p 2u 0 20p
.control
set num_threads=1
run
wrdata wake.txt v(xdut.vmcm) v(ifp) v(ifn) v(xdut.xcore.ga)
let wake_points = length(time)
echo wake_points = $&wake_points
.endc
.end

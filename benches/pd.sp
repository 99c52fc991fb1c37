watnap power-down supply current
* EN low, bench bias current gated off, trim word at full scale, RF source and
* its coupling capacitors in place, IF outputs loaded

.include spice/watnap.spice

vdd vdd 0 {vdd}
ven en 0 0
ibias vdd ibias 0
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 {vdd}
vt5 t5 0 {vdd}
rsp srcp 0 50
rsn srcn 0 50
ccp srcp rfp 22p
ccn srcn rfn 22p
cifp ifp 0 0.5p
cifn ifn 0 0.5p
xdut vdd 0 en ibias t0 t1 t2 t3 t4 t5 rfp rfn ifp ifn watnap

.save i(vdd)
.tran 0.5n 300n
.control
set num_threads=1
run
meas tran i_avg avg i(vdd) from=200n to=300n
if i_avg eq 0
  echo pd: no supply current measured
  quit 1
end
let i_vdd_ua = -i_avg * 1e6
echo i_vdd_ua = $&i_vdd_ua
.endc
.end

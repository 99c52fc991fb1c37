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
* cal low from the radio; its 32 mhz reference left running through 100 ohm
* with 1 ns edges, the worse case, as it reaches only the unpowered logic's
* clock input; the search's outputs loaded as pins
rcal cal 0 100
vrefclk refsrc 0 pulse(0 {vdd} 2n 1n 1n 14.625n 31.25n)
rrefclk refsrc refclk 100
cdone cal_done 0 0.5p
ccode0 code0 0 0.5p
ccode1 code1 0 0.5p
ccode2 code2 0 0.5p
ccode3 code3 0 0.5p
ccode4 code4 0 0.5p
ccode5 code5 0 0.5p
xdut vdd 0 en ibias t0 t1 t2 t3 t4 t5 rfp rfn ifp ifn
+ refclk cal cal_done code0 code1 code2 code3 code4 code5 watnap

.save i(vdd) v(xdut.vdds) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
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
* the search's rail and its clamped outputs while the header is off
let rail = -1
meas tran rail avg v(xdut.vdds) from=200n to=300n
if rail < 0
  echo pd: no switched rail measured
  quit 1
end
let rail_mv = rail * 1000
echo rail_mv = $&rail_mv
let pins = vecmax(v(cal_done))
let pins = max(pins, vecmax(v(code0)))
let pins = max(pins, vecmax(v(code1)))
let pins = max(pins, vecmax(v(code2)))
let pins = max(pins, vecmax(v(code3)))
let pins = max(pins, vecmax(v(code4)))
let pins = max(pins, vecmax(v(code5)))
let clamp_max_mv = pins * 1000
echo clamp_max_mv = $&clamp_max_mv
.endc
.end

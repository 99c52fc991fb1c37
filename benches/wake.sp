watnap wake-up from EN, at both ends of the trim code
* EN and the bench bias current rise at 100 ns, RF coupling capacitors
* discharged by the power-down state; one transient at code 0, the slowest
* ring and dac current, then one at code 63, the fastest ring and the largest
* starving current to settle; the post script reads both and reports the worse

.include spice/watnap.spice

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 100n 0 101n {vdd})
ibias vdd ibias pwl(0 0 100n 0 101n 20u)
* every trim bit from one source: 0 v for code 0, vdd for code 63
vcode code 0 0
rsp srcp 0 50
rsn srcn 0 50
ccp srcp rfp 22p
ccn srcn rfn 22p
cifp ifp 0 0.5p
cifn ifn 0 0.5p
* cal low: the radio wakes the receiver with its stored code; its 32 mhz
* reference runs through 100 ohm with 1 ns edges; the search's outputs
* loaded as pins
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
xdut vdd 0 en ibias code code code code code code rfp rfn ifp ifn
+ refclk cal cal_done code0 code1 code2 code3 code4 code5 watnap

.save v(vdd) v(ifp) v(ifn) v(xdut.vmcm) v(xdut.xcore.ga)
.control
set num_threads=1
tran 5p 2u 0 20p
wrdata wake_code0.txt v(xdut.vmcm) v(ifp) v(ifn) v(xdut.xcore.ga)
let wake_points_code0 = length(time)
echo wake_points_code0 = $&wake_points_code0
let supply = v(vdd)
let high = supply[0]
alter vcode dc = $&high
tran 5p 2u 0 20p
wrdata wake_code63.txt v(xdut.vmcm) v(ifp) v(ifn) v(xdut.xcore.ga)
let wake_points_code63 = length(time)
echo wake_points_code63 = $&wake_points_code63
.endc
.end

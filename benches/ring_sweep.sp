watnap ring frequency against starving current
* the lo_path level laid out flat, with an ammeter between the dac and the
* ring and a bench source beside the dac; codes 55 and 63 give the slope
* d ln f / d ln i at code 63, then the bench source walks the current

.include spice/watnap.spice

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})
iib vdd ibias pwl(0 0 0.5n 0 0.6n 20u)
xbias vdd 0 en ibias eni enb nbias vmcm vicm vocm bias
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 {vdd}
vt5 t5 0 {vdd}
xdac vdd 0 eni enb nbias t0 t1 t2 t3 t4 t5 dac_out lo_trim_dac
vmeter idac dac_out 0
isweep idac 0 0
xring vdd 0 eni enb idac ring_p ring_n lo_ring
xbuffer vdd 0 enb ring_p ring_n loa lob lo_buffer
cwire_ring_p ring_p 0 1f
cwire_ring_n ring_n 0 1f
cwire_lo_a loa 0 6f
cwire_lo_b lob 0 6f
cwire_idac idac 0 10f
xmixer vdd 0 loa lob vmcm vmcm vmcm vmcm mixer_core
.save v(xmixer.ga) v(half) i(vmeter)

.control
set num_threads=1
let f63 = -1
let i63 = -1
let f55 = -1
let i55 = -1

* one run: frequency over 20 periods from 60 ns, starving current averaged alike
tran 4p 100n 0 4p
let half = v(half)[0]
let t1 = -1
let t2 = -1
meas tran t1 when v(xmixer.ga)=$&half rise=1 td=60n
meas tran t2 when v(xmixer.ga)=$&half rise=21 td=60n
meas tran idc avg i(vmeter) from=60n to=100n
if t1 > 0 & t2 > t1
  let f63 = 20 / (t2 - t1) / 1e6
  let i63 = idc * 1e6
else
  echo ring_sweep: no oscillation at code 63
  quit 1
end

alter vt3 dc = 0
tran 4p 100n 0 4p
let half = v(half)[0]
let t1 = -1
let t2 = -1
meas tran t1 when v(xmixer.ga)=$&half rise=1 td=60n
meas tran t2 when v(xmixer.ga)=$&half rise=21 td=60n
meas tran idc avg i(vmeter) from=60n to=100n
if t1 > 0 & t2 > t1
  let f55 = 20 / (t2 - t1) / 1e6
  let i55 = idc * 1e6
else
  echo ring_sweep: no oscillation at code 55
  quit 1
end
let slope_code63 = ln(f63 / f55) / ln(i63 / i55)
echo code 63: $&i63 ua, $&f63 mhz
echo code 55: $&i55 ua, $&f55 mhz
echo f_code63_mhz = $&f63
echo i_code63_ua = $&i63
echo slope_code63 = $&slope_code63

* the walk: code 0 plus the bench source
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
foreach extra 0 10e-6 20e-6 30e-6 40e-6 60e-6 80e-6
  alter isweep dc = $extra
  tran 4p 100n 0 4p
  let half = v(half)[0]
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(xmixer.ga)=$&half rise=1 td=60n
  meas tran t2 when v(xmixer.ga)=$&half rise=21 td=60n
  meas tran idc avg i(vmeter) from=60n to=100n
  let i_total = (idc + $extra) * 1e6
  if t1 > 0 & t2 > t1
    let f_point = 20 / (t2 - t1) / 1e6
    echo sweep: idac $&i_total ua, f $&f_point mhz
  else
    echo ring_sweep: no oscillation at $&i_total ua
    quit 1
  end
end
.endc
.end

watnap trim DAC carry from code 31 to 32, drawn cell into the ring's diode
* (and the halves' own carries, 15 to 16 and 47 to 48)
* NBIAS from the bias block's 4/1 diode on its 20 uA reference; IDAC into the
* ring's own mirror input (11.2/0.35 lvt diode in two fingers of 5.6, its
* 11.2/0.35 branch in two, into the 5.6/0.35 nmos diode in two fingers of 2.8)

vdd vdd 0 {vdd}
ven eni 0 {vdd}
venb enb 0 0
ibias vdd nbias 20u
xref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd ring ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.35 nf=2 ad=1.624 as=3.248 pd=11.78 ps=23.56
xmpb ng ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.35 nf=2 ad=1.624 as=3.248 pd=11.78 ps=23.56
xmnd ng ng 0 0 sky130_fd_pr__nfet_01v8 w=5.6 l=0.35 nf=2 ad=0.812 as=1.624 pd=6.18 ps=12.36
vidac ring idac 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
xdac vdd 0 eni enb nbias t0 t1 t2 t3 t4 t5 idac lo_trim_dac

.control
set num_threads=1
let high = -1
let i0 = -1
let i15 = -1
let i16 = -1
let i31 = -1
let i32 = -1
let i47 = -1
let i48 = -1
let i63 = -1
* codes 0, 15, 31, 16, 48, 63, 47, 32: each at least 15 codes from the one
* before, so that a code not solved (its value left over) fails the order below
op
let i0 = i(vidac)
let high = v(vdd)
alter vt0 dc = $&high
alter vt1 dc = $&high
alter vt2 dc = $&high
alter vt3 dc = $&high
op
let i15 = i(vidac)
alter vt4 dc = $&high
op
let i31 = i(vidac)
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
op
let i16 = i(vidac)
alter vt5 dc = $&high
op
let i48 = i(vidac)
alter vt0 dc = $&high
alter vt1 dc = $&high
alter vt2 dc = $&high
alter vt3 dc = $&high
op
let i63 = i(vidac)
alter vt4 dc = 0
op
let i47 = i(vidac)
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
op
let i32 = i(vidac)
* every code must have been solved, and the span must be positive
if i0 > 0 & i15 > i0 & i31 > i15 & i16 < i31 & i16 > i0 & i48 > i16 & i63 > i48 & i47 < i63 & i32 < i47 & i32 > i16
  let lsb = (i63 - i0) / 63
  let step_lsb = (i32 - i31) / lsb
  let step15_lsb = (i16 - i15) / lsb
  let step47_lsb = (i48 - i47) / lsb
  let i_code0_ua = i0 * 1e6
  let i_code15_ua = i15 * 1e6
  let i_code16_ua = i16 * 1e6
  let i_code31_ua = i31 * 1e6
  let i_code32_ua = i32 * 1e6
  let i_code47_ua = i47 * 1e6
  let i_code48_ua = i48 * 1e6
  let i_code63_ua = i63 * 1e6
  let lsb_ua = lsb * 1e6
  echo i_code0_ua = $&i_code0_ua
  echo i_code15_ua = $&i_code15_ua
  echo i_code16_ua = $&i_code16_ua
  echo i_code31_ua = $&i_code31_ua
  echo i_code32_ua = $&i_code32_ua
  echo i_code47_ua = $&i_code47_ua
  echo i_code48_ua = $&i_code48_ua
  echo i_code63_ua = $&i_code63_ua
  echo lsb_ua = $&lsb_ua
  echo step_lsb = $&step_lsb
  echo step15_lsb = $&step15_lsb
  echo step47_lsb = $&step47_lsb
else
  echo dac_carry: a code was not solved or the span is not positive
  quit 1
end
.endc
.end

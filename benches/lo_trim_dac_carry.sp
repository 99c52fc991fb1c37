watnap trim DAC carry from code 31 to 32, drawn cell into the ring's diode
* NBIAS from the bias block's 4/1 diode on its 20 uA reference; IDAC into the
* ring's own mirror input (16/0.5 lvt diode, its 4/0.5 branch and the 2/0.5 nmos diode)

vdd vdd 0 {vdd}
ven eni 0 {vdd}
venb enb 0 0
ibias vdd nbias 20u
xref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd ring ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpb ng ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd ng ng 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
let i31 = -1
let i32 = -1
let i63 = -1
op
let i0 = i(vidac)
let high = v(vdd)
alter vt0 dc = $&high
alter vt1 dc = $&high
alter vt2 dc = $&high
alter vt3 dc = $&high
alter vt4 dc = $&high
op
let i31 = i(vidac)
alter vt5 dc = $&high
op
let i63 = i(vidac)
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
op
let i32 = i(vidac)
* every code must have been solved, and the span must be positive
if i0 > 0 & i31 > i0 & i63 > i32 & i32 > 0
  let lsb = (i63 - i0) / 63
  let step_lsb = (i32 - i31) / lsb
  let i_code0_ua = i0 * 1e6
  let i_code31_ua = i31 * 1e6
  let i_code32_ua = i32 * 1e6
  let i_code63_ua = i63 * 1e6
  let lsb_ua = lsb * 1e6
  echo i_code0_ua = $&i_code0_ua
  echo i_code31_ua = $&i_code31_ua
  echo i_code32_ua = $&i_code32_ua
  echo i_code63_ua = $&i_code63_ua
  echo lsb_ua = $&lsb_ua
  echo step_lsb = $&step_lsb
else
  echo dac_carry: a code was not solved or the span is not positive
  quit 1
end
.endc
.end

lo_ring_freq: ring alone at the dac's full-scale current, buffer inputs as load

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
* enables through 1 kohm with 100 ps edges, released at 1 ns
ven en_s 0 pwl(0 0 1n 0 1.1n {vdd})
venb enb_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
ren en_s eni 1k
renb enb_s enb 1k
* 18.2 ua into an nfet diode, mirrored 1:3 to sink 54.6 ua (the dac's code 63 at tt)
* from idac; the ring's mirrors (2 fingers in the diode, 10 a stage) make it
* 5 x 54.6 = 273 ua a rail
iref vdd nref 18.2u
xmr nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xms idac_m nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=3
* the dac's switch path to the pin
rsw idac_m idac 300
xring vdd 0 eni enb idac outp outn lo_ring
* next stage: the lo buffer's first inverters and 1 ff of top-level wire
xnp p1 outp 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xpp p1 outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xnn n1 outn 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xpn n1 outn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
cwp outp 0 1f
cwn outn 0 1f
.save v(outp) v(outn) v(half)

.control
set num_threads=1
tran 2p 90n 0 2p
let half = v(half)[0]
let t1 = -1
let t2 = -1
let t3 = -1
let th = -1
let tf = -1
meas tran t1 when v(outp)=$&half rise=1 td=30n
meas tran t2 when v(outp)=$&half rise=11 td=30n
meas tran t3 when v(outp)=$&half rise=21 td=30n
meas tran tf when v(outp)=$&half fall=1 td=$&t1
if t1 > 0 & t2 > t1 & t3 > t2 & tf > t1
  let early = t2 - t1
  let late = t3 - t2
  if abs(early - late) < 0.01 * late
    let f_mhz = 20 / (t3 - t1) / 1e6
    let duty_pct = 100 * (tf - t1) * 20 / (t3 - t1)
    echo f_mhz = $&f_mhz
    echo duty_pct = $&duty_pct
  else
    echo lo_ring_freq: period drifts in the window
    quit 1
  end
else
  echo lo_ring_freq: no steady oscillation on outp
  quit 1
end
.endc
.end

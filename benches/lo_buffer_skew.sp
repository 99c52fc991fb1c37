lo buffer alone, ring-like 915 MHz drive, mixer core's final inverters as load

.param tper={1/915e6} tedge=150p rsrc=1k cwire=6f cdrn=30f
.csparam tper={1/915e6}
.csparam vh={vdd/2}

xdut vdd 0 enb inp inn outp outn lo_buffer
vdd vdd 0 {vdd}
venb enb 0 0

* ring outputs: 0 to vdd, 150 ps ramps (120 ps 10-90%), about 1 kohm each
vinp inp_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
vinn inn_src 0 pulse({vdd} 0 0 {tedge} {tedge} {tper/2-tedge} {tper})
rinp inp_src inp {rsrc}
rinn inn_src inn {rsrc}

* final inverters of the mixer core, drains into 30 fF, and 6 fF of wire on each output
xlnp dp outp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=21 nf=4
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xlpp dp outp vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=27 nf=4
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xlnn dn outn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=21 nf=4
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xlpn dn outn vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=27 nf=4
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
cdp dp 0 {cdrn}
cdn dn 0 {cdrn}
cwp outp 0 {cwire}
cwn outn 0 {cwire}

.save v(inp) v(inn) v(outp) v(outn)
.tran 1p {13*tper}

.control
set num_threads=1
run
* periods 4 to 11, one spare at the end; inp rises at k tper and falls at k tper + tper/2
let sr = 0
let sf = 0
let duty = 0
let n = 0
let k = 4
while k < 12
  let td1 = k * tper
  let td2 = td1 + tper / 2
  let tpr = -1
  let tnf = -1
  let tpf = -1
  let tnr = -1
  meas tran tpr when v(outp)=$&vh rise=1 td=$&td1
  meas tran tnf when v(outn)=$&vh fall=1 td=$&td1
  meas tran tpf when v(outp)=$&vh fall=1 td=$&td2
  meas tran tnr when v(outn)=$&vh rise=1 td=$&td2
  if tpr < 0 or tnf < 0 or tpf < 0 or tnr < 0
    echo measure failed in period $&k
    quit 1
  end
  let sr = sr + tpr - tnf
  let sf = sf + tpf - tnr
  let duty = duty + (tpf - tpr) / tper
  let n = n + 1
  let k = k + 1
end
* edge pairs: outp rising less outn falling, outp falling less outn rising
let pair_rise_ps = sr / n * 1e12
let pair_fall_ps = sf / n * 1e12
let pair_skew_ps = pair_rise_ps
if abs(pair_fall_ps) > abs(pair_rise_ps)
  let pair_skew_ps = pair_fall_ps
end
* their mean cancels the rise-fall offset that both chains share (21 ps on the
* schematic at tt) and leaves the skew between the phases
let skew_ps = (pair_rise_ps + pair_fall_ps) / 2
let skew_abs_ps = abs(skew_ps)
let duty_pct = duty / n * 100
print pair_rise_ps pair_fall_ps pair_skew_ps
print skew_ps skew_abs_ps duty_pct
quit 0
.endc
.end

mixer core with its if load, bench lo at 915 MHz, 100 ohm rf source

.param tper={1/915e6} tedge=50p frf=925e6 emf=10m vmcm=0.25

xcore vdd 0 loa lob rfp rfn ifp ifn mixer_core
xload 0 ifp ifn vmcm if_load
vdd vdd 0 {vdd}

* lo driver, 200 ohm output
vloa loa_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
vlob lob_src 0 pulse(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
rloa loa_src loa 200
rlob lob_src lob 200

* common mode from the bias follower, 1.5 kohm output
vmcm mcm_src 0 {vmcm}
rmcm mcm_src vmcm 1.5k

* rf source, 100 ohm differential, board coupling capacitors
vemfp emfp 0 sin(0 {emf/2} {frf})
vemfn emfn 0 sin(0 {emf/2} {frf} 0 0 180)
rsp emfp srcp 50
rsn emfn srcn 50
cboardp srcp pinp 22p
cboardn srcn pinn 22p
vportp pinp rfp 0
vportn pinn rfn 0

* if amplifier input, next stage estimate
cifp ifp 0 0.3p
cifn ifn 0 0.3p

* load resistance at this corner, dc test current
xrload 0 rtp rtn rtm if_load
vrtm rtm 0 {vmcm}
irtest rtn rtp 100u

* switch threshold replica: 100 nA x W/L, source at v_mcm
xvth gth gth vth_src 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=48 nf=8
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
+ nrd='0.29/W' nrs='0.29/W'
vrep rep 0 {vdd}
ivth rep gth 32u
vvth vth_src 0 {vmcm}

.save v(emfp) v(emfn) v(rfp) v(rfn) i(vportp) i(vportn) v(ifp) v(ifn)
+ v(xcore.ga) v(xcore.gb) v(rtp) v(rtn) v(gth) i(vdd)
.tran 5p 700n 300n 5p

.control
set num_threads=1
run
linearize
let emf = v(emfp) - v(emfn)
let v_port = v(rfp) - v(rfn)
let i_port = (i(vportp) - i(vportn)) / 2
let v_if = v(ifp) - v(ifn)
let r_load = (v(rtp) - v(rtn)) / 100u
let gate_a = v(xcore.ga)
let gate_b = v(xcore.gb)
let v_threshold = v(gth)
let i_supply = -i(vdd)
set wr_singlescale
wrdata core.dat emf v_port i_port v_if r_load gate_a gate_b v_threshold i_supply
.endc
.end

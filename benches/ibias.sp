watnap ibias: pin compliance against a pmos mirror source
* hand calculation: the pin is the bias diode's v_gs, a 4/1 nfet at 5 ua/um
* with nothing in series, 0.78 v at tt, so the headroom is about 1.0 v at tt;
* at ss, 1.5 v, -40 c the threshold rises by about 0.2 v and the pin sits near
* 1.0 v, 0.5 v under vdd. The 10/1 pfet source at 2 ua/um needs v_sg about
* 0.75 v and some 0.2 v of v_sd to stay saturated, so it keeps its current to
* within its output conductance: the reference diode has v_sd = v_sg and the
* output the headroom, a few tenths of a volt less, about 1% low at ss
* first run: the pin is 0.82 v at ss, -40 c, not 1.0 v (headroom 0.68 v): at
* l = 1 um the slow threshold rises little and the cold mobility offsets the
* cold threshold; the source delivers 1.9% low there, 0.8% low at tt

vdd vdd 0 {vdd}
ven en 0 {vdd}

* bench source: 20 ua reference copied 1:1 by a 10/1 pfet mirror
iref ref 0 20u
xmref ref ref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xmout out ref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
vsense out ibias 0

xbias vdd 0 en ibias eni enb nbias vmcm vicm vocm bias

.control
set num_threads=1
op
let headroom = v(vdd) - v(ibias)
let delivered = i(vsense)
let headroom_v = headroom
let i_delivered_ua = delivered * 1e6
if i_delivered_ua le 0
  echo ibias: no current into the pin
  quit 1
end
* error against the 20 ua reference that the mirror copies
let i_error_pct = (i_delivered_ua - 20) / 20 * 100
echo headroom_v = $&headroom_v
echo i_delivered_ua = $&i_delivered_ua
echo i_error_pct = $&i_error_pct
.endc
.end

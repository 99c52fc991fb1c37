if amplifier with its bias, small-signal response and supply current

* mixer if nets: 72 ohm a side, dc at the tap voltage from bias
vdd vdd 0 {vdd}
ven en 0 {vdd}
ibias vdd ibias 20u
xbias vdd 0 en ibias eni enb nbias vmcm vicm vocm bias
vsourcep sourcep vmcm dc 0 ac 0.5
vsourcen sourcen vmcm dc 0 ac 0.5 180
rsourcep sourcep inp 72
rsourcen sourcen inn 72

vamp vdd supply 0
xamp supply 0 eni enb nbias vicm vocm inp inn outp outn if_amp
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.save v(inp) v(inn) v(outp) v(outn) v(xamp.gatep) v(xamp.gaten) i(vamp)

.control
set num_threads=1

* supply current from a transient, not from the operating point alone
tran 5n 2u
let i_avg = -999
meas tran i_avg avg i(vamp) from=1u to=2u
let i_amp_ua = i_avg * 1e6
if i_amp_ua le 0
  echo ifamp: no supply current
  quit 1
end
set supply_current = $&i_amp_ua

ac dec 50 10k 1g
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
let gate = v(xamp.gatep) - v(xamp.gaten)
let amplifier = db(output / gate)
let gain = db(output / input)
let coupling = db(gate / input)

* amplifier gain from its gates at 10 kHz, where the output pole has no effect
let low_gain = -999
meas ac low_gain find amplifier at=10k
let if_gain = -999
meas ac if_gain find gain at=10meg
let coupling_max = -999
meas ac coupling_max max coupling
if low_gain eq -999 or if_gain eq -999 or coupling_max eq -999
  echo ifamp: a gain measure failed
  quit 1
end

let dc_gain_db = low_gain
let gain_10mhz_db = if_gain
let droop = amplifier - dc_gain_db + 3
let f_3db = -999
meas ac f_3db when droop=0 fall=1
let edge = coupling - coupling_max + 3
let hp_corner = -999
meas ac hp_corner when edge=0 rise=1
if f_3db eq -999 or hp_corner eq -999
  echo ifamp: a corner frequency measure failed
  quit 1
end
let f_3db_mhz = f_3db / 1e6
let hp_corner_mhz = hp_corner / 1e6

echo dc_gain_db = $&dc_gain_db
echo gain_10mhz_db = $&gain_10mhz_db
echo f_3db_mhz = $&f_3db_mhz
echo hp_corner_mhz = $&hp_corner_mhz
echo i_amp_ua = $supply_current
.endc
.end

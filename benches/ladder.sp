HOUND ladder: critical gain and 180 degree frequency of the ladder alone at code 8, node3 loaded by the followers

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrun run 0 {vdd}
.include benches/standin_bias.inc

* code 8
Vt3 trim3 0 {vdd}
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0

* vref from the divider; drive sits at vref in DC as the op-amp holds it, through 1 kohm
Xdiv vdd vss run vref hound_divider
Edrive dsource dac vref 0 1
Vac dac 0 dc 0 ac 1
Rdrive dsource drive 1k
Xladder vdd vss drive node3 vref vbn trim0 trim1 trim2 trim3 hound_ladder

* next stage: the followers, as ip/hound.spice connects them
Xfollow vdd vss ibias run node3 vref vf vr hound_follower
Cwnode3 node3 vss 15f
Cwvf vf vss 20f




.control
ac dec 400 1k 100k
let h = v(node3)/v(drive)
let ph = 180/pi*cph(h)
* the CR ladder leads by 270 degrees (-90) at low frequency and lags past -180 above f180
meas ac f180 when ph=-180 fall=1
let hm = mag(h)
meas ac h180 find hm when ph=-180 fall=1
let critical_gain = 1/h180
let f180_khz = f180/1e3
echo "critical_gain = $&critical_gain"
echo "f180_khz = $&f180_khz"
.endc
.end

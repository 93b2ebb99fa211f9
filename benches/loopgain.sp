HOUND loop gain: whole oscillator loop in AC, broken at drive, at trim codes 0 and 15

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrun run 0 {vdd}
.include benches/standin_bias.inc

* trim code, set by the control section
.param code=0
Vt0 trim0 0 {vdd*(code-2*floor(code/2))}
Vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 trim3 0 {vdd*floor(code/8)}

* the loop as ip/hound.spice connects it, opened between the op-amp output and the ladder
Xdiv vdd vss run vref hound_divider
Xladder vdd vss drive node3 vref vbn run trim0 trim1 trim2 trim3 hound_ladder
Xfollow vdd vss ibias run node3 vref vf vr hound_follower
Xgain vdd vss vf inn dout run hound_gain
Xopamp vdd vss vr inn dout ibias run run hound_opamp
Xout vdd vss dout out ibias run hound_outbuf
Cload out 0 10p
Vinj drive dout dc 0 ac 1

* top-level wire loads
Cwdrive drive vss 40f
Cwnode3 node3 vss 15f
Cwvf vf vss 20f
Cwvr vr vss 20f
Cwinn inn vss 10f

.control
let result = vector(2)
let f180 = vector(2)
let k = 0
while k < 2
  if k = 1
    alterparam code=15
    reset
  end
  ac dec 200 2k 50k
  let g = v(dout)/v(drive)
  let ph = 180/pi*cph(g)
  meas ac fz when ph=0
  let gm = mag(g)
  meas ac gz find gm when ph=0
  let result[k] = gz
  let f180[k] = fz
  let k = k + 1
end
let g0 = result[0]
let g15 = result[1]
let f0 = f180[0]/1e3
let f15 = f180[1]/1e3
echo "gain_code0 = $&g0"
echo "gain_code15 = $&g15"
echo "f180_code0_khz = $&f0"
echo "f180_code15_khz = $&f15"
.endc
.end

HOUND loop gain: whole oscillator loop in AC, broken at drive, at trim codes 0, 1, 14 and 15, and at code 8 over supply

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
Xladder vdd vss drive n1 n2 node3 vref vbn trim0 trim1 trim2 trim3 hound_ladder
Xfollow vdd vss ibias run node3 vref vf vr hound_follower
Xgain vdd vss vf vr inn dout run vss hound_gain
Xopamp vdd vss vr inn dout ibias run run hound_opamp
Xout vdd vss dout out ibias run hound_outbuf
Cload out 0 10p
Vinj drive dout dc 0 ac 1

* hound_quad on n1 and n2 as it sits in the macro, with the detector's 2 pF on each output
Xquad vdd vss ibias run n1 n2 vref d q hound_quad
Cd d vss 2p
Cq q vss 2p

* top-level wire loads
Cwdrive drive vss 40f
Cwnode3 node3 vss 15f
Cwvf vf vss 20f
Cwvr vr vss 20f
Cwinn inn vss 10f

.control
* codes 0, 1, 14 and 15: the gain at both ends, and the end steps against the 1/(32 + code) law (R8)
let codes = vector(4)
let codes[1] = 1
let codes[2] = 14
let codes[3] = 15
let result = vector(4)
let f180 = vector(4)
let fsupply = vector(3)
let supplies = vector(3)
let supplies[0] = 1.62
let supplies[1] = 1.8
let supplies[2] = 1.98
let k = 0
while k < 4
  let c = codes[k]
  alterparam code=$&c
  reset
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
let g15 = result[3]
let f0 = f180[0]/1e3
let f15 = f180[3]/1e3
let s0 = 100*(f180[1]/f180[0] - 1)
let s15 = 100*(f180[3]/f180[2] - 1)
let l0 = 100/32
let l15 = 100/46
echo "gain_code0 = $&g0"
echo "gain_code15 = $&g15"
echo "f180_code0_khz = $&f0"
echo "f180_code15_khz = $&f15"
echo "step_code0_pct = $&s0"
echo "step_code0_law_pct = $&l0"
echo "step_code15_pct = $&s15"
echo "step_code15_law_pct = $&l15"

* supply: the 180 degree frequency at code 8 at 1.62 and 1.98 V against 1.8 V, I_PTAT held by the stand-in
alterparam code=8
let k = 0
while k < 3
  let supply = supplies[k]
  alterparam vdd=$&supply
  reset
  ac dec 200 2k 50k
  let ph = 180/pi*cph(v(dout)/v(drive))
  meas ac fz when ph=0
  let fsupply[k] = fz
  let k = k + 1
end
let dlow = 100*abs(fsupply[0]/fsupply[1] - 1)
let dhigh = 100*abs(fsupply[2]/fsupply[1] - 1)
let dworst = dlow
if dhigh gt dworst
  let dworst = dhigh
end
let f8 = fsupply[1]/1e3
let f8low = fsupply[0]/1e3
let f8high = fsupply[2]/1e3
echo "f180_code8_khz = $&f8"
echo "f180_code8_1v62_khz = $&f8low"
echo "f180_code8_1v98_khz = $&f8high"
echo "f180_supply_pct = $&dworst"
.endc
.end

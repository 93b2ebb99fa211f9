HOUND ladder: critical gain and 180 degree frequency of the ladder alone at code 8, node3, n1 and n2 loaded by their next stages

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrun run 0 {vdd}
.include benches/standin_bias.inc

* trim code, 8 unless the control section steps it
.param code=8
Vt0 trim0 0 {vdd*(code-2*floor(code/2))}
Vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 trim3 0 {vdd*floor(code/8)}

* vref from the divider; drive sits at vref in DC as the op-amp holds it, through 1 kohm
Xdiv vdd vss run vref hound_divider
Edrive dsource dac vref 0 1
Vac dac 0 dc 0 ac 1
Rdrive dsource drive 1k
Xladder vdd vss drive n1 n2 node3 vref vbn trim0 trim1 trim2 trim3 hound_ladder

* next stages: the followers on node3, as ip/hound.spice connects them, and hound_quad on n1 and n2
Xfollow vdd vss ibias run node3 vref vf vr hound_follower
Xquad vdd vss ibias run n1 n2 vref d q hound_quad
Cwnode3 node3 vss 15f
Cwvf vf vss 20f
Cd d vss 2p
Cq q vss 2p

.control
let codes = vector(3)
let k = 0
let c = 8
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

* node and vref voltages against drive at 10 and 15 kHz, at codes 8, 0 and 15, for the model's node admittances
let codes[0] = 8
let codes[1] = 0
let codes[2] = 15
let k = 0
while k < 3
  let c = codes[k]
  alterparam code=$&c
  reset
  ac lin 1 10k 10k
  let x1_re = real(v(n1)/v(drive))
  let x1_im = imag(v(n1)/v(drive))
  let x2_re = real(v(n2)/v(drive))
  let x2_im = imag(v(n2)/v(drive))
  let x3_re = real(v(node3)/v(drive))
  let x3_im = imag(v(node3)/v(drive))
  let xref_re = real(v(vref)/v(drive))
  let xref_im = imag(v(vref)/v(drive))
  echo "x1_10k_re_code$&c = $&x1_re"
  echo "x1_10k_im_code$&c = $&x1_im"
  echo "x2_10k_re_code$&c = $&x2_re"
  echo "x2_10k_im_code$&c = $&x2_im"
  echo "x3_10k_re_code$&c = $&x3_re"
  echo "x3_10k_im_code$&c = $&x3_im"
  echo "xref_10k_re_code$&c = $&xref_re"
  echo "xref_10k_im_code$&c = $&xref_im"
  ac lin 1 15k 15k
  let x1_re = real(v(n1)/v(drive))
  let x1_im = imag(v(n1)/v(drive))
  let x2_re = real(v(n2)/v(drive))
  let x2_im = imag(v(n2)/v(drive))
  let x3_re = real(v(node3)/v(drive))
  let x3_im = imag(v(node3)/v(drive))
  let xref_re = real(v(vref)/v(drive))
  let xref_im = imag(v(vref)/v(drive))
  echo "x1_15k_re_code$&c = $&x1_re"
  echo "x1_15k_im_code$&c = $&x1_im"
  echo "x2_15k_re_code$&c = $&x2_re"
  echo "x2_15k_im_code$&c = $&x2_im"
  echo "x3_15k_re_code$&c = $&x3_re"
  echo "x3_15k_im_code$&c = $&x3_im"
  echo "xref_15k_re_code$&c = $&xref_re"
  echo "xref_15k_im_code$&c = $&xref_im"
  let k = k + 1
end
.endc
.end

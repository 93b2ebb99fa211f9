HOUND ladder: critical gain and 180 degree frequency of the ladder alone at code 8, node3 loaded by the followers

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
Vac dac dls dc 0 ac 1

* large signal: a sine of ls_amp at ls_freq, with a third harmonic of ls_third at ls_third_deg; the model
* reruns the bench at the loop's own operating point and harmonic
.param ls_amp=0.5 ls_freq=10k ls_third=0 ls_third_deg=0
Bls dls 0 V=ls_amp*sin(2*pi*ls_freq*time) + ls_third*sin(6*pi*ls_freq*time + ls_third_deg*pi/180)
Bfreq nfreq 0 V=ls_freq
* each node's product with the sine and cosine at ls_freq, whose means are its fundamental; vref's DC level is
* held for the run by a slow filter and taken off first, because the window is a whole number of periods only to
* within a time step
Rlevel vref vlevel 1G
Clevel vlevel 0 1n
Bs_drive s_drive 0 V=(v(drive)-v(vlevel))*sin(2*pi*ls_freq*time)
Bc_drive c_drive 0 V=(v(drive)-v(vlevel))*cos(2*pi*ls_freq*time)
Bs_x1 s_x1 0 V=(v(xladder.n1)-v(vlevel))*sin(2*pi*ls_freq*time)
Bc_x1 c_x1 0 V=(v(xladder.n1)-v(vlevel))*cos(2*pi*ls_freq*time)
Bs_x2 s_x2 0 V=(v(xladder.n2)-v(vlevel))*sin(2*pi*ls_freq*time)
Bc_x2 c_x2 0 V=(v(xladder.n2)-v(vlevel))*cos(2*pi*ls_freq*time)
Bs_x3 s_x3 0 V=(v(node3)-v(vlevel))*sin(2*pi*ls_freq*time)
Bc_x3 c_x3 0 V=(v(node3)-v(vlevel))*cos(2*pi*ls_freq*time)
Bs_xref s_xref 0 V=(v(vref)-v(vlevel))*sin(2*pi*ls_freq*time)
Bc_xref c_xref 0 V=(v(vref)-v(vlevel))*cos(2*pi*ls_freq*time)
Rdrive dsource drive 1k
Xladder vdd vss drive node3 vref vbn trim0 trim1 trim2 trim3 hound_ladder

* next stage: the followers, as ip/hound.spice connects them
Xfollow vdd vss ibias run node3 vref vf vr hound_follower
Cwnode3 node3 vss 15f
Cwvf vf vss 20f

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
  let x1_re = real(v(xladder.n1)/v(drive))
  let x1_im = imag(v(xladder.n1)/v(drive))
  let x2_re = real(v(xladder.n2)/v(drive))
  let x2_im = imag(v(xladder.n2)/v(drive))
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
  let x1_re = real(v(xladder.n1)/v(drive))
  let x1_im = imag(v(xladder.n1)/v(drive))
  let x2_re = real(v(xladder.n2)/v(drive))
  let x2_im = imag(v(xladder.n2)/v(drive))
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

* large signal at code 8, two whole periods from 0.3 ms; the run covers them down to 5 kHz
alterparam code=8
reset
tran 0.5u 0.7m 0.2m 0.5u
let window_end = 0.3m + 2/v(nfreq)[0]
meas tran ls_drive_sin avg v(s_drive) from=0.3m to=$&window_end
meas tran ls_drive_cos avg v(c_drive) from=0.3m to=$&window_end
meas tran ls_x1_sin avg v(s_x1) from=0.3m to=$&window_end
meas tran ls_x1_cos avg v(c_x1) from=0.3m to=$&window_end
meas tran ls_x2_sin avg v(s_x2) from=0.3m to=$&window_end
meas tran ls_x2_cos avg v(c_x2) from=0.3m to=$&window_end
meas tran ls_x3_sin avg v(s_x3) from=0.3m to=$&window_end
meas tran ls_x3_cos avg v(c_x3) from=0.3m to=$&window_end
meas tran ls_xref_sin avg v(s_xref) from=0.3m to=$&window_end
meas tran ls_xref_cos avg v(c_xref) from=0.3m to=$&window_end
let ls_drive_sin = 2*ls_drive_sin
let ls_drive_cos = 2*ls_drive_cos
let ls_x1_sin = 2*ls_x1_sin
let ls_x1_cos = 2*ls_x1_cos
let ls_x2_sin = 2*ls_x2_sin
let ls_x2_cos = 2*ls_x2_cos
let ls_x3_sin = 2*ls_x3_sin
let ls_x3_cos = 2*ls_x3_cos
let ls_xref_sin = 2*ls_xref_sin
let ls_xref_cos = 2*ls_xref_cos
echo "ls_drive_sin = $&ls_drive_sin"
echo "ls_drive_cos = $&ls_drive_cos"
echo "ls_x1_sin = $&ls_x1_sin"
echo "ls_x1_cos = $&ls_x1_cos"
echo "ls_x2_sin = $&ls_x2_sin"
echo "ls_x2_cos = $&ls_x2_cos"
echo "ls_x3_sin = $&ls_x3_sin"
echo "ls_x3_cos = $&ls_x3_cos"
echo "ls_xref_sin = $&ls_xref_sin"
echo "ls_xref_cos = $&ls_xref_cos"
.endc
.end

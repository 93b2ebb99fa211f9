HOUND quad_fe: hound_quad on the opened loop, d and q against drive at the loop's zero-phase frequency, codes 0, 8 and 15

Vdd vdd 0 {vdd}
Vss vss 0 0
.param runon=1
Vrun run 0 {vdd*runon}
.include benches/standin_bias.inc

* hound_ref's clamp on ibias, which holds it at vss while run is low
Vrunb runb 0 {vdd*(1-runon)}
XMclamp ibias runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* trim code, set by the control section
.param code=8
Vt0 trim0 0 {vdd*(code-2*floor(code/2))}
Vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 trim3 0 {vdd*floor(code/8)}

* the loop as in loopgain, opened between the op-amp output and the ladder
Xdiv vdd vss run vref hound_divider
Xladder vdd vss drive n1 n2 node3 vref vbn trim0 trim1 trim2 trim3 hound_ladder
Xfollow vdd vss ibias run node3 vref vf vr hound_follower
Xgain vdd vss vf vr inn dout run vss hound_gain
Xopamp vdd vss vr inn dout ibias run run hound_opamp
Xout vdd vss dout out ibias run hound_outbuf
Cload out 0 10p
Vinj drive dout dc 0 ac 1

* hound_quad on its own supply, with the detector's 2 pF coupling on each output
Vddq vddq 0 {vdd}
Xquad vddq vss ibias run n1 n2 vref d q hound_quad
Cd d vss 2p
Cq q vss 2p

* top-level wire loads
Cwdrive drive vss 40f
Cwnode3 node3 vss 15f
Cwvf vf vss 20f
Cwvr vr vss 20f
Cwinn inn vss 10f
Cwn1 n1 vss 10f
Cwn2 n2 vss 10f

.control
let codes = vector(3)
let codes[1] = 8
let codes[2] = 15
let worst = vector(2)*0
let k = 0
while k < 3
  let c = codes[k]
  alterparam code=$&c
  reset

  * the loop's zero-phase frequency
  ac dec 200 2k 50k
  let ph = 180/pi*cph(v(dout)/v(drive))
  meas ac fz when ph=0
  let fk = fz/1e3
  echo "f0_khz_code$&c = $&fk"
  set fz = "$&fz"

  * d and q at that frequency. Both ports are inverted. -d lies 11 to 15 degrees behind drive and -q
  * 90 degrees ahead of -d.
  ac lin 1 $fz $fz
  let loop = mag(v(dout)/v(drive))
  let dgain = mag(v(d)/v(drive))
  let qgain = mag(v(q)/v(drive))
  let dphase = 180/pi*ph(-v(d)/v(drive))
  let qphase = 180/pi*ph(-v(q)/v(drive))
  let qd = 180/pi*ph(v(q)/v(d))
  let perr = abs(qd - 90)
  let ratio = 20*log10(qgain/dgain)
  let x1 = v(n1)/v(drive)
  let x2 = v(n2)/v(drive)
  let kq = -real(x1)/real(x2)
  let kd = imag(x1)/imag(x2)
  let n1gain = mag(x1)
  let n1phase = 180/pi*ph(x1)
  let n2gain = mag(x2)
  let n2phase = 180/pi*ph(x2)
  echo "loop_gain_code$&c = $&loop"
  echo "n1_gain_code$&c = $&n1gain"
  echo "n1_phase_code$&c = $&n1phase"
  echo "n2_gain_code$&c = $&n2gain"
  echo "n2_phase_code$&c = $&n2phase"
  echo "kq_ladder_code$&c = $&kq"
  echo "kd_ladder_code$&c = $&kd"
  echo "d_gain_code$&c = $&dgain"
  echo "d_phase_code$&c = $&dphase"
  echo "q_gain_code$&c = $&qgain"
  echo "q_phase_code$&c = $&qphase"
  echo "qd_phase_code$&c = $&qd"
  echo "ratio_db_code$&c = $&ratio"
  if perr gt worst[0]
    let worst[0] = perr
  end
  if abs(ratio) gt abs(worst[1])
    let worst[1] = ratio
  end
  let k = k + 1
end
let phase_worst = worst[0]
let ratio_worst = worst[1]
echo "phase_error_deg = $&phase_worst"
echo "ratio_db = $&ratio_worst"

* supply current of the cell, run high and then run low, from transients
alterparam code=8
reset
tran 0.2u 40u
meas tran iq avg i(vddq) from=20u to=40u
let idd_run_ua = -iq*1e6
echo "idd_run_ua = $&idd_run_ua"
alterparam runon=0
reset
tran 1u 200u
meas tran iqoff avg i(vddq) from=150u to=200u
let idd_off_pa = -iqoff*1e12
echo "idd_off_pa = $&idd_off_pa"
.endc
.end
